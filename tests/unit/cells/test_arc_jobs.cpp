#include "cells/arc_jobs.hpp"
#include "cells/step_guide.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <set>

using namespace rove;

namespace {

const fs::path kSource = ROVE_SOURCE_DIR;

CellLibrary small_library() {
  CellLibrary library = parse_cell_descriptions(read_text(kSource / "cells/sg13g2.toml"), "sg13g2.toml");
  Kit kit;
  kit.cell_cdl = kSource / "tests/cases/cells/small.cdl";
  kit.cell_spice = kSource / "tests/cases/cells/small.spice";
  kit.cell_lef = kSource / "tests/cases/cells/small.lef";
  confirm_against_kit(library, kit);
  return library;
}

const Corner kTypical{"tt", "tt", 1.2, 25, "", {}};
const std::vector<std::string> kCells = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"};

CellDecks decks() { return {".lib /kit/cornerMOSlv.lib mos_tt", "/kit/sg13g2_stdcell.spice", {}}; }

}  // namespace

TEST(ArcStates, GiveEachSideStateItsOwnModel) {
  CellLibrary library = small_library();
  auto states = corner_arc_states(library, kCells, kTypical);
  ASSERT_EQ(states.size(), 8u);
  std::set<std::string> keys;
  for (const auto& state : states) keys.insert(state.cell->name + " " + state.key());
  EXPECT_EQ(keys.size(), 8u);
  EXPECT_TRUE(keys.count("sg13g2_a21oi_1 B1->Y:A1=0,A2=1"));
  EXPECT_TRUE(keys.count("sg13g2_inv_1 A->Y"));
  EXPECT_EQ(states.back().name(), "B1->Y A1=1 A2=0");
  for (const auto& state : states) EXPECT_EQ(state.sense(), TimingSense::negative_unate) << state.name();
}

TEST(ArcStates, TakeTheCornerSampleAndRefuseAnUnknownArcByName) {
  CellLibrary library = small_library();
  Corner sampled = kTypical;
  sampled.arcs = {"sg13g2_a21oi_1 B1->Y"};
  auto states = corner_arc_states(library, kCells, sampled);
  ASSERT_EQ(states.size(), 3u);
  for (const auto& state : states) EXPECT_EQ(state.arc->related, "B1");

  sampled.arcs = {"sg13g2_a21oi_1 C1->Y"};
  try {
    corner_arc_states(library, kCells, sampled);
    ADD_FAILURE() << "an unknown arc was taken";
  } catch (const FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("sg13g2_a21oi_1 C1->Y"), std::string::npos) << e.what();
  }
  EXPECT_THROW(corner_arc_states(library, {"nokit_inv_1"}, kTypical), FatalError);
}

// Slew and wait go in by alterparam and the load by alter after the reset, and the side
// pins sit on the rails of their state
TEST(ArcJobs, SetSlewByParameterAndLoadByAlter) {
  CellLibrary library = small_library();
  auto states = corner_arc_states(library, kCells, kTypical);
  const ArcState& b1 = states.back();
  auto jobs = plan_arc_jobs(kTypical, b1, library, training_points(cell_range(kLoadGreatest)), "training", decks());
  ASSERT_EQ(jobs.size(), 64u);
  const spice::Job& last = jobs.back();
  EXPECT_EQ(last.id, "tt/sg13g2_a21oi_1/B1->Y:A1=1,A2=0/training/63");
  EXPECT_EQ(last.measure, "arc");
  EXPECT_EQ(last.deck, "arc.sp");
  ASSERT_EQ(last.parameters.size(), 2u);
  EXPECT_EQ(last.parameters[0].first, "slew");
  EXPECT_DOUBLE_EQ(last.parameters[0].second, kSlewGreatest);
  EXPECT_EQ(last.parameters[1].first, "wait");
  ASSERT_EQ(last.alters.size(), 1u);
  EXPECT_EQ(last.alters[0].element, "cload");
  EXPECT_EQ(last.alters[0].parameter, "capacitance");
  EXPECT_DOUBLE_EQ(last.alters[0].values.at(0), kLoadGreatest);
  EXPECT_EQ(last.context["output_follows_input"], false);

  // ports in the netlist's order
  std::string ports = last.deck_values["ports"];
  std::map<std::string, std::string> nodes = {{"A1", "vdd"}, {"A2", "vss"}, {"B1", "in"},
                                              {"Y", "out"},  {"VDD", "vdd"}, {"VSS", "vss"}};
  std::string expected;
  for (const auto& port : b1.cell->spice_ports) expected += (expected.empty() ? "" : " ") + nodes.at(port);
  EXPECT_EQ(ports, expected);

  std::string deck = render_template(read_text(kSource / "decks/arc.sp"), last.deck_values);
  EXPECT_EQ(deck.find("{cell}"), std::string::npos);
  EXPECT_NE(deck.find("xcell " + expected + " sg13g2_a21oi_1"), std::string::npos) << deck;
  EXPECT_NE(deck.find(".param slew="), std::string::npos);
  EXPECT_NE(deck.find(".param wait="), std::string::npos);
  EXPECT_NE(deck.find("\ncload out 0 "), std::string::npos);
}

