#include "core/error.hpp"
#include "core/io.hpp"
#include "core/kit.hpp"
#include "device/sweeps.hpp"
#include "kit_session.hpp"
#include "spice/driver.hpp"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <unistd.h>

using namespace rove;

namespace {

const Corner kTypical{"tt", "tt", 1.2, 25, "", {}};

using test::kit;

SweepDecks kit_decks(const Kit& kit, const std::string& process) {
  return {".lib " + (kit.models / "cornerMOSlv.lib").string() + " mos_" + process, {}};
}

fs::path decks_dir() { return fs::path(ROVE_SOURCE_DIR) / "decks"; }

// A Result that an I-V job would give on an ideal circuit with the given currents
spice::Result ideal_iv(const spice::Job& job) {
  std::vector<double> axis = sweep_axis(job.context["vdd"], job.context["step"]);
  size_t n = axis.size();
  spice::Result r;
  for (size_t k = 0; k < n * n; ++k) {
    double vgs = axis[k % n], vds = axis[k / n];
    r.vectors["v(gn)"].push_back(vgs);
    r.vectors["v(dn)"].push_back(vds);
    r.vectors["v(gp)"].push_back(-vgs);
    r.vectors["v(dp)"].push_back(-vds);
    r.vectors["i(vidn)"].push_back(1e-4 * vgs * vds);
    r.vectors["i(vidp)"].push_back(-5e-5 * vgs * vds);
    r.vectors["v(wnprobe)"].push_back(job.context["wn"].get<double>() * 1e6);
    r.vectors["v(wpprobe)"].push_back(job.context["wp"].get<double>() * 1e6);
  }
  return r;
}

// A C-V result of two ideal capacitors on a linear ramp: i = -C dV/dt for the nMOS gate
spice::Result ideal_cv(const spice::Job& job, double cn, double cp, int steps) {
  double vdd = job.context["vdd"];
  spice::Result r;
  for (int k = 0; k <= steps; ++k) {
    double t = kChargeRamp * k / steps;
    double v = vdd * k / steps;
    r.vectors["time"].push_back(t);
    r.vectors["v(gn)"].push_back(v);
    r.vectors["v(gp)"].push_back(-v);
    r.vectors["i(vgn)"].push_back(-cn * vdd / kChargeRamp);
    r.vectors["i(vgp)"].push_back(cp * vdd / kChargeRamp);
    r.vectors["v(wnprobe)"].push_back(job.context["wn"].get<double>() * 1e6);
    r.vectors["v(wpprobe)"].push_back(job.context["wp"].get<double>() * 1e6);
  }
  return r;
}

std::string point_error(const spice::Measurements& m, const spice::Job& job, const spice::Result& r) {
  try {
    m.at(job.measure).measure(job, r);
  } catch (const PointError& e) {
    return e.what();
  }
  return "";
}

// ngspice command line on a deck with a control block; returns what it printed
std::string ngspice_batch(const fs::path& folder, const std::string& deck) {
  write_text_atomic(folder / ".spiceinit", read_text(kit().spiceinit));
  write_text_atomic(folder / "deck.sp", deck);
  std::string command = "cd '" + folder.string() + "' && ngspice -b deck.sp 2>&1";
  std::string output;
  FILE* pipe = ::popen(command.c_str(), "r");
  if (!pipe) return output;
  std::array<char, 4096> buffer{};
  while (std::fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  ::pclose(pipe);
  return output;
}

double printed(const std::string& output, const std::string& name) {
  std::regex line(name + R"(\s*=\s*([-+0-9.eE]+))");
  std::smatch match;
  if (!std::regex_search(output, match, line)) return NAN;
  return std::stod(match[1]);
}

std::string with_control(std::string deck, const std::string& control) {
  size_t end = deck.rfind(".end");
  return deck.substr(0, end) + ".control\n" + control + ".endc\n.end\n";
}

// The stage's tt jobs and measurements on the kit
struct TypicalSweeps : ::testing::Test {
  Kit k = kit();
  spice::Measurements m = [] {
    spice::Measurements registry;
    add_sweep_measurements(registry);
    return registry;
  }();
  std::vector<spice::Job> jobs = plan_sweep_jobs(kTypical, sweep_sizes(read_text(k.cell_spice)), kit_decks(k, "tt"));

  // The job run through libngspice as the stage runs it
  nlohmann::json stage_values(const spice::Job& job, const fs::path& folder) {
    spice::Simulator simulator(folder, k.spiceinit, {});
    return m.at(job.measure).measure(job, simulator.run(job, spice::render_deck(decks_dir(), job)));
  }
};

}  // namespace

TEST(SweepAxis, LastStepIsClippedToTheSupply) {
  auto ss = sweep_axis(1.08, 0.025);
  ASSERT_EQ(ss.size(), 45u);
  EXPECT_NEAR(ss[43], 1.075, 1e-12);
  EXPECT_DOUBLE_EQ(ss.back(), 1.08);

  auto ff = sweep_axis(1.32, 0.025);
  ASSERT_EQ(ff.size(), 54u);
  EXPECT_NEAR(ff[52], 1.3, 1e-12);
  EXPECT_DOUBLE_EQ(ff.back(), 1.32);

  auto tt = sweep_axis(1.2, 0.025);
  ASSERT_EQ(tt.size(), 49u);
  EXPECT_DOUBLE_EQ(tt.back(), 1.2);
  EXPECT_NEAR(tt[47], 1.175, 1e-12);
}

TEST(SweepAxis, RefusesAnUnusableSupplyOrStep) {
  EXPECT_THROW(sweep_axis(0, 0.025), FatalError);
  EXPECT_THROW(sweep_axis(-1.2, 0.025), FatalError);
  EXPECT_THROW(sweep_axis(1.2, 0), FatalError);
  EXPECT_THROW(sweep_axis(NAN, 0.025), FatalError);
}

TEST(SweepSizes, KitNetlistGivesTheInverterSizes) {
  auto sizes = sweep_sizes(read_text(kit().cell_spice));
  ASSERT_EQ(sizes.size(), 2u);
  EXPECT_EQ(sizes[0].name, "reference");
  EXPECT_DOUBLE_EQ(sizes[0].wn, 1e-6);
  EXPECT_DOUBLE_EQ(sizes[0].wp, 1e-6);
  EXPECT_EQ(sizes[1].name, "inv_1");
  EXPECT_NEAR(sizes[1].wn, 0.74e-6, 1e-15);
  EXPECT_NEAR(sizes[1].wp, 1.12e-6, 1e-15);
}

TEST(SweepSizes, RefusesAMissingCellAnOtherLengthOrAGarbledSize) {
  const std::string good =
      ".subckt sg13g2_inv_1 Y A VDD VSS\n"
      "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      "XP0 Y A VDD VDD sg13_lv_pmos\n+ w=1.12u l=130.00n\n.ends\n";
  auto sizes = sweep_sizes(good);
  EXPECT_NEAR(sizes[1].wp, 1.12e-6, 1e-15);

  EXPECT_THROW(sweep_sizes(".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n"), FatalError);
  EXPECT_THROW(sweep_sizes(std::regex_replace(good, std::regex("w=740.00n l=130.00n"), "w=740.00n l=260.00n")),
               FatalError);
  EXPECT_THROW(sweep_sizes(std::regex_replace(good, std::regex("w=740.00n"), "w=7x0n")), FatalError);
  EXPECT_THROW(sweep_sizes(std::regex_replace(good, std::regex("sg13_lv_pmos"), "sg13_hv_pmos")), FatalError);
}

TEST_F(TypicalSweeps, EverySizeGetsAnIvAndACvJobOnOneDeckPerKind) {
  ASSERT_EQ(jobs.size(), 5u);
  EXPECT_EQ(jobs[0].id, "tt/devices/iv/reference");
  EXPECT_EQ(jobs[2].id, "tt/devices/vth/reference");
  EXPECT_EQ(jobs[4].id, "tt/devices/cv/inv_1");
  EXPECT_EQ(jobs[0].analysis, "dc vgi 0 48 1 vdi 0 48 1");
  EXPECT_EQ(jobs[0].max_points, 49 * 49);
  // the sizes and steps change by alterparam, so every I-V and threshold job renders the same
  // deck and loads the models once
  EXPECT_EQ(spice::render_deck(decks_dir(), jobs[0]), spice::render_deck(decks_dir(), jobs[3]));
  EXPECT_EQ(spice::render_deck(decks_dir(), jobs[0]), spice::render_deck(decks_dir(), jobs[2]));
  EXPECT_EQ(jobs[3].parameters, (std::vector<std::pair<std::string, double>>{
                                    {"wn", 0.74e-6}, {"wp", 1.12e-6}, {"gstep", 0.025}, {"dstep", 0.025}}));
  // the threshold sweep: 1 mV gate steps at the 24 held-out drain voltages 25, 75, ... 1175 mV
  EXPECT_EQ(jobs[2].analysis, "dc vgi 0 1200 1 vdi 1 47 2");
  EXPECT_EQ(jobs[2].max_points, 1201 * 24);
  std::string deck = spice::render_deck(decks_dir(), jobs[1]);
  EXPECT_NE(deck.find("mos_tt"), std::string::npos);
  EXPECT_NE(deck.find(".temp 25"), std::string::npos);
  EXPECT_EQ(deck.find("{corner}"), std::string::npos);
}

// The profile's options go into the rendered deck, so a changed option is another cache key
TEST_F(TypicalSweeps, ProfileOptionsReachTheDeck) {
  SweepDecks tighter = kit_decks(k, "tt");
  tighter.options = {"reltol=1e-4"};
  auto other = plan_sweep_jobs(kTypical, sweep_sizes(read_text(k.cell_spice)), tighter);
  std::string deck = spice::render_deck(decks_dir(), other[0]);
  EXPECT_NE(deck.find(".option reltol=1e-4"), std::string::npos);
  EXPECT_NE(deck, spice::render_deck(decks_dir(), jobs[0]));
}

TEST_F(TypicalSweeps, IdealIvReadsBackAndKeepsMagnitudes) {
  auto values = m.at("device_iv").measure(jobs[0], ideal_iv(jobs[0]));
  // id[i_vgs][i_vds] at Vgs = 1.2 V, Vds = 0.5 V
  EXPECT_NEAR(values[kNmos][48][20].get<double>(), 1e-4 * 1.2 * 0.5, 1e-15);
  EXPECT_NEAR(values[kPmos][48][20].get<double>(), 5e-5 * 1.2 * 0.5, 1e-15);
  EXPECT_NEAR(values[kNmos][20][48].get<double>(), 1e-4 * 0.5 * 1.2, 1e-15);
}

TEST_F(TypicalSweeps, IvBiasWidthOrSignThatDiffersFails) {

  auto shifted = ideal_iv(jobs[0]);
  shifted.vectors["v(dn)"][100] += 1e-6;
  EXPECT_NE(point_error(m, jobs[0], shifted).find("bias reads back"), std::string::npos);

  auto width = ideal_iv(jobs[3]);
  width.vectors["v(wnprobe)"][0] = 1.0;  // the reference width where the job set 0.74 um
  EXPECT_NE(point_error(m, jobs[3], width).find("wn reads back"), std::string::npos);

  auto no_probe = ideal_iv(jobs[0]);
  no_probe.vectors["v(wpprobe)"].clear();
  EXPECT_NE(point_error(m, jobs[0], no_probe).find("v(wpprobe) streamed no value"), std::string::npos);

  auto reversed = ideal_iv(jobs[0]);
  for (auto& value : reversed.vectors["i(vidp)"]) value = -value;
  EXPECT_NE(point_error(m, jobs[0], reversed).find("sg13_lv_pmos drain current"), std::string::npos);

  auto short_run = ideal_iv(jobs[0]);
  short_run.vectors["i(vidn)"].pop_back();
  EXPECT_NE(point_error(m, jobs[0], short_run).find("points where"), std::string::npos);

  auto missing = ideal_iv(jobs[0]);
  missing.vectors.erase("i(vidn)");
  EXPECT_NE(point_error(m, jobs[0], missing).find("no vector i(vidn)"), std::string::npos);
}

// A threshold-sweep result whose currents rise a decade per 80 mV from 1 nA at 0 V, shifted
// right by 10 mV for each held-out drain index
spice::Result ideal_vth(const spice::Job& job) {
  std::vector<double> gate = sweep_axis(job.context["vdd"], kThresholdStep);
  std::vector<double> drain = held_out_drain_voltages(sweep_axis(job.context["vdd"], kSweepStep));
  spice::Result r;
  for (size_t j = 0; j < drain.size(); ++j)
    for (double vgs : gate) {
      double id = 1e-9 * std::pow(10.0, (vgs - 0.01 * j) / 0.08);
      r.vectors["v(gn)"].push_back(vgs);
      r.vectors["v(dn)"].push_back(drain[j]);
      r.vectors["v(gp)"].push_back(-vgs);
      r.vectors["v(dp)"].push_back(-drain[j]);
      r.vectors["i(vidn)"].push_back(id);
      r.vectors["i(vidp)"].push_back(-id / 2);
    }
  r.vectors["v(wnprobe)"] = {1.0};
  r.vectors["v(wpprobe)"] = {1.0};
  return r;
}

// 100 nA W/L is 769 nA, reached at 80 mV log10(769) above zero
TEST_F(TypicalSweeps, ThresholdOfAnExponentialIsExact) {
  auto values = m.at("device_vth").measure(jobs[2], ideal_vth(jobs[2]));
  double expected = 0.08 * std::log10(100.0 / 0.13);
  ASSERT_EQ(values["vds"].size(), 24u);
  EXPECT_NEAR(values["vds"][0].get<double>(), 0.025, 1e-12);
  EXPECT_NEAR(values["vds"][23].get<double>(), 1.175, 1e-12);
  EXPECT_NEAR(values[kNmos][0].get<double>(), expected, 1e-9);
  EXPECT_NEAR(values[kNmos][5].get<double>(), expected + 0.05, 1e-9);
  // the pMOS current is half, so its threshold sits 80 mV log10(2) higher
  EXPECT_NEAR(values[kPmos][0].get<double>(), expected + 0.08 * std::log10(2.0), 1e-9);
}

TEST_F(TypicalSweeps, ThresholdCrossedTwiceOrNeverFails) {
  auto twice = ideal_vth(jobs[2]);
  // a dip back under the critical current just above the crossing in the first column
  for (size_t i = 300; i < 310; ++i) twice.vectors["i(vidn)"][i] = 1e-7;
  EXPECT_NE(point_error(m, jobs[2], twice).find("3 times at Vds 0.025"), std::string::npos);

  auto never = ideal_vth(jobs[2]);
  for (auto& id : never.vectors["i(vidp)"]) id = -1e-9;
  EXPECT_NE(point_error(m, jobs[2], never).find("0 times"), std::string::npos);

  auto shifted = ideal_vth(jobs[2]);
  shifted.vectors["v(dn)"][1201] += 1e-3;
  EXPECT_NE(point_error(m, jobs[2], shifted).find("bias reads back"), std::string::npos);
}

// Hand calculation: a constant current C Vdd / T on a linear ramp leaves C V on the gate
TEST_F(TypicalSweeps, GateChargeOfIdealCapacitorsIsCTimesV) {
  auto values = m.at("device_cv").measure(jobs[1], ideal_cv(jobs[1], 2e-15, 1.5e-15, 997));
  EXPECT_NEAR(values[kNmos][30].get<double>(), 2e-15 * 0.75, 1e-21);
  EXPECT_NEAR(values[kPmos][30].get<double>(), 1.5e-15 * 0.75, 1e-21);
  EXPECT_NEAR(values[kNmos][48].get<double>(), 2e-15 * 1.2, 1e-21);
  EXPECT_DOUBLE_EQ(values[kNmos][0].get<double>(), 0.0);
}

TEST_F(TypicalSweeps, NegativeCapacitanceOrShortRampFails) {

  auto falling = ideal_cv(jobs[1], 2e-15, 1.5e-15, 997);
  for (size_t i = 500; i < 600; ++i) falling.vectors["i(vgn)"][i] = 4e-6;
  EXPECT_NE(point_error(m, jobs[1], falling).find("capacitance would be negative"), std::string::npos);

  auto short_ramp = ideal_cv(jobs[1], 2e-15, 1.5e-15, 997);
  for (auto& v : short_ramp.vectors["v(gn)"]) v *= 0.99;
  EXPECT_NE(point_error(m, jobs[1], short_ramp).find("ramp ends at"), std::string::npos);

  auto wrong_sign = ideal_cv(jobs[1], 2e-15, 1.5e-15, 997);
  for (auto& v : wrong_sign.vectors["i(vgp)"]) v = -v;
  EXPECT_NE(point_error(m, jobs[1], wrong_sign).find("took no charge"), std::string::npos);
}

// Second simulation of the driver: the stage's I-V point against the ngspice command line
TEST_F(TypicalSweeps, IvPointAgrees) {
  std::string deck = spice::render_deck(decks_dir(), jobs[0]);
  test::ScratchFolder folder("device_iv");

  nlohmann::json values = stage_values(jobs[0], folder / "driver");

  // Vgs = 0.75 V (index 30), Vds = 0.5 V (index 20)
  size_t point = 20 * 49 + 30;
  std::string output = ngspice_batch(
      folder / "batch", with_control(deck, "dc vgi 0 48 1 vdi 0 48 1\nprint v(gn)[" + std::to_string(point) +
                                               "] v(dn)[" + std::to_string(point) + "] i(vidn)[" +
                                               std::to_string(point) + "] i(vidp)[" + std::to_string(point) + "]\n"));
  double vg = printed(output, R"(v\(gn\)\[\d+\])");
  double vd = printed(output, R"(v\(dn\)\[\d+\])");
  double in = printed(output, R"(i\(vidn\)\[\d+\])");
  double ip = printed(output, R"(i\(vidp\)\[\d+\])");
  ASSERT_TRUE(std::isfinite(in) && std::isfinite(ip)) << output;
  EXPECT_NEAR(vg, 0.75, 1e-9);
  EXPECT_NEAR(vd, 0.5, 1e-9);
  double stage_n = values[kNmos][30][20], stage_p = values[kPmos][30][20];
  EXPECT_GT(stage_n, 1e-6);
  EXPECT_NEAR(stage_n, in, 1e-3 * std::fabs(in));
  EXPECT_NEAR(stage_p, -ip, 1e-3 * std::fabs(ip));
}

TEST_F(TypicalSweeps, CvPointAgrees) {
  std::string deck = spice::render_deck(decks_dir(), jobs[1]);
  test::ScratchFolder folder("device_cv");

  nlohmann::json values = stage_values(jobs[1], folder / "driver");

  std::string output = ngspice_batch(folder / "batch",
                                     with_control(deck, jobs[1].analysis + "\nlet qn = -integ(i(vgn))\n"
                                                                          "meas tran qhalf find qn when v(gn)=0.75\n"));
  double batch = printed(output, "qhalf");
  ASSERT_TRUE(std::isfinite(batch)) << output;
  double stage = values[kNmos][30];
  EXPECT_GT(stage, 1e-16);
  EXPECT_NEAR(stage, batch, 1e-3 * batch);
}
