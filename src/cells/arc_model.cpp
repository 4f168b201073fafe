#include "cells/arc_model.hpp"
#include "core/error.hpp"

#include <algorithm>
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

ArcModel ArcModel::from_curves(double vdd, const LogRange& range, const std::optional<SlewCurve>& delay_rise,
                               const std::optional<SlewCurve>& delay_fall) {
  if (!std::isfinite(vdd) || vdd <= 0) throw FatalError("arc model: supply is not positive");
  if (!(range.slew_least > 0 && range.slew_greatest > range.slew_least && range.load_least > 0 &&
        range.load_greatest > range.load_least))
    throw FatalError("arc model: range is not positive and increasing");
  if (!delay_rise && !delay_fall) throw FatalError("arc model: no delay of either edge");
  for (const auto* curve : {&delay_rise, &delay_fall}) {
    if (!*curve) continue;
    const SlewCurve& c = **curve;
    if (c.slews.size() < 2 || c.values.size() != c.slews.size())
      throw FatalError("arc model: a slew curve needs two or more knots, each with a value");
    auto same = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fabs(b); };
    if (!same(c.slews.front(), range.slew_least) || !same(c.slews.back(), range.slew_greatest))
      throw FatalError("arc model: a slew curve must run from the range's least slew to its greatest");
    for (size_t i = 0; i < c.slews.size(); ++i) {
      if (!std::isfinite(c.values[i])) throw FatalError("arc model: a slew curve value is not finite");
      if (i > 0 && !(c.slews[i] > c.slews[i - 1])) throw FatalError("arc model: slew curve knots do not rise");
    }
  }
  ArcModel model;
  model.slew_curve_ = true;
  model.vdd_ = vdd;
  model.range_ = range;
  model.curve_rise_ = delay_rise;
  model.curve_fall_ = delay_fall;
  return model;
}

ArcModel ArcModel::from_json(const nlohmann::json& j) {
  if (j.is_object() && j.contains("form") && j.at("form") == kSlewCurveForm) {
    const auto& range = member(j, "range", "model");
    auto slew = finite_numbers(range, "slew", 2, "range");
    auto load = finite_numbers(range, "load", 2, "range");
    const auto& delay = member(j, "delay", "model");
    const auto& transition = member(j, "transition", "model");
    if (!delay.is_object() || !transition.is_object() || !transition.empty())
      throw FatalError("arc model: a slew curve has delays alone");
    std::optional<SlewCurve> curves[2];
    for (Edge edge : {Edge::rise, Edge::fall}) {
      if (!delay.contains(to_string(edge))) continue;
      const auto& knots = delay.at(to_string(edge));
      if (!knots.is_object() || !knots.contains("slews") || !knots.contains("values"))
        throw FatalError("arc model: delay " + to_string(edge) + " is not a list of slews and values");
      size_t count = knots.at("slews").is_array() ? knots.at("slews").size() : 0;
      curves[edge == Edge::rise ? 0 : 1] =
          SlewCurve{finite_numbers(knots, "slews", count, "delay " + to_string(edge)),
                    finite_numbers(knots, "values", count, "delay " + to_string(edge))};
    }
    for (const auto& item : delay.items())
      if (item.key() != "rise" && item.key() != "fall") throw FatalError("arc model: delay has an edge '" + item.key() + "'");
    return from_curves(finite_number(j, "vdd", "model"), {slew[0], slew[1], load[0], load[1]}, curves[0], curves[1]);
  }
  if (!j.is_object() || !j.contains("form") || (j.at("form") != kArcModelForm && j.at("form") != kMultiStageModelForm))
    throw FatalError(std::string("arc model: form is none of \"") + kArcModelForm + "\", \"" + kMultiStageModelForm +
                     "\" and \"" + kSlewCurveForm + "\"");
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
  if (!delay.is_object() || !transition.is_object())
    throw FatalError("arc model: delay and transition must be tables of edges");
  for (const auto& [name, table] : {std::pair<std::string, const nlohmann::json*>{"delay", &delay}, {"transition", &transition}})
    for (const auto& item : table->items())
      if (item.key() != "rise" && item.key() != "fall")
        throw FatalError("arc model: " + name + " has an edge '" + item.key() + "'");
  bool stage = model.multi_stage_;
  auto read = [&](const nlohmann::json& table, Edge edge, const std::string& what) -> std::optional<SurfaceCoefficients> {
    if (!table.contains(to_string(edge))) return std::nullopt;
    return read_surface(table.at(to_string(edge)), stage, what + " " + to_string(edge));
  };
  model.delay_rise_ = read(delay, Edge::rise, "delay");
  model.delay_fall_ = read(delay, Edge::fall, "delay");
  model.transition_rise_ = read(transition, Edge::rise, "transition");
  model.transition_fall_ = read(transition, Edge::fall, "transition");
  if (!model.delay_rise_ && !model.delay_fall_) throw FatalError("arc model: no delay of either edge");
  for (Edge edge : {Edge::rise, Edge::fall})
    if (model.has_transition(edge) && !model.has_delay(edge))
      throw FatalError("arc model: a " + to_string(edge) + " transition without its delay");
  return model;
}

