#include "device/compact_model.hpp"

#include "core/error.hpp"
#include "fixture.hpp"

#include <gtest/gtest.h>
#include <cmath>

using namespace rove;

namespace {

constexpr double kW = 1e-6;
constexpr double kL = 0.13e-6;

}  // namespace

TEST(CompactModel, ThermalVoltage) {
  EXPECT_NEAR(thermal_voltage(25), 0.025693, 1e-6);
  EXPECT_NEAR(thermal_voltage(-40), 0.020092, 1e-6);
}

// The equations written out once more with the numbers of the typical set at Vgs = 0.9 V,
// Vds = 0.6 V and 25 C
TEST(CompactModel, OneBiasPointByHand) {
  auto p = test::typical_params();
  const double vt = 1.380649e-23 * 298.15 / 1.602176634e-19;
  const double vgs = 0.9, vds = 0.6;

  double u = (vgs - 0.39 + 0.11 * vds / (1 + vds / 1.2)) / (2 * 1.19 * vt);
  auto f = [&](double x) {
    return 2 * 1.19 * vt * std::log(1 + std::exp(0.82 * x)) / (0.82 + 1.25 * std::exp(-(1 - 0.82) * x));
  };
  double vovs = f(u);
  double mu = 1 + 0.2 * vovs;
  double vcrit = 0.8 * mu;
  double vdsat = vcrit * (std::sqrt(1 + 2 * vovs / (1.19 * vcrit)) - 1) + 0.5 * vt;
  double a = vdsat - vds - 0.015;
  double vdse = vdsat - (a + std::sqrt(a * a + 4 * 0.015 * vdsat)) / 2;
  double vovd = f(u - vdse / (2 * vt));
  double i0 = 3.7e-4 * (kW / kL) * (vovs * vovs - vovd * vovd) / (2 * 1.19) / mu / (1 + vdse / vcrit);
  double id = i0 / (1 + 240.0 * i0 / vdse) * (1 + 0.095 * vds);

  EXPECT_GT(id, 1e-4);
  EXPECT_NEAR(drain_current(p, vgs, vds, kW, kL, 25), id, 1e-3 * id);
}

TEST(CompactModel, ZeroAtZeroDrainVoltage) {
  EXPECT_NEAR(drain_current(test::typical_params(), 1.2, 0, kW, kL, 25), 0, 1e-18);
}

TEST(CompactModel, RefusesNegativeDrainVoltage) {
  EXPECT_THROW(drain_current(test::typical_params(), 1.2, -0.01, kW, kL, 25), std::invalid_argument);
}

TEST(CompactModel, RisesWithGateAndDrain) {
  auto p = test::typical_params();
  for (double vds = 0.025; vds < 1.2; vds += 0.05)
    for (double vgs = 0; vgs < 1.2; vgs += 0.05) {
      double i = drain_current(p, vgs, vds, kW, kL, 25);
      EXPECT_GT(drain_current(p, vgs + 0.05, vds, kW, kL, 25), i) << vgs << " " << vds;
      EXPECT_GT(drain_current(p, vgs, vds + 0.05, kW, kL, 25), i) << vgs << " " << vds;
    }
}

// The series resistance is given per width, so the current scales with W/L exactly
TEST(CompactModel, ScalesWithWidthOverLength) {
  auto p = test::typical_params();
  EXPECT_NEAR(drain_current(p, 1.0, 0.8, 2 * kW, kL, 25) / drain_current(p, 1.0, 0.8, kW, kL, 25), 2, 1e-12);
}

// Deep in weak inversion the moderate-inversion blend has died away
TEST(CompactModel, SubthresholdSlopeIsOneOverNVt) {
  auto p = test::typical_params();
  p.vth = 2.0;
  p.sigma = 0;
  double vt = thermal_voltage(25);
  double i1 = drain_current(p, 0.0, 0.5, kW, kL, 25);
  double i2 = drain_current(p, 0.01, 0.5, kW, kL, 25);
  EXPECT_NEAR(std::log(i2 / i1), 0.01 / (p.n * vt), 1e-3 * 0.01 / (p.n * vt));
}

TEST(CompactModel, ThresholdLoweringActsAsAGateShift) {
  auto p = test::typical_params();
  double vds = 0.7;
  auto shifted = p;
  shifted.sigma = 0;
  shifted.vth = p.vth - p.sigma * vds / (1 + vds / p.vdibl);
  for (double vgs : {0.2, 0.45, 0.9}) {
    double a = drain_current(p, vgs, vds, kW, kL, 25);
    EXPECT_NEAR(drain_current(shifted, vgs, vds, kW, kL, 25) / a, 1, 1e-12);
  }
}

TEST(CompactModel, ModelThresholdMeetsTheCriticalCurrent) {
  auto p = test::typical_params();
  double i_crit = 100e-9 / 0.13;
  double vth = model_threshold(p, 0.6, kW, kL, 25, i_crit, 1.2);
  EXPECT_NEAR(drain_current(p, vth, 0.6, kW, kL, 25), i_crit, 1e-6 * i_crit);
  EXPECT_LT(model_threshold(p, 1.2, kW, kL, 25, i_crit, 1.2), vth);
  EXPECT_THROW(model_threshold(p, 0.6, kW, kL, 25, 1.0, 1.2), FatalError);
  EXPECT_THROW(model_threshold(p, 0.6, kW, kL, 25, 1e-15, 1.2), FatalError);
}

TEST(CompactModel, RangesHoldTheTypicalSetAndRoundTrip) {
  auto p = test::typical_params();
  auto values = to_array(p);
  for (int i = 0; i < kModelParameterCount; ++i) {
    EXPECT_GE(values[i], parameter_ranges()[i].lower) << parameter_ranges()[i].name;
    EXPECT_LE(values[i], parameter_ranges()[i].upper) << parameter_ranges()[i].name;
  }
  EXPECT_EQ(to_array(from_array(values)), values);
}

TEST(CompactModel, JsonRoundTrip) {
  auto p = test::typical_params();
  nlohmann::json j = p;
  EXPECT_EQ(j.size(), 13u);
  DeviceParams q = j.get<DeviceParams>();
  EXPECT_EQ(to_array(q), to_array(p));
  EXPECT_EQ(drain_current(q, 0.8, 0.6, kW, kL, 25), drain_current(p, 0.8, 0.6, kW, kL, 25));
}

TEST(CompactModel, JsonMissingKeyFails) {
  nlohmann::json j = test::typical_params();
  j.erase("vdibl");
  EXPECT_THROW(j.get<DeviceParams>(), FatalError);
}

TEST(CompactModel, JsonGarbledValueFails) {
  nlohmann::json j = test::typical_params();
  j["rds"] = "240";
  EXPECT_THROW(j.get<DeviceParams>(), FatalError);
  EXPECT_THROW(nlohmann::json::array().get<DeviceParams>(), FatalError);
}