TEST(PinCapJobs, RunEverySideStateOfEveryInput) {
  CellLibrary library = small_library();
  auto jobs = plan_pin_cap_jobs(kTypical, library.cell("sg13g2_a21oi_1"), library, decks());
  ASSERT_EQ(jobs.size(), 12u);
  EXPECT_EQ(jobs[0].measure, "pin_cap");
  EXPECT_EQ(jobs[0].saves, std::vector<std::string>{"i(vin)"});
  EXPECT_EQ(jobs[0].context["side_state"].size(), 2u);
}

namespace {

ArcState state_named(const CellLibrary& library, const std::string& cell, const std::string& name) {
  for (const ArcState& state : arc_states(library.cell(cell)))
    if (state.name() == name) return state;
  throw FatalError(cell + " has no arc state " + name);
}

// The instants at which a waveform leaves one level for another, with the ramp's length
std::vector<std::pair<double, double>> ramps(const Waveform& wave) {
  std::vector<std::pair<double, double>> out;
  for (size_t i = 3; i < wave.size(); i += 2)
    if (wave[i] != wave[i - 2]) out.push_back({wave[i - 3], wave[i - 1] - wave[i - 3]});
  return out;
}

}  // namespace

// An enable's switch opens where the TE_B ramp starts, and its window is timed in full
TEST(SequencePlans, EnableSwitchOpensAtTheRelatedRamp) {
  CellLibrary library = small_library();
  SequenceStimulus stimulus{1.2, 300e-12, 50e-15};
  SequencePlan plan = plan_sequence(state_named(library, "sg13g2_ebufn_2", "TE_B->Z three_state_enable A=1"), stimulus);
  ASSERT_EQ(plan.sources.size(), 1u);
  EXPECT_EQ(plan.sources[0].first, "TE_B");
  auto te = ramps(plan.sources[0].second);
  ASSERT_EQ(te.size(), 1u);
  EXPECT_NEAR(te[0].second, stimulus.ramp(), 1e-18);
  EXPECT_EQ(plan.sources[0].second[1], 1.2);  // TE_B starts off
  auto control = ramps(plan.control);
  ASSERT_EQ(control.size(), 1u);
  EXPECT_DOUBLE_EQ(control[0].first, te[0].first);
  EXPECT_EQ(plan.control[1], 1.0);  // closed first
  ASSERT_EQ(plan.windows.size(), 1u);
  EXPECT_EQ(plan.windows[0].output_edge, Edge::rise);
  EXPECT_FALSE(plan.windows[0].related_rising);
  EXPECT_DOUBLE_EQ(plan.windows[0].from, te[0].first);
  EXPECT_DOUBLE_EQ(plan.stop, te[0].first + stimulus.ramp() + stimulus.wait());

  EXPECT_THROW(plan_sequence(state_named(library, "sg13g2_ebufn_2", "TE_B->Z three_state_disable A=0"), stimulus),
               FatalError);
}