nlohmann::json ArcModel::to_json() const {
  if (slew_curve_) {
    nlohmann::json delay = nlohmann::json::object();
    if (curve_rise_) delay["rise"] = {{"slews", curve_rise_->slews}, {"values", curve_rise_->values}};
    if (curve_fall_) delay["fall"] = {{"slews", curve_fall_->slews}, {"values", curve_fall_->values}};
    return {{"form", kSlewCurveForm},
            {"vdd", vdd_},
            {"range", {{"slew", {range_.slew_least, range_.slew_greatest}}, {"load", {range_.load_least, range_.load_greatest}}}},
            {"delay", delay},
            {"transition", nlohmann::json::object()}};
  }
  auto device = [](const Driver& driver) {
    return nlohmann::json{{"device", driver.device},
                          {"drive", driver.values.drive},
                          {"vth", driver.values.vth}};
  };
  nlohmann::json delay = nlohmann::json::object(), transition = nlohmann::json::object();
  for (Edge edge : {Edge::rise, Edge::fall}) {
    const auto& d = edge == Edge::rise ? delay_rise_ : delay_fall_;
    const auto& t = edge == Edge::rise ? transition_rise_ : transition_fall_;
    if (d) delay[to_string(edge)] = write_surface(*d);
    if (t) transition[to_string(edge)] = write_surface(*t);
  }
  return {{"form", multi_stage_ ? kMultiStageModelForm : kArcModelForm},
          {"vdd", vdd_},
          {"range",
           {{"slew", {range_.slew_least, range_.slew_greatest}},
            {"load", {range_.load_least, range_.load_greatest}}}},
          {"devices", {{"rise", device(rise_driver_)}, {"fall", device(fall_driver_)}}},
          {"delay", delay},
          {"transition", transition}};
}

const SurfaceCoefficients& ArcModel::surface(bool transition, Edge edge) const {
  const auto& chosen = transition ? (edge == Edge::rise ? transition_rise_ : transition_fall_)
                                  : (edge == Edge::rise ? delay_rise_ : delay_fall_);
  if (!chosen)
    throw FatalError("arc model: the arc has no " + std::string(transition ? "transition " : "delay ") + to_string(edge));
  return *chosen;
}

std::vector<Edge> ArcModel::edges() const {
  std::vector<Edge> out;
  for (Edge edge : {Edge::rise, Edge::fall})
    if (has_delay(edge)) out.push_back(edge);
  return out;
}

const ArcModel::Driver& ArcModel::driver(Edge edge) const {
  return edge == Edge::rise ? rise_driver_ : fall_driver_;
}

namespace {

// Linear in ln(slew) between knots, and along the end segment outside them
double curve_value(const SlewCurve& curve, double slew) {
  size_t i = std::upper_bound(curve.slews.begin(), curve.slews.end(), slew) - curve.slews.begin();
  i = std::min(std::max<size_t>(i, 1), curve.slews.size() - 1);
  double x0 = std::log(curve.slews[i - 1]), x1 = std::log(curve.slews[i]);
  double fraction = (std::log(slew) - x0) / (x1 - x0);
  return curve.values[i - 1] + fraction * (curve.values[i] - curve.values[i - 1]);
}

}  // namespace

double ArcModel::delay(Edge edge, double slew, double load) const {
  if (slew_curve_) {
    const auto& curve = edge == Edge::rise ? curve_rise_ : curve_fall_;
    if (!curve) throw FatalError("arc model: the arc has no delay " + to_string(edge));
    return curve_value(*curve, slew);
  }
  return surface_value(surface(false, edge), driver(edge).values, range_, slew, load);
}

double ArcModel::transition(Edge edge, double slew, double load) const {
  return surface_value(surface(true, edge), driver(edge).values, range_, slew, load);
}

}  // namespace rove
