#include "cells/arc_jobs.hpp"
#include "cells/arc_measure.hpp"
#include "cells/step_guide.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "spice/pool.hpp"

#include <algorithm>
#include <cctype>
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

// Deck values of a run whose related pin is on `in` and measured output on `out`, with the side
// pins at their rails
json related_deck_values(const Corner& corner, const ArcState& state, const CellLibrary& library,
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
  return values;
}

// Lower-case node of an input pin that a source drives
std::string source_node(const std::string& pin) {
  std::string node = "n_";
  for (char c : pin) node += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return node;
}

Waveform constant(double level) { return {0.0, level, 1e-9, level}; }

// A level until start, then a ramp to the other level
Waveform ramp_at(double from, double to, double start, double ramp) { return {0.0, from, start, from, start + ramp, to}; }

// A step longer than the fastest output transition over kStepsPerOutputEdge sends the point
// back to the worker at that transition over kStepsPerOutputRerun
void check_step(const spice::Job& job, double step, double fastest, double stop) {
  if (!(step > fastest / ArcStimulus::kStepsPerOutputEdge * (1 + 1e-9))) return;
  double finer = fastest / ArcStimulus::kStepsPerOutputRerun;
  throw spice::FinerStep(job.id + ": step " + precise_number(step) + " s is longer than the " + precise_number(fastest) +
                             " s output transition over " + std::to_string(ArcStimulus::kStepsPerOutputEdge),
                         transient_analysis(stop, finer), transient_points(stop, finer));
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

  check_step(job, step, std::min(measurement.first.transition, measurement.second.transition), stimulus.stop());
  json values = measurement.values();
  values["step"] = step;
  return values;
}

// The windows of a three-state or flip-flop job and their edges in its run; a context without
// what the windows need, or a failed window check, fails the point by name
struct WindowRun {
  double stop = 0, ramp = 0;
  std::vector<MeasuredWindow> windows;
  std::vector<EdgeMeasurement> measured;
};

WindowRun measure_job_windows(const spice::Job& job, const spice::Result& result) {
  const json& context = job.context;
  for (const char* key : {"vdd", "ramp", "stop"})
    if (!context.contains(key) || !context.at(key).is_number())
      throw PointError(job.id + ": the job context gives no " + key);
  if (!context.contains("windows") || !context.at("windows").is_array())
    throw PointError(job.id + ": the job context gives no windows");
  WindowRun run;
  run.stop = context.at("stop").get<double>();
  run.ramp = context.at("ramp").get<double>();
  try {
    for (const auto& window : context.at("windows")) run.windows.push_back(window_from_json(window));
    const auto& time = spice::vector_of(job, result, "time");
    run.measured = measure_windows(time, spice::vector_of(job, result, "v(in)"), spice::vector_of(job, result, "v(out)"),
                                   context.at("vdd").get<double>(), run.ramp, run.windows);
  } catch (const PointError& e) {
    throw PointError(job.id + ": " + e.what());
  }
  return run;
}

json measure_window_job(const spice::Job& job, const spice::Result& result) {
  WindowRun run = measure_job_windows(job, result);
  double step = 0;
  try {
    step = max_step_of(job.analysis);
  } catch (const PointError& e) {
    throw PointError(job.id + ": " + e.what());
  }

  double fastest = 0;
  for (const EdgeMeasurement& edge : run.measured)
    if (fastest == 0 || edge.transition < fastest) fastest = edge.transition;
  if (fastest > 0) check_step(job, step, fastest, run.stop);
  json values = window_values(run.windows, run.measured);
  values["step"] = step;
  return values;
}

