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

namespace rove {

struct BoundedLmOptions {
  int max_function_evaluations = 3000;  // a count, never a time
  double relative_tolerance = 1e-9;     // stop when a step lowers the cost by less than this share
  double difference_step = 1e-6;        // forward-difference step in the unit box
};

// Levenberg-Marquardt in the unit box [0, 1]^n. Every trial step is clipped back into the
// box before it is evaluated, so no variable can leave its physical range; a step whose
// residuals are not finite counts as a failed step. Eigen's own solver has no bounds.
LmResult bounded_levenberg_marquardt(const ResidualFunction& residuals, const Eigen::VectorXd& start,
                                     int residual_count, const BoundedLmOptions& options = {});

// x + step clipped into [0, 1] in each component
Eigen::VectorXd clip_to_unit_box(const Eigen::VectorXd& x);

}  // namespace rove
