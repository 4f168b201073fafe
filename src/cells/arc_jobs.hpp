#pragma once
#include "cells/arc_plan.hpp"
#include "cells/cell_library.hpp"
#include "cells/pin_capacitance.hpp"
#include "core/profile.hpp"
#include "spice/job.hpp"
#include "spice/pool.hpp"

#include <string>
#include <vector>

namespace rove {

// Simulation jobs of the arcs stage: transient points of decks/arc.sp for each arc, side
// state and (slew, load) point, and pin capacitance runs of decks/pin_cap.sp.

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
  bool output_follows_input() const;  // the output rises while the related pin rises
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

// The input slew of every pin capacitance run
inline constexpr double kPinCapSlew = 100e-12;

std::vector<spice::Job> plan_pin_cap_jobs(const Corner& corner, const CellDescription& cell,
                                          const CellLibrary& library, const CellDecks& decks);

// Measurement kinds "arc" and "pin_cap"
void add_cell_measurements(spice::Measurements& registry);

inline constexpr int kPinCapMeasurementVersion = 1;

}  // namespace rove
