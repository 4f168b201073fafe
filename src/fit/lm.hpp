#pragma once
#include <Eigen/Dense>
#include <functional>

namespace rove {

// Residual vector r(x); the fit minimises |r|^2
using ResidualFunction = std::function<void(const Eigen::VectorXd& x, Eigen::VectorXd& r)>;

struct LmOptions {
  int max_function_evaluations = 4000;  // a count, never a time
  double relative_tolerance = 1e-10;
  double step_bound = 100.0;
};

struct LmResult {
  Eigen::VectorXd x;
  double cost = 0;  // sum of squared residuals at x
  int function_evaluations = 0;
  bool converged = false;
  int status = 0;  // Eigen's LevenbergMarquardtSpace::Status
};

// Levenberg-Marquardt on Eigen with a forward-difference Jacobian
LmResult levenberg_marquardt(const ResidualFunction& residuals, const Eigen::VectorXd& start,
                             int residual_count, const LmOptions& options = {});

}  // namespace rove
