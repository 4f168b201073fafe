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
