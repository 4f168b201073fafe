#include "../device/kit_session.hpp"
#include "cells/arc_files.hpp"
#include "cells/arc_jobs.hpp"
#include "cells/delay_fit.hpp"
#include "cells/pin_capacitance.hpp"
#include "cells/step_guide.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "spice/driver.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace rove;

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace {

const fs::path kSource = ROVE_SOURCE_DIR;
const fs::path kDecks = kSource / "decks";
const fs::path kCases = kSource / "tests/cases/cells";
const Corner kTypical{"tt", "tt", 1.2, 25, "", {}};
constexpr double kAgreement = 0.1e-12;  // s
constexpr double kAcFrequency = 10e6;
constexpr double kAcAmplitude = 1e-3;
const char* const kArcValues[] = {"delay_rise", "delay_fall", "transition_rise", "transition_fall"};

std::string exact(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

std::string picoseconds(double seconds) {
  std::ostringstream out;
  out.precision(6);
  out << seconds * 1e12 << " ps";
  return out.str();
}

// The one deck line that starts with start
std::string& line_starting(std::vector<std::string>& lines, const std::string& start) {
  std::string* found = nullptr;
  int count = 0;
  for (std::string& line : lines)
    if (line.compare(0, start.size(), start) == 0) {
      found = &line;
      ++count;
    }
  if (count != 1) throw FatalError("the deck has " + std::to_string(count) + " lines starting '" + start + "'");
  return *found;
}

// Measured values of one job, or the message of its failed point
struct Measured {
  json values;
  std::string error;
};

// The arc and pin capacitance points of the release cells at tt, run here as the stage runs them
struct KitArcs : ::testing::Test {
  static inline Kit kit;
  static inline CellLibrary library;
  static inline CellDecks decks;
  static inline spice::Measurements measurements;

  static void SetUpTestSuite() {
    kit = test::kit();
    library = load_cell_library(kSource / "cells/sg13g2.toml", kit);
    decks.models = ".lib " + (kit.models / "cornerMOSlv.lib").string() + " mos_tt";
    decks.cell_spice = kit.cell_spice.string();
    add_cell_measurements(measurements);
    measurements["pin_cap_ac"] = {1, [](const spice::Job& job, const spice::Result& result) {
                                    double imaginary = spice::vector_of(job, result, "i(vin)#imag", 1).front();
                                    double capacitance = ac_pin_capacitance(imaginary, kAcFrequency, kAcAmplitude);
                                    return json{{"capacitance", capacitance}};
                                  }};
  }

  static ArcState state_of(const std::string& cell, const std::string& name) {
    for (const ArcState& state : arc_states(library.cell(cell)))
      if (state.name() == name) return state;
    throw FatalError(cell + " has no arc state " + name);
  }

  static spice::Job arc_job(const ArcState& state, double slew, double load) {
    return plan_arc_jobs(kTypical, state, library, {{slew, load}}, "holdout", decks).front();
  }

  // AC jobs of decks/pin_cap_ac.sp on a pin capacitance job's pin and state, at steps + 1
  // biases from 0 to Vdd
  static std::vector<spice::Job> ac_sweep(const spice::Job& charge, int steps) {
    std::vector<spice::Job> jobs;
    for (int k = 0; k <= steps; ++k) {
      spice::Job ac = charge;
      ac.id += "/ac " + std::to_string(k);
      ac.measure = "pin_cap_ac";
      ac.deck = "pin_cap_ac.sp";
      ac.parameters = {{"vbias", kTypical.vdd * k / steps}, {"vac", kAcAmplitude}};
      ac.analysis = "ac lin 1 " + exact(kAcFrequency) + " " + exact(kAcFrequency);
      ac.saves = {"i(vin)"};
      ac.max_points = 10;
      jobs.push_back(ac);
    }
    return jobs;
  }

  // Every job through one Simulator in a scratch folder, the deck taken from decks_dir
  static std::vector<Measured> simulate(const std::vector<spice::Job>& jobs, const fs::path& decks_dir,
                                        const std::string& name) {
    std::vector<Measured> outcomes;
    test::ScratchFolder folder("cells_" + name);
    {
      spice::Simulator simulator(folder, kit.spiceinit, {});
      for (const spice::Job& job : jobs) {
        Measured outcome;
        try {
          outcome.values =
              spice::run_and_measure(simulator, job, spice::render_deck(decks_dir, job), measurements.at(job.measure));
        } catch (const PointError& e) {
          outcome.error = e.what();
        }
        outcomes.push_back(outcome);
      }
    }
    return outcomes;
  }

  // The job's deck with its point written in as .param and element values, then its analysis
  // and the measures as dot cards
  static std::string batch_deck(const spice::Job& job, const std::vector<std::string>& measures) {
    std::vector<std::string> lines;
    std::istringstream rendered(spice::render_deck(kDecks, job));
    for (std::string line; std::getline(rendered, line);) lines.push_back(line);

    for (const auto& [name, value] : job.parameters)
      line_starting(lines, ".param " + name + "=") = ".param " + name + "=" + exact(value);
    for (const spice::Alter& alter : job.alters) {
      std::string& line = line_starting(lines, alter.element + " ");
      if (alter.parameter == "capacitance" && alter.values.size() == 1) {
        line = line.substr(0, line.find_last_of(' ') + 1) + exact(alter.values.front());
      } else if (alter.parameter == "pwl" || alter.parameter == "pulse") {
        std::istringstream words(line);
        std::string element, node;
        words >> element >> node;
        std::string values;
        for (double value : alter.values) values += (values.empty() ? "" : " ") + exact(value);
        line = element + " " + node + " 0 " + alter.parameter + "(" + values + ")";
      } else {
        throw FatalError(job.id + ": only capacitance, pwl and pulse alters go into the batch deck");
      }
    }

    std::string deck;
    bool ended = false;
    for (const std::string& line : lines) {
      if (line == ".end") {
        deck += "." + job.analysis + "\n";
        for (const std::string& measure : measures) deck += measure + "\n";
        ended = true;
      }
      deck += line + "\n";
    }
    EXPECT_TRUE(ended) << "the deck has no .end";
    return deck;
  }

  // Delays 50 % to 50 % and transitions 20 % to 80 %, named by the output edge
  static std::vector<std::string> arc_measures(double vdd, bool follows) {
    std::string half = exact(0.5 * vdd), low = exact(0.2 * vdd), high = exact(0.8 * vdd);
    return {".meas tran delay_rise trig v(in) val=" + half + (follows ? " rise=1" : " fall=1") + " targ v(out) val=" +
                half + " rise=1",
            ".meas tran delay_fall trig v(in) val=" + half + (follows ? " fall=1" : " rise=1") + " targ v(out) val=" +
                half + " fall=1",
            ".meas tran transition_rise trig v(out) val=" + low + " rise=1 targ v(out) val=" + high + " rise=1",
            ".meas tran transition_fall trig v(out) val=" + high + " fall=1 targ v(out) val=" + low + " fall=1"};
  }

  // ngspice -b on the deck in a scratch folder holding the kit's .spiceinit; the .meas values
  static std::map<std::string, double> run_batch(const std::string& deck, const std::string& name) {
    test::ScratchFolder folder("cells_" + name);
    write_text_atomic(folder / ".spiceinit", read_text(kit.spiceinit) + "set num_threads=1\n");
    write_text_atomic(folder / "deck.sp", deck);
    std::string command = "cd '" + folder.path().string() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp > batch.log 2>&1";
    int status = std::system(command.c_str());
    std::string log = read_text(folder / "batch.log");
    EXPECT_EQ(status, 0) << log;

    std::map<std::string, double> values;
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
      std::istringstream words(line);
      std::string key, equals;
      double value;
      if (words >> key >> equals >> value && equals == "=") values[key] = value;
    }
    return values;
  }

  // The committed worst held-out delay of inv_1 A->Y at tt, through the driver and the batch
  struct WorstDelayRuns {
    json stored;
    ArcModel model;
    spice::Job job;
    json driver;
    std::map<std::string, double> batch;
  };

  static const WorstDelayRuns& worst_delay_runs() {
    static const WorstDelayRuns runs = [] {
      WorstDelayRuns made;
      json file = read_json(kSource / "models/tt/sg13g2_inv_1.json");
      for (const json& arc : file.at("arcs"))
        if (arc.at("key") == "A->Y") made.stored = arc.at("held_out").at("worst_delay");
      made.model = arc_model_of(file, "A->Y");
      made.job = arc_job(state_of("sg13g2_inv_1", "A->Y"), made.stored.at("slew").get<double>(),
                         made.stored.at("load").get<double>());
      Measured measured = simulate({made.job}, kDecks, "worst_delay").front();
      EXPECT_EQ(measured.error, "");
      made.driver = measured.values;

      // the command line runs at the step that the driver's point ended on
      spice::Job batch = made.job;
      double step = made.driver.at("step").get<double>();
      ArcStimulus stimulus{kTypical.vdd, made.stored.at("slew").get<double>(), made.stored.at("load").get<double>()};
      batch.analysis = stimulus.analysis(step);
      made.batch = run_batch(batch_deck(batch, arc_measures(kTypical.vdd, false)), "worst_delay_batch");
      return made;
    }();
    return runs;
  }
};

}  // namespace

