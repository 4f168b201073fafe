#include "device/device_fit.hpp"

#include "core/error.hpp"
#include "fit/lm.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <limits>
#include <random>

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

using Values = std::array<double, kModelParameterCount>;

// Unit box coordinates of the physical ranges
Eigen::VectorXd to_unit(const DeviceParams& p) {
  Values values = to_array(p);
  Eigen::VectorXd x(kModelParameterCount);
  for (int i = 0; i < kModelParameterCount; ++i) {
    const auto& range = parameter_ranges()[i];
    double v = std::clamp(values[i], range.lower, range.upper);
    x[i] = range.logarithmic ? std::log(v / range.lower) / std::log(range.upper / range.lower)
                             : (v - range.lower) / (range.upper - range.lower);
  }
  return x;
}

DeviceParams from_unit(const Eigen::VectorXd& x) {
  Values values{};
  for (int i = 0; i < kModelParameterCount; ++i) {
    const auto& range = parameter_ranges()[i];
    values[i] = range.logarithmic ? range.lower * std::pow(range.upper / range.lower, x[i])
                                  : range.lower + x[i] * (range.upper - range.lower);
  }
  return from_array(values);
}

// Classical extractions on the training points: maximum-transconductance threshold at
// 50 mV, slope factor from the subthreshold swing, lowering from the threshold shift,
// k from the peak transconductance and lambda from the output slope
DeviceParams classical_start(const IvGrid& iv, const std::vector<int>& rows, const std::vector<int>& cols) {
  const double vt = thermal_voltage(iv.temp);
  const double ratio = iv.w / iv.l;
  const double i_crit = critical_current(iv.w, iv.l);
  const int top = cols.back();
  const int full = rows.back();

  // the training drain voltage nearest 50 mV, never Vds = 0
  int low = cols.at(1);
  for (int j : cols)
    if (iv.vds[j] > 0 && std::fabs(iv.vds[j] - kLowDrainVoltage) < std::fabs(iv.vds[low] - kLowDrainVoltage)) low = j;
  double vds_low = iv.vds[low];

  size_t peak = 1;
  double peak_gm = -kInfinity;
  for (size_t k = 1; k + 1 < rows.size(); ++k) {
    double gm = (iv.id(rows[k + 1], low) - iv.id(rows[k - 1], low)) / (iv.vgs[rows[k + 1]] - iv.vgs[rows[k - 1]]);
    if (gm > peak_gm) {
      peak_gm = gm;
      peak = k;
    }
  }

  DeviceParams p;
  p.vth = iv.vgs[rows[peak]] - iv.id(rows[peak], low) / peak_gm - vds_low / 2;
  p.k = peak_gm / (ratio * vds_low);

  std::vector<double> gate, at_low, at_top;
  for (int i : rows) {
    gate.push_back(iv.vgs[i]);
    at_low.push_back(iv.id(i, low));
    at_top.push_back(iv.id(i, top));
  }
  double shift = constant_current_threshold(gate, at_low, i_crit) - constant_current_threshold(gate, at_top, i_crit);
  p.sigma = std::max(0.0, shift / (iv.vds[top] - vds_low));
  p.vdibl = 1.0;

  double steepest = 0;
  for (size_t k = 0; k + 1 < rows.size(); ++k) {
    double a = at_low[k], b = at_low[k + 1];
    if (a > 0 && b > a && b < i_crit) steepest = std::max(steepest, std::log(b / a) / (gate[k + 1] - gate[k]));
  }
  p.n = steepest > 0 ? 1 / (steepest * vt) : 1.5;

  double i_prev = iv.id(full, cols[cols.size() - 2]);
  double i_full = iv.id(full, top);
  p.lambda = i_prev > 0 ? (i_full - i_prev) / ((iv.vds[top] - iv.vds[cols[cols.size() - 2]]) * i_prev) : 0;

  p.mstar = 0.5;
  p.weak = 1.0;
  p.theta = 0.5;
  p.vc = 1.0;
  p.delta = 0.01;
  p.wsat = 2.0;
  p.rds = 100.0;
  return from_unit(to_unit(p));
}