// Clock to Q: the reset ramp and D's fall take the setup slew, both clock rises the point's,
// and the two windows hold Q's rise and then its fall; Q_N's are the other way round
TEST(SequencePlans, ClockToQTimesBothRisingClockEdges) {
  CellLibrary library = small_library();
  SequenceStimulus stimulus{1.2, 500e-12, 100e-15};
  SequencePlan plan = plan_sequence(state_named(library, "sg13g2_dfrbp_1", "CLK->Q rising_edge"), stimulus);
  std::map<std::string, Waveform> waves(plan.sources.begin(), plan.sources.end());
  ASSERT_EQ(waves.size(), 3u);
  auto clock = ramps(waves.at("CLK"));
  ASSERT_EQ(clock.size(), 3u);
  EXPECT_NEAR(clock[0].second, stimulus.ramp(), 1e-18);
  EXPECT_NEAR(clock[1].second, stimulus.setup_ramp(), 1e-18);
  EXPECT_NEAR(clock[2].second, stimulus.ramp(), 1e-18);
  auto reset = ramps(waves.at("RESET_B"));
  ASSERT_EQ(reset.size(), 1u);
  EXPECT_EQ(waves.at("RESET_B")[1], 0.0);  // asserted at the start
  EXPECT_LT(reset[0].first + reset[0].second, clock[0].first);
  auto data = ramps(waves.at("D"));
  ASSERT_EQ(data.size(), 1u);
  EXPECT_EQ(waves.at("D")[1], 1.2);
  EXPECT_GT(data[0].first, clock[0].first + clock[0].second + stimulus.flip_flop_wait() * 0.99);
  EXPECT_LT(data[0].first, clock[1].first);  // D falls while CLK is high
  EXPECT_LT(stimulus.flip_flop_wait(), stimulus.wait());

  // the clock's last corner lies kEndCorner before the stop, after the last ramp
  EXPECT_DOUBLE_EQ(waves.at("CLK")[waves.at("CLK").size() - 2], plan.stop - SequenceStimulus::kEndCorner);
  EXPECT_DOUBLE_EQ(waves.at("CLK").back(), 1.2);
  EXPECT_NEAR(plan.stop, clock[2].first + clock[2].second + stimulus.flip_flop_wait(), 1e-18);

  ASSERT_EQ(plan.windows.size(), 2u);
  EXPECT_EQ(plan.windows[0].output_edge, Edge::rise);
  EXPECT_EQ(plan.windows[1].output_edge, Edge::fall);
  EXPECT_DOUBLE_EQ(plan.windows[0].related_start, clock[0].first);
  EXPECT_DOUBLE_EQ(plan.windows[1].related_start, clock[2].first);
  EXPECT_LE(plan.windows[0].to, data[0].first);

  SequencePlan inverse = plan_sequence(state_named(library, "sg13g2_dfrbp_1", "CLK->Q_N rising_edge"), stimulus);
  EXPECT_EQ(inverse.windows[0].output_edge, Edge::fall);
  EXPECT_EQ(inverse.windows[1].output_edge, Edge::rise);
}

// A clear first clocks Q to 1 with the setup slew, then asserts RESET_B at the point's slew
TEST(SequencePlans, ClearClocksQToOneFirst) {
  CellLibrary library = small_library();
  SequenceStimulus stimulus{1.2, 200e-12, 10e-15};
  for (const char* name : {"RESET_B->Q clear CLK=0 D=1", "RESET_B->Q_N preset CLK=0 D=1"}) {
    SequencePlan plan = plan_sequence(state_named(library, "sg13g2_dfrbp_1", name), stimulus);
    std::map<std::string, Waveform> waves(plan.sources.begin(), plan.sources.end());
    auto clock = ramps(waves.at("CLK"));
    auto reset = ramps(waves.at("RESET_B"));
    ASSERT_EQ(clock.size(), 2u);
    ASSERT_EQ(reset.size(), 2u);
    EXPECT_TRUE(ramps(waves.at("D")).empty());
    EXPECT_EQ(waves.at("D")[1], 1.2);
    EXPECT_EQ(waves.at("CLK").back(), 0.0);
    EXPECT_NEAR(reset[1].second, stimulus.ramp(), 1e-18);
    EXPECT_GT(reset[1].first, clock[1].first);
    ASSERT_EQ(plan.windows.size(), 1u);
    EXPECT_FALSE(plan.windows[0].related_rising);
    EXPECT_DOUBLE_EQ(plan.windows[0].from, reset[1].first);
    EXPECT_EQ(plan.windows[0].output_edge, std::string(name).find("Q_N") != std::string::npos ? Edge::rise : Edge::fall);
  }
  EXPECT_THROW(plan_sequence(state_named(library, "sg13g2_inv_1", "A->Y"), stimulus), FatalError);

  // with the clock held high and D at 0: D falls after Q is 1, the clock never falls, and
  // both are at their state's levels when RESET_B falls
  SequencePlan held = plan_sequence(state_named(library, "sg13g2_dfrbp_1", "RESET_B->Q clear CLK=1 D=0"), stimulus);
  std::map<std::string, Waveform> waves(held.sources.begin(), held.sources.end());
  auto clock = ramps(waves.at("CLK"));
  auto data = ramps(waves.at("D"));
  auto reset = ramps(waves.at("RESET_B"));
  ASSERT_EQ(clock.size(), 1u);
  ASSERT_EQ(data.size(), 1u);
  ASSERT_EQ(reset.size(), 2u);
  EXPECT_EQ(waves.at("CLK").back(), 1.2);
  EXPECT_EQ(waves.at("D").back(), 0.0);
  EXPECT_GT(data[0].first, clock[0].first + clock[0].second + stimulus.flip_flop_wait() * 0.99);
  EXPECT_GT(reset[1].first, data[0].first + data[0].second);
  EXPECT_DOUBLE_EQ(waves.at("RESET_B")[waves.at("RESET_B").size() - 2], held.stop - SequenceStimulus::kEndCorner);
  EXPECT_NEAR(held.stop, reset[1].first + reset[1].second + stimulus.flip_flop_wait(), 1e-18);
}

