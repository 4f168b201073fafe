#include "fit/lm.hpp"

#include <gtest/gtest.h>
#include <cmath>

using rove::levenberg_marquardt;

TEST(LevenbergMarquardt, RecoversExponentialDecay) {
  // y = 2.5 exp(-0.7 t) + 0.3 sampled at 20 points
  const int n = 20;
  Eigen::VectorXd t(n), y(n);
  for (int i = 0; i < n; ++i) {
    t[i] = 0.25 * i;
    y[i] = 2.5 * std::exp(-0.7 * t[i]) + 0.3;
  }
  auto residuals = [&](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    for (int i = 0; i < n; ++i) r[i] = x[0] * std::exp(-x[1] * t[i]) + x[2] - y[i];
  };
  Eigen::VectorXd start(3);
  start << 1.0, 0.2, 0.0;
  auto result = levenberg_marquardt(residuals, start, n);
  EXPECT_NEAR(result.x[0], 2.5, 1e-6);
  EXPECT_NEAR(result.x[1], 0.7, 1e-6);
  EXPECT_NEAR(result.x[2], 0.3, 1e-6);
  EXPECT_LT(result.cost, 1e-12);
}

TEST(LevenbergMarquardt, StopsAtTheEvaluationCount) {
  auto residuals = [](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    r[0] = 10.0 * (x[1] - x[0] * x[0]);
    r[1] = 1.0 - x[0];
  };
  Eigen::VectorXd start(2);
  start << -1.2, 1.0;
  rove::LmOptions options;
  options.max_function_evaluations = 5;
  auto result = levenberg_marquardt(residuals, start, 2, options);
  EXPECT_FALSE(result.converged);
  EXPECT_LE(result.function_evaluations, 10);
}

TEST(BoundedLevenbergMarquardt, FindsAMinimumInsideTheBox) {
  auto residuals = [](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    r[0] = x[0] - 0.3;
    r[1] = 2 * (x[1] - 0.7);
    r[2] = x[0] * x[1] - 0.21;
  };
  Eigen::VectorXd start(2);
  start << 0.9, 0.1;
  auto result = rove::bounded_levenberg_marquardt(residuals, start, 3);
  EXPECT_NEAR(result.x[0], 0.3, 1e-6);
  EXPECT_NEAR(result.x[1], 0.7, 1e-6);
  EXPECT_TRUE(result.converged);
}

// The free minimum lies at (1.6, -0.4); every evaluated point stays in the box and the fit
// ends on the faces that hold the constrained minimum
TEST(BoundedLevenbergMarquardt, StepsThatWouldLeaveTheBoxAreClippedBackIntoIt) {
  bool outside = false;
  auto residuals = [&](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    outside = outside || (x.array() < 0).any() || (x.array() > 1).any();
    r[0] = x[0] - 1.6;
    r[1] = x[1] + 0.4;
  };
  Eigen::VectorXd start(2);
  start << 0.5, 0.5;
  auto result = rove::bounded_levenberg_marquardt(residuals, start, 2);
  EXPECT_FALSE(outside);
  EXPECT_DOUBLE_EQ(result.x[0], 1.0);
  EXPECT_DOUBLE_EQ(result.x[1], 0.0);
  EXPECT_NEAR(result.cost, 0.36 + 0.16, 1e-12);
}

TEST(BoundedLevenbergMarquardt, ClipsEachComponent) {
  Eigen::VectorXd x(4);
  x << -0.2, 0.4, 1.3, 1.0;
  Eigen::VectorXd clipped = rove::clip_to_unit_box(x);
  EXPECT_EQ(clipped[0], 0.0);
  EXPECT_EQ(clipped[1], 0.4);
  EXPECT_EQ(clipped[2], 1.0);
  EXPECT_EQ(clipped[3], 1.0);
}

TEST(BoundedLevenbergMarquardt, StopsAtTheEvaluationCount) {
  int calls = 0;
  auto residuals = [&](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    ++calls;
    r[0] = 10.0 * (x[1] - x[0] * x[0]);
    r[1] = 1.0 - x[0];
  };
  Eigen::VectorXd start(2);
  start << 0.0, 1.0;
  rove::BoundedLmOptions options;
  options.max_function_evaluations = 7;
  auto result = rove::bounded_levenberg_marquardt(residuals, start, 2, options);
  EXPECT_LE(result.function_evaluations, 7);
  EXPECT_EQ(result.function_evaluations, calls);
}

TEST(BoundedLevenbergMarquardt, NonFiniteResidualsAreRejectedSteps) {
  // the residual is undefined below x = 0.5, and the minimum sits on that edge
  auto residuals = [](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    r[0] = x[0] < 0.5 ? NAN : std::sqrt(x[0] - 0.5) + 0.1;
  };
  Eigen::VectorXd start(1);
  start << 0.9;
  auto result = rove::bounded_levenberg_marquardt(residuals, start, 1);
  EXPECT_GE(result.x[0], 0.5);
  EXPECT_LT(result.x[0], 0.9);
  EXPECT_TRUE(std::isfinite(result.cost));
}
