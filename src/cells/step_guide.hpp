#pragma once
#include "cells/arc_measure.hpp"
#include "cells/arc_windows.hpp"
#include "spice/job.hpp"

#include <string>
#include <vector>

namespace rove {

// A flip-flop run sets up its state with edges of its own before it measures, and one
// maximum step over the whole run costs most of the run where nothing is measured. Its deck
// therefore runs at the longest step and carries step guides: pulses of no amplitude whose
// corners are breakpoints every spacing over a stretch of a measured window. ngspice cannot
// step over a breakpoint and steps at a tenth of the spacing after each one, so a guide holds
// the longest step near half its spacing there (0.52 to 0.53 on dfrbp_1 at tt). The step is
// always measured from the samples, and a run whose step is too long where a measured edge
// needs it is run again with guides there.

struct StepGuide {
  double start = 0, end = 0;  // s
  double spacing = 0;         // s, between breakpoints; 0 for a guide that is off
  bool on() const { return spacing > 0; }
};

// Two guides a measured window in decks/flip_flop.sp: its lead, then its edge
inline constexpr int kGuidesPerWindow = 2;
inline constexpr int kStepGuides = 4;
std::string guide_element(int index);  // vguide1 to vguide4

// pulse(0 0 td tr tf pw per np) with a corner every spacing from start for whole periods of
// four spacings past end, but none within a longest step of the stop, because a corner a
// hair from the stop asks ngspice for a step under its least (seen at ss); an off guide, and
// one with no whole period before that, puts its one pulse past the stop
std::vector<double> guide_pulse(const StepGuide& guide, double stop);

// The guide of a pulse vector; throws PointError on one that guide_pulse cannot have made
StepGuide guide_of(const std::vector<double>& pulse, double stop);

// The guides a job's alters set, in element order; throws PointError when one is missing
std::vector<StepGuide> job_guides(const spice::Job& job, double stop);

// Where a measured edge needs a bounded step, and the longest step allowed there. The edge
// stretch runs from kGuideLead transitions and one longest step before the output's first
// slew crossing to as far after its last, at the transition over kStepsPerOutputEdge. The
// lead runs from the start of the related pin's ramp to the edge stretch, at the step that
// the ramp sets for a combinational arc, because the internal nodes switch there: with the
// edge guided alone, a clock-to-Q at tt moved by 1 ps at an 18.6 ps clock.
struct Stretch {
  double start = 0, end = 0;  // s; empty where end <= start
  double step = 0;            // s, the longest allowed
};
inline constexpr double kGuideLead = 2;
Stretch edge_stretch(const EdgeMeasurement& edge);
Stretch lead_stretch(const EdgeMeasurement& edge, const MeasuredWindow& window, double ramp);

// A guide reaches this far past its stretch on either side, so that the step into the stretch
// is a guided one and an edge that moves by a longest step between runs stays covered
inline constexpr double kGuideReach = 40e-12;

// A first guide's spacing is this many allowed steps
inline constexpr double kGuideStepsPerSpacing = 1.5;

// The guide of a rerun for a stretch whose measured step was too long: a first guide at
// kGuideStepsPerSpacing steps of the rerun's margin (kStepsPerOutputEdge over
// kStepsPerOutputRerun of the allowed step), or the guide it had at a spacing scaled down
// by the measured step
StepGuide guide_for(const Stretch& stretch, const StepGuide& had, double measured);

// The longest interval between samples that reaches into [from, to]; throws PointError when
// no interval does
double longest_step(const std::vector<double>& time, double from, double to);

// The streamed points of a run at the longest step with guides: the run's own and ten for
// each breakpoint of a guide
long guided_points(double stop, const std::vector<StepGuide>& guides);

}  // namespace rove
