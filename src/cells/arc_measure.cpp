#include "cells/arc_measure.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace rove {

std::string message_number(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

namespace {

std::string number(double value) { return message_number(value); }

void check_vectors(const std::vector<double>& time, const std::vector<double>& input,
                   const std::vector<double>& output) {
  if (input.size() != time.size() || output.size() != time.size())
    throw PointError("arc vectors: " + std::to_string(time.size()) + " times, " +
                     std::to_string(input.size()) + " input and " + std::to_string(output.size()) +
                     " output samples");
  if (time.size() < 2) throw PointError("arc vectors: fewer than two samples");
  for (size_t i = 0; i < time.size(); ++i) {
    if (!std::isfinite(time[i]) || !std::isfinite(input[i]) || !std::isfinite(output[i]))
      throw PointError("arc vectors: sample " + std::to_string(i) + " is not finite");
    if (i > 0 && !(time[i] > time[i - 1]))
      throw PointError("arc vectors: time does not increase at sample " + std::to_string(i));
  }
}

// The one crossing of a level in a half; the half's name and the level go into the message
Crossing single_crossing(const std::vector<double>& time, const std::vector<double>& value,
                         double level, double from, double to, const std::string& what) {
  std::vector<Crossing> found = crossings(time, value, level, from, to);
  if (found.size() != 1)
    throw PointError("threshold check: " + what + " crossed " + number(level) + " V " +
                     std::to_string(found.size()) + " times between " + number(from) + " and " +
                     number(to) + " s, not once");
  return found.front();
}

// Rail the output sits on at t, or a PointError when it is more than 1 % of the supply away
bool settled_high(const std::vector<double>& time, const std::vector<double>& output, double vdd,
                  double t, const std::string& when) {
  double v = value_at(time, output, t);
  double limit = kSettleFraction * vdd;
  if (std::abs(v) <= limit) return false;
  if (std::abs(v - vdd) <= limit) return true;
  double off = std::min(std::abs(v), std::abs(v - vdd));
  throw PointError("settle check: output at " + number(v) + " V " + when + " (t = " + number(t) +
                   " s), " + number(100 * off / vdd) + " % of the supply from the nearer rail, limit " +
                   number(100 * kSettleFraction) + " %");
}

EdgeMeasurement measure_half(const std::vector<double>& time, const std::vector<double>& input,
                             const std::vector<double>& output, double vdd, double from, double to,
                             bool input_rising, const std::string& half) {
  Crossing in = single_crossing(time, input, kDelayThreshold * vdd, from, to, "input " + half);
  if (in.rising != input_rising)
    throw PointError("threshold check: input " + half + " crossed 50 % in the wrong direction");
  Crossing low = single_crossing(time, output, kSlewLow * vdd, from, to, "output " + half);
  Crossing middle = single_crossing(time, output, kDelayThreshold * vdd, from, to, "output " + half);
  Crossing high = single_crossing(time, output, kSlewHigh * vdd, from, to, "output " + half);
  if (low.rising != middle.rising || high.rising != middle.rising)
    throw PointError("threshold check: output " + half + " crossed its thresholds in both directions");

  for (double t : {in.time, low.time, middle.time, high.time})
    if (!(t >= time.front() && t <= time.back()))
      throw PointError("window check: instant " + number(t) + " s lies outside the run, " +
                       number(time.front()) + " to " + number(time.back()) + " s");

  EdgeMeasurement edge;
  edge.edge = middle.rising ? Edge::rise : Edge::fall;
  edge.delay = middle.time - in.time;
  edge.transition = middle.rising ? high.time - low.time : low.time - high.time;
  if (!(edge.transition > 0))
    throw PointError("threshold check: output " + half + " reached 20 % and 80 % out of order");
  return edge;
}

}  // namespace

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value,
                                double level, double from, double to) {
  std::vector<Crossing> found;
  for (size_t i = 0; i + 1 < time.size(); ++i) {
    if (time[i + 1] < from || time[i] > to) continue;
    bool above = value[i] >= level;
    bool next_above = value[i + 1] >= level;
    if (above == next_above) continue;
    double t = time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i]);
    if (t < from || t >= to) continue;
    found.push_back({t, next_above});
  }
  return found;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
  if (!(t >= time.front() && t <= time.back()))
    throw PointError("window check: " + number(t) + " s lies outside the run, " +
                     number(time.front()) + " to " + number(time.back()) + " s");
  size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
  if (i == time.size()) return value.back();
  if (i == 0) return value.front();
  double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
  return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

const EdgeMeasurement& ArcMeasurement::of(Edge edge) const {
  return first.edge == edge ? first : second;
}

nlohmann::json ArcMeasurement::values() const {
  return {{"delay_rise", of(Edge::rise).delay},
          {"delay_fall", of(Edge::fall).delay},
          {"transition_rise", of(Edge::rise).transition},
          {"transition_fall", of(Edge::fall).transition}};
}

ArcMeasurement measure_arc(const std::vector<double>& time, const std::vector<double>& input,
                           const std::vector<double>& output, double vdd, double fall_start) {
  check_vectors(time, input, output);
  if (!std::isfinite(vdd) || vdd <= 0) throw PointError("arc: supply " + number(vdd) + " V");
  if (!(fall_start > time.front() && fall_start < time.back()))
    throw PointError("window check: the falling input starts at " + number(fall_start) +
                     " s, outside the run, " + number(time.front()) + " to " + number(time.back()) + " s");

  bool start_high = settled_high(time, output, vdd, time.front(), "at the start");
  bool middle_high = settled_high(time, output, vdd, fall_start, "before the falling input");
  bool end_high = settled_high(time, output, vdd, time.back(), "at the end");
  if (middle_high == start_high || end_high != start_high)
    throw PointError("settle check: the output did not change rail on each input edge");

  ArcMeasurement measurement;
  measurement.first = measure_half(time, input, output, vdd, time.front(), fall_start, true, "while the input rises");
  measurement.second = measure_half(time, input, output, vdd, fall_start, time.back(), false, "while the input falls");
  return measurement;
}

void check_input_ramps(const std::vector<double>& time, const std::vector<double>& input,
                       const ArcStimulus& stimulus, double fall_start) {
  check_vectors(time, input, input);
  double ramp = stimulus.ramp();
  double tolerance = 1e-3 * ramp;
  struct Expected {
    double start, from, to;
    bool rising;
  };
  for (const Expected& half : {Expected{ArcStimulus::kLead, time.front(), fall_start, true},
                               Expected{fall_start, fall_start, time.back(), false}}) {
    for (double fraction : {kSlewLow, kDelayThreshold, kSlewHigh}) {
      std::string what = std::string("input ") + (half.rising ? "rising" : "falling");
      Crossing found = single_crossing(time, input, fraction * stimulus.vdd, half.from, half.to, what);
      double expected = half.start + (half.rising ? fraction : 1 - fraction) * ramp;
      if (found.rising != half.rising || std::abs(found.time - expected) > tolerance)
        throw PointError("read-back check: " + what + " crossed " + number(fraction * stimulus.vdd) + " V at " +
                         number(found.time) + " s where the job's slew " + number(stimulus.slew) +
                         " s puts it at " + number(expected) + " s");
    }
  }
}

}  // namespace rove
