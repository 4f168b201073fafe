#pragma once
#include "cells/arc_model.hpp"
#include "cells/arc_plan.hpp"
#include "spice/job.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace rove {

// Delay and output slew of a combinational arc from one run in which the related pin rises
// and then falls. The run is split at the start of the falling input; in each half the input
// crosses 50 % once and the output crosses 20, 50 and 80 % of the supply once each, in one
// direction, which names the output edge. Delay runs from the input's 50 % crossing to the
// output's, and the transition is the raw 20 to 80 % time (the kit's slew derate is 1).

inline constexpr double kDelayThreshold = 0.5;
inline constexpr double kSlewLow = 0.2;
inline constexpr double kSlewHigh = 0.8;
inline constexpr double kSettleFraction = 0.01;  // of the supply, from the rail

// A value as the point checks print it, six significant digits
std::string message_number(double value);

struct Crossing {
  double time = 0;
  bool rising = false;
};

// Every crossing of level by the samples in [from, to], interpolated linearly. A sample
// exactly on the level belongs to the side above it.
std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value,
                                double level, double from, double to);

// Linear interpolation inside the samples; throws PointError outside them
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

struct EdgeMeasurement {
  Edge edge = Edge::rise;
  double delay = 0;       // s
  double transition = 0;  // s
  double related_middle = 0;              // s, the related pin's 50 % crossing
  double output_from = 0, output_to = 0;  // s, the output's first and last slew crossing
};

struct ArcMeasurement {
  EdgeMeasurement first;   // while the input rises
  EdgeMeasurement second;  // while the input falls

  const EdgeMeasurement& of(Edge edge) const;
  nlohmann::json values() const;  // delay_rise, delay_fall, transition_rise, transition_fall
};

// Throws PointError naming the check and its values when the vectors are garbled, a
// threshold is crossed other than once per half, the output ends a half more than 1 % of the
// supply from a rail or starts off one, both halves give the same output edge, or a
// measured instant lies outside the run
ArcMeasurement measure_arc(const std::vector<double>& time, const std::vector<double>& input,
                           const std::vector<double>& output, double vdd, double fall_start);

struct ArcStimulus;

// Reads the point's input back from the run: in each half the related pin must cross 20, 50
// and 80 % of the supply once, at the instants the job's slew and wait give, within 0.1 % of
// the ramp. A slew or wait that the simulator did not take is a PointError.
void check_input_ramps(const std::vector<double>& time, const std::vector<double>& input,
                       const ArcStimulus& stimulus, double fall_start);

inline constexpr int kArcMeasurementVersion = 3;

}  // namespace rove
