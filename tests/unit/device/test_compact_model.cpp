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

TEST(CompactModel, ZeroAtZeroDrainVoltage) {
  EXPECT_EQ(drain_current(test::typical_params(), 1.2, 0, kW, kL, 25), 0);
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

TEST(CompactModel, ScalesWithWidthOverLength) {
  auto p = test::typical_params();
  EXPECT_NEAR(drain_current(p, 1.0, 0.8, 2 * kW, kL, 25) / drain_current(p, 1.0, 0.8, kW, kL, 25), 2, 1e-12);
}

TEST(CompactModel, SubthresholdSlopeAndDrainFactor) {
  // deep below threshold with no lowering or length modulation
  auto p = test::typical_params();
  p.vth = 0.8;
  p.sigma = 0;
  p.lambda = 0;
  double vt = thermal_voltage(25);
  double i1 = drain_current(p, 0.0, 0.5, kW, kL, 25);
  double i2 = drain_current(p, 0.01, 0.5, kW, kL, 25);
  EXPECT_NEAR(std::log(i2 / i1), 0.01 / (p.n * vt), 1e-3 * 0.01 / (p.n * vt));
  EXPECT_NEAR(drain_current(p, 0.0, vt, kW, kL, 25) / i1, 1 - std::exp(-1), 1e-3);
}

TEST(CompactModel, ThresholdLoweringActsAsAGateShift) {
  auto p = test::typical_params();
  double vds = 0.7;
  auto shifted = p;
  shifted.sigma = 0;
  shifted.vth = p.vth - p.sigma * p.knee * std::log1p(vds / p.knee);
  for (double vgs : {0.2, 0.45, 0.9}) {
    double a = drain_current(p, vgs, vds, kW, kL, 25);
    EXPECT_NEAR(drain_current(shifted, vgs, vds, kW, kL, 25) / a, 1, 1e-12);
  }
}

TEST(CompactModel, NanWhereMobilityDenominatorVanishes) {
  auto p = test::typical_params();
  p.theta = -2;
  p.theta2 = 0;
  EXPECT_TRUE(std::isnan(drain_current(p, 1.2, 1.2, kW, kL, 25)));
}

TEST(CompactModel, JsonRoundTrip) {
  auto p = test::typical_params();
  nlohmann::json j = p;
  DeviceParams q = j.get<DeviceParams>();
  EXPECT_EQ(q.vth, p.vth);
  EXPECT_EQ(q.k, p.k);
  EXPECT_EQ(q.cg, p.cg);
  EXPECT_EQ(q.theta2, p.theta2);
  EXPECT_EQ(q.floor, p.floor);
  EXPECT_EQ(q.knee, p.knee);
  EXPECT_EQ(drain_current(q, 0.8, 0.6, kW, kL, 25), drain_current(p, 0.8, 0.6, kW, kL, 25));
}

TEST(CompactModel, JsonMissingKeyFails) {
  nlohmann::json j = test::typical_params();
  j.erase("knee");
  EXPECT_THROW(j.get<DeviceParams>(), FatalError);
}

TEST(CompactModel, JsonGarbledValueFails) {
  nlohmann::json j = test::typical_params();
  j["alpha"] = "1.3";
  EXPECT_THROW(j.get<DeviceParams>(), FatalError);
  EXPECT_THROW(nlohmann::json::array().get<DeviceParams>(), FatalError);
}