namespace {

// One run of a clear point sampled every step and at RESET_B's corners: RESET_B as the job's waveform and Q falling as
// a tanh edge of the given 20 to 80 % transition, 300 ps after RESET_B's 50 % crossing
spice::Result clear_run(const spice::Job& job, double step, double transition) {
  const spice::Alter* related = nullptr;
  for (const spice::Alter& alter : job.alters)
    if (alter.element == "vin") related = &alter;
  EXPECT_NE(related, nullptr);
  const Waveform& wave = related->values;
  double stop = job.context.at("stop").get<double>();
  MeasuredWindow window = window_from_json(job.context.at("windows").at(0));
  double ramp = job.context.at("ramp").get<double>();
  double tau = transition / (2 * std::atanh(0.6));
  double middle = window.related_start + ramp / 2 + 300e-12;

  spice::Result result;
  auto& time = result.vectors["time"];
  auto& in = result.vectors["v(in)"];
  auto& out = result.vectors["v(out)"];
  // the waveform's corners are samples, as ngspice's breakpoints make them
  std::set<double> instants;
  long count = static_cast<long>(std::ceil(stop / step));
  for (long i = 0; i <= count; ++i) instants.insert(std::min(i * step, stop));
  for (size_t i = 0; i < wave.size(); i += 2)
    if (wave[i] < stop) instants.insert(wave[i]);
  for (double at : instants) {
    time.push_back(at);
    double level = wave.back();
    for (size_t i = 2; i < wave.size(); i += 2)
      if (at <= wave[i]) {
        level = wave[i - 1] + (wave[i + 1] - wave[i - 1]) * (at - wave[i - 2]) / (wave[i] - wave[i - 2]);
        break;
      }
    in.push_back(level);
    out.push_back(0.6 * (1 - std::tanh((at - middle) / tau)));
  }
  return result;
}

}  // namespace

// A flip-flop point runs first at the longest step with its guides off. An output edge just
// over 20 longest steps passes; one just under asks for a guide around the edge, and the lead
// of a ramp that sets a longest step needs none.
TEST(FlipFlopJobs, EdgeJustFasterThanTwentyStepsAsksForAGuide) {
  CellLibrary library = small_library();
  spice::Job job = plan_arc_jobs(kTypical, state_named(library, "sg13g2_dfrbp_1", "RESET_B->Q clear CLK=1 D=0"), library,
                                 {{kSlewGreatest, kLoadLeast}}, "holdout", decks())
                       .front();
  EXPECT_EQ(job.measure, "flip_flop");
  EXPECT_EQ(job.analysis, transient_analysis(job.context.at("stop").get<double>(), ArcStimulus::kLongestStep));
  double stop = job.context.at("stop").get<double>();
  for (const StepGuide& guide : job_guides(job, stop)) EXPECT_FALSE(guide.on());
  spice::Measurements registry;
  add_cell_measurements(registry);

  double step = ArcStimulus::kLongestStep;
  double least = step * ArcStimulus::kStepsPerOutputEdge;
  nlohmann::json values = registry.at("flip_flop").measure(job, clear_run(job, step, 1.01 * least));
  EXPECT_NEAR(values.at("transition_fall").get<double>(), 1.01 * least, 0.01 * least);
  EXPECT_NEAR(values.at("step").get<double>(), step, 1e-18);

  try {
    registry.at("flip_flop").measure(job, clear_run(job, step, 0.99 * least));
    ADD_FAILURE() << "an edge under 20 steps was measured";
  } catch (const spice::FinerStep& finer) {
    EXPECT_NE(std::string(finer.what()).find("window 1 edge"), std::string::npos) << finer.what();
    EXPECT_EQ(std::string(finer.what()).find("window 1 lead"), std::string::npos) << finer.what();
    ASSERT_EQ(finer.alters.size(), static_cast<size_t>(kStepGuides));
    StepGuide lead = guide_of(finer.alters[0].values, stop), edge = guide_of(finer.alters[1].values, stop);
    EXPECT_FALSE(lead.on());
    ASSERT_TRUE(edge.on());
    double wanted = 0.99 * least / ArcStimulus::kStepsPerOutputRerun;
    EXPECT_NEAR(edge.spacing, kGuideStepsPerSpacing * wanted, 0.02 * wanted);
    EXPECT_EQ(finer.analysis, job.analysis);
    EXPECT_GT(finer.max_points, job.max_points);
  }
}

