#include "spice/driver.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "fixture.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <iostream>

namespace rove::spice {
namespace {

using namespace testing;

struct DriverTest : ::testing::Test {
  fs::path spiceinit = kit_spiceinit();
  test::ScratchFolder run_folder{"spice_driver"};

  std::string deck(const Job& job) { return render_deck(cases_dir(), job); }

  double measured_delay(const Result& result) {
    const auto& time = result.vectors.at("time");
    double in = crossing(time, result.vectors.at("v(in)"), 0.5, true);
    double out = crossing(time, result.vectors.at("v(out)"), 0.5, true);
    return out - in;
  }
};

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const PointError& e) {
    return e.what();
  }
  return "";
}

// alter after reset
TEST_F(DriverTest, AlterAfterParameterResetHolds) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/100f", 100e-15);
  Result result = simulator.run(job, deck(job));

  EXPECT_NEAR(simulator.read_vector("@c1[capacitance]").at(0), 100e-15, 1e-27);
  double expected = rc_delay(1000 * 100e-15, 1e-12);
  EXPECT_NEAR(measured_delay(result), expected, 0.005 * expected);
}

TEST_F(DriverTest, AlterBeforeResetIsCaughtByReadBack) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/wrong-order", 100e-15);
  simulator.run(job, deck(job));

  simulator.command("alter @c1[capacitance]=1e-13");
  simulator.command("alterparam rval=1000");
  simulator.command("reset");
  std::string message = message_of([&] { simulator.check_alters(job); });
  EXPECT_NE(message.find("rc/wrong-order"), std::string::npos) << message;
  EXPECT_NE(message.find("c1 capacitance reads back 1.0000000000000002e-14"), std::string::npos) << message;
  EXPECT_NE(message.find("job set 1e-13"), std::string::npos) << message;
}

TEST_F(DriverTest, EarlierAltersAndParametersDoNotLeak) {
  Simulator simulator(run_folder, spiceinit, {});
  Job big = rc_job("rc/big", 100e-15);
  big.parameters = {{"rval", 2000}};
  simulator.run(big, deck(big));

  Job plain = rc_job("rc/plain", 0);
  plain.parameters.clear();
  plain.alters.clear();
  Result result = simulator.run(plain, deck(plain));
  double expected = rc_delay(1000 * 10e-15, 1e-12);
  EXPECT_NEAR(measured_delay(result), expected, 0.01 * expected);
}

TEST_F(DriverTest, SourceVectorAlterReadsBack) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/pulse", 10e-15);
  job.alters.push_back({"vin", "pulse", {0, 1, 300e-12, 1e-12, 1e-12, 5e-9, 10e-9}});
  Result result = simulator.run(job, deck(job));
  EXPECT_EQ(simulator.read_vector("@vin[pulse]").at(2), 300e-12);
  EXPECT_NEAR(crossing(result.vectors.at("time"), result.vectors.at("v(in)"), 0.5, true), 300.5e-12, 1e-14);
}

TEST_F(DriverTest, UnknownAlterTargetFails) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/c9", 10e-15);
  job.alters = {{"c9", "capacitance", {1e-15}}};
  std::string message = message_of([&] { simulator.run(job, deck(job)); });
  EXPECT_NE(message.find("rc/c9"), std::string::npos) << message;
  EXPECT_NE(message.find("no such device or model name c9"), std::string::npos) << message;
}

// error lines
TEST_F(DriverTest, ErrorLineFailsThePoint) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("bad/model", 0);
  job.deck = "bad_model.sp";
  job.parameters.clear();
  job.alters.clear();
  job.saves = {"v(out)"};
  std::string message = message_of([&] { simulator.run(job, deck(job)); });
  EXPECT_NE(message.find("bad/model"), std::string::npos) << message;
  EXPECT_NE(message.find("could not find a valid modelname"), std::string::npos) << message;

  Job good = rc_job("rc/after-error", 10e-15);
  EXPECT_NO_THROW(simulator.run(good, deck(good)));
}

TEST_F(DriverTest, RunThatStopsShortFails) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("diode/stuck", 0);
  job.deck = "no_convergence.sp";
  job.parameters.clear();
  job.alters.clear();
  job.analysis = "tran 1p 1n";
  job.saves = {"v(out)"};
  std::string message = message_of([&] { simulator.run(job, deck(job)); });
  EXPECT_NE(message.find("diode/stuck"), std::string::npos) << message;
  EXPECT_NE(message.find("Timestep too small"), std::string::npos) << message;
}

TEST_F(DriverTest, MissingSaveFails) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/nonode", 10e-15);
  job.saves = {"v(out)", "v(nonode)"};
  std::string message = message_of([&] { simulator.run(job, deck(job)); });
  EXPECT_NE(message.find("save v(nonode) streamed no vector"), std::string::npos) << message;
}

