#include "cells/pin_capacitance.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>

using rove::CellLibrary;
using rove::LogicState;
using rove::PinCapStimulus;
using rove::PointError;

namespace fs = std::filesystem;

namespace {

const fs::path kSource = ROVE_SOURCE_DIR;

CellLibrary small_library() {
  CellLibrary library = rove::parse_cell_descriptions(
      rove::read_text(kSource / "cells/sg13g2.toml"), "sg13g2.toml");
  rove::Kit kit;
  kit.cell_cdl = kSource / "tests/cases/cells/small.cdl";
  kit.cell_spice = kSource / "tests/cases/cells/small.spice";
  kit.cell_lef = kSource / "tests/cases/cells/small.lef";
  rove::confirm_against_kit(library, kit);
  return library;
}

// Samples 0, 1, ... 20 ns of a current that is 1 uA from 5 to 15 ns and zero elsewhere
struct Pulse {
  std::vector<double> time, current;
  Pulse() {
    for (int i = 0; i <= 20; ++i) {
      time.push_back(i * 1e-9);
      current.push_back(i >= 5 && i <= 15 ? 1e-6 : 0.0);
    }
  }
};

// A run of decks/pin_cap.sp reduced to a triangle of current on each ramp, sampled at its
// corners so that the trapezoidal integral is exact
void two_edges(const PinCapStimulus& stimulus, double rise_charge, double fall_charge,
               std::vector<double>& time, std::vector<double>& current) {
  const double ramp = stimulus.ramp();
  auto triangle = [&](double t, double start, double charge) {
    double x = (t - start) / ramp;
    if (x <= 0 || x >= 1) return 0.0;
    return 2 * charge / ramp * (x < 0.5 ? 2 * x : 2 * (1 - x));
  };
  std::vector<double> points;
  const int steps = 400;
  for (int i = 0; i <= steps; ++i) points.push_back(stimulus.stop() * i / steps);
  for (double start : {stimulus.rise_start(), stimulus.fall_start()})
    for (double share : {0.0, 0.5, 1.0}) points.push_back(start + share * ramp);
  std::sort(points.begin(), points.end());
  points.erase(std::unique(points.begin(), points.end(),
                           [](double a, double b) { return b - a < 1e-18; }),
               points.end());
  for (double t : points) {
    time.push_back(t);
    current.push_back(triangle(t, stimulus.rise_start(), rise_charge) +
                      triangle(t, stimulus.fall_start(), fall_charge));
  }
}

rove::PinStateCapacitance state(bool a2, bool b1, double rise, double fall) {
  return {LogicState{{"A2", a2}, {"B1", b1}}, false, rise, fall};
}

}  // namespace

TEST(PinCharge, IntegratesTheSourceCurrent) {
  Pulse pulse;
  // trapezoids: 1 uA over 5..15 ns with a ramp of 1 ns at each side, 11 uA ns = 11 fC
  auto charge = rove::measure_pin_charge(pulse.time, pulse.current, 0, 20e-9, 1.2);
  EXPECT_NEAR(charge.charge, 11e-15, 1e-21);
  EXPECT_NEAR(charge.capacitance, 11e-15 / 1.2, 1e-21);
}

TEST(PinCharge, InterpolatesAtBothEndsOfTheWindow) {
  Pulse pulse;
  // 5.5 to 14.25 ns lies inside the flat top, 8.75 ns of 1 uA
  auto charge = rove::measure_pin_charge(pulse.time, pulse.current, 5.5e-9, 14.25e-9, 1.0);
  EXPECT_NEAR(charge.charge, 8.75e-15, 1e-21);
  // 4.5 ns sits halfway up the ramp at 0.5 uA: 0.5 ns averaging 0.75 uA, then 1 uA to 6 ns
  charge = rove::measure_pin_charge(pulse.time, pulse.current, 4.5e-9, 14e-9, 1.0);
  EXPECT_NEAR(charge.charge, 0.375e-15 + 9e-15, 1e-21);
}

TEST(PinCharge, ReportsAPositiveCapacitanceForANegativeCharge) {
  Pulse pulse;
  for (double& value : pulse.current) value = -value;
  auto charge = rove::measure_pin_charge(pulse.time, pulse.current, 0, 20e-9, 1.2);
  EXPECT_NEAR(charge.charge, -11e-15, 1e-21);
  EXPECT_NEAR(charge.capacitance, 11e-15 / 1.2, 1e-21);
}

