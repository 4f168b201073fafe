#include "cells/arc_disable.hpp"
#include "cells/arc_measure.hpp"
#include "cells/arc_windows.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cmath>

namespace rove {

namespace {

std::string number(double value) { return message_number(value); }

std::string microamperes(double current) { return number(current * 1e6) + " uA"; }

void check_vectors(const std::vector<double>& time, const std::vector<double>& related,
                   const std::vector<double>& current) {
  if (related.size() != time.size() || current.size() != time.size() || time.size() < 2)
    throw PointError("disable vectors: " + std::to_string(time.size()) + " times, " + std::to_string(related.size()) +
                     " related and " + std::to_string(current.size()) + " current samples");
  for (size_t i = 0; i < time.size(); ++i) {
    if (!std::isfinite(time[i]) || !std::isfinite(related[i]) || !std::isfinite(current[i]))
      throw PointError("disable vectors: sample " + std::to_string(i) + " is not finite");
    if (i > 0 && !(time[i] > time[i - 1]))
      throw PointError("disable vectors: time does not increase at sample " + std::to_string(i));
  }
}

}  // namespace

nlohmann::json to_json(const DisableWindow& window) {
  return {{"ramp_start", window.ramp_start},
          {"ramp", window.ramp},
          {"stop", window.stop},
          {"related_rising", window.related_rising},
          {"edge", to_string(window.edge)}};
}

DisableWindow disable_window_from_json(const nlohmann::json& j) {
  try {
    DisableWindow window;
    window.ramp_start = j.at("ramp_start").get<double>();
    window.ramp = j.at("ramp").get<double>();
    window.stop = j.at("stop").get<double>();
    window.related_rising = j.at("related_rising").get<bool>();
    std::string edge = j.at("edge").get<std::string>();
    if (edge != "rise" && edge != "fall") throw PointError("edge '" + edge + "'");
    window.edge = edge == "rise" ? Edge::rise : Edge::fall;
    return window;
  } catch (const std::exception& e) {
    throw PointError(std::string("garbled disable window: ") + e.what());
  }
}

DisableMeasurement measure_disable(const std::vector<double>& time, const std::vector<double>& related,
                                   const std::vector<double>& current, double vdd, const DisableWindow& window) {
  check_vectors(time, related, current);
  if (!std::isfinite(vdd) || vdd <= 0) throw PointError("disable: supply " + number(vdd) + " V");
  if (!(window.ramp > 0)) throw PointError("disable: ramp " + number(window.ramp) + " s");
  double slack = 1e-6 * (time.back() - time.front());
  if (!(window.ramp_start >= time.front() && window.stop <= time.back() + slack &&
        window.stop > window.ramp_start + window.ramp))
    throw PointError("window check: ramp start " + number(window.ramp_start) + " s and stop " + number(window.stop) +
                     " s against the run, " + number(time.front()) + " to " + number(time.back()) + " s");
  double stop = std::min(window.stop, time.back());

  // related pin
  MeasuredWindow ramp_window;
  ramp_window.from = window.ramp_start;
  ramp_window.to = stop;
  ramp_window.related_start = window.ramp_start;
  ramp_window.related_rising = window.related_rising;
  check_related(time, related, vdd, window.ramp, ramp_window);
  double in = crossings(time, related, kDelayThreshold * vdd, window.ramp_start, stop).front().time;

  // The driver sinks from Z held at Vdd (0 to Z) and sources into Z held at 0 (1 to Z), so
  // the current is turned to the driver's own direction before it is compared.
  double sign = window.edge == Edge::rise ? -1.0 : 1.0;
  const char* direction = window.edge == Edge::rise ? "negative, the driver sinking from Z held at Vdd"
                                                    : "positive, the driver sourcing into Z held at 0";
  DisableMeasurement measured;
  measured.before = value_at(time, current, window.ramp_start);
  double drive = sign * measured.before;
  if (drive < 0)
    throw PointError("drive check: the driver's current into Z at the ramp start is " + microamperes(measured.before) +
                     ", where it must be " + direction);
  if (drive < kDisableLeastCurrent)
    throw PointError("drive check: the driver's current into Z at the ramp start is " + microamperes(measured.before) +
                     ", under the least drive current of " + microamperes(kDisableLeastCurrent));

  std::vector<double> driven(current.size());
  for (size_t i = 0; i < current.size(); ++i) driven[i] = sign * current[i];
  double level = kDisableFraction * drive;
  std::vector<Crossing> found = crossings(time, driven, level, window.ramp_start, stop);
  if (found.empty()) {
    auto first = std::lower_bound(time.begin(), time.end(), window.ramp_start) - time.begin();
    double least = *std::min_element(driven.begin() + first, driven.end());
    throw PointError("threshold check: the driver's current never fell to " + number(100 * kDisableFraction) +
                     " % of its " + microamperes(measured.before) + " before the edge between " +
                     number(window.ramp_start) + " and " + number(stop) + " s (least " + microamperes(sign * least) + ")");
  }
  if (found.size() != 1 || found.front().rising)
    throw PointError("threshold check: the driver's current crossed " + number(100 * kDisableFraction) + " % of its " +
                     microamperes(measured.before) + " before the edge " + std::to_string(found.size()) +
                     " times between " + number(window.ramp_start) + " and " + number(stop) +
                     " s, where it must fall through it once");
  double fell = found.front().time;
  measured.delay = fell - in;

  // the last fall through 90% before it
  std::vector<Crossing> upper = crossings(time, driven, 0.9 * drive, window.ramp_start, fell);
  auto ninety = std::find_if(upper.rbegin(), upper.rend(), [](const Crossing& crossing) { return !crossing.rising; });
  if (ninety == upper.rend())
    throw PointError("threshold check: the driver's current fell through 10 % without falling through 90 % first");
  measured.fall = fell - ninety->time;
  return measured;
}

}  // namespace rove