TEST_F(KitArcs, DriverAgreesWithTheCommandLineMeas) {
  const WorstDelayRuns& runs = worst_delay_runs();
  ASSERT_TRUE(runs.driver.is_object());
  for (const char* name : kArcValues) {
    ASSERT_EQ(runs.batch.count(name), 1u) << name << " missing from the batch run";
    double driver = runs.driver.at(name).get<double>();
    EXPECT_NEAR(driver, runs.batch.at(name), kAgreement) << name;
    std::cout << name << ": driver " << picoseconds(driver) << ", batch " << picoseconds(runs.batch.at(name))
              << ", difference " << (driver - runs.batch.at(name)) * 1e15 << " fs\n";
  }
}

// xor2 A->X with B high is negative unate, so the output falls while A rises
TEST_F(KitArcs, MultiStageNegativeUnateAgreesWithTheCommandLineMeas) {
  const double slew = 300e-12, load = 20e-15;
  ArcState state = state_of("sg13g2_xor2_1", "A->X B=1");
  ASSERT_EQ(state.sense(), rove::TimingSense::negative_unate);
  spice::Job job = arc_job(state, slew, load);
  Measured measured = simulate({job}, kDecks, "xor2_b_high").front();
  ASSERT_EQ(measured.error, "") << job.id;
  const json& driver = measured.values;

  // the command line runs at the step the driver's point ended on
  spice::Job batch = job;
  ArcStimulus stimulus{kTypical.vdd, slew, load};
  batch.analysis = stimulus.analysis(driver.at("step").get<double>());
  std::vector<std::string> measures = arc_measures(kTypical.vdd, false);
  measures.push_back(".meas tran input_rise trig v(in) val=" + exact(0.2 * kTypical.vdd) +
                     " rise=1 targ v(in) val=" + exact(0.8 * kTypical.vdd) + " rise=1");
  std::map<std::string, double> values = run_batch(batch_deck(batch, measures), "xor2_b_high_batch");

  // input slew
  ASSERT_EQ(values.count("input_rise"), 1u) << "input_rise missing from the batch run";
  EXPECT_NEAR(values.at("input_rise"), slew, kAgreement);
  std::cout << "input 20 to 80 %: batch " << picoseconds(values.at("input_rise")) << "\n";

  // driver against batch
  for (const char* name : kArcValues) {
    ASSERT_EQ(values.count(name), 1u) << name << " missing from the batch run";
    double value = driver.at(name).get<double>();
    EXPECT_NEAR(value, values.at(name), kAgreement) << name;
    std::cout << name << ": driver " << picoseconds(value) << ", batch " << picoseconds(values.at(name))
              << ", difference " << (value - values.at(name)) * 1e15 << " fs\n";
  }

  // edges apart
  EXPECT_GT(std::fabs(driver.at("delay_rise").get<double>() - driver.at("delay_fall").get<double>()), kAgreement);
  EXPECT_GT(std::fabs(driver.at("transition_rise").get<double>() - driver.at("transition_fall").get<double>()),
            kAgreement);
}

