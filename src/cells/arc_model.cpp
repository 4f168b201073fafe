#include "cells/arc_model.hpp"
#include "core/error.hpp"

#include <cmath>

namespace rove {

namespace {

double finite_number(const nlohmann::json& j, const std::string& key, const std::string& where) {
  if (!j.is_object() || !j.contains(key) || !j.at(key).is_number())
    throw FatalError("arc model: " + where + " has no number " + key);
  double value = j.at(key).get<double>();
  if (!std::isfinite(value)) throw FatalError("arc model: " + where + " " + key + " is not finite");
  return value;
}

std::vector<double> finite_numbers(const nlohmann::json& j, const std::string& key, size_t count,
                                   const std::string& where) {
  if (!j.is_object() || !j.contains(key) || !j.at(key).is_array() || j.at(key).size() != count)
    throw FatalError("arc model: " + where + " " + key + " is not a list of " +
                     std::to_string(count) + " numbers");
  std::vector<double> values;
  for (const auto& item : j.at(key)) {
    if (!item.is_number() || !std::isfinite(item.get<double>()))
      throw FatalError("arc model: " + where + " " + key + " holds a value that is not a finite number");
    values.push_back(item.get<double>());
  }
  return values;
}

const nlohmann::json& member(const nlohmann::json& j, const std::string& key, const std::string& where) {
  if (!j.is_object() || !j.contains(key)) throw FatalError("arc model: " + where + " has no " + key);
  return j.at(key);
}

SurfaceCoefficients read_surface(const nlohmann::json& j, bool multi_stage, const std::string& where) {
  SurfaceCoefficients surface;
  surface.base = finite_numbers(j, "base", kBaseCoefficients, where);
  surface.correction = finite_numbers(j, "correction", kCorrectionCoefficients, where);
  if (multi_stage) {
    surface.stage = finite_numbers(j, "stage", kStageCoefficients, where);
    if (!(surface.stage[3] > 0)) throw FatalError("arc model: " + where + " input-stage knee is not positive");
  } else if (j.contains("stage")) {
    throw FatalError("arc model: " + where + " has an input stage, but the form has none");
  }
  return surface;
}

nlohmann::json write_surface(const SurfaceCoefficients& surface) {
  nlohmann::json j = {{"base", surface.base}, {"correction", surface.correction}};
  if (!surface.stage.empty()) j["stage"] = surface.stage;
  return j;
}

}  // namespace

std::string to_string(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

ArcModel ArcModel::from_json(const nlohmann::json& j) {
  if (!j.is_object() || !j.contains("form") || (j.at("form") != kArcModelForm && j.at("form") != kMultiStageModelForm))
    throw FatalError(std::string("arc model: form is neither \"") + kArcModelForm + "\" nor \"" +
                     kMultiStageModelForm + "\"");
  ArcModel model;
  model.multi_stage_ = j.at("form") == kMultiStageModelForm;
  model.vdd_ = finite_number(j, "vdd", "model");
  if (model.vdd_ <= 0) throw FatalError("arc model: supply is not positive");

  const auto& range = member(j, "range", "model");
  auto slew = finite_numbers(range, "slew", 2, "range");
  auto load = finite_numbers(range, "load", 2, "range");
  if (!(slew[0] > 0 && slew[1] > slew[0] && load[0] > 0 && load[1] > load[0]))
    throw FatalError("arc model: range is not positive and increasing");
  model.range_ = {slew[0], slew[1], load[0], load[1]};

  const auto& devices = member(j, "devices", "model");
  for (Edge edge : {Edge::rise, Edge::fall}) {
    std::string where = "devices " + to_string(edge);
    const auto& entry = member(devices, to_string(edge), "devices");
    Driver& driver = edge == Edge::rise ? model.rise_driver_ : model.fall_driver_;
    const auto& name = member(entry, "device", where);
    if (!name.is_string()) throw FatalError("arc model: " + where + " device is not a name");
    driver.device = name.get<std::string>();
    driver.values = {model.vdd_, finite_number(entry, "drive", where), finite_number(entry, "vth", where)};
    if (driver.values.drive <= 0) throw FatalError("arc model: " + where + " drive is not positive");
  }

  const auto& delay = member(j, "delay", "model");
  const auto& transition = member(j, "transition", "model");
  bool stage = model.multi_stage_;
  model.delay_rise_ = read_surface(member(delay, "rise", "delay"), stage, "delay rise");
  model.delay_fall_ = read_surface(member(delay, "fall", "delay"), stage, "delay fall");
  model.transition_rise_ = read_surface(member(transition, "rise", "transition"), stage, "transition rise");
  model.transition_fall_ = read_surface(member(transition, "fall", "transition"), stage, "transition fall");
  return model;
}

nlohmann::json ArcModel::to_json() const {
  auto device = [](const Driver& driver) {
    return nlohmann::json{{"device", driver.device},
                          {"drive", driver.values.drive},
                          {"vth", driver.values.vth}};
  };
  return {{"form", multi_stage_ ? kMultiStageModelForm : kArcModelForm},
          {"vdd", vdd_},
          {"range",
           {{"slew", {range_.slew_least, range_.slew_greatest}},
            {"load", {range_.load_least, range_.load_greatest}}}},
          {"devices", {{"rise", device(rise_driver_)}, {"fall", device(fall_driver_)}}},
          {"delay", {{"rise", write_surface(delay_rise_)}, {"fall", write_surface(delay_fall_)}}},
          {"transition",
           {{"rise", write_surface(transition_rise_)}, {"fall", write_surface(transition_fall_)}}}};
}

const SurfaceCoefficients& ArcModel::surface(bool transition, Edge edge) const {
  if (transition) return edge == Edge::rise ? transition_rise_ : transition_fall_;
  return edge == Edge::rise ? delay_rise_ : delay_fall_;
}

const ArcModel::Driver& ArcModel::driver(Edge edge) const {
  return edge == Edge::rise ? rise_driver_ : fall_driver_;
}

double ArcModel::delay(Edge edge, double slew, double load) const {
  return surface_value(surface(false, edge), driver(edge).values, range_, slew, load);
}

double ArcModel::transition(Edge edge, double slew, double load) const {
  return surface_value(surface(true, edge), driver(edge).values, range_, slew, load);
}

}  // namespace rove