// A flip-flop run's windows, each checked against the longest step the run took in its lead
// and around its edge. A stretch whose step is too long sends the point back with a guide
// there.
json measure_flip_flop_job(const spice::Job& job, const spice::Result& result) {
  WindowRun run = measure_job_windows(job, result);
  const std::vector<MeasuredWindow>& windows = run.windows;
  double stop = run.stop;
  std::vector<StepGuide> guides;
  std::vector<Stretch> stretches;
  std::vector<double> steps;
  try {
    if (windows.size() * kGuidesPerWindow > static_cast<size_t>(kStepGuides))
      throw PointError(std::to_string(windows.size()) + " windows and " + std::to_string(kStepGuides) + " step guides");
    guides = job_guides(job, stop);
    for (size_t k = 0; k < windows.size(); ++k) {
      stretches.push_back(lead_stretch(run.measured[k], windows[k], run.ramp));
      stretches.push_back(edge_stretch(run.measured[k]));
    }
    const auto& time = spice::vector_of(job, result, "time");
    for (const Stretch& stretch : stretches)
      steps.push_back(stretch.end > stretch.start ? longest_step(time, stretch.start, stretch.end) : 0.0);
  } catch (const PointError& e) {
    throw PointError(job.id + ": " + e.what());
  }

  std::vector<StepGuide> wanted = guides;
  std::string why;
  for (size_t g = 0; g < stretches.size(); ++g) {
    if (!(steps[g] > stretches[g].step * (1 + 1e-9))) continue;
    wanted[g] = guide_for(stretches[g], guides[g], steps[g]);
    why += (why.empty() ? "" : "; ") + std::string("window ") + std::to_string(g / kGuidesPerWindow + 1) +
           (g % kGuidesPerWindow == 0 ? " lead" : " edge") + ": step " + precise_number(steps[g]) + " s where " +
           precise_number(stretches[g].step) + " s is the longest allowed";
  }
  if (!why.empty()) {
    std::vector<spice::Alter> alters;
    for (int g = 0; g < kStepGuides; ++g) alters.push_back({guide_element(g), "pulse", guide_pulse(wanted[g], stop)});
    throw spice::FinerStep(job.id + ": " + why, job.analysis, guided_points(stop, wanted), alters);
  }

  json values = window_values(windows, run.measured);
  double coarsest = 0;
  json placed = json::array();
  for (size_t g = 0; g < stretches.size(); ++g) {
    if (g % kGuidesPerWindow == 1) coarsest = std::max(coarsest, steps[g]);
    placed.push_back({guides[g].start, guides[g].end, guides[g].spacing});
  }
  values["step"] = coarsest;
  values["steps"] = steps;
  values["guides"] = placed;
  return values;
}

