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
  f.thresholds = test::model_thresholds(p, f.iv);
  return f;
}

// A result holding the model itself, judged on the grid without a fit
DeviceFitResult judged(const DeviceParams& p, const IvGrid& iv, const ThresholdSweep& thresholds) {
  DeviceFitResult r;
  r.params = p;
  judge_fit(iv, thresholds, r);
  return r;
}

}  // namespace

TEST(DeviceFit, FixturePassesBothGates) {
  auto f = test::load_fixture();
  ASSERT_EQ(f.thresholds.vds.size(), 12u);
  auto r = fit_device(f.iv, f.cv, f.thresholds);
  EXPECT_TRUE(r.passed);
  EXPECT_LE(std::fabs(r.worst_current.error_pct), kCurrentBoundPct);
  EXPECT_LE(std::fabs(r.worst_threshold.error_mv), kThresholdBoundMv);
  EXPECT_EQ(r.threshold_errors.size(), 12u);
  EXPECT_NEAR(r.derived.cg, 0.0154, 0.0004);
  EXPECT_GT(r.evaluations, 8);
  ASSERT_EQ(r.start_worst_pct.size(), 8u);
}

TEST(DeviceFit, WorstIsTheLargestHoldOutError) {
  auto f = test::load_fixture();
  auto r = fit_device(f.iv, f.cv, f.thresholds);
  ASSERT_FALSE(r.current_errors.empty());
  double largest = 0;
  for (const auto& e : r.current_errors) largest = std::max(largest, std::fabs(e.error_pct));
  EXPECT_EQ(std::fabs(r.worst_current.error_pct), largest);

  // every gated point is held out and above 1 uA
  int expected = 0;
  for (int i = 0; i < f.iv.id.rows(); ++i)
    for (int j = 0; j < f.iv.id.cols(); ++j)
      if ((i % 2 || j % 2) && f.iv.id(i, j) > kGatedCurrent) ++expected;
  EXPECT_EQ(static_cast<int>(r.current_errors.size()), expected);
}

TEST(DeviceFit, RecoversItsOwnModel) {
  auto p = test::typical_params();
  auto f = synthetic(p);
  auto r = fit_device(f.iv, f.cv, f.thresholds);
  EXPECT_TRUE(r.passed);
  EXPECT_LT(std::fabs(r.worst_current.error_pct), 0.5);
  EXPECT_LT(std::fabs(r.worst_threshold.error_mv), 0.5);
}

TEST(DeviceFit, ThresholdShiftMovesTheDerivedThreshold) {
  auto p = test::typical_params();
  auto shifted = p;
  shifted.vth += 0.05;
  auto a = synthetic(p), b = synthetic(shifted);
  auto ra = fit_device(a.iv, a.cv, a.thresholds);
  auto rb = fit_device(b.iv, b.cv, b.thresholds);
  EXPECT_NEAR(rb.derived.vth_vdd - ra.derived.vth_vdd, 0.05, 0.002);
  EXPECT_NEAR(rb.derived.vth_low - ra.derived.vth_low, 0.05, 0.002);
}

TEST(DeviceFit, Deterministic) {
  auto f = test::load_fixture();
  auto a = fit_device(f.iv, f.cv, f.thresholds);
  auto b = fit_device(f.iv, f.cv, f.thresholds);
  EXPECT_EQ(to_array(a.params), to_array(b.params));
  EXPECT_EQ(a.worst_current.error_pct, b.worst_current.error_pct);
  EXPECT_EQ(a.evaluations, b.evaluations);
}

TEST(DeviceFit, HoldOutCurrentsJustInsideAndJustPastTheBound) {
  // scaling only the hold-out points leaves the fit alone and moves their error to 1/scale - 1
  auto p = test::typical_params();
  for (double scale : {1.04, 1.06}) {
    auto f = synthetic(p);
    for (int i = 0; i < f.iv.id.rows(); ++i)
      for (int j = 0; j < f.iv.id.cols(); ++j)
        if (i % 2 || j % 2) f.iv.id(i, j) *= scale;
    auto r = fit_device(f.iv, f.cv, f.thresholds);
    EXPECT_NEAR(r.worst_current.error_pct, 100 * (1 / scale - 1), 0.3) << scale;
    EXPECT_LT(std::fabs(r.worst_threshold.error_mv), 2) << scale;
    EXPECT_EQ(r.passed, scale < 1.05) << scale;
  }
}

