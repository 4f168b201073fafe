#include "cells/arc_windows.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace rove {

namespace {

std::string number(double value) { return message_number(value); }

std::string edge_text(bool rising) { return rising ? "rising" : "falling"; }

Crossing one_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                      const MeasuredWindow& window, bool rising, const std::string& what) {
  std::vector<Crossing> found = crossings(time, value, level, window.from, window.to);
  if (found.size() != 1)
    throw PointError("threshold check: " + what + " crossed " + number(level) + " V " + std::to_string(found.size()) +
                     " times between " + number(window.from) + " and " + number(window.to) + " s, not once");
  if (found.front().rising != rising)
    throw PointError("threshold check: " + what + " crossed " + number(level) + " V " + edge_text(found.front().rising) +
                     ", not " + edge_text(rising));
  return found.front();
}

void check_rail(const std::vector<double>& time, const std::vector<double>& output, double vdd, double t, bool high,
                const std::string& when) {
  double v = value_at(time, output, t);
  double rail = high ? vdd : 0.0;
  if (std::abs(v - rail) > kSettleFraction * vdd)
    throw PointError("settle check: output at " + number(v) + " V " + when + " (t = " + number(t) + " s), " +
                     number(100 * std::abs(v - rail) / vdd) + " % of the supply from " + (high ? "Vdd" : "0") +
                     ", limit " + number(100 * kSettleFraction) + " %");
}

// A window may end on the run's last instant, which the simulator gives to within a part in a
// million
EdgeMeasurement measure_one(const std::vector<double>& time, const std::vector<double>& related,
                            const std::vector<double>& output, double vdd, double ramp, const MeasuredWindow& planned) {
  MeasuredWindow window = planned;
  double slack = 1e-6 * (time.back() - time.front());
  if (!(window.from >= time.front() && window.to <= time.back() + slack && window.to > window.from))
    throw PointError("window check: window " + number(window.from) + " to " + number(window.to) +
                     " s lies outside the run, " + number(time.front()) + " to " + number(time.back()) + " s");
  window.to = std::min(window.to, time.back());
  bool rising = window.output_edge == Edge::rise;
  check_rail(time, output, vdd, window.from, !rising, "when its measured edge begins");
  check_related(time, related, vdd, ramp, window);
  Crossing in = one_crossing(time, related, kDelayThreshold * vdd, window, window.related_rising, "related pin");

  Crossing low = one_crossing(time, output, kSlewLow * vdd, window, rising, "output");
  Crossing middle = one_crossing(time, output, kDelayThreshold * vdd, window, rising, "output");
  Crossing high = one_crossing(time, output, kSlewHigh * vdd, window, rising, "output");
  check_rail(time, output, vdd, window.to, rising, "at the end of its window");
  EdgeMeasurement edge;
  edge.edge = window.output_edge;
  edge.delay = middle.time - in.time;
  edge.transition = rising ? high.time - low.time : low.time - high.time;
  edge.related_middle = in.time;
  edge.output_from = std::min(low.time, high.time);
  edge.output_to = std::max(low.time, high.time);
  return edge;
}

}  // namespace

void check_related(const std::vector<double>& time, const std::vector<double>& related, double vdd, double ramp,
                   const MeasuredWindow& window) {
  for (double fraction : {kSlewLow, kDelayThreshold, kSlewHigh}) {
    Crossing found = one_crossing(time, related, fraction * vdd, window, window.related_rising, "related pin");
    double expected = window.related_start + (window.related_rising ? fraction : 1 - fraction) * ramp;
    if (std::abs(found.time - expected) > 1e-3 * ramp)
      throw PointError("read-back check: the related pin crossed " + number(fraction * vdd) + " V at " +
                       number(found.time) + " s where the job's ramp puts it at " + number(expected) + " s");
  }
}

// The mode stays in the job context, which keys the simulation cache
nlohmann::json to_json(const MeasuredWindow& window) {
  return {{"from", window.from},
          {"to", window.to},
          {"related_start", window.related_start},
          {"related_rising", window.related_rising},
          {"edge", to_string(window.output_edge)},
          {"mode", "full"}};
}

MeasuredWindow window_from_json(const nlohmann::json& j) {
  try {
    MeasuredWindow window;
    window.from = j.at("from").get<double>();
    window.to = j.at("to").get<double>();
    window.related_start = j.at("related_start").get<double>();
    window.related_rising = j.at("related_rising").get<bool>();
    std::string edge = j.at("edge").get<std::string>();
    std::string mode = j.at("mode").get<std::string>();
    if ((edge != "rise" && edge != "fall") || mode != "full")
      throw PointError("edge '" + edge + "', mode '" + mode + "'");
    window.output_edge = edge == "rise" ? Edge::rise : Edge::fall;
    return window;
  } catch (const std::exception& e) {
    throw PointError(std::string("garbled measured window: ") + e.what());
  }
}

std::vector<EdgeMeasurement> measure_windows(const std::vector<double>& time, const std::vector<double>& related,
                                             const std::vector<double>& output, double vdd, double ramp,
                                             const std::vector<MeasuredWindow>& windows) {
  if (related.size() != time.size() || output.size() != time.size() || time.size() < 2)
    throw PointError("window vectors: " + std::to_string(time.size()) + " times, " + std::to_string(related.size()) +
                     " related and " + std::to_string(output.size()) + " output samples");
  for (size_t i = 0; i < time.size(); ++i) {
    if (!std::isfinite(time[i]) || !std::isfinite(related[i]) || !std::isfinite(output[i]))
      throw PointError("window vectors: sample " + std::to_string(i) + " is not finite");
    if (i > 0 && !(time[i] > time[i - 1]))
      throw PointError("window vectors: time does not increase at sample " + std::to_string(i));
  }
  if (!std::isfinite(vdd) || vdd <= 0) throw PointError("windows: supply " + number(vdd) + " V");
  if (!(ramp > 0)) throw PointError("windows: ramp " + number(ramp) + " s");
  if (windows.empty()) throw PointError("windows: the job measures no edge");

  std::vector<EdgeMeasurement> measured;
  for (size_t k = 0; k < windows.size(); ++k) {
    try {
      measured.push_back(measure_one(time, related, output, vdd, ramp, windows[k]));
    } catch (const PointError& e) {
      throw PointError("window " + std::to_string(k + 1) + " (" + to_string(windows[k].output_edge) + "): " + e.what());
    }
  }
  return measured;
}

nlohmann::json window_values(const std::vector<MeasuredWindow>& windows,
                             const std::vector<EdgeMeasurement>& measured) {
  if (windows.size() != measured.size()) throw PointError("windows and measurements differ in number");
  nlohmann::json values = nlohmann::json::object();
  for (size_t k = 0; k < windows.size(); ++k) {
    std::string edge = to_string(windows[k].output_edge);
    if (values.contains("delay_" + edge)) throw PointError("two windows measure the " + edge + " edge");
    values["delay_" + edge] = measured[k].delay;
    values["transition_" + edge] = measured[k].transition;
  }
  return values;
}

}  // namespace rove
