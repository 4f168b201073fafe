#pragma once
#include "cells/arc_disable.hpp"
#include "cells/arc_model.hpp"
#include "cells/arc_plan.hpp"
#include "cells/arc_windows.hpp"
#include "cells/cell_library.hpp"
#include "cells/pin_capacitance.hpp"
#include "core/profile.hpp"
#include "spice/job.hpp"
#include "spice/pool.hpp"

#include <string>
#include <vector>

namespace rove {

// Simulation jobs of the arcs stage: transient points of each arc, side state and (slew, load)
// point on the deck of its arc kind, and pin capacitance runs of decks/pin_cap.sp.

struct CellDecks {
  std::string models;      // the .lib line of the corner
  std::string cell_spice;  // the kit's cell netlist
  std::vector<std::string> options;
};

// One arc in one side state; the unit that gets its own model
struct ArcState {
  const CellDescription* cell = nullptr;
  const ArcDescription* arc = nullptr;
  LogicState side_state;

  std::string name() const;  // A1->Y A2=1 B1=0, or A->Y for a cell with no side pin
  std::string key() const;   // A1->Y:A2=1,B1=0, for pending keys

  // The sense of this state: a combinational arc's from its function in the state, the
  // others' from the description
  TimingSense sense() const;

  // The output edges this state gives: both for combinational and rising_edge arcs; the edge
  // toward the data level for an enable, away from it for a disable (cell_fall is 1 to Z),
  // falling for clear and rising for preset
  std::vector<Edge> edges() const;

  // A disable is timed on the driver's current into a held Z, so it has no transition and no
  // load. It has a corner in slew, so it is held as a measured slew curve.
  bool has_transition() const { return arc->kind != ArcKind::three_state_disable; }
  bool slew_curve() const { return arc->kind == ArcKind::three_state_disable; }
};

// Every side state of every arc of the cell, in description order
std::vector<ArcState> arc_states(const CellDescription& cell);

// The arcs a corner characterises: every arc of the cells, or the named ones
// ("CELL RELATED->OUTPUT"); a name that is no arc of the cells is a FatalError
std::vector<ArcState> corner_arc_states(const CellLibrary& library, const std::vector<std::string>& cells,
                                        const Corner& corner);

// One transient job per point, the set ("training" or "holdout") and index in its id
std::vector<spice::Job> plan_arc_jobs(const Corner& corner, const ArcState& state, const CellLibrary& library,
                                      const std::vector<SlewLoad>& points, const std::string& set,
                                      const CellDecks& decks);

// Sources and measured windows of a three-state or flip-flop point. Edges that only set up a
// state have kSetupSlew and are followed by kSetupWait (or by the point's wait where the
// output they move carries the load); the related pin's measured edges take the point's slew.
struct SequenceStimulus {
  double vdd = 0;
  double slew = 0;  // s, 20 to 80 %
  double load = 0;  // F

  static constexpr double kLead = 100e-12;
  static constexpr double kSetupSlew = 100e-12;

  // A flip-flop's edges that move no loaded output are followed by kSetupWait, and those
  // that move one by flip_flop_wait(), which grows with the load at kFlipFlopWaitPerFarad.
  // Its outputs are driven harder than the arcs' slowest (whose settling sizes wait()).
  static constexpr double kSetupWait = 2e-9;
  static constexpr double kFlipFlopWaitPerFarad = 2e4;  // s/F

  // The related pin's waveform has a last corner this long before a flip-flop run's stop.
  // Steps of exactly the longest step through a quiet wait can end a hair before the stop,
  // and ngspice then fails on the sliver of a step left (seen at ss); from a corner it steps
  // up in short steps and lands on the stop.
  static constexpr double kEndCorner = 10e-12;

  double gap = kSetupWait;                             // s
  double wait_per_farad = kFlipFlopWaitPerFarad;       // s/F

  double ramp() const { return slew / 0.6; }
  double setup_ramp() const { return kSetupSlew / 0.6; }
  double wait() const { return ArcStimulus::kWaitBase + ArcStimulus::kWaitPerFarad * load; }
  double flip_flop_wait() const { return ArcStimulus::kWaitBase + wait_per_farad * load; }
};

// A source's piecewise-linear waveform, as ngspice's pwl vector (time, value, ...)
using Waveform = std::vector<double>;

struct SequencePlan {
  std::vector<std::pair<std::string, Waveform>> sources;  // input pin, waveform
  Waveform control;                                        // the three-state switch
  std::vector<MeasuredWindow> windows;
  double stop = 0;  // s
};

// The sources and windows of one point of a three-state enable or flip-flop arc state; throws
// FatalError for a combinational arc or a disable
SequencePlan plan_sequence(const ArcState& state, const SequenceStimulus& stimulus);

// One disable point: the related pin's ramp after SequenceStimulus::kLead, the run going on
// ArcStimulus::kWaitBase after it, and the rail that Z is held at
struct DisablePlan {
  Waveform related;
  DisableWindow window;
  double rail = 0;  // V
};

// Throws FatalError for an arc that is not a three-state disable
DisablePlan plan_disable(const ArcState& state, double vdd, double slew);

// The input slew of every pin capacitance run
inline constexpr double kPinCapSlew = 100e-12;

std::vector<spice::Job> plan_pin_cap_jobs(const Corner& corner, const CellDescription& cell,
                                          const CellLibrary& library, const CellDecks& decks);

// Measurement kinds "arc", "windows", "flip_flop", "disable" and "pin_cap"
void add_cell_measurements(spice::Measurements& registry);

// A flip-flop job as its measured values say it last ran: the guides they give and the
// longest step; throws PointError on values without them
spice::Job flip_flop_job_as_run(const spice::Job& job, const nlohmann::json& values);

inline constexpr int kFlipFlopMeasurementVersion = 1;

inline constexpr int kPinCapMeasurementVersion = 1;

}  // namespace rove
