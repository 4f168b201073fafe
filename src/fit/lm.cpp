#include "fit/lm.hpp"

#include <unsupported/Eigen/NonLinearOptimization>
#include <unsupported/Eigen/NumericalDiff>

#include <cmath>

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
