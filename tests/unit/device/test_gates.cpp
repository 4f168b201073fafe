#include "device/device_fit.hpp"

#include "core/error.hpp"

#include <gtest/gtest.h>
#include <cmath>
#include <limits>

using namespace rove;

namespace {

constexpr double kNan = std::numeric_limits<double>::quiet_NaN();
constexpr double kInf = std::numeric_limits<double>::infinity();

}  // namespace

TEST(CurrentGate, JustInsideAndJustPastFivePercent) {
  EXPECT_TRUE(current_gate_met(4.99));
  EXPECT_TRUE(current_gate_met(-4.99));
  EXPECT_TRUE(current_gate_met(5.0));
  EXPECT_FALSE(current_gate_met(5.01));
  EXPECT_FALSE(current_gate_met(-5.01));
}

TEST(CurrentGate, NonFiniteFails) {
  EXPECT_FALSE(current_gate_met(kNan));
  EXPECT_FALSE(current_gate_met(kInf));
}

TEST(ThresholdGate, JustInsideAndJustPastTenMillivolts) {
  EXPECT_TRUE(threshold_gate_met(9.99));
  EXPECT_TRUE(threshold_gate_met(-9.99));
  EXPECT_TRUE(threshold_gate_met(10.0));
  EXPECT_FALSE(threshold_gate_met(10.01));
  EXPECT_FALSE(threshold_gate_met(-10.01));
}

TEST(ThresholdGate, NonFiniteFails) {
  EXPECT_FALSE(threshold_gate_met(kNan));
  EXPECT_FALSE(threshold_gate_met(-kInf));
}

TEST(WorstCurrentError, LargestMagnitudeInBothOrders) {
  std::vector<CurrentError> a{{0.5, 0.1, 3.0}, {0.9, 1.1, -4.0}};
  std::vector<CurrentError> b{{0.9, 1.1, -4.0}, {0.5, 0.1, 3.0}};
  for (const auto& errors : {a, b}) {
    auto worst = worst_current_error(errors);
    EXPECT_EQ(worst.error_pct, -4.0);
    EXPECT_EQ(worst.vgs, 0.9);
    EXPECT_EQ(worst.vds, 1.1);
  }
  std::vector<CurrentError> c{{0.5, 0.1, 4.5}, {0.9, 1.1, -4.0}};
  std::vector<CurrentError> d{{0.9, 1.1, -4.0}, {0.5, 0.1, 4.5}};
  EXPECT_EQ(worst_current_error(c).error_pct, 4.5);
  EXPECT_EQ(worst_current_error(d).error_pct, 4.5);
}

TEST(WorstCurrentError, NonFiniteIsWorstInBothOrders) {
  std::vector<CurrentError> a{{0.5, 0.1, 30.0}, {0.9, 1.1, kNan}};
  std::vector<CurrentError> b{{0.9, 1.1, kNan}, {0.5, 0.1, 30.0}};
  EXPECT_TRUE(std::isnan(worst_current_error(a).error_pct));
  EXPECT_TRUE(std::isnan(worst_current_error(b).error_pct));
}

TEST(WorstCurrentError, EmptyFails) { EXPECT_THROW(worst_current_error({}), FatalError); }

TEST(WorstThresholdError, LargestMagnitudeInBothOrders) {
  std::vector<ThresholdError> a{{0.325, 2.0}, {1.175, -3.5}, {0.625, 1.0}};
  std::vector<ThresholdError> b{{0.625, 1.0}, {1.175, -3.5}, {0.325, 2.0}};
  for (const auto& errors : {a, b}) {
    auto worst = worst_threshold_error(errors);
    EXPECT_EQ(worst.error_mv, -3.5);
    EXPECT_EQ(worst.vds, 1.175);
  }
  std::vector<ThresholdError> c{{0.325, 3.6}, {1.175, -3.5}};
  std::vector<ThresholdError> d{{1.175, -3.5}, {0.325, 3.6}};
  EXPECT_EQ(worst_threshold_error(c).vds, 0.325);
  EXPECT_EQ(worst_threshold_error(d).vds, 0.325);
}

TEST(WorstThresholdError, NonFiniteIsWorstInBothOrders) {
  std::vector<ThresholdError> a{{0.325, 20.0}, {1.175, kInf}};
  std::vector<ThresholdError> b{{1.175, kInf}, {0.325, 20.0}};
  EXPECT_EQ(worst_threshold_error(a).vds, 1.175);
  EXPECT_EQ(worst_threshold_error(b).vds, 1.175);
}

TEST(WorstThresholdError, EmptyFails) { EXPECT_THROW(worst_threshold_error({}), FatalError); }