TEST_F(KitArcs, StoredHeldOutErrorIsTheModelLessTheRun) {
  const WorstDelayRuns& runs = worst_delay_runs();
  ASSERT_EQ(runs.stored.at("quantity"), "delay");
  std::string edge_name = runs.stored.at("edge").get<std::string>();
  ASSERT_TRUE(edge_name == "rise" || edge_name == "fall") << edge_name;
  Edge edge = edge_name == "rise" ? Edge::rise : Edge::fall;
  double slew = runs.stored.at("slew").get<double>(), load = runs.stored.at("load").get<double>();

  // the batch names each delay by its output edge; the inverter's output falls on the rising input
  double run = runs.batch.at("delay_" + edge_name);
  double other = runs.batch.at(edge == Edge::rise ? "delay_fall" : "delay_rise");
  ASSERT_GT(std::fabs(run - other), 10 * kAgreement) << "the edges cannot be told apart at this point";

  double simulated = runs.stored.at("simulated").get<double>();
  EXPECT_NEAR(simulated, run, kAgreement);
  double model = runs.model.delay(edge, slew, load);
  EXPECT_NEAR(model, runs.stored.at("model").get<double>(), 1e-6 * kAgreement);
  EXPECT_NEAR(runs.stored.at("error_ps").get<double>(), (model - run) / 1e-12, kAgreement / 1e-12);
  std::cout << "worst held-out delay " << edge_name << ": stored " << picoseconds(simulated) << ", batch "
            << picoseconds(run) << ", other edge " << picoseconds(other) << ", model " << picoseconds(model)
            << ", stored error " << runs.stored.at("error_ps").get<double>() << " ps\n";
}

TEST_F(KitArcs, OutputThatNeverCrossesHalfFailsItsPoint) {
  // An output that never crosses half the supply never reaches the other rail either, so the
  // settle check, which runs before the threshold checks, is the one that names it.
  spice::Job job = arc_job(state_of("sg13g2_inv_1", "A->Y"), 100e-12, 10e-15);
  job.deck = "arc_output_never_crosses_half.sp";
  Measured measured = simulate({job}, kCases, "never_crosses").front();
  EXPECT_TRUE(measured.values.is_null());
  EXPECT_NE(measured.error.find(job.id), std::string::npos) << measured.error;
  EXPECT_NE(measured.error.find("settle check: output at 0.72 V before the falling input"), std::string::npos)
      << measured.error;

  // nand2 A->Y with B low does not sensitise the arc, so the planner refuses it and it is
  // planned here from the B=1 jobs with B tied to ground
  const CellDescription& nand = library.cell("sg13g2_nand2_1");
  ArcState sensitised = state_of("sg13g2_nand2_1", "A->Y B=1");
  ArcState blocked = sensitised;
  blocked.side_state = {{"B", false}};
  EXPECT_THROW(plan_arc_jobs(kTypical, blocked, library, {{100e-12, 10e-15}}, "holdout", decks), FatalError);

  spice::Job held = arc_job(sensitised, 100e-12, 10e-15);
  held.id.replace(held.id.find(":B=1"), 4, ":B=0");
  held.deck_values["state"] = "B=0";
  held.deck_values["ports"] = instance_nodes(
      nand, {{"A", "in"}, {"B", "vss"}, {"Y", "out"}, {library.power_pin, "vdd"}, {library.ground_pin, "vss"}});
  held.context["arc"] = "A->Y B=0";
  measured = simulate({held}, kDecks, "nand_b_low").front();
  EXPECT_TRUE(measured.values.is_null());
  EXPECT_NE(measured.error.find(held.id), std::string::npos) << measured.error;
  EXPECT_NE(measured.error.find("settle check: the output did not change rail"), std::string::npos)
      << measured.error;
}

TEST_F(KitArcs, OutputThatCrossesTwiceFailsItsPoint) {
  spice::Job job = arc_job(state_of("sg13g2_inv_1", "A->Y"), 100e-12, 10e-15);
  job.deck = "arc_output_crosses_twice.sp";
  Measured measured = simulate({job}, kCases, "crosses_twice").front();
  EXPECT_TRUE(measured.values.is_null());
  EXPECT_NE(measured.error.find(job.id), std::string::npos) << measured.error;
  EXPECT_NE(measured.error.find("threshold check: output while the input rises crossed 0.6 V 3 times"),
            std::string::npos)
      << measured.error;
}

// The slowest input into the smallest load gives the fastest output edge for its step. The job
// runs as the worker runs it, finer steps included, and an eighth of the step it ended on
// moves no value by a twentieth of the bound.
TEST_F(KitArcs, EighthOfTheStepMovesNoValueByATwentiethOfTheBound) {
  const Corner fast{"ff", "ff", 1.32, -40, "", {}};
  struct Case {
    Corner corner;
    const char* cell;
    const char* state;
    double slew, load;
  };
  const Case cases[] = {{fast, "sg13g2_inv_1", "A->Y", kSlewGreatest, kLoadLeast},
                        {fast, "sg13g2_inv_1", "A->Y", 734e-12, 1.07e-15},
                        {kTypical, "sg13g2_a21oi_1", "A1->Y A2=1 B1=0", kSlewGreatest, kLoadLeast}};
  for (const Case& c : cases) {
    CellDecks corner_decks = decks;
    corner_decks.models = ".lib " + (kit.models / "cornerMOSlv.lib").string() + " mos_" + c.corner.process;
    spice::Job job =
        plan_arc_jobs(c.corner, state_of(c.cell, c.state), library, {{c.slew, c.load}}, "holdout", corner_decks).front();
    std::vector<Measured> measured = simulate({job}, kDecks, "eighth_step");
    ASSERT_EQ(measured[0].error, "") << job.id;
    double step = measured[0].values.at("step").get<double>();

    ArcStimulus stimulus{c.corner.vdd, c.slew, c.load};
    EXPECT_LT(step, stimulus.step()) << job.id << ": the output edge should have asked for a finer step";
    spice::Job fine = job;
    fine.id += "/eighth";
    fine.analysis = stimulus.analysis(step / 8);
    fine.max_points = stimulus.max_points(step / 8);
    std::vector<Measured> fine_measured = simulate({fine}, kDecks, "eighth_step");
    ASSERT_EQ(fine_measured[0].error, "") << fine.id;
    EXPECT_NEAR(fine_measured[0].values.at("step").get<double>(), step / 8, 1e-9 * step);

    for (const char* name : kArcValues) {
      double at_step = measured[0].values.at(name).get<double>();
      double at_eighth = fine_measured[0].values.at(name).get<double>();
      double ratio = error_ratio(at_step, at_eighth);
      EXPECT_LT(ratio, 0.05) << job.id << " " << name;
      std::cout << job.id << " step " << picoseconds(step) << " " << name << ": " << picoseconds(at_step)
                << ", at an eighth " << picoseconds(at_eighth) << ", " << ratio << " of the bound\n";
    }
  }
}

