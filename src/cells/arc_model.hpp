#pragma once
#include "cells/delay_form.hpp"

#include <nlohmann/json.hpp>

#include <optional>
#include <string>
#include <vector>

namespace rove {

enum class Edge { rise, fall };  // of the output

// Names of the model forms in the arc files; a file of another form is refused
inline constexpr const char* kArcModelForm = "base times exp(P3 + u4)";
inline constexpr const char* kMultiStageModelForm = "base times exp(P3 + u4) plus input stage";
inline constexpr const char* kSlewCurveForm = "measured slew curve, linear in ln(slew), flat in load";

// Knots of a measured slew curve, slews rising from the range's least to its greatest
struct SlewCurve {
  std::vector<double> slews, values;  // s
};

std::string to_string(Edge edge);

// Delay and output slew of one arc and side state, in seconds, from input slew (s, 20 to 80%)
// and load (F). Built from the stage file, so that views and checks evaluate exactly the
// model the arcs stage fitted.
class ArcModel {
 public:
  static ArcModel from_json(const nlohmann::json& j);  // throws FatalError on a garbled model
  nlohmann::json to_json() const;

  // An arc may give one output edge only (clear, preset, one data state of a three-state
  // arc), and a disable has no transition; asking for a surface it lacks throws FatalError
  double delay(Edge edge, double slew, double load) const;
  double transition(Edge edge, double slew, double load) const;
  bool has_delay(Edge edge) const {
    return edge == Edge::rise ? delay_rise_.has_value() || curve_rise_.has_value()
                              : delay_fall_.has_value() || curve_fall_.has_value();
  }
  bool has_transition(Edge edge) const {
    return (edge == Edge::rise ? transition_rise_ : transition_fall_).has_value();
  }
  std::vector<Edge> edges() const;  // those with a delay
  bool slew_curve() const { return slew_curve_; }

  // A model of the measured slew curve form; throws FatalError on knots that do not rise
  // over exactly the range's slews or values that are not finite
  static ArcModel from_curves(double vdd, const LogRange& range, const std::optional<SlewCurve>& delay_rise,
                              const std::optional<SlewCurve>& delay_fall);

  const LogRange& range() const { return range_; }  // the characterised slew and load
  bool multi_stage() const { return multi_stage_; }

 private:
  struct Driver {
    std::string device;  // sg13_lv_pmos for a rising output
    SurfaceDevice values;
  };

  const SurfaceCoefficients& surface(bool transition, Edge edge) const;
  const Driver& driver(Edge edge) const;

  double vdd_ = 0;
  bool multi_stage_ = false;
  LogRange range_;
  Driver rise_driver_, fall_driver_;
  std::optional<SurfaceCoefficients> delay_rise_, delay_fall_, transition_rise_, transition_fall_;
  bool slew_curve_ = false;
  std::optional<SlewCurve> curve_rise_, curve_fall_;  // the delays of a slew curve model
};

}  // namespace rove
