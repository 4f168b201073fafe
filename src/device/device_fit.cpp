#include "device/device_fit.hpp"

#include "core/error.hpp"
#include "fit/lm.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace rove {

namespace {

constexpr double kInfinity = std::numeric_limits<double>::infinity();

void check_axis(const std::vector<double>& axis, const std::string& what) {
  if (axis.size() < 2) throw FatalError(what + ": fewer than two values");
  for (size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i])) throw FatalError(what + ": non-finite value at index " + std::to_string(i));
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw FatalError(what + ": not ascending at index " + std::to_string(i));
  }
}

std::vector<double> column(const IvGrid& iv, int j) {
  std::vector<double> out(iv.vgs.size());
  for (size_t i = 0; i < out.size(); ++i) out[i] = iv.id(static_cast<int>(i), j);
  return out;
}

// The training grid keeps the even indices of both axes
IvGrid training_grid(const IvGrid& iv) {
  IvGrid t = iv;
  t.vgs.clear();
  t.vds.clear();
  for (size_t i = 0; i < iv.vgs.size(); i += 2) t.vgs.push_back(iv.vgs[i]);
  for (size_t j = 0; j < iv.vds.size(); j += 2) t.vds.push_back(iv.vds[j]);
  t.id.resize(static_cast<int>(t.vgs.size()), static_cast<int>(t.vds.size()));
  for (int i = 0; i < t.id.rows(); ++i)
    for (int j = 0; j < t.id.cols(); ++j) t.id(i, j) = iv.id(2 * i, 2 * j);
  return t;
}

int nearest_index(const std::vector<double>& axis, double value) {
  int best = 0;
  for (size_t i = 1; i < axis.size(); ++i)
    if (std::fabs(axis[i] - value) < std::fabs(axis[best] - value)) best = static_cast<int>(i);
  return best;
}

// Classical extractions on the training grid
DeviceParams classical_start(const IvGrid& t) {
  const int nv = static_cast<int>(t.vgs.size());
  const int last = static_cast<int>(t.vds.size()) - 1;
  const double vt = thermal_voltage(t.temp);
  const double ratio = t.w / t.l;
  const double i_crit = critical_current(t.w, t.l);
  DeviceParams p;

  // threshold from the maximum-transconductance line at the lowest nonzero Vds
  int low = 0;
  while (low < last && t.vds[low] <= 0) ++low;
  double vds_low = t.vds[low];
  int best = 1;
  double best_gm = -kInfinity;
  for (int i = 1; i + 1 < nv; ++i) {
    double gm = (t.id(i + 1, low) - t.id(i - 1, low)) / (t.vgs[i + 1] - t.vgs[i - 1]);
    if (gm > best_gm) {
      best_gm = gm;
      best = i;
    }
  }
  double vth_low = t.vgs[best] - t.id(best, low) / best_gm - vds_low / 2;

  // threshold lowering between a quarter of the top Vds and the top Vds
  int quarter = std::max(low, nearest_index(t.vds, t.vds[last] / 4));
  double vcc_quarter = constant_current_threshold(t.vgs, column(t, quarter), i_crit);
  double vcc_last = constant_current_threshold(t.vgs, column(t, last), i_crit);
  p.sigma = quarter < last ? std::max(0.0, (vcc_quarter - vcc_last) / (t.vds[last] - t.vds[quarter])) : 0;
  p.vth = vth_low + p.sigma * vds_low;

  // slope factor from the steepest subthreshold step at the top Vds
  double steepest = 0;
  for (int i = 0; i + 1 < nv; ++i) {
    double a = t.id(i, last), b = t.id(i + 1, last);
    if (a > 0 && b > a && b < i_crit)
      steepest = std::max(steepest, std::log(b / a) / (t.vgs[i + 1] - t.vgs[i]));
  }
  p.n = steepest > 0 ? std::clamp(1 / (steepest * vt), 1.0, 3.0) : 1.5;

  // alpha from saturation currents at full and half overdrive
  double vth_sat = p.vth - p.sigma * t.vds[last];
  double vov_full = t.vgs[nv - 1] - vth_sat;
  int half = nearest_index(t.vgs, vth_sat + vov_full / 2);
  double vov_half = t.vgs[half] - vth_sat;
  double i_full = t.id(nv - 1, last), i_half = t.id(half, last);
  p.alpha = 1.3;
  if (vov_half > 0 && vov_full > vov_half && i_half > 0 && i_full > i_half)
    p.alpha = std::clamp(std::log(i_full / i_half) / std::log(vov_full / vov_half), 1.0, 2.0);

  // output slope, drive factor and saturation voltage at full gate drive
  double i_prev = t.id(nv - 1, last - 1);
  p.lambda = i_prev > 0 ? std::clamp((i_full - i_prev) / ((t.vds[last] - t.vds[last - 1]) * i_prev), 0.0, 0.5) : 0;
  p.k = i_full / (ratio * std::pow(std::max(vov_full, 0.05), p.alpha) * (1 + p.lambda * t.vds[last]));
  double gds_low = t.id(nv - 1, low) / vds_low;
  double vdsat = gds_low > 0 ? 2 * i_full / gds_low : vov_full / 2;
  p.kv = std::max(vdsat - 2 * vt, 0.05) / std::pow(std::max(vov_full, 0.05), p.alpha / 2);
  p.m = 2;
  p.theta = 0;
  p.theta2 = 0;
  p.floor = 2;
  p.knee = 1;
  return p;
}

