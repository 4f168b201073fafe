#include "cells/arc_jobs.hpp"
#include "cells/arc_measure.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "spice/pool.hpp"

#include <algorithm>
#include <cmath>

namespace rove {

namespace {

using json = nlohmann::json;

json common_values(const Corner& corner, const CellDescription& cell, const CellDecks& decks) {
  std::string options;
  for (const auto& option : decks.options) options += ".option " + option + "\n";
  return {{"corner", corner.name}, {"models", decks.models}, {"cell_spice", decks.cell_spice},
          {"temp", corner.temp},   {"options", options},     {"vdd", corner.vdd},
          {"cell", cell.name}};
}

double parameter(const spice::Job& job, const std::string& name) {
  for (const auto& [key, value] : job.parameters)
    if (key == name) return value;
  throw PointError(job.id + ": the job sets no parameter " + name);
}

json measure_arc_job(const spice::Job& job, const spice::Result& result) {
  if (!job.context.contains("vdd") || !job.context.at("vdd").is_number() || !job.context.contains("load") ||
      !job.context.at("load").is_number() || !job.context.contains("output_follows_input") ||
      !job.context.at("output_follows_input").is_boolean())
    throw PointError(job.id + ": the job context gives no supply, load or output direction");
  ArcStimulus stimulus;
  stimulus.vdd = job.context.at("vdd").get<double>();
  stimulus.slew = parameter(job, "slew");
  stimulus.load = job.context.at("load").get<double>();
  double wait = parameter(job, "wait");
  double fall_start = ArcStimulus::kLead + stimulus.ramp() + wait;

  const auto& time = spice::vector_of(job, result, "time");
  const auto& input = spice::vector_of(job, result, "v(in)");
  const auto& output = spice::vector_of(job, result, "v(out)");
  ArcMeasurement measurement;
  double step = 0;
  try {
    check_input_ramps(time, input, stimulus, fall_start);
    measurement = measure_arc(time, input, output, stimulus.vdd, fall_start);
    bool follows = job.context.at("output_follows_input").get<bool>();
    if ((measurement.first.edge == Edge::rise) != follows)
      throw PointError(std::string("edge check: the output ") + (follows ? "fell" : "rose") +
                       " while the related pin rose, against the cell's function");
    step = max_step_of(job.analysis);
  } catch (const PointError& e) {
    throw PointError(job.id + ": " + e.what());
  }

  double fastest = std::min(measurement.first.transition, measurement.second.transition);
  if (step > fastest / ArcStimulus::kStepsPerOutputEdge * (1 + 1e-9)) {
    double finer = fastest / ArcStimulus::kStepsPerOutputRerun;
    throw spice::FinerStep(job.id + ": step " + precise_number(step) + " s is longer than the " +
                               precise_number(fastest) + " s output transition over " +
                               std::to_string(ArcStimulus::kStepsPerOutputEdge),
                           stimulus.analysis(finer), stimulus.max_points(finer));
  }
  json values = measurement.values();
  values["step"] = step;
  return values;
}

json measure_pin_cap_job(const spice::Job& job, const spice::Result& result) {
  if (!job.context.contains("vdd") || !job.context.at("vdd").is_number())
    throw PointError(job.id + ": the job context gives no supply");
  PinCapStimulus stimulus;
  stimulus.slew = parameter(job, "slew");
  stimulus.settle = parameter(job, "tsettle");
  PinCapJob pin_job;
  pin_job.cell = job.context.value("cell", "");
  pin_job.pin = job.context.value("pin", "");
  try {
    pin_job.side_state = state_from_json(job.context.value("side_state", json()));
  } catch (const FatalError& e) {
    throw PointError(job.id + ": " + e.what());
  }
  const auto& time = spice::vector_of(job, result, "time");
  const auto& current = spice::vector_of(job, result, "i(vin)");
  PinStateCapacitance state = measure_pin_state(time, current, stimulus, job.context.at("vdd").get<double>(), pin_job);
  return {{"rise", state.rise}, {"fall", state.fall}};
}

}  // namespace

std::string ArcState::name() const {
  std::string out = arc->name();
  if (!side_state.empty()) out += " " + describe_state(side_state);
  return out;
}

std::string ArcState::key() const {
  std::string out = arc->name();
  std::replace(out.begin(), out.end(), ' ', ':');
  std::string state;
  for (const auto& [pin, high] : side_state) state += (state.empty() ? "" : ",") + pin + "=" + (high ? "1" : "0");
  return state.empty() ? out : out + ":" + state;
}

bool ArcState::output_follows_input() const {
  LogicFunction function = LogicFunction::parse(cell->pin(arc->output).function);
  LogicState low = side_state, high = side_state;
  low[arc->related] = false;
  high[arc->related] = true;
  bool before = function.evaluate(low), after = function.evaluate(high);
  if (before == after)
    throw FatalError(cell->name + " " + name() + ": the side state does not sensitise the arc");
  return after;
}

std::vector<ArcState> arc_states(const CellDescription& cell) {
  std::vector<ArcState> states;
  for (const auto& arc : cell.arcs) {
    if (arc.kind != ArcKind::combinational)
      throw FatalError(cell.name + " " + arc.name() + ": only combinational arcs are characterised so far");
    if (arc.side_states.empty()) {
      states.push_back({&cell, &arc, {}});
      continue;
    }
    for (const auto& state : arc.side_states) states.push_back({&cell, &arc, state});
  }
  return states;
}

std::vector<ArcState> corner_arc_states(const CellLibrary& library, const std::vector<std::string>& cells,
                                        const Corner& corner) {
  std::vector<ArcState> all;
  for (const auto& name : cells) {
    auto states = arc_states(library.cell(name));
    all.insert(all.end(), states.begin(), states.end());
  }
  if (corner.arcs.empty()) return all;

  std::vector<ArcState> chosen;
  for (const auto& wanted : corner.arcs) {
    size_t before = chosen.size();
    for (const auto& state : all)
      if (state.cell->name + " " + state.arc->name() == wanted) chosen.push_back(state);
    if (chosen.size() == before)
      throw FatalError("corner " + corner.name + ": '" + wanted + "' is no arc of the profile's cells");
  }
  return chosen;
}

std::vector<spice::Job> plan_arc_jobs(const Corner& corner, const ArcState& state, const CellLibrary& library,
                                      const std::vector<SlewLoad>& points, const std::string& set,
                                      const CellDecks& decks) {
  const CellDescription& cell = *state.cell;
  std::map<std::string, std::string> nodes = {{state.arc->related, "in"},
                                              {state.arc->output, "out"},
                                              {library.power_pin, "vdd"},
                                              {library.ground_pin, "vss"}};
  for (const auto& [pin, high] : state.side_state) nodes[pin] = high ? "vdd" : "vss";

  json values = common_values(corner, cell, decks);
  values["arc"] = state.arc->name();
  values["state"] = describe_state(state.side_state);
  values["ports"] = instance_nodes(cell, nodes);
  bool follows = state.output_follows_input();

  std::vector<spice::Job> jobs;
  for (size_t i = 0; i < points.size(); ++i) {
    ArcStimulus stimulus;
    stimulus.vdd = corner.vdd;
    stimulus.slew = points[i].first;
    stimulus.load = points[i].second;

    spice::Job job;
    job.id = corner.name + "/" + cell.name + "/" + state.key() + "/" + set + "/" + std::to_string(i);
    job.measure = "arc";
    job.deck = "arc.sp";
    job.deck_values = values;
    job.parameters = {{"slew", stimulus.slew}, {"wait", stimulus.wait()}};
    job.alters = {{"cload", "capacitance", {stimulus.load}}};
    job.analysis = stimulus.analysis(stimulus.step());
    job.saves = {"v(in)", "v(out)"};
    job.max_points = stimulus.max_points();
    job.context = {{"corner", corner.name},
                   {"cell", cell.name},
                   {"arc", state.name()},
                   {"vdd", corner.vdd},
                   {"output_follows_input", follows},
                   {"slew", stimulus.slew},
                   {"load", stimulus.load}};
    jobs.push_back(job);
  }
  return jobs;
}

std::vector<spice::Job> plan_pin_cap_jobs(const Corner& corner, const CellDescription& cell,
                                          const CellLibrary& library, const CellDecks& decks) {
  PinCapStimulus stimulus;
  stimulus.slew = kPinCapSlew;
  double step = stimulus.ramp() / 50;
  std::vector<spice::Job> jobs;
  for (const auto& planned : plan_pin_capacitance(cell, library.power_pin, library.ground_pin)) {
    json values = common_values(corner, cell, decks);
    values["pin"] = planned.pin;
    values["state"] = describe_state(planned.side_state);
    values["ports"] = planned.ports;

    spice::Job job;
    job.id = corner.name + "/" + cell.name + "/pin " + planned.pin + " " + describe_state(planned.side_state);
    job.measure = "pin_cap";
    job.deck = "pin_cap.sp";
    job.deck_values = values;
    job.parameters = {{"slew", stimulus.slew}, {"tsettle", stimulus.settle}};
    job.analysis = "tran " + precise_number(step) + " " + precise_number(stimulus.stop()) + " 0 " + precise_number(step);
    job.saves = {"i(vin)"};
    job.max_points = 4 * static_cast<long>(std::ceil(stimulus.stop() / step)) + 20000;
    job.context = {{"corner", corner.name},
                   {"cell", cell.name},
                   {"pin", planned.pin},
                   {"side_state", state_json(planned.side_state)},
                   {"sensitising", planned.sensitising},
                   {"vdd", corner.vdd}};
    jobs.push_back(job);
  }
  return jobs;
}

void add_cell_measurements(spice::Measurements& registry) {
  registry["arc"] = {kArcMeasurementVersion, measure_arc_job};
  registry["pin_cap"] = {kPinCapMeasurementVersion, measure_pin_cap_job};
}

}  // namespace rove