TEST(DeviceFit, HoldOutThresholdJustInsideAndJustPastTheBound) {
  // the simulated thresholds move while the currents stay, so the error is minus the shift
  auto p = test::typical_params();
  for (double shift : {0.0098, 0.0102}) {
    auto f = synthetic(p);
    for (auto& vth : f.thresholds.vth) vth += shift;
    auto r = fit_device(f.iv, f.cv, f.thresholds);
    EXPECT_NEAR(r.worst_threshold.error_mv, -1000 * shift, 0.15) << shift;
    EXPECT_EQ(r.passed, shift < 0.01) << shift;
  }
}

// Judged without a fit: the model against a grid drawn from it, with one point moved
TEST(JudgeFit, CurrentGateJustInsideAndJustPastFivePercent) {
  auto p = test::typical_params();
  auto f = synthetic(p);
  int i = 17, j = 13;  // held out, Vgs 0.85 V, Vds 0.65 V
  ASSERT_GT(f.iv.id(i, j), 1e-5);
  for (double error : {4.99, 5.01, -4.99, -5.01}) {
    auto g = f;
    g.iv.id(i, j) /= 1 + error / 100;
    auto r = judged(p, g.iv, g.thresholds);
    EXPECT_NEAR(r.worst_current.error_pct, error, 1e-6);
    EXPECT_EQ(r.worst_current.vgs, f.iv.vgs[i]);
    EXPECT_EQ(r.worst_current.vds, f.iv.vds[j]);
    EXPECT_EQ(r.passed, std::fabs(error) < 5) << error;
  }
}

// A point at 0.99 uA is not judged however wrong the model is there; at 1.01 uA it is
TEST(JudgeFit, OnlyPointsAboveOneMicroampAreJudged) {
  auto p = test::typical_params();
  auto f = synthetic(p);
  int i = 11, j = 1;  // held out, Vgs 0.55 V, Vds 0.05 V
  double model = f.iv.id(i, j);
  ASSERT_GT(model, 1.5e-6);
  ASSERT_LT(model, 5e-5);

  auto below = f;
  below.iv.id(i, j) = 0.99e-6;
  EXPECT_TRUE(judged(p, below.iv, below.thresholds).passed);

  auto above = f;
  above.iv.id(i, j) = 1.01e-6;
  auto r = judged(p, above.iv, above.thresholds);
  EXPECT_FALSE(r.passed);
  EXPECT_EQ(r.worst_current.vgs, f.iv.vgs[i]);
  EXPECT_NEAR(r.worst_current.error_pct, 100 * (model / 1.01e-6 - 1), 1e-6);
}

TEST(JudgeFit, WorstThresholdAndItsDrainVoltageInBothOrders) {
  auto p = test::typical_params();
  auto f = synthetic(p);
  for (auto [first, second] : {std::pair{0.004, -0.006}, std::pair{-0.006, 0.004}}) {
    auto g = f;
    g.thresholds.vth[2] += first;
    g.thresholds.vth[9] += second;
    auto r = judged(p, g.iv, g.thresholds);
    EXPECT_NEAR(std::fabs(r.worst_threshold.error_mv), 6, 1e-3);
    EXPECT_EQ(r.worst_threshold.vds, first < second ? g.thresholds.vds[2] : g.thresholds.vds[9]);
  }
}

TEST(JudgeFit, ThresholdSweepThatDoesNotMatchTheGridFails) {
  auto p = test::typical_params();
  auto f = synthetic(p);
  auto fewer = f.thresholds;
  fewer.vds.pop_back();
  fewer.vth.pop_back();
  EXPECT_THROW(judged(p, f.iv, fewer), FatalError);
  auto moved = f.thresholds;
  moved.vds[3] += 0.025;
  EXPECT_THROW(judged(p, f.iv, moved), FatalError);
  auto garbled = f.thresholds;
  garbled.vth[3] = kNan;
  EXPECT_THROW(judged(p, f.iv, garbled), FatalError);
}