constexpr int kFitted = 12;

Eigen::VectorXd pack(const DeviceParams& p) {
  Eigen::VectorXd x(kFitted);
  x << p.vth, std::log(p.k), p.alpha, p.lambda, p.sigma, std::log(p.n), std::log(p.kv), std::log(p.m), p.theta,
      p.theta2, std::log(p.floor), std::log(p.knee);
  return x;
}

DeviceParams unpack(const Eigen::VectorXd& x, double cg) {
  DeviceParams p;
  p.vth = x[0];
  p.k = std::exp(x[1]);
  p.alpha = x[2];
  p.lambda = x[3];
  p.sigma = x[4];
  p.n = std::exp(x[5]);
  p.kv = std::exp(x[6]);
  p.m = std::exp(x[7]);
  p.theta = x[8];
  p.theta2 = x[9];
  p.floor = std::exp(x[10]);
  p.knee = std::exp(x[11]);
  p.cg = cg;
  return p;
}

// Fixed perturbations of the classical start, so a rerun keeps the same fit
std::vector<DeviceParams> starts(const DeviceParams& p) {
  std::vector<DeviceParams> out{p};
  auto add = [&](auto change) {
    DeviceParams q = p;
    change(q);
    out.push_back(q);
  };
  add([](DeviceParams& q) { q.vth -= 0.03; q.alpha += 0.3; q.knee = 0.3; });
  add([](DeviceParams& q) { q.vth += 0.03; q.alpha -= 0.2; q.theta = 0.3; });
  add([](DeviceParams& q) { q.kv *= 1.5; q.m = 4; q.floor = 4; });
  add([](DeviceParams& q) { q.kv *= 0.67; q.m = 1.3; q.n *= 0.8; });
  add([](DeviceParams& q) { q.alpha += 0.6; q.theta = -0.5; q.theta2 = 0.5; q.knee = 0.3; });
  return out;
}

}  // namespace

double critical_current(double w, double l) { return kCriticalCurrentPerSquare * w / l; }

double constant_current_threshold(const std::vector<double>& vgs, const std::vector<double>& id,
                                  double i_crit) {
  check_axis(vgs, "threshold sweep Vgs");
  if (id.size() != vgs.size()) throw FatalError("threshold sweep: current and Vgs differ in length");
  if (!(i_crit > 0)) throw FatalError("threshold sweep: critical current must be positive");
  for (size_t i = 0; i < id.size(); ++i)
    if (!std::isfinite(id[i])) throw FatalError("threshold sweep: non-finite current at index " + std::to_string(i));

  for (size_t i = 0; i + 1 < id.size(); ++i) {
    if (id[i] < i_crit && id[i + 1] >= i_crit) {
      // log-linear where both currents are positive, linear otherwise
      double f;
      if (id[i] > 0)
        f = std::log(i_crit / id[i]) / std::log(id[i + 1] / id[i]);
      else
        f = (i_crit - id[i]) / (id[i + 1] - id[i]);
      return vgs[i] + f * (vgs[i + 1] - vgs[i]);
    }
  }
  throw FatalError("threshold sweep: current never rises through " + std::to_string(i_crit) + " A");
}

