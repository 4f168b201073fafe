#pragma once
#include "cells/arc_model.hpp"
#include "cells/arc_plan.hpp"
#include "cells/delay_fit.hpp"
#include "cells/pin_capacitance.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace rove {

// The arc file of one cell at one corner (build/arcs/CORNER/CELL.json, and without its
// per-point lists models/CORNER/CELL.json): each arc and side state with its model and
// errors, and each input pin's capacitance.

inline constexpr int kArcFitVersion = 3;
inline constexpr int kMultiStageFitVersion = 2;  // stamps of multi-stage cells only

// Members of a model file; a missing or mistyped one throws FatalError naming where and key
const nlohmann::json& array_member(const nlohmann::json& j, const std::string& key, const std::string& where);
std::string string_member(const nlohmann::json& j, const std::string& key, const std::string& where);
double positive_member(const nlohmann::json& j, const std::string& key, const std::string& where);
inline constexpr double kArcReproduction = 0.1;  // %, a fresh model against the committed one

struct HoldoutSummary {
  std::vector<HoldoutPoint> points;  // every held-out point, each edge and quantity the arc has
  HoldoutPoint worst_delay;
  HoldoutPoint worst_transition;     // only where the arc has a transition
  bool has_transition = true;
  bool passed = false;  // every point within 5 % or 2 ps
};

// Compares the model at each held-out point with its direct run. simulated holds, per point,
// exactly the values of the surfaces the model has (delay_rise, delay_fall, transition_rise,
// transition_fall), as the measurement gives them. Throws PointError on lists of other
// lengths, a missing value or one the model has no surface for.
HoldoutSummary judge_holdout(const ArcModel& model, const std::vector<SlewLoad>& points,
                             const std::vector<nlohmann::json>& simulated);

// Worst delay and, where the arc has one, transition, the verdict and every point
nlohmann::json holdout_json(const HoldoutSummary& holdout);

// One arcs entry: names, model, training and held-out figures
nlohmann::json arc_entry(const std::string& name, const std::string& key, const std::string& related,
                         const std::string& output, const std::string& sense, const LogicState& side_state,
                         const ArcFit& fit, const HoldoutSummary& holdout);

nlohmann::json pin_entry(const PinCapacitance& pin);

// Checks the shape of a cell file and every model in it; a missing field, a garbled model or
// a capacitance that is not positive is a FatalError naming the file
void check_cell_file(const nlohmann::json& file, const std::string& where);

// The model of the arcs entry with this key; a FatalError names a missing key
ArcModel arc_model_of(const nlohmann::json& file, const std::string& key);

// The release file: the stage file without per-point lists and cost
nlohmann::json release_cell_model(const nlohmann::json& stage_file);

// The committed file with every arc and pin that the fresh file holds put in its place
nlohmann::json merge_cell_models(const nlohmann::json& committed, const nlohmann::json& fresh);

// Differences between the fresh arcs and pins and the committed ones: model delay and
// transition of both edges at every held-out point, and pin capacitances, each within
// kArcReproduction. An arc or pin of the fresh file that the committed one lacks is a
// difference. Empty when they agree.
std::vector<std::string> compare_cell_models(const nlohmann::json& fresh, const nlohmann::json& committed);

// Index of the side state whose model gives the greatest delay of the edge at the point;
// the first wins a tie. Throws FatalError on an empty list.
size_t slowest_state(const std::vector<ArcModel>& states, Edge edge, double slew, double load);

}  // namespace rove
