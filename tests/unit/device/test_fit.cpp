#include "device/device_fit.hpp"

#include "core/error.hpp"
#include "fixture.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <cmath>
#include <limits>

using namespace rove;

namespace {

constexpr double kNan = std::numeric_limits<double>::quiet_NaN();

// A grid drawn from the model itself, so a sound fit reproduces it
test::Fixture synthetic(const DeviceParams& p) {
  auto f = test::load_fixture();
  for (int i = 0; i < f.iv.id.rows(); ++i)
    for (int j = 0; j < f.iv.id.cols(); ++j)
      f.iv.id(i, j) = drain_current(p, f.iv.vgs[i], f.iv.vds[j], f.iv.w, f.iv.l, f.iv.temp);
  return f;
}

}  // namespace

TEST(DeviceFit, FixturePassesBothGates) {
  auto f = test::load_fixture();
  auto r = fit_device(f.iv, f.cv);
  EXPECT_TRUE(r.passed);
  EXPECT_LE(std::fabs(r.worst_current_error_pct), kCurrentBoundPct);
  EXPECT_LE(std::fabs(r.worst_threshold_error_mv), kThresholdBoundMv);
  EXPECT_GT(r.params.vth, 0.3);
  EXPECT_LT(r.params.vth, 0.55);
  EXPECT_NEAR(r.params.cg, 0.0154, 0.0004);
  EXPECT_EQ(r.threshold_errors.size(), 12u);
}

TEST(DeviceFit, WorstIsTheLargestHoldOutError) {
  auto f = test::load_fixture();
  auto r = fit_device(f.iv, f.cv);
  ASSERT_FALSE(r.current_errors_pct.empty());
  double largest = 0;
  for (double e : r.current_errors_pct) largest = std::max(largest, std::fabs(e));
  EXPECT_EQ(std::fabs(r.worst_current_error_pct), largest);

  // every gated point is held out and above 1 uA
  int expected = 0;
  for (int i = 0; i < f.iv.id.rows(); ++i)
    for (int j = 0; j < f.iv.id.cols(); ++j)
      if ((i % 2 || j % 2) && f.iv.id(i, j) > kGatedCurrent) ++expected;
  EXPECT_EQ(static_cast<int>(r.current_errors_pct.size()), expected);
}

TEST(DeviceFit, RecoversItsOwnModel) {
  auto p = test::typical_params();
  auto f = synthetic(p);
  auto r = fit_device(f.iv, f.cv);
  EXPECT_TRUE(r.passed);
  EXPECT_LT(std::fabs(r.worst_current_error_pct), 0.1);
  EXPECT_LT(std::fabs(r.worst_threshold_error_mv), 0.1);
  EXPECT_NEAR(r.params.vth, p.vth, 0.002);
}

TEST(DeviceFit, ThresholdShiftMovesTheFittedThreshold) {
  auto p = test::typical_params();
  auto shifted = p;
  shifted.vth += 0.05;
  auto a = fit_device(synthetic(p).iv, synthetic(p).cv);
  auto b = fit_device(synthetic(shifted).iv, synthetic(shifted).cv);
  EXPECT_NEAR(b.params.vth - a.params.vth, 0.05, 0.002);
}

TEST(DeviceFit, Deterministic) {
  auto f = test::load_fixture();
  auto a = fit_device(f.iv, f.cv);
  auto b = fit_device(f.iv, f.cv);
  EXPECT_EQ(a.params.vth, b.params.vth);
  EXPECT_EQ(a.params.k, b.params.k);
  EXPECT_EQ(a.worst_current_error_pct, b.worst_current_error_pct);
}

TEST(DeviceFit, HoldOutCurrentsJustInsideAndJustPastTheBound) {
  // scaling only the hold-out points leaves the fit alone and moves their error to 1/scale - 1
  auto p = test::typical_params();
  for (double scale : {1.04, 1.06}) {
    auto f = synthetic(p);
    for (int i = 0; i < f.iv.id.rows(); ++i)
      for (int j = 0; j < f.iv.id.cols(); ++j)
        if (i % 2 || j % 2) f.iv.id(i, j) *= scale;
    auto r = fit_device(f.iv, f.cv);
    EXPECT_NEAR(r.worst_current_error_pct, 100 * (1 / scale - 1), 0.05) << scale;
    EXPECT_LT(std::fabs(r.worst_threshold_error_mv), 2) << scale;
    EXPECT_EQ(r.passed, scale < 1.05) << scale;
  }
}