TEST(PinCharge, NeedsEnoughSamplesInsideTheWindow) {
  Pulse pulse;
  const int need = rove::kMinimumWindowSamples;
  // samples strictly inside (0.5 ns, need + 0.5 ns) are 1 .. need
  EXPECT_NO_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0.5e-9, (need + 0.5) * 1e-9, 1));
  EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0.5e-9, (need - 0.5) * 1e-9, 1),
               PointError);
  std::vector<double> short_time = {0, 1e-9}, short_current = {0, 1e-6};
  EXPECT_THROW(rove::measure_pin_charge(short_time, short_current, 0, 1e-9, 1), PointError);
  std::vector<double> empty;
  EXPECT_THROW(rove::measure_pin_charge(empty, empty, 0, 1e-9, 1), PointError);
}

TEST(PinCharge, RefusesAWindowOutsideTheData) {
  Pulse pulse;
  EXPECT_NO_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0, 20e-9, 1));
  EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, -1e-12, 20e-9, 1), PointError);
  EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0, 20.001e-9, 1), PointError);
  EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 10e-9, 10e-9, 1), PointError);
  EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 12e-9, 2e-9, 1), PointError);
}

TEST(PinCharge, RefusesGarbledSamples) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double infinity = std::numeric_limits<double>::infinity();
  {
    Pulse pulse;
    pulse.current[7] = nan;
    EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0, 20e-9, 1), PointError);
  }
  {
    Pulse pulse;
    pulse.current[19] = infinity;
    EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0, 20e-9, 1), PointError);
  }
  {
    Pulse pulse;
    pulse.time[3] = nan;
    EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0, 20e-9, 1), PointError);
  }
  {
    Pulse pulse;
    pulse.time[10] = pulse.time[9];
    EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0, 20e-9, 1), PointError);
  }
  {
    Pulse pulse;
    pulse.current.pop_back();
    EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0, 19e-9, 1), PointError);
  }
  Pulse pulse;
  EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0, 20e-9, 0), PointError);
  EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, 0, 20e-9, nan), PointError);
  EXPECT_THROW(rove::measure_pin_charge(pulse.time, pulse.current, nan, 20e-9, 1), PointError);
}

TEST(CapacitanceRange, TakesTheGreatestAsTheValueInEitherOrder) {
  auto up = rove::capacitance_range({2e-15, 3e-15});
  auto down = rove::capacitance_range({3e-15, 2e-15});
  for (const auto& range : {up, down}) {
    EXPECT_DOUBLE_EQ(range.value, 3e-15);
    EXPECT_DOUBLE_EQ(range.greatest, 3e-15);
    EXPECT_DOUBLE_EQ(range.least, 2e-15);
  }
  auto middle = rove::capacitance_range({2.5e-15, 1e-15, 4e-15, 3e-15});
  EXPECT_DOUBLE_EQ(middle.value, 4e-15);
  EXPECT_DOUBLE_EQ(middle.least, 1e-15);
  auto one = rove::capacitance_range({2e-15});
  EXPECT_DOUBLE_EQ(one.least, one.greatest);
}

TEST(CapacitanceRange, RefusesNoValueOrANonPhysicalOne) {
  EXPECT_THROW(rove::capacitance_range({}), PointError);
  EXPECT_THROW(rove::capacitance_range({2e-15, 0.0}), PointError);
  EXPECT_THROW(rove::capacitance_range({-1e-15, 2e-15}), PointError);
  EXPECT_THROW(rove::capacitance_range({2e-15, std::nan("")}), PointError);
}

TEST(PinCapacitancePlan, RunsEverySideStateOfEveryInput) {
  CellLibrary library = small_library();
  const auto& a21oi = library.cell("sg13g2_a21oi_1");
  auto jobs = rove::plan_pin_capacitance(a21oi, library.power_pin, library.ground_pin);
  ASSERT_EQ(jobs.size(), 12u);

  int sensitising = 0;
  for (const auto& job : jobs) sensitising += job.sensitising;
  // A1 and A2 one state each, B1 three
  EXPECT_EQ(sensitising, 5);

  const auto& a1 = jobs[3];
  EXPECT_EQ(a1.pin, "A1");
  EXPECT_EQ(a1.side_state, (LogicState{{"A2", true}, {"B1", true}}));
  EXPECT_FALSE(a1.sensitising);
  EXPECT_EQ(a1.ports, "out_y in vdd vdd vdd vss");
  EXPECT_TRUE(jobs[2].sensitising);
  EXPECT_EQ(jobs[2].ports, "out_y in vdd vss vdd vss");

  auto inverter = rove::plan_pin_capacitance(library.cell("sg13g2_inv_1"), "VDD", "VSS");
  ASSERT_EQ(inverter.size(), 1u);
  EXPECT_TRUE(inverter[0].sensitising);
  EXPECT_EQ(inverter[0].ports, "out_y in vdd vss");
}