// A run on the ramp's step that measures an output edge too fast for it asks for a finer step
TEST_F(KitArcs, CoarseStepForAFastOutputAsksForAFinerOne) {
  const Corner fast{"ff", "ff", 1.32, -40, "", {}};
  CellDecks corner_decks = decks;
  corner_decks.models = ".lib " + (kit.models / "cornerMOSlv.lib").string() + " mos_ff";
  spice::Job job =
      plan_arc_jobs(fast, state_of("sg13g2_inv_1", "A->Y"), library, {{734e-12, 1.07e-15}}, "holdout", corner_decks)
          .front();
  test::ScratchFolder folder("cells_coarse_step");
  {
    spice::Simulator simulator(folder, kit.spiceinit, {});
    spice::Result result = simulator.run(job, spice::render_deck(kDecks, job));
    try {
      measurements.at("arc").measure(job, result);
      ADD_FAILURE() << "a 20 ps step on an 82 ps output edge was measured";
    } catch (const spice::FinerStep& finer) {
      double step = max_step_of(finer.analysis);
      EXPECT_LT(step, 82e-12 / ArcStimulus::kStepsPerOutputEdge);
      EXPECT_GT(step, 82e-12 / (2 * ArcStimulus::kStepsPerOutputRerun));
    }
  }
}

TEST_F(KitArcs, PinCapacitanceAgreesWithAnAcSweep) {
  std::vector<spice::Job> jobs = plan_pin_cap_jobs(kTypical, library.cell("sg13g2_inv_1"), library, decks);
  ASSERT_EQ(jobs.size(), 1u);
  const int steps = 24;
  for (const spice::Job& ac : ac_sweep(jobs.front(), steps)) jobs.push_back(ac);

  std::vector<Measured> measured = simulate(jobs, kDecks, "pin_cap");
  for (const Measured& outcome : measured) ASSERT_EQ(outcome.error, "");
  double rise = measured.front().values.at("rise").get<double>();
  double fall = measured.front().values.at("fall").get<double>();
  std::vector<double> bias, capacitance;
  for (int k = 0; k <= steps; ++k) {
    bias.push_back(kTypical.vdd * k / steps);
    capacitance.push_back(measured[k + 1].values.at("capacitance").get<double>());
  }
  double swept = bias_average(bias, capacitance);

  // measured: rise 3.7488 fF, fall 3.7492 fF, AC bias average 3.7416 fF, both within 0.2 %
  EXPECT_NEAR(rise / swept, 1, 0.01);
  EXPECT_NEAR(fall / swept, 1, 0.01);

  // a single bias is no second simulation: at 0 V it lies 27 % under the charge over swing
  EXPECT_GT(capacitance.front(), 0);
  EXPECT_GT(std::fabs(capacitance.front() / rise - 1), 0.1);
  std::cout << "inv_1 A at tt: transient rise " << rise * 1e15 << " fF, fall " << fall * 1e15 << " fF; AC bias average "
            << swept * 1e15 << " fF; AC at 0 V " << capacitance.front() * 1e15 << " fF, at Vdd/2 "
            << capacitance[steps / 2] * 1e15 << " fF, at Vdd " << capacitance.back() * 1e15 << " fF\n";
}

// Every three-state and flip-flop state at one point gives exactly its own edges, and a
// disable also its drive current and that current's fall
TEST_F(KitArcs, SequenceStatesGiveTheirOwnEdges) {
  struct Case {
    const char* cell;
    const char* state;
    std::vector<const char*> values;
    size_t others;  // step, a flip-flop's steps and guides, and a disable's drive current
  };
  const Case cases[] = {
      {"sg13g2_ebufn_2", "TE_B->Z three_state_enable A=1", {"delay_rise", "transition_rise"}, 1},
      {"sg13g2_ebufn_2", "TE_B->Z three_state_enable A=0", {"delay_fall", "transition_fall"}, 1},
      {"sg13g2_ebufn_2", "TE_B->Z three_state_disable A=0", {"delay_rise", "current_fall"}, 2},
      {"sg13g2_ebufn_2", "TE_B->Z three_state_disable A=1", {"delay_fall", "current_fall"}, 2},
      {"sg13g2_dfrbp_1", "CLK->Q rising_edge", {"delay_rise", "delay_fall", "transition_rise", "transition_fall"}, 3},
      {"sg13g2_dfrbp_1", "CLK->Q_N rising_edge", {"delay_rise", "delay_fall", "transition_rise", "transition_fall"}, 3},
      {"sg13g2_dfrbp_1", "RESET_B->Q clear CLK=1 D=0", {"delay_fall", "transition_fall"}, 3},
      {"sg13g2_dfrbp_1", "RESET_B->Q_N preset CLK=0 D=1", {"delay_rise", "transition_rise"}, 3},
  };
  std::vector<spice::Job> jobs;
  for (const Case& c : cases) jobs.push_back(arc_job(state_of(c.cell, c.state), 100e-12, 10e-15));
  std::vector<Measured> measured = simulate(jobs, kDecks, "sequence_edges");
  for (size_t k = 0; k < jobs.size(); ++k) {
    ASSERT_EQ(measured[k].error, "") << jobs[k].id;
    EXPECT_EQ(measured[k].values.size(), cases[k].values.size() + cases[k].others) << measured[k].values.dump();
    for (const char* name : cases[k].values) {
      ASSERT_TRUE(measured[k].values.contains(name)) << jobs[k].id << " " << name;
      double value = measured[k].values.at(name).get<double>();
      EXPECT_GT(value, 0) << jobs[k].id << " " << name;
      std::cout << jobs[k].id << " " << name << ": " << picoseconds(value) << "\n";
    }
  }
}