TEST_F(DriverTest, GarbledAnalysisFails) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/garbled", 10e-15);
  job.analysis = "tran 1p 2x5n";
  EXPECT_NE(message_of([&] { simulator.run(job, deck(job)); }).find("rc/garbled"), std::string::npos);
  job.analysis = "noise v(out) vin dec 10 1 1meg";
  EXPECT_NE(message_of([&] { simulator.run(job, deck(job)); }).find("not tran, dc, ac or op"), std::string::npos);
}

// point limit
TEST_F(DriverTest, PointLimitIsACount) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/limit", 10e-15);
  job.analysis = "tran 1p 1n 0 1p";
  long points = static_cast<long>(simulator.run(job, deck(job)).vectors.at("time").size());
  ASSERT_GT(points, 1000);

  job.max_points = points;
  EXPECT_NO_THROW(simulator.run(job, deck(job)));

  job.max_points = points - 1;
  std::string message = message_of([&] { simulator.run(job, deck(job)); });
  EXPECT_NE(message.find("more than " + std::to_string(points - 1) + " points"), std::string::npos) << message;

  job.max_points = 100;
  message = message_of([&] { simulator.run(job, deck(job)); });
  EXPECT_NE(message.find("more than 100 points"), std::string::npos) << message;

  job.max_points = points;
  EXPECT_EQ(static_cast<long>(simulator.run(job, deck(job)).vectors.at("time").size()), points);
}

// analyses
TEST_F(DriverTest, DcWithTwoSweeps) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/dc", 10e-15);
  job.analysis = "dc vin 0 1 0.1 rval 1k 3k 1k";
  job.alters.clear();
  std::string message = message_of([&] { simulator.run(job, deck(job)); });
  EXPECT_NE(message.find("rc/dc"), std::string::npos) << "a parameter is no dc source: " << message;

  job.analysis = "dc vin 0 1 0.1 vbias 0 1 0.5";
  job.saves = {"v(out)", "v(bias)"};
  Result result = simulator.run(job, deck(job));
  EXPECT_EQ(result.vectors.at("v-sweep").size(), 33u);
  EXPECT_NEAR(result.vectors.at("v(out)").back(), 1.0, 1e-9);
  EXPECT_NEAR(result.vectors.at("v(bias)").front(), 0.0, 1e-12);
  EXPECT_NEAR(result.vectors.at("v(bias)").back(), 1.0, 1e-12);
}

TEST_F(DriverTest, AcGivesRealAndImaginaryParts) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/ac", 100e-15);
  job.alters.push_back({"vin", "acmag", {1}});
  double corner = 1 / (2 * M_PI * 1000 * 100e-15);
  job.analysis = "ac lin 3 1meg " + std::to_string(corner);
  job.saves = {"v(out)"};
  Result result = simulator.run(job, deck(job));
  ASSERT_EQ(result.vectors.at("frequency").size(), 3u);
  double re = result.vectors.at("v(out)").back(), im = result.vectors.at("v(out)#imag").back();
  EXPECT_NEAR(re, 0.5, 1e-6);
  EXPECT_NEAR(im, -0.5, 1e-6);
}

TEST_F(DriverTest, OperatingPoint) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job = rc_job("rc/op", 10e-15);
  job.analysis = "op";
  job.saves = {"v(out)", "i(vin)"};
  Result result = simulator.run(job, deck(job));
  EXPECT_EQ(result.vectors.at("v(out)").size(), 1u);
  EXPECT_EQ(result.vectors.count("i(vin)"), 1u);
}

// instance rules
TEST_F(DriverTest, OneSimulatorAtATime) {
  Simulator simulator(run_folder, spiceinit, {});
  test::ScratchFolder second("spice_second");
  EXPECT_THROW(Simulator(second, spiceinit, {}), FatalError);
}

TEST_F(DriverTest, OtherSpiceinitIsRefused) {
  { Simulator simulator(run_folder, spiceinit, {}); }
  fs::path other = run_folder / "other.spiceinit";
  write_text_atomic(other, "set ngbehavior=hsa\n");
  test::ScratchFolder elsewhere("spice_other");
  EXPECT_THROW(Simulator(elsewhere, other, {}), FatalError);
  EXPECT_THROW(Simulator(elsewhere, run_folder / "missing.spiceinit", {}), FatalError);
}

TEST_F(DriverTest, OptionsSurviveReset) {
  Simulator simulator(run_folder, spiceinit, {"option temp=77"});
  Job job = rc_job("rc/temp", 10e-15);
  Result result = simulator.run(job, deck(job));
  bool seen = false;
  for (const std::string& line : result.log) seen |= line.find("TEMP = 77.0") != std::string::npos;
  EXPECT_TRUE(seen);
}