TEST(PinCapacitanceRun, MeasuresBothEdges) {
  PinCapStimulus stimulus;
  std::vector<double> time, current;
  two_edges(stimulus, -4.5e-15, 4.2e-15, time, current);
  rove::PinCapJob job{"sg13g2_inv_1", "A", {}, true, "out_y in vdd vss"};
  auto result = rove::measure_pin_state(time, current, stimulus, 1.2, job);
  EXPECT_NEAR(result.rise, 4.5e-15 / 1.2, 1e-24);
  EXPECT_NEAR(result.fall, 4.2e-15 / 1.2, 1e-24);
  EXPECT_TRUE(result.sensitising);
}

TEST(PinCapacitanceRun, RefusesAChargeOfTheWrongSign) {
  PinCapStimulus stimulus;
  rove::PinCapJob job{"sg13g2_inv_1", "A", {}, true, "out_y in vdd vss"};
  std::vector<double> time, current;
  two_edges(stimulus, 4.5e-15, 4.5e-15, time, current);
  EXPECT_THROW(rove::measure_pin_state(time, current, stimulus, 1.2, job), PointError);
  time.clear();
  current.clear();
  two_edges(stimulus, -4.5e-15, -4.5e-15, time, current);
  EXPECT_THROW(rove::measure_pin_state(time, current, stimulus, 1.2, job), PointError);
}

TEST(PinCapacitanceRun, RefusesARunThatStopsEarly) {
  PinCapStimulus stimulus;
  rove::PinCapJob job{"sg13g2_inv_1", "A", {}, true, "out_y in vdd vss"};
  std::vector<double> time, current;
  two_edges(stimulus, -4.5e-15, 4.5e-15, time, current);
  time.resize(300);
  current.resize(300);
  EXPECT_THROW(rove::measure_pin_state(time, current, stimulus, 1.2, job), PointError);
}

TEST(PinCapacitanceSummary, TakesTheGreatestStateForEachEdge) {
  CellLibrary library = small_library();
  const auto& a21oi = library.cell("sg13g2_a21oi_1");
  std::vector<rove::PinStateCapacitance> states = {
      state(false, false, 3.0e-15, 3.4e-15), state(false, true, 3.2e-15, 3.1e-15),
      state(true, false, 3.6e-15, 3.3e-15), state(true, true, 3.1e-15, 3.5e-15)};
  auto forward = rove::summarise_pin(a21oi, "A1", states);
  std::reverse(states.begin(), states.end());
  auto backward = rove::summarise_pin(a21oi, "A1", states);
  for (const auto& pin : {forward, backward}) {
    EXPECT_EQ(pin.pin, "A1");
    EXPECT_DOUBLE_EQ(pin.rise.value, 3.6e-15);
    EXPECT_DOUBLE_EQ(pin.rise.least, 3.0e-15);
    EXPECT_DOUBLE_EQ(pin.fall.value, 3.5e-15);
    EXPECT_DOUBLE_EQ(pin.fall.least, 3.1e-15);
    EXPECT_EQ(pin.states.size(), 4u);
  }
}

TEST(PinCapacitanceSummary, RefusesAMissingDoubledOrForeignState) {
  CellLibrary library = small_library();
  const auto& a21oi = library.cell("sg13g2_a21oi_1");
  std::vector<rove::PinStateCapacitance> three = {state(false, false, 3e-15, 3e-15),
                                                  state(false, true, 3e-15, 3e-15),
                                                  state(true, false, 3e-15, 3e-15)};
  EXPECT_THROW(rove::summarise_pin(a21oi, "A1", three), PointError);

  auto doubled = three;
  doubled.push_back(state(false, false, 3e-15, 3e-15));
  EXPECT_THROW(rove::summarise_pin(a21oi, "A1", doubled), PointError);

  auto foreign = three;
  foreign.push_back({LogicState{{"A1", true}, {"B1", true}}, false, 3e-15, 3e-15});
  EXPECT_THROW(rove::summarise_pin(a21oi, "A1", foreign), PointError);

  auto full = three;
  full.push_back(state(true, true, 3e-15, 3e-15));
  EXPECT_NO_THROW(rove::summarise_pin(a21oi, "A1", full));
  EXPECT_THROW(rove::summarise_pin(a21oi, "Y", full), PointError);
  EXPECT_THROW(rove::summarise_pin(a21oi, "A1", {}), PointError);
}