// The DR-2 case. Released from the opposite rail, Z crosses on the enabling edge; held there
// through the edge by a switch that never opens, it has no crossing and the point fails.
TEST_F(KitArcs, EnableWithoutTheReleaseFailsItsPoint) {
  spice::Job released = arc_job(state_of("sg13g2_ebufn_2", "TE_B->Z three_state_enable A=1"), 100e-12, 10e-15);
  spice::Job held = released;
  held.id += "/held";
  for (spice::Alter& alter : held.alters)
    if (alter.element == "vswitch") alter.values = {0.0, 1.0, 1e-6, 1.0};
  std::vector<Measured> measured = simulate({released, held}, kDecks, "enable_release");
  ASSERT_EQ(measured[0].error, "") << released.id;
  EXPECT_GT(measured[0].values.at("delay_rise").get<double>(), 0);
  EXPECT_TRUE(measured[1].values.is_null());
  EXPECT_NE(measured[1].error.find(held.id), std::string::npos) << measured[1].error;
  EXPECT_NE(measured[1].error.find("window 1 (rise): threshold check: output crossed 0.24 V 0 times"), std::string::npos)
      << measured[1].error;
}

// The DR-8 case on the kit's flip-flop: with D held at Q's level the clock gives no Q edge,
// and without the clock pulse before it a clear finds Q already at 0
TEST_F(KitArcs, FlipFlopRunWhoseOutputIsAlreadyThereFailsItsPoint) {
  spice::Job clock_to_q = arc_job(state_of("sg13g2_dfrbp_1", "CLK->Q rising_edge"), 100e-12, 10e-15);
  for (spice::Alter& alter : clock_to_q.alters)
    if (alter.element == "vn_d") alter.values = {0.0, 0.0, 1e-6, 0.0};
  spice::Job clear = arc_job(state_of("sg13g2_dfrbp_1", "RESET_B->Q clear CLK=0 D=1"), 100e-12, 10e-15);
  for (spice::Alter& alter : clear.alters)
    if (alter.element == "vn_clk") alter.values = {0.0, 0.0, 1e-6, 0.0};
  std::vector<Measured> measured = simulate({clock_to_q, clear}, kDecks, "flip_flop_already_there");
  EXPECT_TRUE(measured[0].values.is_null());
  EXPECT_NE(measured[0].error.find("window 1 (rise): threshold check: output crossed 0.24 V 0 times"), std::string::npos)
      << measured[0].error;
  EXPECT_TRUE(measured[1].values.is_null());
  EXPECT_NE(measured[1].error.find("window 1 (fall): settle check: output at"), std::string::npos) << measured[1].error;
  EXPECT_NE(measured[1].error.find("when its measured edge begins"), std::string::npos) << measured[1].error;
}

// One clock-to-Q point through the driver and through ngspice -b with .meas on the same deck,
// waveforms and step. The second rising clock edge gives Q's fall, so a swapped edge or a
// measure on the wrong clock edge cannot agree.
TEST_F(KitArcs, ClockToQAgreesWithTheCommandLineMeas) {
  const double slew = 300e-12, load = 20e-15;
  spice::Job job = arc_job(state_of("sg13g2_dfrbp_1", "CLK->Q rising_edge"), slew, load);
  Measured measured = simulate({job}, kDecks, "clock_to_q").front();
  ASSERT_EQ(measured.error, "") << job.id;
  const json& driver = measured.values;

  // the command line runs with the guides and the longest step that the driver's point ended on
  spice::Job batch = flip_flop_job_as_run(job, driver);
  std::string half = exact(0.5 * kTypical.vdd), low = exact(0.2 * kTypical.vdd), high = exact(0.8 * kTypical.vdd);
  std::vector<std::string> measures = {
      ".meas tran delay_rise trig v(in) val=" + half + " rise=1 targ v(out) val=" + half + " rise=1",
      ".meas tran delay_fall trig v(in) val=" + half + " rise=2 targ v(out) val=" + half + " fall=1",
      ".meas tran transition_rise trig v(out) val=" + low + " rise=1 targ v(out) val=" + high + " rise=1",
      ".meas tran transition_fall trig v(out) val=" + high + " fall=1 targ v(out) val=" + low + " fall=1"};
  std::map<std::string, double> values = run_batch(batch_deck(batch, measures), "clock_to_q_batch");

  for (const char* name : kArcValues) {
    ASSERT_EQ(values.count(name), 1u) << name << " missing from the batch run";
    double value = driver.at(name).get<double>();
    EXPECT_NEAR(value, values.at(name), kAgreement) << name;
    std::cout << name << ": driver " << picoseconds(value) << ", batch " << picoseconds(values.at(name)) << "\n";
  }
  EXPECT_GT(std::fabs(driver.at("delay_rise").get<double>() - driver.at("delay_fall").get<double>()), 10 * kAgreement);
}