TEST(DerivedParameters, MatchTheirDefinitions) {
  auto p = test::typical_params();
  const double w = 1e-6, l = 0.13e-6, vdd = 1.2;
  auto d = derive_parameters(p, w, l, vdd, 25, 0.0154);
  double i_crit = 100e-9 * w / l;
  EXPECT_NEAR(drain_current(p, d.vth_low, 0.05, w, l, 25), i_crit, 1e-6 * i_crit);
  EXPECT_NEAR(drain_current(p, d.vth_vdd, vdd, w, l, 25), i_crit, 1e-6 * i_crit);
  EXPECT_GT(d.vth_low, d.vth_vdd);
  double full = drain_current(p, vdd, vdd, w, l, 25);
  EXPECT_NEAR(d.idsat, full * l / w, 1e-12 * full);
  EXPECT_NEAR(d.lambda, (drain_current(p, vdd, vdd + 1e-3, w, l, 25) - drain_current(p, vdd, vdd - 1e-3, w, l, 25)) /
                            2e-3 / full,
              1e-9);
  // the alpha-power pair describes the saturation curve within a few percent over Vdd/2 to Vdd
  for (double vgs : {0.6, 0.9, 1.2})
    EXPECT_NEAR(d.k * (w / l) * std::pow(vgs - d.vth_vdd, d.alpha) / drain_current(p, vgs, vdd, w, l, 25), 1, 0.06);
  EXPECT_GT(d.alpha, 1.0);
  EXPECT_LT(d.alpha, 2.5);
  EXPECT_EQ(d.cg, 0.0154);
}

TEST(DerivedParameters, JsonMissingOrGarbledFails) {
  nlohmann::json j = derive_parameters(test::typical_params(), 1e-6, 0.13e-6, 1.2, 25, 0.0154);
  EXPECT_EQ(j.get<DerivedParams>().alpha, j["alpha"].get<double>());
  auto missing = j;
  missing.erase("idsat");
  EXPECT_THROW(missing.get<DerivedParams>(), FatalError);
  auto garbled = j;
  garbled["cg"] = nullptr;
  EXPECT_THROW(garbled.get<DerivedParams>(), FatalError);
}

TEST(DeviceFit, ResultJson) {
  auto f = synthetic(test::typical_params());
  nlohmann::json j = fit_device(f.iv, f.cv, f.thresholds);
  for (const char* key : {"device", "params", "derived", "held_out", "training", "start_worst_pct", "start_index",
                          "lawson_round", "evaluations", "passed"})
    EXPECT_TRUE(j.contains(key)) << key;
  for (const char* key : {"worst_current_error_pct", "worst_current_bias", "worst_threshold_error_mv",
                          "worst_threshold_vds", "current_errors_pct", "threshold_errors_mv"})
    EXPECT_TRUE(j["held_out"].contains(key)) << key;
}

TEST(DeviceFit, EmptyGridFails) {
  auto f = test::load_fixture();
  IvGrid empty;
  EXPECT_THROW(fit_device(empty, f.cv, f.thresholds), FatalError);
}

TEST(DeviceFit, NanCurrentFails) {
  auto f = test::load_fixture();
  f.iv.id(10, 10) = kNan;
  EXPECT_THROW(fit_device(f.iv, f.cv, f.thresholds), FatalError);
}

TEST(DeviceFit, NonMonotonicAxesFail) {
  auto f = test::load_fixture();
  auto g = f.iv;
  std::swap(g.vgs[3], g.vgs[4]);
  EXPECT_THROW(fit_device(g, f.cv, f.thresholds), FatalError);
  g = f.iv;
  g.vds[7] = g.vds[6];
  EXPECT_THROW(fit_device(g, f.cv, f.thresholds), FatalError);
}

TEST(DeviceFit, MismatchedMatrixFails) {
  auto f = test::load_fixture();
  f.iv.vds.pop_back();
  EXPECT_THROW(fit_device(f.iv, f.cv, f.thresholds), FatalError);
}

TEST(DeviceFit, SignedPmosCurrentsFail) {
  // currents left negative leave no training point above 1 nA
  auto f = test::load_fixture();
  f.iv.id = -f.iv.id;
  EXPECT_THROW(fit_device(f.iv, f.cv, f.thresholds), FatalError);
}

TEST(DeviceFit, MissingSizeOrSupplyFails) {
  auto f = test::load_fixture();
  auto g = f.iv;
  g.w = 0;
  EXPECT_THROW(fit_device(g, f.cv, f.thresholds), FatalError);
  g = f.iv;
  g.vdd = 0;
  EXPECT_THROW(fit_device(g, f.cv, f.thresholds), FatalError);
  g = f.iv;
  g.temp = kNan;
  EXPECT_THROW(fit_device(g, f.cv, f.thresholds), FatalError);
}

TEST(DeviceFit, GateChargeNotReachingTheSupplyFails) {
  auto f = test::load_fixture();
  f.cv.vgs.pop_back();
  f.cv.qg.pop_back();
  EXPECT_THROW(fit_device(f.iv, f.cv, f.thresholds), FatalError);
}