TEST(AcPinCapacitance, ConvertsTheImaginaryCurrent) {
  // 3 fF at 10 MHz and 1 mV draws -j 2 pi 1e7 3e-15 1e-3 A
  double current = -2 * 3.14159265358979323846 * 1e7 * 3e-15 * 1e-3;
  EXPECT_NEAR(rove::ac_pin_capacitance(current, 1e7, 1e-3), 3e-15, 1e-24);
  EXPECT_THROW(rove::ac_pin_capacitance(-current, 1e7, 1e-3), PointError);
  EXPECT_THROW(rove::ac_pin_capacitance(0.0, 1e7, 1e-3), PointError);
  EXPECT_THROW(rove::ac_pin_capacitance(current, 0, 1e-3), PointError);
  EXPECT_THROW(rove::ac_pin_capacitance(current, 1e7, 0), PointError);
  EXPECT_THROW(rove::ac_pin_capacitance(std::nan(""), 1e7, 1e-3), PointError);
}

TEST(AcPinCapacitance, AveragesOverTheBias) {
  // 2 fF rising linearly to 4 fF over 0 to 1.2 V averages 3 fF
  EXPECT_NEAR(rove::bias_average({0, 0.3, 1.2}, {2e-15, 2.5e-15, 4e-15}), 3e-15, 1e-27);
  EXPECT_THROW(rove::bias_average({0}, {2e-15}), PointError);
  EXPECT_THROW(rove::bias_average({0, 1.2}, {2e-15}), PointError);
  EXPECT_THROW(rove::bias_average({0, 0, 1.2}, {2e-15, 2e-15, 2e-15}), PointError);
  EXPECT_THROW(rove::bias_average({1.2, 0}, {2e-15, 2e-15}), PointError);
  EXPECT_THROW(rove::bias_average({0, 1.2}, {2e-15, std::nan("")}), PointError);
}

TEST(PinCapacitanceDecks, RenderEveryPlaceholder) {
  nlohmann::json values = {{"corner", "tt"},
                           {"models", ".lib /kit/models/cornerMOSlv.lib mos_tt"},
                           {"cell_spice", "/kit/sg13g2_stdcell.spice"},
                           {"temp", 25},
                           {"vdd", 1.2},
                           {"options", ".option reltol=1e-4"},
                           {"cell", "sg13g2_inv_1"},
                           {"pin", "A"},
                           {"state", "none"},
                           {"ports", "out_y in vdd vss"}};
  for (const char* name : {"decks/pin_cap.sp", "decks/pin_cap_ac.sp"}) {
    std::string text = rove::read_text(kSource / name);
    ASSERT_EQ(text.rfind("* ", 0), 0u) << name << " must open with its title line";
    std::string deck = rove::render_template(text, values);
    for (const auto& item : values.items())
      EXPECT_EQ(deck.find("{" + item.key() + "}"), std::string::npos) << name << " {" << item.key() << "}";
    EXPECT_NE(deck.find("\n.lib /kit/models/cornerMOSlv.lib mos_tt\n"), std::string::npos) << name;
    EXPECT_NE(deck.find("\n.include /kit/sg13g2_stdcell.spice\n"), std::string::npos) << name;
    EXPECT_NE(deck.find("xcell out_y in vdd vss sg13g2_inv_1"), std::string::npos) << name;
    for (const char* source : {"\nvin in vss", "\nvvdd vdd 0", "\nvvss vss 0"})
      EXPECT_NE(deck.find(source), std::string::npos) << name << " lacks" << source;
  }
  std::string transient = rove::read_text(kSource / "decks/pin_cap.sp");
  nlohmann::json parameters = PinCapStimulus{}.parameters();
  for (const auto& item : parameters.items())
    EXPECT_NE(transient.find(".param " + item.key() + "="), std::string::npos) << item.key();
}