// Z's charge over the swing with the driver off, against an AC run at Vdd/2 with the driver
// off and with it on
TEST_F(KitArcs, ThreeStateOutputCapacitanceWithTheDriverOffAndOn) {
  const CellDescription& ebufn = library.cell("sg13g2_ebufn_2");
  std::vector<spice::Job> jobs;
  for (const spice::Job& job : plan_pin_cap_jobs(kTypical, ebufn, library, decks))
    if (job.context.at("pin") == "Z") jobs.push_back(job);
  ASSERT_EQ(jobs.size(), 2u);  // A at 0 and at 1, TE_B high
  for (bool driver_on : {false, true}) {
    for (bool a_high : {false, true}) {
      spice::Job ac = ac_sweep(jobs.front(), 2)[1];
      ac.id += std::string(" A=") + (a_high ? "1" : "0") + (driver_on ? " on" : " off");
      ac.deck_values["ports"] = instance_nodes(ebufn, {{"Z", "in"},
                                                       {"A", a_high ? "vdd" : "vss"},
                                                       {"TE_B", driver_on ? "vss" : "vdd"},
                                                       {library.power_pin, "vdd"},
                                                       {library.ground_pin, "vss"}});
      jobs.push_back(ac);
    }
  }
  std::vector<Measured> measured = simulate(jobs, kDecks, "z_capacitance");
  for (size_t k = 0; k < measured.size(); ++k) ASSERT_EQ(measured[k].error, "") << jobs[k].id;

  double off_rise = std::max(measured[0].values.at("rise").get<double>(), measured[1].values.at("rise").get<double>());
  double off_fall = std::max(measured[0].values.at("fall").get<double>(), measured[1].values.at("fall").get<double>());
  double ac_off = std::max(measured[2].values.at("capacitance").get<double>(), measured[3].values.at("capacitance").get<double>());
  double ac_on = std::max(measured[4].values.at("capacitance").get<double>(), measured[5].values.at("capacitance").get<double>());
  std::cout << "ebufn_2 Z at tt: driver off, charge rise " << off_rise * 1e15 << " fF, fall " << off_fall * 1e15
            << " fF, AC at Vdd/2 " << ac_off * 1e15 << " fF; driver on, AC at Vdd/2 " << ac_on * 1e15 << " fF\n";
  EXPECT_GT(std::fabs(ac_on / ac_off - 1), 0.1);
  EXPECT_NEAR(std::max(off_rise, off_fall) / ac_off, 1, 0.02);
}

// With the driver off, Z's charge over the swing against the AC capacitance averaged over the
// bias, the quantity that the transient measures, in each of Z's two states
TEST_F(KitArcs, ThreeStateOutputCapacitanceAgreesWithAnAcSweep) {
  const CellDescription& ebufn = library.cell("sg13g2_ebufn_2");
  std::vector<spice::Job> charges;
  for (const spice::Job& job : plan_pin_cap_jobs(kTypical, ebufn, library, decks))
    if (job.context.at("pin") == "Z") charges.push_back(job);
  ASSERT_EQ(charges.size(), 2u);
  const int steps = 24;
  for (const spice::Job& charge : charges) {
    std::vector<spice::Job> jobs = {charge};
    for (const spice::Job& ac : ac_sweep(charge, steps)) jobs.push_back(ac);
    std::vector<Measured> measured = simulate(jobs, kDecks, "z_capacitance_sweep");
    for (size_t k = 0; k < measured.size(); ++k) ASSERT_EQ(measured[k].error, "") << jobs[k].id;
    std::vector<double> bias, capacitance;
    for (int k = 0; k <= steps; ++k) {
      bias.push_back(kTypical.vdd * k / steps);
      capacitance.push_back(measured[k + 1].values.at("capacitance").get<double>());
    }
    double swept = bias_average(bias, capacitance);
    double rise = measured[0].values.at("rise").get<double>(), fall = measured[0].values.at("fall").get<double>();
    std::cout << charge.id << ": charge rise " << rise * 1e15 << " fF, fall " << fall * 1e15 << " fF, AC bias average "
              << swept * 1e15 << " fF\n";
    EXPECT_NEAR(rise / swept, 1, 0.02) << charge.id;
    EXPECT_NEAR(fall / swept, 1, 0.02) << charge.id;
  }
}

// signoff does not simulate disable arcs, so one disable point of each data state is checked
// against ngspice -b on the same deck. The command line finds the current at the ramp start
// and the crossing of a tenth of it with its own meas, in the direction that the held rail
// gives: the sinking current from Vdd rises through its level and the sourcing one falls.
TEST_F(KitArcs, DisableAgreesWithTheCommandLineMeas) {
  const double slew = 300e-12;
  const CellDescription& ebufn = library.cell("sg13g2_ebufn_2");
  std::map<std::string, double> delays;
  for (const char* name : {"TE_B->Z three_state_disable A=1", "TE_B->Z three_state_disable A=0"}) {
    bool a_high = std::string(name).find("A=1") != std::string::npos;
    spice::Job job = arc_job(state_of("sg13g2_ebufn_2", name), slew, 50e-15);
    Measured measured = simulate({job}, kDecks, "disable").front();
    ASSERT_EQ(measured.error, "") << job.id;
    const char* value = a_high ? "delay_fall" : "delay_rise";
    ASSERT_TRUE(measured.values.contains(value)) << measured.values.dump();

    // A on the rail of its state in the deck's instance line
    spice::Job batch = job;
    std::string deck = spice::render_deck(kDecks, job);
    size_t a_port = std::find(ebufn.spice_ports.begin(), ebufn.spice_ports.end(), "A") - ebufn.spice_ports.begin();
    ASSERT_LT(a_port, ebufn.spice_ports.size());
    std::istringstream instance(deck.substr(deck.find("\nxcell ") + 1));
    std::vector<std::string> nodes(ebufn.spice_ports.size() + 1);
    for (std::string& node : nodes) instance >> node;
    EXPECT_EQ(nodes[a_port + 1], a_high ? "vdd" : "vss") << deck;

    double step = measured.values.at("step").get<double>();
    double stop = job.context.at("window").at("stop").get<double>();
    double start = job.context.at("window").at("ramp_start").get<double>();
    batch.analysis = "tran " + exact(step) + " " + exact(stop) + " 0 " + exact(step);
    std::vector<std::string> measures = {
        ".control",
        "run",
        "meas tran before find i(vhold) at=" + exact(start),
        "let level = " + exact(kDisableFraction) + " * before",
        "meas tran " + std::string(value) + " trig v(in) val=" + exact(0.5 * kTypical.vdd) +
            " rise=1 targ i(vhold) val=$&level " + (a_high ? "fall=1" : "rise=1"),
        ".endc"};
    std::map<std::string, double> values = run_batch(batch_deck(batch, measures), "disable_batch");
    ASSERT_EQ(values.count("before"), 1u) << "before missing from the batch run";
    ASSERT_EQ(values.count(value), 1u) << value << " missing from the batch run";

    // the driver sinks from Z held at Vdd with A at 0 and sources into Z held at 0 with A at 1
    EXPECT_EQ(values.at("before") > 0, a_high) << values.at("before");
    EXPECT_NEAR(measured.values.at("drive_current").get<double>(), values.at("before"), 1e-3 * std::fabs(values.at("before")));
    double driver = measured.values.at(value).get<double>();
    EXPECT_NEAR(driver, values.at(value), kAgreement) << name;
    delays[value] = driver;
    std::cout << name << " " << value << ": driver " << picoseconds(driver) << ", batch " << picoseconds(values.at(value))
              << "; current before the edge: driver " << measured.values.at("drive_current").get<double>() * 1e6
              << " uA, batch " << values.at("before") * 1e6 << " uA\n";
  }

  // the data states far enough apart that a swap could not agree
  ASSERT_EQ(delays.size(), 2u);
  EXPECT_GT(std::fabs(delays.at("delay_rise") - delays.at("delay_fall")), 10 * kAgreement);
}