struct TrainingPoint {
  double vgs, vds, id, scale;
};

// Largest relative error over the points above the gated current
CurrentError worst_over(const DeviceParams& p, const IvGrid& iv, const std::vector<TrainingPoint>& points) {
  std::vector<CurrentError> errors;
  for (const auto& point : points)
    if (point.id > kGatedCurrent)
      errors.push_back(
          {point.vgs, point.vds, 100 * (drain_current(p, point.vgs, point.vds, iv.w, iv.l, iv.temp) / point.id - 1)});
  return worst_current_error(errors);
}

// Uniform in [-1, 1) from the generator's raw output, which the standard fixes for mt19937
double symmetric_draw(std::mt19937& generator) {
  return 2.0 * (static_cast<double>(generator()) / 4294967296.0) - 1.0;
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

DerivedParams derive_parameters(const DeviceParams& p, double w, double l, double vdd, double temp, double cg) {
  const double ratio = w / l;
  const double i_crit = critical_current(w, l);
  auto current = [&](double vgs, double vds) { return drain_current(p, vgs, vds, w, l, temp); };

  DerivedParams d;
  d.vth_low = model_threshold(p, kLowDrainVoltage, w, l, temp, i_crit, vdd);
  d.vth_vdd = model_threshold(p, vdd, w, l, temp, i_crit, vdd);

  // ln Id = ln(k W/L) + alpha ln(Vgs - Vth) by least squares on 25 mV steps
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  int count = 0;
  for (double vgs = vdd / 2; vgs <= vdd + 1e-9; vgs += 0.025) {
    double overdrive = vgs - d.vth_vdd;
    double id = current(vgs, vdd);
    if (!(overdrive > 0) || !(id > 0)) throw FatalError("alpha-power fit: no overdrive or current at Vgs " + std::to_string(vgs));
    double x = std::log(overdrive), y = std::log(id);
    sx += x;
    sy += y;
    sxx += x * x;
    sxy += x * y;
    ++count;
  }
  d.alpha = (count * sxy - sx * sy) / (count * sxx - sx * sx);
  d.k = std::exp((sy - d.alpha * sx) / count) / ratio;

  const double h = 1e-3;
  double id_full = current(vdd, vdd);
  d.lambda = (current(vdd, vdd + h) - current(vdd, vdd - h)) / (2 * h) / id_full;
  d.idsat = id_full / ratio;
  d.cg = cg;
  for (double value : {d.vth_low, d.vth_vdd, d.k, d.alpha, d.lambda, d.idsat, d.cg})
    if (!std::isfinite(value)) throw FatalError("a derived device parameter is not finite");
  return d;
}

void to_json(nlohmann::json& j, const DerivedParams& d) {
  j = nlohmann::json{{"vth_low", d.vth_low}, {"vth_vdd", d.vth_vdd}, {"k", d.k},        {"alpha", d.alpha},
                     {"lambda", d.lambda},   {"idsat", d.idsat},     {"cg", d.cg}};
}

void from_json(const nlohmann::json& j, DerivedParams& d) {
  auto read = [&](const char* key) {
    if (!j.is_object() || !j.contains(key) || !j.at(key).is_number())
      throw FatalError(std::string("derived device parameters: missing or non-numeric '") + key + "'");
    return j.at(key).get<double>();
  };
  d.vth_low = read("vth_low");
  d.vth_vdd = read("vth_vdd");
  d.k = read("k");
  d.alpha = read("alpha");
  d.lambda = read("lambda");
  d.idsat = read("idsat");
  d.cg = read("cg");
}

void to_json(nlohmann::json& j, const DeviceFitResult& r) {
  nlohmann::json currents = nlohmann::json::array(), thresholds = nlohmann::json::array();
  for (const auto& e : r.current_errors) currents.push_back({e.vgs, e.vds, e.error_pct});
  for (const auto& t : r.threshold_errors) thresholds.push_back({t.vds, t.error_mv});
  j = nlohmann::json{
      {"device", r.device},
      {"params", r.params},
      {"derived", r.derived},
      {"held_out",
       {{"worst_current_error_pct", r.worst_current.error_pct},
        {"worst_current_bias", {{"vgs", r.worst_current.vgs}, {"vds", r.worst_current.vds}}},
        {"worst_threshold_error_mv", r.worst_threshold.error_mv},
        {"worst_threshold_vds", r.worst_threshold.vds},
        {"current_errors_pct", currents},
        {"threshold_errors_mv", thresholds}}},
      {"training",
       {{"worst_current_error_pct", r.worst_training.error_pct},
        {"worst_current_bias", {{"vgs", r.worst_training.vgs}, {"vds", r.worst_training.vds}}},
        {"rms_pct", r.training_rms_pct},
        {"points", r.training_points}}},
      {"start_worst_pct", r.start_worst_pct},
      {"start_index", r.start_index},
      {"lawson_round", r.lawson_round},
      {"evaluations", r.evaluations},
      {"passed", r.passed}};
}

void judge_fit(const IvGrid& iv, const ThresholdSweep& thresholds, DeviceFitResult& result) {
  const DeviceParams& p = result.params;
  const double i_crit = critical_current(iv.w, iv.l);

  result.current_errors.clear();
  for (int i = 0; i < iv.id.rows(); ++i)
    for (int j = 0; j < iv.id.cols(); ++j) {
      if (i % 2 == 0 && j % 2 == 0) continue;
      if (!(iv.id(i, j) > kGatedCurrent)) continue;
      double model = drain_current(p, iv.vgs[i], iv.vds[j], iv.w, iv.l, iv.temp);
      result.current_errors.push_back({iv.vgs[i], iv.vds[j], 100 * (model / iv.id(i, j) - 1)});
    }

  // one simulated threshold at every held-out Vds, from the 1 mV sweep
  std::vector<double> held_out;
  for (size_t j = 1; j < iv.vds.size(); j += 2) held_out.push_back(iv.vds[j]);
  if (thresholds.vds.size() != held_out.size() || thresholds.vth.size() != held_out.size())
    throw FatalError("threshold sweep has " + std::to_string(thresholds.vds.size()) + " drain voltages where " +
                     std::to_string(held_out.size()) + " are held out");
  result.threshold_errors.clear();
  for (size_t k = 0; k < held_out.size(); ++k) {
    if (std::fabs(thresholds.vds[k] - held_out[k]) > 1e-9)
      throw FatalError("threshold sweep drain voltage " + std::to_string(thresholds.vds[k]) + " V is not the held-out " +
                       std::to_string(held_out[k]) + " V");
    if (!std::isfinite(thresholds.vth[k])) throw FatalError("threshold sweep: non-finite threshold");
    double error_mv = kInfinity;
    try {
      error_mv = 1000 * (model_threshold(p, held_out[k], iv.w, iv.l, iv.temp, i_crit, iv.vdd) - thresholds.vth[k]);
    } catch (const FatalError&) {
      // the model never reaches i_crit here, so the gate fails with an unbounded error
    }
    result.threshold_errors.push_back({held_out[k], error_mv});
  }

  result.worst_current = worst_current_error(result.current_errors);
  result.worst_threshold = worst_threshold_error(result.threshold_errors);
  result.passed = current_gate_met(result.worst_current.error_pct) && threshold_gate_met(result.worst_threshold.error_mv);
}

DeviceFitResult fit_device(const IvGrid& iv, const CvCurve& cv, const ThresholdSweep& thresholds,
                           const FitOptions& options) {
  check_grid(iv);
  const double cg = gate_capacitance_per_area(cv, iv.vdd);

  std::vector<int> rows, cols;
  for (int i = 0; i < iv.id.rows(); i += 2) rows.push_back(i);
  for (int j = 0; j < iv.id.cols(); j += 2) cols.push_back(j);
  std::vector<TrainingPoint> train;
  for (int i : rows)
    for (int j : cols)
      if (iv.id(i, j) > kTrainingFloor)
        train.push_back({iv.vgs[i], iv.vds[j], iv.id(i, j), std::max(iv.id(i, j), kResidualFloor)});
  if (train.size() < 4 * kModelParameterCount)
    throw FatalError("I-V grid: " + std::to_string(train.size()) + " training points above 1 nA, too few for the fit");
  const int count = static_cast<int>(train.size());

  DeviceFitResult result;
  result.device = iv.device;
  Eigen::VectorXd weights = Eigen::VectorXd::Ones(count);
  auto residuals = [&](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    DeviceParams p = from_unit(x);
    for (int k = 0; k < count; ++k) {
      const auto& point = train[k];
      r[k] = weights[k] * (drain_current(p, point.vgs, point.vds, iv.w, iv.l, iv.temp) - point.id) / point.scale;
    }
  };
  auto worst_training = [&](const Eigen::VectorXd& x) {
    double worst = std::fabs(worst_over(from_unit(x), iv, train).error_pct);
    return std::isfinite(worst) ? worst : kInfinity;
  };

  // the classical start, then the same one perturbed with a fixed seed
  std::vector<Eigen::VectorXd> starts{to_unit(classical_start(iv, rows, cols))};
  std::mt19937 generator(options.seed);
  while (static_cast<int>(starts.size()) < options.starts) {
    Eigen::VectorXd x = starts.front();
    for (int i = 0; i < x.size(); ++i) x[i] += options.perturbation * symmetric_draw(generator);
    starts.push_back(clip_to_unit_box(x));
  }

  BoundedLmOptions lm;
  lm.max_function_evaluations = options.evaluations_per_start;
  Eigen::VectorXd best;
  double best_worst = kInfinity, best_cost = kInfinity;
  for (size_t s = 0; s < starts.size(); ++s) {
    LmResult fitted = bounded_levenberg_marquardt(residuals, starts[s], count, lm);
    result.evaluations += fitted.function_evaluations;
    double worst = worst_training(fitted.x);
    result.start_worst_pct.push_back(worst);
    if (worst < best_worst || (worst == best_worst && fitted.cost < best_cost)) {
      best = fitted.x;
      best_worst = worst;
      best_cost = fitted.cost;
      result.start_index = static_cast<int>(s);
    }
  }
  if (!std::isfinite(best_worst)) throw FatalError(iv.device + ": no start gave a finite fit");

  // Lawson rounds: each point's weight grows with its last error, which pulls the least
  // squares toward the smallest worst case; the round with the smallest worst case is kept
  Eigen::VectorXd x = best;
  Eigen::VectorXd plain(count);
  Eigen::VectorXd share = Eigen::VectorXd::Constant(count, 1.0 / count);
  lm.max_function_evaluations = options.evaluations_per_round;
  for (int round = 1; round <= options.lawson_rounds; ++round) {
    weights.setOnes();
    residuals(x, plain);
    share = share.cwiseProduct(plain.cwiseAbs());
    double total = share.sum();
    if (!(total > 0) || !std::isfinite(total)) break;
    share /= total;
    weights = (share * count).cwiseSqrt();

    LmResult fitted = bounded_levenberg_marquardt(residuals, x, count, lm);
    result.evaluations += fitted.function_evaluations;
    x = fitted.x;
    double worst = worst_training(x);
    if (worst < best_worst) {
      best = x;
      best_worst = worst;
      result.lawson_round = round;
    }
  }

  // figures of the kept fit
  weights.setOnes();
  residuals(best, plain);
  result.params = from_unit(best);
  result.training_points = count;
  result.training_rms_pct = 100 * std::sqrt(plain.squaredNorm() / count);
  result.worst_training = worst_over(result.params, iv, train);
  result.derived = derive_parameters(result.params, iv.w, iv.l, iv.vdd, iv.temp, cg);
  judge_fit(iv, thresholds, result);
  return result;
}

}  // namespace rove