// A fast ramp sets a lead step under the longest, and its lead asks for a guide of its own
TEST(FlipFlopJobs, FastRampAsksForALeadGuide) {
  CellLibrary library = small_library();
  spice::Job job = plan_arc_jobs(kTypical, state_named(library, "sg13g2_dfrbp_1", "RESET_B->Q clear CLK=1 D=0"), library,
                                 {{kSlewLeast, kLoadLeast}}, "holdout", decks())
                       .front();
  spice::Measurements registry;
  add_cell_measurements(registry);
  double stop = job.context.at("stop").get<double>();
  try {
    registry.at("flip_flop").measure(job, clear_run(job, ArcStimulus::kLongestStep, 100e-12));
    ADD_FAILURE() << "a 31 ps ramp was measured at the longest step";
  } catch (const spice::FinerStep& finer) {
    EXPECT_NE(std::string(finer.what()).find("window 1 lead"), std::string::npos) << finer.what();
    StepGuide lead = guide_of(finer.alters[0].values, stop);
    ASSERT_TRUE(lead.on());
    EXPECT_LT(lead.spacing, ArcStimulus::kLongestStep);
  }
}

// A flip-flop job whose guides are missing or garbled fails its point by name
TEST(FlipFlopJobs, MissingOrGarbledGuideFailsThePoint) {
  CellLibrary library = small_library();
  spice::Job job = plan_arc_jobs(kTypical, state_named(library, "sg13g2_dfrbp_1", "CLK->Q rising_edge"), library,
                                 {{kSlewGreatest, kLoadLeast}}, "holdout", decks())
                       .front();
  spice::Measurements registry;
  add_cell_measurements(registry);
  spice::Result empty;
  empty.vectors["time"] = {0, 1e-9};
  empty.vectors["v(in)"] = {0, 0};
  empty.vectors["v(out)"] = {0, 0};
  spice::Job garbled = job;
  garbled.alters.back().values = {0, 0, 1e-9};
  for (const spice::Job& bad : {garbled}) {
    try {
      registry.at("flip_flop").measure(bad, empty);
      ADD_FAILURE() << "a garbled job was measured";
    } catch (const PointError& e) {
      EXPECT_NE(std::string(e.what()).find(job.id), std::string::npos) << e.what();
    }
  }
  EXPECT_THROW(flip_flop_job_as_run(job, nlohmann::json::object()), PointError);
  EXPECT_THROW(flip_flop_job_as_run(job, {{"guides", {{1, 2}}}}), PointError);
}

// A window job whose context lacks a value it needs fails its point by name
TEST(SequenceJobs, ContextWithoutItsStopFailsThePoint) {
  CellLibrary library = small_library();
  spice::Job job = plan_arc_jobs(kTypical, state_named(library, "sg13g2_ebufn_2", "TE_B->Z three_state_enable A=1"),
                                 library, {{100e-12, 10e-15}}, "holdout", decks())
                       .front();
  EXPECT_EQ(job.analysis, transient_analysis(job.context.at("stop").get<double>(), ArcStimulus{1.2, 100e-12, 10e-15}.step()));
  spice::Measurements registry;
  add_cell_measurements(registry);
  job.context.erase("stop");
  try {
    registry.at("windows").measure(job, spice::Result{});
    ADD_FAILURE() << "a context without its stop was measured";
  } catch (const PointError& e) {
    EXPECT_NE(std::string(e.what()).find("the job context gives no stop"), std::string::npos) << e.what();
  }
}

