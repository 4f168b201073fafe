#include "device/device_fit.hpp"

#include "core/error.hpp"

#include <gtest/gtest.h>
#include <cmath>
#include <limits>

using namespace rove;

namespace {

// exponential current, 1 nA at 0 V rising a decade per 80 mV
double exponential(double vgs) { return 1e-9 * std::pow(10.0, vgs / 0.08); }

std::vector<double> sample(const std::vector<double>& vgs) {
  std::vector<double> id;
  for (double v : vgs) id.push_back(exponential(v));
  return id;
}

}  // namespace

TEST(CriticalCurrent, HundredNanoampsPerSquare) {
  EXPECT_NEAR(critical_current(1e-6, 0.13e-6), 100e-9 / 0.13, 1e-15);
}

TEST(ConstantCurrentThreshold, ExactOffTheGridOnAnExponential) {
  // 1 uA is reached at 0.24 V, inside the interval 0.2 to 0.3 V
  std::vector<double> vgs{0, 0.1, 0.2, 0.3, 0.4};
  EXPECT_NEAR(constant_current_threshold(vgs, sample(vgs), 1e-6), 0.24, 1e-12);
}

TEST(ConstantCurrentThreshold, CrossingInTheLastInterval) {
  std::vector<double> vgs{0, 0.1, 0.2, 0.3, 0.4};
  EXPECT_NEAR(constant_current_threshold(vgs, sample(vgs), 1e-9 * std::pow(10.0, 0.37 / 0.08)), 0.37, 1e-12);
}

TEST(ConstantCurrentThreshold, UnevenSpacing) {
  std::vector<double> vgs{0, 0.05, 0.21, 0.3};
  EXPECT_NEAR(constant_current_threshold(vgs, sample(vgs), exponential(0.13)), 0.13, 1e-12);
}

TEST(ConstantCurrentThreshold, FirstRisingCrossingWins) {
  std::vector<double> vgs{0, 0.1, 0.2, 0.3, 0.4};
  std::vector<double> id{1e-9, 2e-6, 1e-7, 3e-6, 5e-6};
  EXPECT_NEAR(constant_current_threshold(vgs, id, 1e-6), 0.1 * std::log(1e3) / std::log(2e3), 1e-12);
}

TEST(ConstantCurrentThreshold, LinearFromAZeroSample) {
  std::vector<double> vgs{0, 0.1, 0.2};
  std::vector<double> id{0, 2e-6, 4e-6};
  EXPECT_NEAR(constant_current_threshold(vgs, id, 1e-6), 0.05, 1e-12);
}

TEST(ConstantCurrentThreshold, NeverCrossedFails) {
  std::vector<double> vgs{0, 0.1, 0.2, 0.3, 0.4};
  EXPECT_THROW(constant_current_threshold(vgs, sample(vgs), 1.0), FatalError);
}

TEST(ConstantCurrentThreshold, AlreadyAboveFails) {
  std::vector<double> vgs{0, 0.1, 0.2, 0.3, 0.4};
  EXPECT_THROW(constant_current_threshold(vgs, sample(vgs), 1e-10), FatalError);
}

TEST(ConstantCurrentThreshold, GarbledSamplesFail) {
  std::vector<double> vgs{0, 0.1, 0.2, 0.3, 0.4};
  auto id = sample(vgs);
  EXPECT_THROW(constant_current_threshold({}, {}, 1e-6), FatalError);
  EXPECT_THROW(constant_current_threshold({0, 0.1, 0.1, 0.3, 0.4}, id, 1e-6), FatalError);
  EXPECT_THROW(constant_current_threshold({0, 0.2, 0.1, 0.3, 0.4}, id, 1e-6), FatalError);
  EXPECT_THROW(constant_current_threshold(vgs, {1e-9, 1e-8}, 1e-6), FatalError);
  id[2] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(constant_current_threshold(vgs, id, 1e-6), FatalError);
  vgs[1] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(constant_current_threshold(vgs, sample({0, 0.1, 0.2, 0.3, 0.4}), 1e-6), FatalError);
  EXPECT_THROW(constant_current_threshold({0, 0.1, 0.2, 0.3, 0.4}, sample({0, 0.1, 0.2, 0.3, 0.4}), 0), FatalError);
}

TEST(GateCapacitance, EndSlopeOfAParabola) {
  // Qg = 1e-15 (0.5 v + 0.8 v^2) on uneven steps, slope at 1.2 V is 2.42e-15 F
  CvCurve cv;
  cv.w = 1e-6;
  cv.l = 0.13e-6;
  for (double v : {0.0, 0.3, 0.7, 1.0, 1.15, 1.2}) {
    cv.vgs.push_back(v);
    cv.qg.push_back(1e-15 * (0.5 * v + 0.8 * v * v));
  }
  EXPECT_NEAR(gate_capacitance_per_area(cv, 1.2), 2.42e-15 / (1e-6 * 0.13e-6), 1e-9);
}

TEST(GateCapacitance, CurveMustEndAtTheSupply) {
  CvCurve cv{{0, 0.5, 1.0, 1.075}, {0, 1e-16, 2e-16, 3e-16}, 1e-6, 0.13e-6};
  EXPECT_THROW(gate_capacitance_per_area(cv, 1.08), FatalError);
  EXPECT_NO_THROW(gate_capacitance_per_area(cv, 1.075));
}

TEST(GateCapacitance, GarbledCurveFails) {
  CvCurve good{{0, 0.6, 1.2}, {0, 1e-15, 2e-15}, 1e-6, 0.13e-6};
  EXPECT_NO_THROW(gate_capacitance_per_area(good, 1.2));

  CvCurve empty;
  EXPECT_THROW(gate_capacitance_per_area(empty, 1.2), FatalError);
  CvCurve short_curve{{0.6, 1.2}, {1e-15, 2e-15}, 1e-6, 0.13e-6};
  EXPECT_THROW(gate_capacitance_per_area(short_curve, 1.2), FatalError);
  CvCurve descending{{0, 1.3, 1.2}, {0, 1e-15, 2e-15}, 1e-6, 0.13e-6};
  EXPECT_THROW(gate_capacitance_per_area(descending, 1.2), FatalError);
  CvCurve mismatched{{0, 0.6, 1.2}, {0, 1e-15}, 1e-6, 0.13e-6};
  EXPECT_THROW(gate_capacitance_per_area(mismatched, 1.2), FatalError);
  CvCurve nan_charge{{0, 0.6, 1.2}, {0, std::numeric_limits<double>::quiet_NaN(), 2e-15}, 1e-6, 0.13e-6};
  EXPECT_THROW(gate_capacitance_per_area(nan_charge, 1.2), FatalError);
  CvCurve no_width{{0, 0.6, 1.2}, {0, 1e-15, 2e-15}, 0, 0.13e-6};
  EXPECT_THROW(gate_capacitance_per_area(no_width, 1.2), FatalError);
  CvCurve falling{{0, 0.6, 1.2}, {0, 2e-15, 1e-15}, 1e-6, 0.13e-6};
  EXPECT_THROW(gate_capacitance_per_area(falling, 1.2), FatalError);
}
