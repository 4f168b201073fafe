#include "fit/lm.hpp"

#include <unsupported/Eigen/NonLinearOptimization>
#include <unsupported/Eigen/NumericalDiff>

#include <algorithm>
#include <cmath>
#include <limits>

namespace rove {

namespace {

struct Functor {
  using Scalar = double;
  enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };
  using InputType = Eigen::VectorXd;
  using ValueType = Eigen::VectorXd;
  using JacobianType = Eigen::MatrixXd;

  const ResidualFunction* residuals;
  int input_count;
  int value_count;

  int inputs() const { return input_count; }
  int values() const { return value_count; }

  int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& r) const {
    r.resize(value_count);
    (*residuals)(x, r);
    for (int i = 0; i < r.size(); ++i)
      if (!std::isfinite(r[i])) r[i] = 1e150;  // a step into a region where the model is undefined
    return 0;
  }
};

}  // namespace

LmResult levenberg_marquardt(const ResidualFunction& residuals, const Eigen::VectorXd& start,
                             int residual_count, const LmOptions& options) {
  Functor functor{&residuals, static_cast<int>(start.size()), residual_count};
  Eigen::NumericalDiff<Functor> numeric(functor);
  Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Functor>> solver(numeric);
  solver.parameters.maxfev = options.max_function_evaluations;
  solver.parameters.xtol = options.relative_tolerance;
  solver.parameters.ftol = options.relative_tolerance;
  solver.parameters.factor = options.step_bound;

  LmResult result;
  result.x = start;
  auto status = solver.minimize(result.x);
  Eigen::VectorXd r(residual_count);
  functor(result.x, r);
  result.cost = r.squaredNorm();
  result.function_evaluations = static_cast<int>(solver.nfev);
  result.status = static_cast<int>(status);
  result.converged = status == Eigen::LevenbergMarquardtSpace::RelativeReductionTooSmall ||
                     status == Eigen::LevenbergMarquardtSpace::RelativeErrorTooSmall ||
                     status == Eigen::LevenbergMarquardtSpace::RelativeErrorAndReductionTooSmall ||
                     status == Eigen::LevenbergMarquardtSpace::CosinusTooSmall;
  return result;
}

}  // namespace rove

namespace rove {

namespace {

double cost_of(const ResidualFunction& residuals, const Eigen::VectorXd& x, Eigen::VectorXd& r) {
  residuals(x, r);
  return r.allFinite() ? r.squaredNorm() : std::numeric_limits<double>::infinity();
}

}  // namespace

Eigen::VectorXd clip_to_unit_box(const Eigen::VectorXd& x) { return x.cwiseMax(0.0).cwiseMin(1.0); }

LmResult bounded_levenberg_marquardt(const ResidualFunction& residuals, const Eigen::VectorXd& start,
                                     int residual_count, const BoundedLmOptions& options) {
  const int n = static_cast<int>(start.size());
  LmResult result;
  result.x = clip_to_unit_box(start);
  Eigen::VectorXd r(residual_count), trial_r(residual_count), shifted_r(residual_count);
  result.cost = cost_of(residuals, result.x, r);
  result.function_evaluations = 1;
  if (!std::isfinite(result.cost)) return result;

  Eigen::MatrixXd jacobian(residual_count, n);
  double damping = -1;
  while (result.function_evaluations + n < options.max_function_evaluations) {
    // forward differences, stepping inward at the upper face of the box
    for (int i = 0; i < n; ++i) {
      Eigen::VectorXd shifted = result.x;
      double h = result.x[i] + options.difference_step <= 1 ? options.difference_step : -options.difference_step;
      shifted[i] += h;
      cost_of(residuals, shifted, shifted_r);
      ++result.function_evaluations;
      jacobian.col(i) = (shifted_r - r) / h;
    }
    if (!jacobian.allFinite()) break;

    Eigen::MatrixXd normal = jacobian.transpose() * jacobian;
    Eigen::VectorXd gradient = jacobian.transpose() * r;
    Eigen::VectorXd scale = normal.diagonal().cwiseMax(1e-12);
    if (damping < 0) damping = 1e-3;

    // raise the damping until a clipped step lowers the cost
    bool improved = false;
    double reduction = 0;
    while (result.function_evaluations < options.max_function_evaluations && damping < 1e12) {
      Eigen::MatrixXd system = normal;
      system.diagonal() += damping * scale;
      Eigen::VectorXd step = system.ldlt().solve(-gradient);
      Eigen::VectorXd trial = clip_to_unit_box(result.x + step);
      double trial_cost = cost_of(residuals, trial, trial_r);
      ++result.function_evaluations;
      if (trial_cost < result.cost) {
        reduction = (result.cost - trial_cost) / result.cost;
        result.x = trial;
        result.cost = trial_cost;
        r = trial_r;
        damping = std::max(damping / 3, 1e-9);
        improved = true;
        break;
      }
      damping *= 4;
    }
    if (!improved) {
      result.converged = damping >= 1e12;
      break;
    }
    if (reduction < options.relative_tolerance) {
      result.converged = true;
      break;
    }
  }
  return result;
}

}  // namespace rove