TEST(DeviceFit, HoldOutThresholdJustInsideAndJustPastTheBound) {
  // the hold-out columns are drawn with the gate shifted, so their threshold moves by the shift
  auto p = test::typical_params();
  for (double shift : {0.008, 0.012}) {
    auto f = synthetic(p);
    for (int i = 0; i < f.iv.id.rows(); ++i)
      for (int j = 1; j < f.iv.id.cols(); j += 2)
        f.iv.id(i, j) = drain_current(p, f.iv.vgs[i] - shift, f.iv.vds[j], f.iv.w, f.iv.l, f.iv.temp);
    auto r = fit_device(f.iv, f.cv);
    EXPECT_NEAR(r.worst_threshold_error_mv, -1000 * shift, 0.5) << shift;
    EXPECT_EQ(threshold_gate_met(r.worst_threshold_error_mv), shift < 0.01) << shift;
    EXPECT_FALSE(r.passed) << shift;
  }
}

TEST(DeviceFit, ResultJson) {
  auto f = test::load_fixture();
  nlohmann::json j = fit_device(f.iv, f.cv);
  for (const char* key : {"params", "worst_current_error_pct", "worst_vgs", "worst_vds", "worst_threshold_error_mv",
                          "worst_threshold_vds", "current_errors_pct", "threshold_errors", "passed"})
    EXPECT_TRUE(j.contains(key)) << key;
  EXPECT_TRUE(j.at("passed").get<bool>());
}

TEST(DeviceFit, EmptyGridFails) {
  auto f = test::load_fixture();
  IvGrid empty;
  EXPECT_THROW(fit_device(empty, f.cv), FatalError);
}

TEST(DeviceFit, NanCurrentFails) {
  auto f = test::load_fixture();
  f.iv.id(10, 10) = kNan;
  EXPECT_THROW(fit_device(f.iv, f.cv), FatalError);
}

TEST(DeviceFit, NonMonotonicAxesFail) {
  auto f = test::load_fixture();
  auto g = f.iv;
  std::swap(g.vgs[3], g.vgs[4]);
  EXPECT_THROW(fit_device(g, f.cv), FatalError);
  g = f.iv;
  g.vds[7] = g.vds[6];
  EXPECT_THROW(fit_device(g, f.cv), FatalError);
}

TEST(DeviceFit, MismatchedMatrixFails) {
  auto f = test::load_fixture();
  f.iv.vds.pop_back();
  EXPECT_THROW(fit_device(f.iv, f.cv), FatalError);
}

TEST(DeviceFit, SignedPmosCurrentsFail) {
  // currents left negative never cross the critical current
  auto f = test::load_fixture();
  f.iv.id = -f.iv.id;
  EXPECT_THROW(fit_device(f.iv, f.cv), FatalError);
}

TEST(DeviceFit, HoldOutColumnWithNoCrossingFails) {
  auto f = test::load_fixture();
  for (int i = 0; i < f.iv.id.rows(); ++i) f.iv.id(i, 5) = 1e-12;
  EXPECT_THROW(fit_device(f.iv, f.cv), FatalError);
}

TEST(DeviceFit, MissingSizeOrSupplyFails) {
  auto f = test::load_fixture();
  auto g = f.iv;
  g.w = 0;
  EXPECT_THROW(fit_device(g, f.cv), FatalError);
  g = f.iv;
  g.vdd = 0;
  EXPECT_THROW(fit_device(g, f.cv), FatalError);
  g = f.iv;
  g.temp = kNan;
  EXPECT_THROW(fit_device(g, f.cv), FatalError);
}

TEST(DeviceFit, GateChargeNotReachingTheSupplyFails) {
  auto f = test::load_fixture();
  f.cv.vgs.pop_back();
  f.cv.qg.pop_back();
  EXPECT_THROW(fit_device(f.iv, f.cv), FatalError);
}