// The disable at tt at the kit's two least slews. A at 0 (0 to Z, cell_rise) is the slower
// state, because the stack's lower nMOS is switched through an inverter from TE_B while the
// upper pMOS of A at 1 takes TE_B at its gate.
TEST_F(KitArcs, DisableAtTheKitsLeastSlews) {
  std::vector<spice::Job> jobs;
  for (const char* name : {"TE_B->Z three_state_disable A=0", "TE_B->Z three_state_disable A=1"})
    for (double slew : {kSlewLeast, 174e-12}) jobs.push_back(arc_job(state_of("sg13g2_ebufn_2", name), slew, kLoadLeast));
  std::vector<Measured> measured = simulate(jobs, kDecks, "disable_slews");
  std::vector<double> delay(jobs.size());
  for (size_t k = 0; k < jobs.size(); ++k) {
    ASSERT_EQ(measured[k].error, "") << jobs[k].id;
    bool a_high = k >= 2;
    const char* value = a_high ? "delay_fall" : "delay_rise";
    ASSERT_TRUE(measured[k].values.contains(value)) << measured[k].values.dump();
    double current = measured[k].values.at("drive_current").get<double>();
    EXPECT_EQ(current > 0, a_high) << jobs[k].id;
    EXPECT_GT(std::fabs(current), 100 * kDisableLeastCurrent) << jobs[k].id;
    delay[k] = measured[k].values.at(value).get<double>();
    EXPECT_GT(delay[k], 0) << jobs[k].id;
    std::cout << jobs[k].id << " at " << picoseconds(jobs[k].context.at("slew").get<double>()) << ": " << value << " "
              << picoseconds(delay[k]) << ", current before the edge " << current * 1e6 << " uA, its 90 to 10% fall "
              << picoseconds(measured[k].values.at("current_fall").get<double>()) << ", step "
              << picoseconds(measured[k].values.at("step").get<double>()) << "\n";
  }
  for (size_t k = 0; k < 2; ++k) EXPECT_GT(delay[k], delay[k + 2] + 5e-12) << jobs[k].id;
}

// Z held at A's own level gives the driver nothing to drive, so the point fails its drive check
TEST_F(KitArcs, DisableWithZHeldAtItsOwnLevelFailsItsPoint) {
  std::vector<spice::Job> jobs;
  for (const char* name : {"TE_B->Z three_state_disable A=0", "TE_B->Z three_state_disable A=1"}) {
    spice::Job job = arc_job(state_of("sg13g2_ebufn_2", name), 100e-12, kLoadLeast);
    job.deck_values["rail"] = job.deck_values.at("rail").get<double>() > 0 ? 0.0 : kTypical.vdd;
    jobs.push_back(job);
  }
  std::vector<Measured> measured = simulate(jobs, kDecks, "disable_own_level");
  for (size_t k = 0; k < jobs.size(); ++k) {
    EXPECT_TRUE(measured[k].values.is_null()) << jobs[k].id;
    EXPECT_EQ(measured[k].error.find(jobs[k].id + ": drive check: the driver's current into Z at the ramp start is "), 0u)
        << measured[k].error;
    std::cout << measured[k].error << "\n";
  }
}

// The step's test on the disable: at the fastest and the slowest TE_B slew an eighth of the
// step the point ended on moves the delay by no more than a twentieth of the bound
TEST_F(KitArcs, EighthOfTheStepMovesNoDisableByATwentiethOfTheBound) {
  for (const char* name : {"TE_B->Z three_state_disable A=0", "TE_B->Z three_state_disable A=1"}) {
    for (double slew : {kSlewLeast, kSlewGreatest}) {
      spice::Job job = arc_job(state_of("sg13g2_ebufn_2", name), slew, kLoadLeast);
      Measured measured = simulate({job}, kDecks, "disable_eighth").front();
      ASSERT_EQ(measured.error, "") << job.id;
      double step = measured.values.at("step").get<double>();
      double stop = job.context.at("window").at("stop").get<double>();
      spice::Job fine = job;
      fine.id += "/eighth";
      fine.analysis = transient_analysis(stop, step / 8);
      fine.max_points = transient_points(stop, step / 8);
      Measured fine_measured = simulate({fine}, kDecks, "disable_eighth").front();
      ASSERT_EQ(fine_measured.error, "") << fine.id;
      const char* value = std::string(name).find("A=1") != std::string::npos ? "delay_fall" : "delay_rise";
      double at_step = measured.values.at(value).get<double>(), at_eighth = fine_measured.values.at(value).get<double>();
      double ratio = error_ratio(at_step, at_eighth);
      EXPECT_LT(ratio, 0.05) << job.id;
      std::cout << job.id << " at " << picoseconds(slew) << ", step " << picoseconds(step) << ": " << picoseconds(at_step)
                << ", at an eighth " << picoseconds(at_eighth) << ", " << ratio << " of the bound\n";
    }
  }
}