// ngspice cannot be initialised twice in a process, so this runs in a child process
TEST_F(DriverTest, ControlledExitLosesTheInstance) {
  ::testing::GTEST_FLAG(death_test_style) = "threadsafe";
  EXPECT_EXIT(
      {
        Simulator simulator(run_folder, spiceinit, {});
        simulator.command("quit");
        Job job = rc_job("rc/after-quit", 10e-15);
        bool refused = false;
        try {
          simulator.run(job, deck(job));
        } catch (const FatalError&) {
          refused = true;
        }
        bool lost = !simulator.alive() && refused;
        // std::exit skips the fixture's destructor, so the death test's child removes its own folder
        std::error_code ignored;
        fs::remove_all(run_folder.path(), ignored);
        std::exit(lost ? 7 : 1);
      },
      ::testing::ExitedWithCode(7), "");
}

TEST_F(DriverTest, VersionNamesTheLibrary) {
  Simulator simulator(run_folder, spiceinit, {});
  EXPECT_NE(ngspice_version().find("ngspice-"), std::string::npos) << ngspice_version();
}

// kit inverter
TEST_F(DriverTest, KitInverterLoadsOsdiModels) {
  Simulator simulator(run_folder, spiceinit, {});
  Job job;
  job.id = "tt/sg13g2_inv_1/a_y";
  job.deck = "inv_tt.sp";
  job.deck_values = {{"tag", "probe"}};
  job.analysis = "tran 1p 2.5n";
  job.saves = {"v(a)", "v(y)"};

  using clock = std::chrono::steady_clock;
  std::vector<double> seconds;
  std::vector<double> fall, rise;
  for (double load : {10e-15, 20e-15, 40e-15, 10e-15}) {
    job.parameters = {{"slew", 100e-12}};
    job.alters = {{"cload", "capacitance", {load}}};
    auto start = clock::now();
    Result result = simulator.run(job, deck(job));
    seconds.push_back(std::chrono::duration<double>(clock::now() - start).count());

    const auto& time = result.vectors.at("time");
    const auto& y = result.vectors.at("v(y)");
    EXPECT_NEAR(y.front(), 1.2, 0.01);
    EXPECT_NEAR(y.back(), 1.2, 0.01);
    double in_rise = crossing(time, result.vectors.at("v(a)"), 0.6, true);
    double in_fall = crossing(time, result.vectors.at("v(a)"), 0.6, false);
    fall.push_back(crossing(time, y, 0.6, false) - in_rise);
    rise.push_back(crossing(time, y, 0.6, true, in_fall) - in_fall);
  }

  for (size_t i = 0; i < fall.size(); ++i) {
    EXPECT_GT(fall[i], 1e-12);
    EXPECT_LT(fall[i], 200e-12);
    EXPECT_GT(rise[i], 1e-12);
    EXPECT_LT(rise[i], 200e-12);
  }
  EXPECT_LT(fall[0], fall[1]);
  EXPECT_LT(fall[1], fall[2]);
  EXPECT_DOUBLE_EQ(fall[0], fall[3]);
  EXPECT_DOUBLE_EQ(rise[0], rise[3]);
  std::cout << "inverter point seconds:";
  for (double s : seconds) std::cout << " " << s;
  std::cout << "\ninverter tt 10f fall " << fall[0] * 1e12 << " ps rise " << rise[0] * 1e12 << " ps\n";
}

// helpers
TEST(ErrorLine, RealForms) {
  EXPECT_TRUE(is_error_line("stderr Error: unknown subckt: x1 out 0 nosub"));
  EXPECT_TRUE(is_error_line("stderr Error on line 3 or its substitute:"));
  EXPECT_TRUE(is_error_line("stderr doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1.25e-24"));
  EXPECT_TRUE(is_error_line("stderr tran simulation(s) aborted"));
  EXPECT_TRUE(is_error_line("stderr Simulation interrupted due to error!"));
  EXPECT_TRUE(is_error_line("stdout Error: circuit not parsed."));
  EXPECT_FALSE(is_error_line("stderr warning, can't find model 'nosuchmodel' from line"));
  EXPECT_FALSE(is_error_line("stdout Circuit: rc delay a"));
  EXPECT_FALSE(is_error_line("stdout Reset re-loads circuit rc delay a"));
}

TEST(SpiceNumber, SuffixesAndGarbage) {
  EXPECT_DOUBLE_EQ(spice_number("10f"), 10e-15);
  EXPECT_DOUBLE_EQ(spice_number("2.5meg"), 2.5e6);
  EXPECT_DOUBLE_EQ(spice_number("2.5M"), 2.5e-3);
  EXPECT_DOUBLE_EQ(spice_number("1ns"), 1e-9);
  EXPECT_DOUBLE_EQ(spice_number("3"), 3);
  EXPECT_DOUBLE_EQ(spice_number("1e-12"), 1e-12);
  EXPECT_THROW(spice_number("abc"), std::invalid_argument);
  EXPECT_THROW(spice_number("1.2.3"), std::invalid_argument);
  EXPECT_THROW(spice_number(""), std::invalid_argument);
}

}  // namespace
}  // namespace rove::spice