json measure_disable_job(const spice::Job& job, const spice::Result& result) {
  if (!job.context.contains("vdd") || !job.context.at("vdd").is_number())
    throw PointError(job.id + ": the job context gives no supply");
  if (!job.context.contains("window")) throw PointError(job.id + ": the job context gives no window");
  const auto& time = spice::vector_of(job, result, "time");
  const auto& related = spice::vector_of(job, result, "v(in)");
  const auto& current = spice::vector_of(job, result, "i(vhold)");
  DisableWindow window;
  DisableMeasurement measured;
  double step = 0;
  try {
    window = disable_window_from_json(job.context.at("window"));
    measured = measure_disable(time, related, current, job.context.at("vdd").get<double>(), window);
    step = max_step_of(job.analysis);
  } catch (const PointError& e) {
    throw PointError(job.id + ": " + e.what());
  }

  // The current's fall from 90% to 10% of its value before the edge stands for the output
  // transition, because the 10% crossing is interpolated on that stretch.
  check_step(job, step, measured.fall, window.stop);
  return {{"delay_" + to_string(window.edge), measured.delay},
          {"drive_current", measured.before},
          {"current_fall", measured.fall},
          {"step", step}};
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

TimingSense ArcState::sense() const {
  if (arc->kind != ArcKind::combinational) return arc->sense;
  LogicFunction function = LogicFunction::parse(cell->pin(arc->output).function);
  LogicState low = side_state, high = side_state;
  low[arc->related] = false;
  high[arc->related] = true;
  bool before = function.evaluate(low), after = function.evaluate(high);
  if (before == after)
    throw FatalError(cell->name + " " + name() + ": the side state does not sensitise the arc");
  return after ? TimingSense::positive_unate : TimingSense::negative_unate;
}

std::vector<Edge> ArcState::edges() const {
  switch (arc->kind) {
    case ArcKind::combinational:
    case ArcKind::rising_edge:
      return {Edge::rise, Edge::fall};
    case ArcKind::clear:
      return {Edge::fall};
    case ArcKind::preset:
      return {Edge::rise};
    case ArcKind::three_state_enable:
    case ArcKind::three_state_disable: {
      bool level = LogicFunction::parse(cell->pin(arc->output).function).evaluate(side_state);
      bool rises = arc->kind == ArcKind::three_state_enable ? level : !level;
      return {rises ? Edge::rise : Edge::fall};
    }
  }
  throw FatalError(cell->name + " " + name() + ": unknown arc kind");
}

SequencePlan plan_sequence(const ArcState& state, const SequenceStimulus& stimulus) {
  const CellDescription& cell = *state.cell;
  const ArcDescription& arc = *state.arc;
  const std::string where = cell.name + " " + state.name();
  double vdd = stimulus.vdd, lead = SequenceStimulus::kLead, ramp = stimulus.ramp(), setup = stimulus.setup_ramp();
  double gap = stimulus.gap;
  Edge edge = state.edges().front();
  SequencePlan plan;

  if (arc.kind == ArcKind::three_state_enable) {
    auto [pin, off_high] = active_pin(cell.pin(arc.output).three_state, where + " three_state");
    if (pin != arc.related) throw FatalError(where + ": the output is switched by " + pin);
    double off = off_high ? vdd : 0.0, on = vdd - off;
    plan.sources.push_back({arc.related, ramp_at(off, on, lead, ramp)});
    plan.control = Waveform{0.0, 1.0, lead, 1.0, lead + 1e-12, 0.0};
    plan.stop = lead + ramp + stimulus.wait();
    MeasuredWindow window;
    window.from = lead;
    window.to = plan.stop;
    window.related_start = lead;
    window.related_rising = !off_high;
    window.output_edge = edge;
    plan.windows.push_back(window);
    return plan;
  }

  if (arc.kind == ArcKind::three_state_disable) throw FatalError(where + ": a disable is planned by plan_disable");
  if (arc.kind == ArcKind::combinational) throw FatalError(where + ": a combinational arc has no sequence");
  const FlipFlopDescription& ff = *cell.ff;
  if (!ff.preset.empty()) throw FatalError(where + ": a flip-flop with a preset pin is not characterised");
  auto [clock, clock_high] = active_pin(ff.clocked_on, where + " clocked_on");
  auto [data, data_high] = active_pin(ff.next_state, where + " next_state");
  if (!clock_high || !data_high) throw FatalError(where + ": only a rising clock and next_state D are characterised");
  if (ff.clear.empty()) throw FatalError(where + ": the flip-flop has no clear to start it from a known state");
  auto [reset, reset_high] = active_pin(ff.clear, where + " clear");
  double asserted = reset_high ? vdd : 0.0, released = vdd - asserted;
  bool is_state = output_is_state(cell, arc.output);
  double wait = stimulus.flip_flop_wait();

  // reset, released before anything else moves
  double released_at = lead + setup;
  Waveform reset_wave = ramp_at(asserted, released, lead, setup);
  Waveform clock_wave, data_wave;
  double first_clock = released_at + gap;
  if (arc.kind == ArcKind::rising_edge) {
    // D at 1 is clocked in, then D at 0 while the clock is high, and clocked in again
    double data_falls = first_clock + ramp + wait;
    double clock_falls = data_falls + setup + gap;
    double second_clock = clock_falls + setup + gap;
    plan.stop = second_clock + ramp + wait;
    clock_wave = {0.0, 0.0, first_clock, 0.0, first_clock + ramp, vdd, clock_falls, vdd, clock_falls + setup, 0.0,
                  second_clock, 0.0, second_clock + ramp, vdd};
    data_wave = ramp_at(vdd, 0.0, data_falls, setup);
    Edge first = is_state ? Edge::rise : Edge::fall;
    Edge second = is_state ? Edge::fall : Edge::rise;
    plan.windows.push_back({first_clock, data_falls, first_clock, true, first, WindowMode::full});
    plan.windows.push_back({second_clock, plan.stop, second_clock, true, second, WindowMode::full});
    clock_wave.insert(clock_wave.end(), {plan.stop - SequenceStimulus::kEndCorner, vdd});
    plan.sources = {{clock, clock_wave}, {data, data_wave}, {reset, reset_wave}};
    return plan;
  }

  // Q clocked to 1, D and then the clock set to the state's levels with Q held, and the clear
  // pin asserted at the point's slew
  auto level_of = [&](const std::string& pin) {
    auto found = state.side_state.find(pin);
    if (found == state.side_state.end()) throw FatalError(where + ": the side state gives no level of " + pin);
    return found->second;
  };
  bool clock_held_high = level_of(clock), data_held_high = level_of(data);
  double data_moves = first_clock + setup + wait;
  double clock_moves = data_moves + setup + gap;
  double cleared = clock_moves + setup + gap;
  plan.stop = cleared + ramp + wait;
  clock_wave = {0.0, 0.0, first_clock, 0.0, first_clock + setup, vdd};
  if (!clock_held_high) clock_wave.insert(clock_wave.end(), {clock_moves, vdd, clock_moves + setup, 0.0});
  data_wave = data_held_high ? constant(vdd) : ramp_at(vdd, 0.0, data_moves, setup);
  reset_wave.insert(reset_wave.end(),
                    {cleared, released, cleared + ramp, asserted, plan.stop - SequenceStimulus::kEndCorner, asserted});
  plan.windows.push_back({cleared, plan.stop, cleared, reset_high, edge, WindowMode::full});
  plan.sources = {{reset, reset_wave}, {clock, clock_wave}, {data, data_wave}};
  return plan;
}

DisablePlan plan_disable(const ArcState& state, double vdd, double slew) {
  const CellDescription& cell = *state.cell;
  const ArcDescription& arc = *state.arc;
  const std::string where = cell.name + " " + state.name();
  if (arc.kind != ArcKind::three_state_disable) throw FatalError(where + ": not a three-state disable");
  auto [pin, off_high] = active_pin(cell.pin(arc.output).three_state, where + " three_state");
  if (pin != arc.related) throw FatalError(where + ": the output is switched by " + pin);

  DisablePlan plan;
  double lead = SequenceStimulus::kLead, ramp = slew / 0.6, off = off_high ? vdd : 0.0;
  plan.related = ramp_at(vdd - off, off, lead, ramp);
  plan.window.ramp_start = lead;
  plan.window.ramp = ramp;
  plan.window.stop = lead + ramp + ArcStimulus::kWaitBase;
  plan.window.related_rising = off_high;
  plan.window.edge = state.edges().front();
  bool data = LogicFunction::parse(cell.pin(arc.output).function).evaluate(state.side_state);
  plan.rail = data ? 0.0 : vdd;
  return plan;
}

std::vector<ArcState> arc_states(const CellDescription& cell) {
  std::vector<ArcState> states;
  for (const auto& arc : cell.arcs) {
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

namespace {

// Enable points on decks/three_state.sp and flip-flop points on decks/flip_flop.sp. The
// related pin is on `in` and the measured output on `out`; a flip-flop's other inputs have
// sources of their own and its other output is on `other`.
std::vector<spice::Job> plan_sequence_jobs(const Corner& corner, const ArcState& state, const CellLibrary& library,
                                           const std::vector<SlewLoad>& points, const std::string& set,
                                           const CellDecks& decks) {
  const CellDescription& cell = *state.cell;
  bool three_state = !is_sequential(state.arc->kind);
  std::map<std::string, std::string> nodes = {{state.arc->output, "out"},
                                              {library.power_pin, "vdd"},
                                              {library.ground_pin, "vss"}};
  for (const auto& [pin, high] : state.side_state) nodes[pin] = high ? "vdd" : "vss";
  for (const auto& output : cell.output_pins())
    if (output != state.arc->output) nodes[output] = "other";

  SequenceStimulus probe;
  probe.vdd = corner.vdd;
  probe.slew = points.empty() ? kSlewLeast : points.front().first;
  SequencePlan shape = plan_sequence(state, probe);
  std::string sources;
  std::map<std::string, std::string> element_of;
  for (const auto& [pin, wave] : shape.sources) {
    std::string node = pin == state.arc->related ? "in" : source_node(pin);
    nodes[pin] = node;
    element_of[pin] = "v" + node;
    sources += "v" + node + " " + node + " 0 pwl(0 0 1 0)\n";
  }

  json values = common_values(corner, cell, decks);
  values["arc"] = state.arc->name();
  values["state"] = describe_state(state.side_state);
  values["ports"] = instance_nodes(cell, nodes);
  values["sources"] = sources;
  if (three_state) {
    bool data = LogicFunction::parse(cell.pin(state.arc->output).function).evaluate(state.side_state);
    values["rail"] = data ? 0.0 : corner.vdd;
    values["rpull"] = kHoldSwitch;
  }

  std::vector<spice::Job> jobs;
  for (size_t i = 0; i < points.size(); ++i) {
    SequenceStimulus stimulus;
    stimulus.vdd = corner.vdd;
    stimulus.slew = points[i].first;
    stimulus.load = points[i].second;
    SequencePlan plan = plan_sequence(state, stimulus);

    spice::Job job;
    job.id = corner.name + "/" + cell.name + "/" + state.key() + "/" + set + "/" + std::to_string(i);
    job.measure = three_state ? "windows" : "flip_flop";
    job.deck = three_state ? "three_state.sp" : "flip_flop.sp";
    job.deck_values = values;
    job.alters = {{"cload", "capacitance", {stimulus.load}}};
    for (const auto& [pin, wave] : plan.sources) job.alters.push_back({element_of.at(pin), "pwl", wave});
    if (three_state) {
      double step = ArcStimulus{stimulus.vdd, stimulus.slew, stimulus.load}.step();
      job.alters.push_back({"vswitch", "pwl", plan.control});
      job.analysis = transient_analysis(plan.stop, step);
      job.max_points = transient_points(plan.stop, step);
    } else {
      // the first run finds the output edges at the longest step, and its measurement asks
      // for guides around each edge that is too fast for it
      for (int k = 0; k < kStepGuides; ++k)
        job.alters.push_back({guide_element(k), "pulse", guide_pulse(StepGuide{}, plan.stop)});
      job.analysis = transient_analysis(plan.stop, ArcStimulus::kLongestStep);
      job.max_points = guided_points(plan.stop, {});
    }
    job.saves = {"v(in)", "v(out)"};
    json windows = json::array();
    for (const auto& window : plan.windows) windows.push_back(to_json(window));
    // deck_load stays in the context, which keys the simulation cache
    job.context = {{"corner", corner.name}, {"cell", cell.name},         {"arc", state.name()},
                   {"vdd", corner.vdd},     {"ramp", stimulus.ramp()},   {"stop", plan.stop},
                   {"windows", windows},    {"slew", stimulus.slew},     {"load", points[i].second},
                   {"deck_load", stimulus.load}};
    jobs.push_back(job);
  }
  return jobs;
}

// Disable points on decks/three_state_disable.sp: the related pin on `in` and Z on `out`,
// held by vhold, whose current is saved. The point's load enters no part of the job.
std::vector<spice::Job> plan_disable_jobs(const Corner& corner, const ArcState& state, const CellLibrary& library,
                                          const std::vector<SlewLoad>& points, const std::string& set,
                                          const CellDecks& decks) {
  const CellDescription& cell = *state.cell;
  json values = related_deck_values(corner, state, library, decks);

  std::vector<spice::Job> jobs;
  for (size_t i = 0; i < points.size(); ++i) {
    double slew = points[i].first;
    DisablePlan plan = plan_disable(state, corner.vdd, slew);
    ArcStimulus stimulus;
    stimulus.vdd = corner.vdd;
    stimulus.slew = slew;
    double step = stimulus.step();

    spice::Job job;
    job.id = corner.name + "/" + cell.name + "/" + state.key() + "/" + set + "/" + std::to_string(i);
    job.measure = "disable";
    job.deck = "three_state_disable.sp";
    job.deck_values = values;
    job.deck_values["rail"] = plan.rail;
    job.alters = {{"vin", "pwl", plan.related}};
    job.analysis = transient_analysis(plan.window.stop, step);
    job.saves = {"v(in)", "i(vhold)"};
    job.max_points = transient_points(plan.window.stop, step);
    job.context = {{"corner", corner.name}, {"cell", cell.name}, {"arc", state.name()},
                   {"vdd", corner.vdd},     {"slew", slew},      {"window", to_json(plan.window)}};
    jobs.push_back(job);
  }
  return jobs;
}

}  // namespace

std::vector<spice::Job> plan_arc_jobs(const Corner& corner, const ArcState& state, const CellLibrary& library,
                                      const std::vector<SlewLoad>& points, const std::string& set,
                                      const CellDecks& decks) {
  if (state.arc->kind == ArcKind::three_state_disable)
    return plan_disable_jobs(corner, state, library, points, set, decks);
  if (state.arc->kind != ArcKind::combinational)
    return plan_sequence_jobs(corner, state, library, points, set, decks);
  const CellDescription& cell = *state.cell;
  json values = related_deck_values(corner, state, library, decks);
  bool follows = state.sense() == TimingSense::positive_unate;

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
  registry["windows"] = {kWindowMeasurementVersion, measure_window_job};
  registry["flip_flop"] = {kFlipFlopMeasurementVersion, measure_flip_flop_job};
  registry["disable"] = {kDisableMeasurementVersion, measure_disable_job};
  registry["pin_cap"] = {kPinCapMeasurementVersion, measure_pin_cap_job};
}

spice::Job flip_flop_job_as_run(const spice::Job& job, const nlohmann::json& values) {
  if (!job.context.contains("stop") || !job.context.at("stop").is_number() || !values.contains("guides") ||
      !values.at("guides").is_array() || values.at("guides").size() > static_cast<size_t>(kStepGuides))
    throw PointError(job.id + ": no stop or no guides to run the point as measured");
  double stop = job.context.at("stop").get<double>();
  spice::Job run = job;
  std::vector<StepGuide> guides(kStepGuides);
  for (size_t k = 0; k < values.at("guides").size(); ++k) {
    const json& placed = values.at("guides")[k];
    if (!placed.is_array() || placed.size() != 3) throw PointError(job.id + ": a garbled guide " + placed.dump());
    guides[k] = {placed[0].get<double>(), placed[1].get<double>(), placed[2].get<double>()};
  }
  for (int k = 0; k < kStepGuides; ++k)
    for (spice::Alter& alter : run.alters)
      if (alter.element == guide_element(k) && alter.parameter == "pulse") alter.values = guide_pulse(guides[k], stop);
  run.max_points = guided_points(stop, guides);
  return run;
}

}  // namespace rove