namespace {

// The flip-flop job as it last ran, and the same point as one run at the finest step its
// guides used, with no guide
// The point as the flip-flop sequence ran before its step was guided and its waits cut:
// 2 ns gaps and waits at 100 kOhm, one run at the ramp's step or, where the fastest output
// edge asked for it, at that edge's transition over kStepsPerOutputRerun, with no guide
spice::Job single_long_run(const ArcState& state, const spice::Job& job, const json& values, double vdd) {
  SequenceStimulus stimulus;
  stimulus.vdd = vdd;
  stimulus.slew = job.context.at("slew").get<double>();
  stimulus.load = job.context.at("load").get<double>();
  stimulus.gap = 2e-9;
  stimulus.wait_per_farad = ArcStimulus::kWaitPerFarad;
  SequencePlan plan = plan_sequence(state, stimulus);

  double fastest = 1;
  for (const char* name : {"transition_rise", "transition_fall"})
    if (values.contains(name)) fastest = std::min(fastest, values.at(name).get<double>());
  ArcStimulus ramp{vdd, stimulus.slew, stimulus.load};
  double step = ramp.step();
  if (step > fastest / ArcStimulus::kStepsPerOutputEdge) step = fastest / ArcStimulus::kStepsPerOutputRerun;

  spice::Job single = job;
  single.id += "/single";
  EXPECT_GE(single.alters.size(), 1 + plan.sources.size());
  for (size_t k = 0; k < plan.sources.size(); ++k) single.alters[1 + k].values = plan.sources[k].second;
  for (spice::Alter& alter : single.alters)
    if (alter.parameter == "pulse") alter.values = guide_pulse(StepGuide{}, plan.stop);
  json windows = json::array();
  for (const auto& window : plan.windows) windows.push_back(to_json(window));
  single.context["windows"] = windows;
  single.context["stop"] = plan.stop;
  single.analysis = transient_analysis(plan.stop, step);
  single.max_points = transient_points(plan.stop, step);
  return single;
}

}  // namespace

// One point of each flip-flop arc kind at the fastest input and least load, where the lead
// and the edge both need the fine step, against the sequence as it ran before (waits at
// 100 kOhm, one step over the whole run)
TEST_F(KitArcs, GuidedFlipFlopRunAgreesWithTheSingleLongRun) {
  const char* const names[] = {"CLK->Q rising_edge", "RESET_B->Q clear CLK=1 D=0", "RESET_B->Q_N preset CLK=0 D=1"};
  std::vector<ArcState> states;
  std::vector<spice::Job> jobs, singles;
  for (const char* name : names) {
    states.push_back(state_of("sg13g2_dfrbp_1", name));
    jobs.push_back(arc_job(states.back(), kSlewLeast, kLoadLeast));
  }
  std::vector<Measured> guided = simulate(jobs, kDecks, "guided_flip_flop");
  for (size_t k = 0; k < jobs.size(); ++k) {
    ASSERT_EQ(guided[k].error, "") << jobs[k].id;
    singles.push_back(single_long_run(states[k], jobs[k], guided[k].values, kTypical.vdd));
  }
  std::vector<Measured> single = simulate(singles, kDecks, "single_flip_flop");
  for (size_t k = 0; k < jobs.size(); ++k) {
    ASSERT_EQ(single[k].error, "") << singles[k].id;
    int compared = 0;
    for (const char* name : kArcValues) {
      if (!guided[k].values.contains(name)) continue;
      ++compared;
      double at_guides = guided[k].values.at(name).get<double>();
      double at_single = single[k].values.at(name).get<double>();
      double ratio = error_ratio(at_guides, at_single);
      EXPECT_LT(ratio, 0.05) << jobs[k].id << " " << name;
      std::cout << jobs[k].id << " " << name << ": guided " << picoseconds(at_guides) << ", single run "
                << picoseconds(at_single) << ", " << ratio << " of the bound\n";
    }
    EXPECT_GE(compared, 2) << jobs[k].id;
  }
}

// The slowest input into the least load, as the worker runs it, and again with every guide's
// spacing and the longest step at an eighth
TEST_F(KitArcs, EighthOfTheFlipFlopStepMovesNoValueByATwentiethOfTheBound) {
  const char* const names[] = {"CLK->Q rising_edge", "RESET_B->Q clear CLK=1 D=0", "RESET_B->Q_N preset CLK=0 D=1"};
  std::vector<spice::Job> jobs, eighths;
  for (const char* name : names) jobs.push_back(arc_job(state_of("sg13g2_dfrbp_1", name), kSlewGreatest, kLoadLeast));
  std::vector<Measured> measured = simulate(jobs, kDecks, "flip_flop_step");
  for (size_t k = 0; k < jobs.size(); ++k) {
    ASSERT_EQ(measured[k].error, "") << jobs[k].id;
    spice::Job eighth = flip_flop_job_as_run(jobs[k], measured[k].values);
    eighth.id += "/eighth";
    double stop = jobs[k].context.at("stop").get<double>();
    int guided = 0;
    for (spice::Alter& alter : eighth.alters) {
      if (alter.parameter != "pulse") continue;
      StepGuide guide = guide_of(alter.values, stop);
      if (!guide.on()) continue;
      ++guided;
      guide.spacing /= 8;
      alter.values = guide_pulse(guide, stop);
    }
    EXPECT_GE(guided, 1) << jobs[k].id << ": a 15 ps output edge at the longest step should have asked for a guide";
    eighth.analysis = transient_analysis(stop, ArcStimulus::kLongestStep / 8);
    eighth.max_points = 8 * eighth.max_points;
    eighths.push_back(eighth);
  }
  std::vector<Measured> fine = simulate(eighths, kDecks, "flip_flop_eighth");
  for (size_t k = 0; k < jobs.size(); ++k) {
    ASSERT_EQ(fine[k].error, "") << eighths[k].id;
    EXPECT_LT(fine[k].values.at("step").get<double>(), measured[k].values.at("step").get<double>() / 4);
    for (const char* name : kArcValues) {
      if (!measured[k].values.contains(name)) continue;
      double at_step = measured[k].values.at(name).get<double>();
      double at_eighth = fine[k].values.at(name).get<double>();
      double ratio = error_ratio(at_step, at_eighth);
      EXPECT_LT(ratio, 0.05) << jobs[k].id << " " << name;
      std::cout << jobs[k].id << " step " << picoseconds(measured[k].values.at("step").get<double>()) << " " << name
                << ": " << picoseconds(at_step) << ", at an eighth " << picoseconds(at_eighth) << ", " << ratio
                << " of the bound\n";
    }
  }
}
