#include "verify/cell_timing.hpp"
#include "cells/arc_model.hpp"
#include "core/error.hpp"

#include <cmath>
#include <memory>
#include <tuple>

namespace rove {

namespace {

using nlohmann::json;

const json& field(const json& j, const std::string& key, const std::string& where) {
  if (!j.is_object() || !j.contains(key)) throw FatalError(where + " has no " + key);
  return j.at(key);
}

std::string text(const json& j, const std::string& key, const std::string& where) {
  const json& value = field(j, key, where);
  if (!value.is_string()) throw FatalError(where + " " + key + " is not a string");
  return value.get<std::string>();
}

double number(const json& j, const std::string& key, const std::string& where) {
  const json& value = field(j, key, where);
  if (!value.is_number() || !std::isfinite(value.get<double>()))
    throw FatalError(where + " " + key + " is not a finite number");
  return value.get<double>();
}

std::pair<double, double> interval(const json& j, const std::string& key, const std::string& where) {
  const json& value = field(j, key, where);
  if (!value.is_array() || value.size() != 2 || !value[0].is_number() || !value[1].is_number())
    throw FatalError(where + " " + key + " is not a pair of numbers");
  return {value[0].get<double>(), value[1].get<double>()};
}

// value, least and greatest of one edge, in farads
void read_edge(const json& pin, const std::string& edge, const std::string& where, double& value,
               std::pair<double, double>& range) {
  const json& entry = field(pin, edge, where);
  value = number(entry, "value", where + " " + edge);
  range = {number(entry, "least", where + " " + edge), number(entry, "greatest", where + " " + edge)};
}

Surface surface_of(const std::shared_ptr<const ArcModel>& model, bool transition, Edge edge) {
  if (transition) return [model, edge](double slew, double load) { return model->transition(edge, slew, load); };
  return [model, edge](double slew, double load) { return model->delay(edge, slew, load); };
}

}  // namespace

CellTiming cell_timing_from_json(const json& cell_file) {
  CellTiming timing;
  timing.name = text(cell_file, "cell", "arc file");
  const std::string where = "arc file of " + timing.name;

  const json& range = field(cell_file, "range", where);
  std::tie(timing.slew_min, timing.slew_max) = interval(range, "slew", where + " range");
  std::tie(timing.load_min, timing.load_max) = interval(range, "load", where + " range");

  const json& pins = field(cell_file, "pins", where);
  if (!pins.is_object()) throw FatalError(where + " pins is not an object");
  for (const auto& [name, pin] : pins.items()) {
    PinCap cap;
    read_edge(pin, "rise", where + " pin " + name, cap.rise, cap.rise_range);
    read_edge(pin, "fall", where + " pin " + name, cap.fall, cap.fall_range);
    timing.pins[name] = cap;
  }

  const json& arcs = field(cell_file, "arcs", where);
  if (!arcs.is_array()) throw FatalError(where + " arcs is not a list");
  for (size_t k = 0; k < arcs.size(); ++k) {
    const json& entry = arcs[k];
    const std::string at = where + " arc " + std::to_string(k);
    const json& passed = field(entry, "passed", at);
    if (!passed.is_boolean()) throw FatalError(at + " passed is not true or false");
    if (!passed.get<bool>()) continue;

    ArcTiming arc;
    arc.related = text(entry, "related", at);
    arc.output = text(entry, "output", at);
    arc.sense = text(entry, "sense", at);
    arc.kind = text(entry, "kind", at);
    if (entry.contains("when")) arc.when = text(entry, "when", at);
    const json& side = field(entry, "side_state", at);
    if (!side.is_object()) throw FatalError(at + " side_state is not an object");
    for (const auto& [pin, level] : side.items()) {
      if (!level.is_number_integer()) throw FatalError(at + " side_state " + pin + " is not 0 or 1");
      arc.side_state[pin] = level.get<int>();
    }

    std::shared_ptr<const ArcModel> model;
    try {
      model = std::make_shared<const ArcModel>(ArcModel::from_json(field(entry, "model", at)));
    } catch (const FatalError& e) {
      throw FatalError(at + " (" + arc.related + " to " + arc.output + "): " + e.what());
    }
    arc.delay_rise = surface_of(model, false, Edge::rise);
    arc.delay_fall = surface_of(model, false, Edge::fall);
    arc.transition_rise = surface_of(model, true, Edge::rise);
    arc.transition_fall = surface_of(model, true, Edge::fall);
    timing.arcs.push_back(std::move(arc));
  }
  return timing;
}

}  // namespace rove