double gate_capacitance_per_area(const CvCurve& cv, double vdd) {
  check_axis(cv.vgs, "gate charge Vgs");
  if (cv.vgs.size() < 3) throw FatalError("gate charge: fewer than three points");
  if (cv.qg.size() != cv.vgs.size()) throw FatalError("gate charge: charge and Vgs differ in length");
  for (size_t i = 0; i < cv.qg.size(); ++i)
    if (!std::isfinite(cv.qg[i])) throw FatalError("gate charge: non-finite charge at index " + std::to_string(i));
  if (!(cv.w > 0) || !(cv.l > 0)) throw FatalError("gate charge: width and length must be positive");
  if (std::fabs(cv.vgs.back() - vdd) > 1e-6)
    throw FatalError("gate charge: the curve ends at " + std::to_string(cv.vgs.back()) + " V, not at Vdd");

  // derivative at the end of the parabola through the last three points
  size_t n = cv.vgs.size();
  double x0 = cv.vgs[n - 3], x1 = cv.vgs[n - 2], x2 = cv.vgs[n - 1];
  double y0 = cv.qg[n - 3], y1 = cv.qg[n - 2], y2 = cv.qg[n - 1];
  double slope = y0 * (x2 - x1) / ((x0 - x1) * (x0 - x2)) + y1 * (x2 - x0) / ((x1 - x0) * (x1 - x2)) +
                 y2 * (2 * x2 - x0 - x1) / ((x2 - x0) * (x2 - x1));
  if (!(slope > 0)) throw FatalError("gate charge: charge does not rise at Vdd");
  return slope / (cv.w * cv.l);
}

void check_grid(const IvGrid& iv) {
  check_axis(iv.vgs, "I-V grid Vgs");
  check_axis(iv.vds, "I-V grid Vds");
  if (iv.vgs.size() < 5 || iv.vds.size() < 5) throw FatalError("I-V grid: fewer than five values on an axis");
  if (iv.id.rows() != static_cast<int>(iv.vgs.size()) || iv.id.cols() != static_cast<int>(iv.vds.size()))
    throw FatalError("I-V grid: current matrix does not match the axes");
  if (!iv.id.allFinite()) throw FatalError("I-V grid: non-finite current");
  if (!(iv.w > 0) || !(iv.l > 0) || !(iv.vdd > 0) || !std::isfinite(iv.temp))
    throw FatalError("I-V grid: width, length, supply or temperature missing");
  if (iv.vgs.front() < 0 || iv.vds.front() < 0) throw FatalError("I-V grid: negative bias, magnitudes expected");
}

CurrentError worst_current_error(const std::vector<CurrentError>& errors) {
  if (errors.empty()) throw FatalError("no hold-out current errors");
  size_t worst = 0;
  for (size_t i = 1; i < errors.size(); ++i) {
    double a = errors[i].error_pct, b = errors[worst].error_pct;
    if (!std::isfinite(b)) break;
    if (!std::isfinite(a) || std::fabs(a) > std::fabs(b)) worst = i;
  }
  return errors[worst];
}

ThresholdError worst_threshold_error(const std::vector<ThresholdError>& errors) {
  if (errors.empty()) throw FatalError("no hold-out threshold errors");
  size_t worst = 0;
  for (size_t i = 1; i < errors.size(); ++i) {
    double a = errors[i].error_mv, b = errors[worst].error_mv;
    if (!std::isfinite(b)) break;
    if (!std::isfinite(a) || std::fabs(a) > std::fabs(b)) worst = i;
  }
  return errors[worst];
}

bool current_gate_met(double error_pct) { return std::fabs(error_pct) <= kCurrentBoundPct; }

bool threshold_gate_met(double error_mv) { return std::fabs(error_mv) <= kThresholdBoundMv; }

void to_json(nlohmann::json& j, const DeviceFitResult& r) {
  nlohmann::json thresholds = nlohmann::json::array();
  for (const auto& t : r.threshold_errors) thresholds.push_back({{"vds", t.vds}, {"error_mv", t.error_mv}});
  j = nlohmann::json{{"params", r.params},
                     {"worst_current_error_pct", r.worst_current_error_pct},
                     {"worst_vgs", r.worst_vgs},
                     {"worst_vds", r.worst_vds},
                     {"worst_threshold_error_mv", r.worst_threshold_error_mv},
                     {"worst_threshold_vds", r.worst_threshold_vds},
                     {"current_errors_pct", r.current_errors_pct},
                     {"threshold_errors", thresholds},
                     {"training_rms_pct", r.training_rms_pct},
                     {"training_points", r.training_points},
                     {"start_index", r.start_index},
                     {"passed", r.passed}};
}