namespace {

// A disable run as the simulator would return it for the job: TE_B's ramp as planned, and the
// driver's current into Z held until the ramp ends, then falling linearly to 0 over fall
spice::Result disable_run(const spice::Job& job, double current, double fall) {
  DisableWindow window = disable_window_from_json(job.context.at("window"));
  spice::Result result;
  auto& time = result.vectors["time"];
  auto& related = result.vectors["v(in)"];
  auto& driven = result.vectors["i(vhold)"];
  double end = window.ramp_start + window.ramp;
  for (int k = 0; k * 1e-12 <= window.stop * (1 + 1e-12); ++k) {
    double t = k * 1e-12;
    time.push_back(t);
    double share = std::clamp((t - window.ramp_start) / window.ramp, 0.0, 1.0);
    related.push_back(1.2 * (window.related_rising ? share : 1 - share));
    driven.push_back(current * std::clamp(1 - (t - end) / fall, 0.0, 1.0));
  }
  return result;
}

std::string measure_failure(const spice::Job& job, const spice::Result& result) {
  spice::Measurements registry;
  add_cell_measurements(registry);
  try {
    registry.at(job.measure).measure(job, result);
  } catch (const PointError& e) {
    return e.what();
  }
  return "";
}

}  // namespace

// Z is held by vhold at the rail opposite to A, the job saves its current, and the point's
// load enters no part of the job
TEST(DisableJobs, HoldZAtTheRailOppositeToAAndTakeNoLoad) {
  CellLibrary library = small_library();
  for (bool a_high : {false, true}) {
    std::string name = std::string("TE_B->Z three_state_disable A=") + (a_high ? "1" : "0");
    ArcState state = state_named(library, "sg13g2_ebufn_2", name);
    auto jobs = plan_arc_jobs(kTypical, state, library, {{60e-12, 1e-15}, {60e-12, 300e-15}}, "holdout", decks());
    ASSERT_EQ(jobs.size(), 2u);
    const spice::Job& job = jobs[0];
    EXPECT_EQ(job.measure, "disable");
    EXPECT_EQ(job.deck, "three_state_disable.sp");
    EXPECT_EQ(job.saves, (std::vector<std::string>{"v(in)", "i(vhold)"}));
    ASSERT_EQ(job.alters.size(), 1u);
    EXPECT_EQ(job.alters[0].element, "vin");
    EXPECT_TRUE(job.parameters.empty());
    EXPECT_FALSE(job.context.contains("load"));
    EXPECT_EQ(job.context.at("window").at("edge"), a_high ? "fall" : "rise") << name;
    EXPECT_EQ(job.context.at("window").at("related_rising"), true);
    EXPECT_EQ(job.analysis, transient_analysis(100e-12 + 100e-12 + 1e-9, 2e-12));

    // the second point differs in its load alone, so the jobs are the same but for the id
    nlohmann::json first = job, second = jobs[1];
    first.erase("id");
    second.erase("id");
    EXPECT_EQ(first, second);

    std::string deck = render_template(read_text(kSource / "decks/three_state_disable.sp"), job.deck_values);
    EXPECT_NE(deck.find(std::string("\nvhold out 0 dc ") + (a_high ? "0" : "1.2") + "\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("\nvin in 0 pwl("), std::string::npos) << deck;
    EXPECT_EQ(deck.find("cload"), std::string::npos) << deck;
    EXPECT_EQ(deck.find('{'), std::string::npos) << deck;
  }
  EXPECT_THROW(plan_disable(state_named(library, "sg13g2_ebufn_2", "TE_B->Z three_state_enable A=1"), 1.2, 60e-12),
               FatalError);
}

// A at 0 is 0 to Z, the driver sinking from Z held at Vdd, and gives delay_rise (cell_rise);
// A at 1 gives delay_fall (cell_fall). A job whose edge is swapped fails its drive check.
TEST(DisableJobs, AAtZeroIsCellRiseAndASwapFails) {
  CellLibrary library = small_library();
  spice::Measurements registry;
  add_cell_measurements(registry);
  for (bool a_high : {false, true}) {
    std::string name = std::string("TE_B->Z three_state_disable A=") + (a_high ? "1" : "0");
    spice::Job job = plan_arc_jobs(kTypical, state_named(library, "sg13g2_ebufn_2", name), library, {{60e-12, 1e-15}},
                                   "holdout", decks())
                         .front();
    double rail = job.deck_values.at("rail").get<double>();
    EXPECT_EQ(rail, a_high ? 0.0 : 1.2) << name;
    double current = a_high ? 220e-6 : -307e-6;
    spice::Result run = disable_run(job, current, 100e-12);
    nlohmann::json values = registry.at("disable").measure(job, run);
    const char* value = a_high ? "delay_fall" : "delay_rise";
    ASSERT_TRUE(values.contains(value)) << values.dump();
    EXPECT_FALSE(values.contains(a_high ? "delay_rise" : "delay_fall"));
    EXPECT_NEAR(values.at(value).get<double>(), 60e-12 / 0.6 / 2 + 90e-12, 1e-15);  // TE_B's 50% to the current's 10%
    EXPECT_DOUBLE_EQ(values.at("drive_current").get<double>(), current);

    spice::Job swapped = job;
    swapped.context["window"]["edge"] = a_high ? "rise" : "fall";
    std::string message = measure_failure(swapped, run);
    EXPECT_NE(message.find(job.id + ": drive check"), std::string::npos) << message;
  }
}

TEST(DisableJobs, CurrentThatNeverFallsFailsThePointByName) {
  CellLibrary library = small_library();
  spice::Job job = plan_arc_jobs(kTypical, state_named(library, "sg13g2_ebufn_2", "TE_B->Z three_state_disable A=0"),
                                 library, {{60e-12, 1e-15}}, "holdout", decks())
                       .front();
  spice::Result held = disable_run(job, -307e-6, 1e-6);  // falls by 0.1% over the run
  std::string message = measure_failure(job, held);
  EXPECT_EQ(message.find(job.id + ": threshold check: the driver's current never fell to 10 %"), 0u) << message;
}

TEST(DisableJobs, MissingOrGarbledInputFailsThePoint) {
  CellLibrary library = small_library();
  spice::Job job = plan_arc_jobs(kTypical, state_named(library, "sg13g2_ebufn_2", "TE_B->Z three_state_disable A=1"),
                                 library, {{60e-12, 1e-15}}, "holdout", decks())
                       .front();
  spice::Result run = disable_run(job, 220e-6, 100e-12);
  EXPECT_EQ(measure_failure(job, run), "");
  spice::Result no_current = run;
  no_current.vectors.erase("i(vhold)");
  EXPECT_EQ(measure_failure(job, no_current), job.id + ": no vector i(vhold)");
  spice::Result short_current = run;
  short_current.vectors["i(vhold)"].pop_back();
  EXPECT_NE(measure_failure(job, short_current).find(job.id + ": disable vectors"), std::string::npos);
  spice::Job no_window = job;
  no_window.context.erase("window");
  EXPECT_EQ(measure_failure(no_window, run), job.id + ": the job context gives no window");
  spice::Job garbled = job;
  garbled.context["window"].erase("stop");
  EXPECT_NE(measure_failure(garbled, run).find(job.id + ": garbled disable window"), std::string::npos);
}

// The current's 90 to 10% fall stands for the output transition: 20 steps of 2 ps need 40 ps
TEST(DisableJobs, CoarseStepForAFastCurrentAsksForAFinerOne) {
  CellLibrary library = small_library();
  spice::Job job = plan_arc_jobs(kTypical, state_named(library, "sg13g2_ebufn_2", "TE_B->Z three_state_disable A=1"),
                                 library, {{60e-12, 1e-15}}, "holdout", decks())
                       .front();
  spice::Measurements registry;
  add_cell_measurements(registry);
  for (double fall : {51e-12, 49e-12}) {  // 90 to 10% is 0.8 of it: 40.8 and 39.2 ps
    spice::Result run = disable_run(job, 220e-6, fall);
    if (fall > 50e-12) {
      EXPECT_NO_THROW(registry.at("disable").measure(job, run));
      continue;
    }
    try {
      registry.at("disable").measure(job, run);
      ADD_FAILURE() << "a 2 ps step on a 39.2 ps current fall was measured";
    } catch (const spice::FinerStep& finer) {
      EXPECT_NEAR(max_step_of(finer.analysis), 0.8 * fall / ArcStimulus::kStepsPerOutputRerun, 1e-15);
    }
  }
}
