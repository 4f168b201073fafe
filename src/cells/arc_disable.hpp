#pragma once
#include "cells/arc_model.hpp"

#include <nlohmann/json.hpp>

#include <vector>

namespace rove {

// A three-state output's disable, timed on the driver's current. A voltage source holds Z at
// the rail opposite to the data through the whole run, so no load or resistor enters and the
// delay is flat in load. It runs from the related pin's 50% crossing to the driver's current
// into Z falling to kDisableFraction of its value before the edge (tPLZ and tPHZ to a stiff pull).

inline constexpr double kDisableFraction = 0.1;

// A smaller current before the edge is no drive current. ebufn_2 held against its rail gives
// 125 to 495 uA over the five corners, and held at its own level well under 1 nA at tt.
inline constexpr double kDisableLeastCurrent = 1e-6;  // A

struct DisableWindow {
  double ramp_start = 0;  // s, where the related pin starts to move
  double ramp = 0;        // s, rail to rail
  double stop = 0;        // s, the end of the run
  bool related_rising = true;
  Edge edge = Edge::rise;  // rise is 0 to Z: Z held at Vdd, the driver sinking a negative current
};

nlohmann::json to_json(const DisableWindow& window);
DisableWindow disable_window_from_json(const nlohmann::json& j);  // throws PointError on a garbled one

struct DisableMeasurement {
  double delay = 0;   // s
  double before = 0;  // A, the driver's current into Z at the ramp start
  double fall = 0;    // s, that current's fall from 90% to 10% of its value before the edge
};

// The value before the edge is the current at the instant the related pin's ramp starts,
// which the simulator samples because the ramp's corner is a breakpoint, and the 10% crossing
// is interpolated linearly between samples. Throws PointError naming the check: garbled
// vectors, a window outside the run, the related pin's 20, 50 and 80% crossings off the ramp,
// a current before the edge of the wrong sign or under kDisableLeastCurrent, or a current that
// falls through 10% other than once between the ramp start and the stop.
DisableMeasurement measure_disable(const std::vector<double>& time, const std::vector<double>& related,
                                   const std::vector<double>& current, double vdd, const DisableWindow& window);

inline constexpr int kDisableMeasurementVersion = 1;

}  // namespace rove