DeviceFitResult fit_device(const IvGrid& iv, const CvCurve& cv) {
  check_grid(iv);
  const double cg = gate_capacitance_per_area(cv, iv.vdd);
  const double i_crit = critical_current(iv.w, iv.l);
  const IvGrid t = training_grid(iv);

  // Training residuals are relative and weighted by I / (I + i_crit), so points far below the
  // threshold current shape the turn-on without pulling the fit away from the gated region.
  struct Point { double vgs, vds, id, weight; };
  std::vector<Point> train;
  for (int i = 0; i < t.id.rows(); ++i)
    for (int j = 0; j < t.id.cols(); ++j) {
      double id = t.id(i, j);
      if (id > i_crit / 100) train.push_back({t.vgs[i], t.vds[j], id, id / (id + i_crit)});
    }
  if (train.size() < 2 * kFitted) throw FatalError("I-V grid: too few training points above the current floor");

  auto residuals = [&](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    DeviceParams p = unpack(x, cg);
    for (size_t k = 0; k < train.size(); ++k)
      r[k] = train[k].weight * (drain_current(p, train[k].vgs, train[k].vds, iv.w, iv.l, iv.temp) / train[k].id - 1);
  };

  // classical start, then the fixed perturbed starts; the lowest training cost is kept
  DeviceFitResult result;
  double best_cost = kInfinity;
  std::vector<DeviceParams> tries = starts(classical_start(t));
  for (size_t s = 0; s < tries.size(); ++s) {
    LmResult lm = levenberg_marquardt(residuals, pack(tries[s]), static_cast<int>(train.size()));
    if (std::isfinite(lm.cost) && lm.cost < best_cost) {
      best_cost = lm.cost;
      result.params = unpack(lm.x, cg);
      result.start_index = static_cast<int>(s);
    }
  }
  if (!std::isfinite(best_cost)) throw FatalError("device fit: no start gave a finite training cost");
  result.training_points = static_cast<int>(train.size());
  result.training_rms_pct = 100 * std::sqrt(best_cost / train.size());
  const DeviceParams& p = result.params;

  // hold-out currents
  std::vector<CurrentError> current_errors;
  for (int i = 0; i < iv.id.rows(); ++i)
    for (int j = 0; j < iv.id.cols(); ++j) {
      if (i % 2 == 0 && j % 2 == 0) continue;
      if (!(iv.id(i, j) > kGatedCurrent)) continue;
      double model = drain_current(p, iv.vgs[i], iv.vds[j], iv.w, iv.l, iv.temp);
      current_errors.push_back({iv.vgs[i], iv.vds[j], 100 * (model / iv.id(i, j) - 1)});
      result.current_errors_pct.push_back(current_errors.back().error_pct);
    }

  // Hold-out thresholds, one per odd Vds. The model is sampled on the same Vgs points and
  // interpolated the same way, so the interpolation error of the grid cancels.
  for (int j = 1; j < iv.id.cols(); j += 2) {
    double vds = iv.vds[j];
    double simulated = constant_current_threshold(iv.vgs, column(iv, j), i_crit);
    std::vector<double> model(iv.vgs.size());
    for (size_t i = 0; i < model.size(); ++i) model[i] = drain_current(p, iv.vgs[i], vds, iv.w, iv.l, iv.temp);
    double error_mv = kInfinity;
    try {
      error_mv = 1000 * (constant_current_threshold(iv.vgs, model, i_crit) - simulated);
    } catch (const FatalError&) {
      // the fitted model never reaches i_crit here, so the gate fails with an unbounded error
    }
    result.threshold_errors.push_back({vds, error_mv});
  }

  CurrentError worst_current = worst_current_error(current_errors);
  ThresholdError worst_threshold = worst_threshold_error(result.threshold_errors);
  result.worst_current_error_pct = worst_current.error_pct;
  result.worst_vgs = worst_current.vgs;
  result.worst_vds = worst_current.vds;
  result.worst_threshold_error_mv = worst_threshold.error_mv;
  result.worst_threshold_vds = worst_threshold.vds;
  result.passed = current_gate_met(worst_current.error_pct) && threshold_gate_met(worst_threshold.error_mv);
  return result;
}

}  // namespace rove
