#pragma once
#include "cells/arc_measure.hpp"
#include "cells/arc_model.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace rove {

// Three-state enable and flip-flop points. One run sets up a state with edges of its own and
// then moves the related pin through one or two measured edges; each measured edge has a
// window of the run in which the related pin crosses 50% once and the output makes exactly
// the expected edge.

inline constexpr double kHoldSwitch = 1;  // Ohm, holding an output before an enable

enum class WindowMode {
  full,  // 50% to 50% delay and 20 to 80% transition; the output settles at the end
};

struct MeasuredWindow {
  double from = 0, to = 0;    // s
  double related_start = 0;   // s, start of the related pin's ramp
  bool related_rising = true;
  Edge output_edge = Edge::rise;
  WindowMode mode = WindowMode::full;
};

nlohmann::json to_json(const MeasuredWindow& window);
MeasuredWindow window_from_json(const nlohmann::json& j);  // throws PointError on a garbled one

// Delay and transition of every window. Throws PointError naming the check: garbled vectors,
// a window outside the run, the output not within 1% of the supply of its starting rail when
// the window opens (an output already at its new level has no edge to measure), a threshold
// crossed other than once or in the other direction, an output that ends more than 1% from
// its new rail, or the related pin's 20, 50 and 80% crossings more than 0.1% of the ramp from
// where the ramp puts them.
std::vector<EdgeMeasurement> measure_windows(const std::vector<double>& time, const std::vector<double>& related,
                                             const std::vector<double>& output, double vdd, double ramp,
                                             const std::vector<MeasuredWindow>& windows);

// Throws PointError unless the related pin crosses 20, 50 and 80% of the supply once each in
// the window, in the window's direction, within 0.1% of the ramp of where the ramp puts them
void check_related(const std::vector<double>& time, const std::vector<double>& related, double vdd, double ramp,
                   const MeasuredWindow& window);

// delay_rise, transition_rise and so on for the windows' edges only; two windows of one edge
// are refused
nlohmann::json window_values(const std::vector<MeasuredWindow>& windows,
                             const std::vector<EdgeMeasurement>& measured);

inline constexpr int kWindowMeasurementVersion = 1;

}  // namespace rove
