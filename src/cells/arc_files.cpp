#include "cells/arc_files.hpp"
#include "core/error.hpp"

#include <cmath>
#include <set>
#include <sstream>

namespace rove {

namespace {

using json = nlohmann::json;

std::string text(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

double change_pct(double fresh, double committed) {
  return 100 * std::fabs(fresh - committed) / std::fabs(committed);
}

}  // namespace

const json& array_member(const json& j, const std::string& key, const std::string& where) {
  if (!j.is_object() || !j.contains(key) || !j.at(key).is_array())
    throw FatalError(where + " has no list " + key);
  return j.at(key);
}

std::string string_member(const json& j, const std::string& key, const std::string& where) {
  if (!j.is_object() || !j.contains(key) || !j.at(key).is_string() || j.at(key).get<std::string>().empty())
    throw FatalError(where + " has no name " + key);
  return j.at(key).get<std::string>();
}

double positive_member(const json& j, const std::string& key, const std::string& where) {
  if (!j.is_object() || !j.contains(key) || !j.at(key).is_number())
    throw FatalError(where + " has no number " + key);
  double value = j.at(key).get<double>();
  if (!std::isfinite(value) || value <= 0) throw FatalError(where + " " + key + " " + text(value) + " is not positive");
  return value;
}

HoldoutSummary judge_holdout(const ArcModel& model, const std::vector<SlewLoad>& points,
                             const std::vector<json>& simulated) {
  if (points.size() != simulated.size() || points.empty())
    throw PointError("hold-out: " + std::to_string(points.size()) + " points but " +
                     std::to_string(simulated.size()) + " measurements");
  HoldoutSummary summary;
  std::vector<HoldoutPoint> delays, transitions;
  for (size_t i = 0; i < points.size(); ++i) {
    if (!simulated[i].is_object()) throw PointError("hold-out point " + std::to_string(i) + " is not a table of values");
    for (Quantity quantity : {Quantity::delay, Quantity::transition}) {
      for (Edge edge : {Edge::rise, Edge::fall}) {
        std::string name = to_string(quantity) + "_" + to_string(edge);
        bool modelled = quantity == Quantity::delay ? model.has_delay(edge) : model.has_transition(edge);
        bool measured = simulated[i].contains(name);
        if (modelled != measured)
          throw PointError("hold-out point " + std::to_string(i) + (measured ? " gives " : " has no ") + name +
                           (modelled ? ", which the model has" : ", which the model lacks"));
        if (!modelled) continue;
        if (!simulated[i].at(name).is_number())
          throw PointError("hold-out point " + std::to_string(i) + " has no number " + name);
        HoldoutPoint point = compare_point(model, points[i].first, points[i].second, edge, quantity,
                                           simulated[i].at(name).get<double>());
        (quantity == Quantity::delay ? delays : transitions).push_back(point);
        summary.points.push_back(point);
      }
    }
  }
  summary.worst_delay = worst_point(delays);
  summary.has_transition = !transitions.empty();
  if (summary.has_transition) summary.worst_transition = worst_point(transitions);
  summary.passed = true;
  for (const auto& point : summary.points) summary.passed = summary.passed && point.ratio <= 1;
  return summary;
}

json holdout_json(const HoldoutSummary& holdout) {
  json points = json::array();
  for (const auto& point : holdout.points) points.push_back(to_json(point));
  auto worst = [](const HoldoutPoint& point) {
    json j = to_json(point);
    j["ratio"] = std::isfinite(point.ratio) ? json(point.ratio) : json(nullptr);
    return j;
  };
  json out = {{"worst_delay", worst(holdout.worst_delay)}, {"passed", holdout.passed}, {"points", points}};
  if (holdout.has_transition) out["worst_transition"] = worst(holdout.worst_transition);
  return out;
}

json arc_entry(const std::string& name, const std::string& key, const std::string& related, const std::string& output,
               const std::string& sense, const LogicState& side_state, const ArcFit& fit,
               const HoldoutSummary& holdout) {
  json surfaces = json::object();
  for (const auto& [name, surface] : fit.surfaces) surfaces[name] = to_json(surface);
  return {{"name", name},
          {"key", key},
          {"related", related},
          {"output", output},
          {"sense", sense},
          {"side_state", state_json(side_state)},
          {"model", fit.model.to_json()},
          {"training", {{"worst_ratio", fit.training_worst_ratio}, {"surfaces", surfaces}}},
          {"held_out", holdout_json(holdout)}};
}

json pin_entry(const PinCapacitance& pin) {
  auto range = [](const CapacitanceRange& r) {
    return json{{"value", r.value}, {"least", r.least}, {"greatest", r.greatest}};
  };
  json states = json::array();
  for (const auto& state : pin.states)
    states.push_back({{"side_state", state_json(state.side_state)},
                      {"sensitising", state.sensitising},
                      {"rise", state.rise},
                      {"fall", state.fall}});
  return {{"pin", pin.pin}, {"rise", range(pin.rise)}, {"fall", range(pin.fall)}, {"states", states}};
}

void check_cell_file(const json& file, const std::string& where) {
  if (!file.is_object()) throw FatalError(where + " is not a JSON object");
  string_member(file, "stamp", where);
  string_member(file, "cell", where);
  std::set<std::string> keys;
  for (const auto& arc : array_member(file, "arcs", where)) {
    std::string key = string_member(arc, "key", where + " arc");
    if (!keys.insert(key).second) throw FatalError(where + " holds arc " + key + " twice");
    if (!arc.contains("model")) throw FatalError(where + " arc " + key + " has no model");
    try {
      ArcModel::from_json(arc.at("model"));
    } catch (const FatalError& e) {
      throw FatalError(where + " arc " + key + ": " + e.what());
    }
  }
  std::set<std::string> pins;
  for (const auto& pin : array_member(file, "pins", where)) {
    std::string name = string_member(pin, "pin", where + " pin");
    if (!pins.insert(name).second) throw FatalError(where + " holds pin " + name + " twice");
    for (const char* edge : {"rise", "fall"}) {
      if (!pin.contains(edge)) throw FatalError(where + " pin " + name + " has no " + edge + " capacitance");
      std::string at = where + " pin " + name + " " + edge;
      double value = positive_member(pin.at(edge), "value", at);
      double least = positive_member(pin.at(edge), "least", at);
      double greatest = positive_member(pin.at(edge), "greatest", at);
      if (!(least <= value && value <= greatest)) throw FatalError(at + " value lies outside its range");
    }
  }
}

ArcModel arc_model_of(const json& file, const std::string& key) {
  for (const auto& arc : array_member(file, "arcs", "arc file"))
    if (arc.value("key", "") == key) return ArcModel::from_json(arc.at("model"));
  throw FatalError("arc file of " + file.value("cell", std::string("a cell")) + " has no arc " + key);
}

json release_cell_model(const json& stage_file) {
  json model = stage_file;
  model.erase("cost");
  for (auto& arc : model.at("arcs")) {
    arc.at("held_out").erase("points");
    if (arc.contains("dense_line")) arc.at("dense_line").erase("points");
  }
  return model;
}

json merge_cell_models(const json& committed, const json& fresh) {
  json merged = committed;
  for (const char* list : {"arcs", "pins"}) {
    const char* id = std::string(list) == "arcs" ? "key" : "pin";
    for (const auto& item : array_member(fresh, list, "fresh arc file")) {
      bool replaced = false;
      for (auto& old : merged.at(list))
        if (old.value(id, "") == item.value(id, "")) {
          old = item;
          replaced = true;
        }
      if (!replaced) merged.at(list).push_back(item);
    }
  }
  return merged;
}

std::vector<std::string> compare_cell_models(const json& fresh, const json& committed) {
  std::vector<std::string> differences;
  std::string cell = fresh.value("cell", std::string("?"));
  for (const auto& arc : array_member(fresh, "arcs", "fresh arc file")) {
    std::string key = arc.value("key", "");
    ArcModel a = ArcModel::from_json(arc.at("model"));
    ArcModel b;
    try {
      b = arc_model_of(committed, key);
    } catch (const FatalError& e) {
      differences.push_back(cell + " " + key + ": the committed model has no such arc");
      continue;
    }
    double worst = 0;
    std::string where;
    bool same_surfaces = true;
    for (Edge edge : {Edge::rise, Edge::fall})
      same_surfaces = same_surfaces && a.has_delay(edge) == b.has_delay(edge) && a.has_transition(edge) == b.has_transition(edge);
    if (!same_surfaces) {
      differences.push_back(cell + " " + key + ": the committed model has other edges or quantities");
      continue;
    }
    for (const auto& [slew, load] : holdout_points(a.range()))
      for (Edge edge : {Edge::rise, Edge::fall})
        for (Quantity quantity : {Quantity::delay, Quantity::transition}) {
          if (!(quantity == Quantity::delay ? a.has_delay(edge) : a.has_transition(edge))) continue;
          double x = quantity == Quantity::delay ? a.delay(edge, slew, load) : a.transition(edge, slew, load);
          double y = quantity == Quantity::delay ? b.delay(edge, slew, load) : b.transition(edge, slew, load);
          double change = change_pct(x, y);
          if (!(change <= worst)) {
            worst = std::isfinite(change) ? change : INFINITY;
            where = to_string(quantity) + " " + to_string(edge) + " at " + text(slew * 1e12) + " ps and " +
                    text(load * 1e15) + " fF is " + text(x * 1e12) + " ps where the committed model gives " +
                    text(y * 1e12) + " ps";
          }
        }
    if (!(worst <= kArcReproduction))
      differences.push_back(cell + " " + key + ": " + where + " (" + text(worst) + "%, limit " + text(kArcReproduction) + "%)");
  }
  for (const auto& pin : array_member(fresh, "pins", "fresh arc file")) {
    std::string name = pin.value("pin", "");
    const json* old = nullptr;
    for (const auto& item : array_member(committed, "pins", "committed arc file"))
      if (item.value("pin", "") == name) old = &item;
    if (!old) {
      differences.push_back(cell + " pin " + name + ": the committed model has no such pin");
      continue;
    }
    for (const char* edge : {"rise", "fall"})
      for (const char* field : {"value", "least", "greatest"}) {
        double x = pin.at(edge).at(field).get<double>(), y = old->at(edge).at(field).get<double>();
        double change = change_pct(x, y);
        if (!(change <= kArcReproduction))
          differences.push_back(cell + " pin " + name + " " + edge + " " + field + " capacitance is " + text(x * 1e15) +
                                " fF where the committed model has " + text(y * 1e15) + " fF (" + text(change) +
                                "%, limit " + text(kArcReproduction) + "%)");
      }
  }
  return differences;
}

size_t slowest_state(const std::vector<ArcModel>& states, Edge edge, double slew, double load) {
  if (states.empty()) throw FatalError("slowest state: no side state");
  size_t slowest = 0;
  for (size_t i = 1; i < states.size(); ++i)
    if (states[i].delay(edge, slew, load) > states[slowest].delay(edge, slew, load)) slowest = i;
  return slowest;
}

}  // namespace rove
