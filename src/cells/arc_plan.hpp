#pragma once
#include "cells/delay_form.hpp"

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace rove {

// The characterised range is the kit's index range: slews over the kit's delay index, loads
// from 1 fF to the cell's own max_capacitance in the kit (300 fF for most cells)
inline constexpr double kSlewLeast = 18.6e-12;      // s, 20 to 80 %
inline constexpr double kSlewGreatest = 2.5074e-9;  // s
inline constexpr double kLoadLeast = 1e-15;         // F
inline constexpr double kLoadGreatest = 300e-15;    // F, the usual max_capacitance
inline constexpr int kGridSize = 8;
inline constexpr int kRandomHoldoutPoints = 10;
inline constexpr std::uint32_t kHoldoutSeed = 20240613;
inline constexpr int kDenseLinePoints = 24;

// The slew range with loads from kLoadLeast to the cell's greatest load
LogRange cell_range(double load_greatest);

// (slew, load) pairs in seconds and farads
using SlewLoad = std::pair<double, double>;

// count values from least to greatest with equal ratios
std::vector<double> log_spaced(double least, double greatest, int count);

// Maps a raw 32-bit generator output onto [least, greatest) log-uniformly, as
// least * (greatest / least)^(raw / 2^32), so that the points do not depend on the
// standard library's distributions
double log_uniform(std::uint32_t raw, double least, double greatest);

// 8 x 8 over the range, slew-major
std::vector<SlewLoad> training_points(const LogRange& range);

// 7 x 7 geometric midpoints of the training grid, then 10 points drawn from std::mt19937
// seeded with kHoldoutSeed, slew then load from consecutive outputs
std::vector<SlewLoad> holdout_points(const LogRange& range);

// 24 log-spaced slews over the whole slew range at the least load. A multi-stage arc's
// output slew bends where its input stage slows, between the training slews, and the
// midpoints alone can miss it.
std::vector<SlewLoad> dense_line(const LogRange& range);

// Every point of one arc: training, held out, and the dense line of a multi-stage arc
struct ArcPoints {
  std::vector<SlewLoad> training, holdout, dense;
};
ArcPoints arc_points(const LogRange& range, bool multi_stage);

// A measured slew curve at the least load: kSlewCurvePoints log-spaced slews over the whole
// range for training, and the geometric midpoints and kRandomHoldoutPoints slews drawn from
// std::mt19937 seeded with kHoldoutSeed held out
inline constexpr int kSlewCurvePoints = 24;
ArcPoints slew_curve_points(const LogRange& range);

// Source and window of one transient point. The related pin rises after a short lead, holds
// long enough for the output to settle, then falls, and the run goes on as long again.
// The wait grows with the load at 100 kOhm, about three times the 1 % settling time
// measured on a21oi A1 rising into 300 fF at ss with a 2.5 ns slew.
struct ArcStimulus {
  double vdd = 0;
  double slew = 0;  // s, 20 to 80 %
  double load = 0;  // F

  static constexpr double kLead = 100e-12;
  static constexpr double kWaitBase = 1e-9;
  static constexpr double kWaitPerFarad = 1e5;  // s/F
  static constexpr int kStepsPerRamp = 50;
  static constexpr double kLongestStep = 20e-12;

  // A slow input can drive a much faster output edge, which a step set by the input ramp
  // measures long (2.5 % on inv_1 at ff, 734 ps and 1.07 fF at 20 ps). A run whose step is
  // longer than the faster output transition over kStepsPerOutputEdge is run again at that
  // transition over kStepsPerOutputRerun, which leaves room for the transition to shorten.
  static constexpr int kStepsPerOutputEdge = 20;
  static constexpr int kStepsPerOutputRerun = 25;

  double ramp() const { return slew / 0.6; }  // rail to rail
  double wait() const { return kWaitBase + kWaitPerFarad * load; }
  double fall_start() const { return kLead + ramp() + wait(); }
  double stop() const { return fall_start() + ramp() + wait(); }
  double step() const;

  // The transient analysis at a step, and the streamed points it may take
  std::string analysis(double step) const;
  long max_points(double step) const;

  // pulse(v1 v2 td tr tf pw per) of the input source, one pulse in the run
  std::vector<double> pulse() const;

  // Twice the steps the run needs at its step, and room for the edges
  long max_points() const;
};

// A transient analysis to stop at one step, and the streamed points it may take: twice the
// steps the run needs, and room for the edges
std::string transient_analysis(double stop, double step);
long transient_points(double stop, double step);

// The maximum step of a transient analysis line (tran tstep tstop tstart tmax); throws
// PointError on a line that is not one
double max_step_of(const std::string& analysis);

}  // namespace rove
