#include "cells/delay_fit.hpp"
#include "core/error.hpp"
#include "fit/lm.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <array>
#include <cmath>
#include <optional>
#include <limits>
#include <sstream>

namespace rove {

namespace {

// Scale of the LM variables, so that every one is of order one
constexpr double kTimeScale = 1e-12;
constexpr double kLoadScale = 1e-15;
constexpr double kSlopeScale = 1e3;  // input-stage slopes in ps per ns

// Residual given to a point where the form is undefined
constexpr double kUndefinedResidual = 1e3;

constexpr int kVariables = kBaseCoefficients + kCorrectionCoefficients;

// Input-stage knees to start from; the 1 ns start reaches a bend near the slow end of the
// slew range that starts at 30 and 300 ps can settle short of
constexpr double kStageKnees[] = {30e-12, 300e-12, 1e-9};

constexpr int kLawsonRounds = 8;

// The base's rational part can buy a training corner with a pole and a zero beside it, so
// each fit carries one more residual that grows as the denominator's least value over the
// range falls below a margin over the floor that a kept fit must hold
constexpr double kDenominatorMargin = 1.5 * kLeastDenominator;
constexpr double kDenominatorWeight = 100;

double denominator_residual(const std::vector<double>& base, const SurfaceDevice& device, const LogRange& range) {
  double least = least_denominator(base, device, range);
  if (!std::isfinite(least)) return kUndefinedResidual;
  return kDenominatorWeight * std::max(0.0, kDenominatorMargin - least);
}

std::vector<double> base_from(const Eigen::VectorXd& x) {
  std::vector<double> base(x.data(), x.data() + kBaseCoefficients);
  base[0] *= kTimeScale;
  base[2] *= kLoadScale;
  return base;
}

// The knee is held between 1 fs and 10 us, where LM walking it off to zero or infinity
// would leave the term undefined or unwritable
constexpr double kLeastLogKnee = -6.907755278982137;  // ln(1e-3 ps)
constexpr double kGreatestLogKnee = 16.11809565095832;  // ln(1e7 ps)

bool all_finite(const SurfaceCoefficients& surface) {
  for (const auto* list : {&surface.base, &surface.correction, &surface.stage})
    for (double value : *list)
      if (!std::isfinite(value)) return false;
  return true;
}

// t0 and k1 s trade almost freely against the base's own constant and linear terms, and
// without a prior LM walked t0 to -11 ns against an equal and opposite base. Three more
// residuals, the prior's weight times t0 over 1 ns, k1 and k2, hold the stage near zero
// unless the data ask for it.
constexpr int kStagePriorResiduals = 3;

int residual_count(size_t samples, bool stage) {
  return static_cast<int>(samples) + 1 + (stage ? kStagePriorResiduals : 0);
}

void add_stage_prior(const SurfaceCoefficients& surface, double weight, Eigen::VectorXd& r, int at) {
  r[at] = weight * surface.stage[0] / 1e-9;
  r[at + 1] = weight * surface.stage[1];
  r[at + 2] = weight * surface.stage[2];
}

// Which coefficients an LM run moves: the base always, then the first `corrections` of the
// correction (the (ln s)^4 term is left out when it is held at zero), then the input stage
// of a multi-stage surface. The knee is moved as ln(knee / 1 ps), which keeps it positive.
struct Layout {
  int corrections = 0;
  bool stage = false;
  int size() const { return kBaseCoefficients + corrections + (stage ? kStageCoefficients : 0); }
};

Eigen::VectorXd variables_from(const SurfaceCoefficients& surface, const Layout& layout) {
  Eigen::VectorXd x(layout.size());
  for (int i = 0; i < kBaseCoefficients; ++i) x[i] = surface.base[i];
  x[0] /= kTimeScale;
  x[2] /= kLoadScale;
  for (int i = 0; i < layout.corrections; ++i) x[kBaseCoefficients + i] = surface.correction[i];
  if (layout.stage) {
    int at = kBaseCoefficients + layout.corrections;
    x[at] = surface.stage[0] / kTimeScale;
    x[at + 1] = surface.stage[1] * kSlopeScale;
    x[at + 2] = surface.stage[2] * kSlopeScale;
    x[at + 3] = std::log(surface.stage[3] / kTimeScale);
  }
  return x;
}

// Coefficients that the layout leaves out keep their values in held
SurfaceCoefficients coefficients_from(const Eigen::VectorXd& x, const Layout& layout, const SurfaceCoefficients& held) {
  SurfaceCoefficients surface = held;
  surface.base = base_from(x);
  for (int i = 0; i < layout.corrections; ++i) surface.correction[i] = x[kBaseCoefficients + i];
  if (layout.stage) {
    int at = kBaseCoefficients + layout.corrections;
    double log_knee = std::clamp(x[at + 3], kLeastLogKnee, kGreatestLogKnee);
    surface.stage = {x[at] * kTimeScale, x[at + 1] / kSlopeScale, x[at + 2] / kSlopeScale, std::exp(log_knee) * kTimeScale};
  }
  return surface;
}

// Correction terms of each sample, which depend on the point alone
using Terms = std::vector<std::array<double, kCorrectionCoefficients>>;

Terms terms_of(const std::vector<ArcSample>& samples, const LogRange& range) {
  Terms terms;
  for (const auto& sample : samples) terms.push_back(correction_terms(range, sample.slew, sample.load));
  return terms;
}

double worst_ratio_of(const SurfaceCoefficients& surface, const std::vector<ArcSample>& samples, const Terms& terms,
                      const SurfaceDevice& device) {
  double worst = 0;
  for (size_t i = 0; i < samples.size(); ++i) {
    const ArcSample& sample = samples[i];
    double ratio = error_ratio(surface_value(surface, device, terms[i], sample.slew, sample.load), sample.value);
    if (std::isnan(ratio)) return std::numeric_limits<double>::infinity();
    worst = std::max(worst, ratio);
  }
  return worst;
}

// Starting bases: tau from a line through the smallest-slew samples, then rational shapes
std::vector<SurfaceCoefficients> base_starts(const std::vector<ArcSample>& samples,
                                             const SurfaceDevice& device) {
  double least_slew = samples.front().slew;
  for (const auto& sample : samples) least_slew = std::min(least_slew, sample.slew);
  double sum_c = 0, sum_y = 0, sum_cc = 0, sum_cy = 0;
  int count = 0;
  for (const auto& sample : samples) {
    if (sample.slew > least_slew * (1 + 1e-9)) continue;
    sum_c += sample.load;
    sum_y += sample.value;
    sum_cc += sample.load * sample.load;
    sum_cy += sample.load * sample.value;
    ++count;
  }
  double slope = 0, intercept = 0;
  double spread = count * sum_cc - sum_c * sum_c;
  if (count >= 2 && spread > 0) {
    slope = (count * sum_cy - sum_c * sum_y) / spread;
    intercept = (sum_y - slope * sum_c) / count;
  }
  if (!(slope > 0)) slope = 1e3;  // 1 ps/fF
  double a1 = slope * device.drive / device.vdd;
  double a0 = std::max(intercept, 1e-12);

  const std::vector<std::vector<double>> shapes = {
      {0.5, 0, 0, 0, 0, 0},
      {1, 0.1, 0, 0.5, 0, 0},
      {0.5, 0.05, 0.001, 0.3, 0.01, 0},
      {0.2, 0, 0, 0, 0, 0.5},
  };
  std::vector<SurfaceCoefficients> starts;
  for (const auto& shape : shapes) {
    SurfaceCoefficients start;
    start.base = {a0, a1, 0, shape[0], shape[1], shape[2], shape[3], shape[4], shape[5]};
    starts.push_back(start);
  }
  return starts;
}

// The base, and the input stage where the start has one, with no correction
SurfaceCoefficients fit_base(const std::vector<ArcSample>& samples, const SurfaceCoefficients& start,
                             const SurfaceDevice& device, const LogRange& range, double prior) {
  Layout layout{0, !start.stage.empty()};
  auto residuals = [&](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    SurfaceCoefficients surface = coefficients_from(x, layout, start);
    for (size_t i = 0; i < samples.size(); ++i) {
      double value = base_value(surface.base, device, samples[i].slew, samples[i].load) +
                     stage_value(surface.stage, samples[i].slew);
      double residual = (value - samples[i].value) / error_bound(samples[i].value);
      r[static_cast<int>(i)] = std::isfinite(residual) ? residual : kUndefinedResidual;
    }
    r[static_cast<int>(samples.size())] = denominator_residual(surface.base, device, range);
    if (layout.stage) add_stage_prior(surface, prior, r, static_cast<int>(samples.size()) + 1);
  };
  LmResult result =
      levenberg_marquardt(residuals, variables_from(start, layout), residual_count(samples.size(), layout.stage));
  SurfaceCoefficients fitted = coefficients_from(result.x, layout, start);
  std::fill(fitted.correction.begin(), fitted.correction.end(), 0.0);
  return fitted;
}

// Weighted least squares on ln((simulated - stage) / base); a point where the base has the
// other sign carries no log and is left to the joint fit
std::vector<double> fit_correction(const std::vector<ArcSample>& samples, const SurfaceCoefficients& surface,
                                   const SurfaceDevice& device, const LogRange& range) {
  const std::vector<double>& base = surface.base;
  auto output_part = [&](const ArcSample& sample) { return sample.value - stage_value(surface.stage, sample.slew); };
  std::vector<int> usable;
  for (size_t i = 0; i < samples.size(); ++i) {
    double ratio = output_part(samples[i]) / base_value(base, device, samples[i].slew, samples[i].load);
    if (std::isfinite(ratio) && ratio > 0) usable.push_back(static_cast<int>(i));
  }
  if (usable.size() < static_cast<size_t>(kCorrectionCoefficients))
    return std::vector<double>(kCorrectionCoefficients, 0.0);

  Eigen::MatrixXd a(usable.size(), kCorrectionCoefficients);
  Eigen::VectorXd b(usable.size());
  for (size_t row = 0; row < usable.size(); ++row) {
    const auto& sample = samples[usable[row]];
    double weight = std::abs(output_part(sample)) / error_bound(sample.value);
    auto terms = correction_terms(range, sample.slew, sample.load);
    for (int k = 0; k < kCorrectionCoefficients; ++k) a(static_cast<int>(row), k) = weight * terms[k];
    b[static_cast<int>(row)] =
        weight * std::log(output_part(sample) / base_value(base, device, sample.slew, sample.load));
  }
  Eigen::VectorXd solution = a.colPivHouseholderQr().solve(b);
  return std::vector<double>(solution.data(), solution.data() + kCorrectionCoefficients);
}

SurfaceCoefficients fit_joint(const std::vector<ArcSample>& samples, const Terms& terms, const SurfaceCoefficients& start,
                              const SurfaceDevice& device, const LogRange& range, double prior, bool quartic,
                              const std::vector<double>& weights = {}) {
  SurfaceCoefficients held = start;
  if (!quartic) held.correction.back() = 0;
  Layout layout{quartic ? kCorrectionCoefficients : kCorrectionCoefficients - 1, !start.stage.empty()};
  auto residuals = [&](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    SurfaceCoefficients surface = coefficients_from(x, layout, held);
    for (size_t i = 0; i < samples.size(); ++i) {
      double value = surface_value(surface, device, terms[i], samples[i].slew, samples[i].load);
      double weight = weights.empty() ? 1.0 : weights[i];
      double residual = weight * (value - samples[i].value) / error_bound(samples[i].value);
      r[static_cast<int>(i)] = std::isfinite(residual) ? residual : kUndefinedResidual;
    }
    r[static_cast<int>(samples.size())] = denominator_residual(surface.base, device, range);
    if (layout.stage) add_stage_prior(surface, prior, r, static_cast<int>(samples.size()) + 1);
  };
  LmResult result =
      levenberg_marquardt(residuals, variables_from(held, layout), residual_count(samples.size(), layout.stage));
  return coefficients_from(result.x, layout, held);
}

}  // namespace

double error_bound(double simulated) {
  return std::max(kBoundFraction * std::abs(simulated), kBoundFloor);
}

double error_ratio(double model, double simulated) {
  if (!std::isfinite(model) || !std::isfinite(simulated)) return std::numeric_limits<double>::quiet_NaN();
  return std::abs(model - simulated) / error_bound(simulated);
}

bool within_bound(double model, double simulated) {
  double ratio = error_ratio(model, simulated);
  return std::isfinite(ratio) && ratio <= 1;
}

SurfaceDevice driving_device(const DerivedParams& derived, double vdd) {
  if (!(derived.idsat > 0) || !std::isfinite(derived.idsat) || !(derived.vth_vdd > 0) ||
      !std::isfinite(derived.vth_vdd) || !(vdd > 0))
    throw PointError("driving device: Id,sat " + std::to_string(derived.idsat) + " A and threshold " +
                     std::to_string(derived.vth_vdd) + " V at " + std::to_string(vdd) + " V");
  return {vdd, derived.idsat, derived.vth_vdd};
}

bool StartPicker::offer(const SurfaceCoefficients& candidate, double worst_ratio, int start) {
  if (!(worst_ratio < worst_ratio_)) return false;
  best_ = candidate;
  worst_ratio_ = worst_ratio;
  start_ = start;
  return true;
}

namespace {

void check_samples(const std::vector<ArcSample>& samples, const SurfaceDevice& device, ArcForm form) {
  int variables = kVariables + (form == ArcForm::multi_stage ? kStageCoefficients : 0);
  if (samples.size() < static_cast<size_t>(variables))
    throw PointError("arc fit: " + std::to_string(samples.size()) + " samples for " +
                     std::to_string(variables) + " coefficients");
  for (const auto& sample : samples)
    if (!(sample.slew > 0) || !(sample.load > 0) || !std::isfinite(sample.slew) ||
        !std::isfinite(sample.load) || !std::isfinite(sample.value))
      throw PointError("arc fit: a sample is not finite with positive slew and load");
  if (!(device.vdd > 0) || !(device.drive > 0) || !std::isfinite(device.vth))
    throw PointError("arc fit: the driving device has no positive supply and drive");
}

SurfaceFit fit_with_prior(const std::vector<ArcSample>& samples, const SurfaceDevice& device, const LogRange& range,
                          ArcForm form, double prior) {
  check_samples(samples, device, form);
  const Terms terms = terms_of(samples, range);
  SurfaceFit fit;
  fit.base_worst_ratio = std::numeric_limits<double>::infinity();
  StartPicker picker;
  auto keep = [&](const SurfaceCoefficients& candidate, int start) {
    if (!all_finite(candidate) || !(least_denominator(candidate.base, device, range) >= kLeastDenominator)) return;
    picker.offer(candidate, worst_ratio_of(candidate, samples, terms, device), start);
  };
  SurfaceCoefficients unfitted;
  if (form == ArcForm::multi_stage) unfitted.stage = {0, 0, 0, kStageKnees[0]};
  auto best = [&]() -> const SurfaceCoefficients& { return picker.empty() ? unfitted : picker.best(); };

  // each base shape, and for a multi-stage surface each knee of the input stage
  std::vector<SurfaceCoefficients> starts;
  for (const auto& shape : base_starts(samples, device)) {
    if (form == ArcForm::single_stage) {
      starts.push_back(shape);
      continue;
    }
    for (double knee : kStageKnees) {
      starts.push_back(shape);
      starts.back().stage = {0, 0, 0, knee};
    }
  }
  for (size_t k = 0; k < starts.size(); ++k) {
    SurfaceCoefficients base = fit_base(samples, starts[k], device, range, prior);
    fit.base_worst_ratio = std::min(fit.base_worst_ratio, worst_ratio_of(base, samples, terms, device));
    SurfaceCoefficients sequential = base;
    sequential.correction = fit_correction(samples, base, device, range);
    keep(sequential, static_cast<int>(k));
    keep(fit_joint(samples, terms, sequential, device, range, prior, true), static_cast<int>(k));
  }

  // nested start: the best so far without the (ln s)^4 term, then with it
  SurfaceCoefficients without = fit_joint(samples, terms, best(), device, range, prior, false);
  keep(without, static_cast<int>(starts.size()));
  keep(fit_joint(samples, terms, without, device, range, prior, true), static_cast<int>(starts.size()));

  // Lawson rounds: each point's weight grows with its error, which pulls the least-squares
  // fit toward the smallest worst case
  std::vector<double> weights(samples.size(), 1.0), scales(samples.size());
  SurfaceCoefficients current = best();
  for (int round = 0; round < kLawsonRounds; ++round) {
    double sum = 0;
    for (size_t i = 0; i < samples.size(); ++i) {
      double ratio = error_ratio(surface_value(current, device, terms[i], samples[i].slew, samples[i].load), samples[i].value);
      weights[i] *= std::isfinite(ratio) ? std::max(ratio, 1e-3) : 1.0;
      sum += weights[i];
    }
    for (size_t i = 0; i < samples.size(); ++i) {
      weights[i] *= static_cast<double>(samples.size()) / sum;
      scales[i] = std::sqrt(weights[i]);
    }
    current = fit_joint(samples, terms, current, device, range, prior, true, scales);
    keep(current, static_cast<int>(starts.size()) + 1);
  }

  fit.coefficients = best();
  fit.worst_ratio = picker.empty() ? std::numeric_limits<double>::infinity() : picker.worst_ratio();
  fit.start = picker.start();
  fit.stage_prior = form == ArcForm::multi_stage ? prior : 0;
  return fit;
}

std::string number_text(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

}  // namespace

std::vector<int> sample_folds(const std::vector<ArcSample>& samples) {
  std::vector<double> slews, loads;
  for (const auto& sample : samples) {
    slews.push_back(sample.slew);
    loads.push_back(sample.load);
  }
  for (auto* axis : {&slews, &loads}) {
    std::sort(axis->begin(), axis->end());
    axis->erase(std::unique(axis->begin(), axis->end()), axis->end());
  }
  auto rank = [](const std::vector<double>& axis, double value) {
    return static_cast<int>(std::lower_bound(axis.begin(), axis.end(), value) - axis.begin());
  };
  std::vector<int> folds;
  for (const auto& sample : samples) {
    int i = rank(slews, sample.slew), j = rank(loads, sample.load);
    bool slew_end = i == 0 || i + 1 == static_cast<int>(slews.size());
    bool load_end = j == 0 || j + 1 == static_cast<int>(loads.size());
    folds.push_back(slew_end && load_end ? -1 : 2 * (i % 2) + j % 2);
  }
  return folds;
}

size_t pick_weight(const std::vector<WeightTrial>& trials) {
  if (trials.empty()) throw PointError("cross-validation: no candidate weight");
  size_t chosen = 0;
  for (size_t k = 0; k < trials.size(); ++k) {
    if (!std::isfinite(trials[k].ratio) || !std::isfinite(trials[k].weight))
      throw PointError("cross-validation: candidate weight " + number_text(trials[k].weight) + " has ratio " +
                       number_text(trials[k].ratio));
    const WeightTrial& best = trials[chosen];
    if (trials[k].ratio < best.ratio || (trials[k].ratio == best.ratio && trials[k].weight > best.weight)) chosen = k;
  }
  return chosen;
}

WeightChoice cross_validate(const std::vector<ArcSample>& samples, const std::vector<double>& weights,
                            const FoldFitter& fit) {
  if (weights.empty()) throw PointError("cross-validation: no candidate weight");
  std::vector<int> folds = sample_folds(samples);
  WeightChoice choice;
  for (double weight : weights) {
    WeightTrial trial;
    trial.weight = weight;
    trial.ratio = 0;
    for (int fold = 0; fold < kFolds; ++fold) {
      std::string where = "cross-validation fold " + std::to_string(fold + 1) + " of " + std::to_string(kFolds) +
                          " with stage-prior weight " + number_text(weight) + ": ";
      std::vector<ArcSample> part, held;
      for (size_t i = 0; i < samples.size(); ++i) (folds[i] == fold ? held : part).push_back(samples[i]);
      if (held.empty()) throw PointError(where + "the fold holds no point");
      FoldModel model;
      try {
        model = fit(part, weight);
      } catch (const PointError& e) {
        throw PointError(where + e.what());
      }
      double worst = 0;
      for (const auto& sample : held) {
        double ratio = error_ratio(model(sample.slew, sample.load), sample.value);
        if (!std::isfinite(ratio))
          throw PointError(where + "no finite error at " + number_text(sample.slew * 1e12) + " ps and " +
                           number_text(sample.load * 1e15) + " fF");
        worst = std::max(worst, ratio);
      }
      trial.fold_ratios.push_back(worst);
      trial.ratio = std::max(trial.ratio, worst);
    }
    choice.trials.push_back(trial);
  }
  choice.chosen = pick_weight(choice.trials);
  return choice;
}

SurfaceFit fit_surface(const std::vector<ArcSample>& samples, const SurfaceDevice& device,
                       const LogRange& range, ArcForm form) {
  if (form == ArcForm::single_stage) return fit_with_prior(samples, device, range, form, 0);

  auto fold_fit = [&](const std::vector<ArcSample>& part, double weight) -> FoldModel {
    SurfaceFit fold = fit_with_prior(part, device, range, form, weight);
    if (!std::isfinite(fold.worst_ratio)) throw PointError("no start kept a fit with a finite training error");
    return [coefficients = fold.coefficients, device, range](double slew, double load) {
      return surface_value(coefficients, device, range, slew, load);
    };
  };
  // a garbled input fails before any fold
  check_samples(samples, device, form);
  WeightChoice choice = cross_validate(
      samples, std::vector<double>(std::begin(kStagePriorWeights), std::end(kStagePriorWeights)), fold_fit);
  SurfaceFit fit = fit_with_prior(samples, device, range, form, choice.trials[choice.chosen].weight);
  fit.trials = choice.trials;
  return fit;
}

nlohmann::json to_json(const SurfaceFit& fit) {
  nlohmann::json j = {{"training_worst_ratio", fit.worst_ratio}, {"base_worst_ratio", fit.base_worst_ratio}, {"start", fit.start}};
  if (fit.trials.empty()) return j;
  nlohmann::json candidates = nlohmann::json::array();
  for (const auto& trial : fit.trials)
    candidates.push_back({{"weight", trial.weight}, {"fold_ratios", trial.fold_ratios}, {"ratio", trial.ratio}});
  j["stage_prior"] = {{"weight", fit.stage_prior}, {"folds", kFolds}, {"candidates", candidates}};
  return j;
}

nlohmann::json model_json(const SurfaceDevice& rise_driver, const SurfaceDevice& fall_driver,
                          const LogRange& range, const SurfaceCoefficients* delay_rise,
                          const SurfaceCoefficients* delay_fall, const SurfaceCoefficients* transition_rise,
                          const SurfaceCoefficients* transition_fall) {
  auto surface = [](const SurfaceCoefficients& s) {
    nlohmann::json j{{"base", s.base}, {"correction", s.correction}};
    if (!s.stage.empty()) j["stage"] = s.stage;
    return j;
  };
  nlohmann::json delay = nlohmann::json::object(), transition = nlohmann::json::object();
  if (delay_rise) delay["rise"] = surface(*delay_rise);
  if (delay_fall) delay["fall"] = surface(*delay_fall);
  if (transition_rise) transition["rise"] = surface(*transition_rise);
  if (transition_fall) transition["fall"] = surface(*transition_fall);
  const SurfaceCoefficients* first = delay_rise ? delay_rise : delay_fall;
  bool multi_stage = first && !first->stage.empty();
  return {{"form", multi_stage ? kMultiStageModelForm : kArcModelForm},
          {"vdd", fall_driver.vdd},
          {"range",
           {{"slew", {range.slew_least, range.slew_greatest}},
            {"load", {range.load_least, range.load_greatest}}}},
          {"devices",
           {{"rise", {{"device", "sg13_lv_pmos"}, {"drive", rise_driver.drive}, {"vth", rise_driver.vth}}},
            {"fall", {{"device", "sg13_lv_nmos"}, {"drive", fall_driver.drive}, {"vth", fall_driver.vth}}}}},
          {"delay", delay},
          {"transition", transition}};
}

ArcFit fit_arc(const ArcTraining& training, const SurfaceDevice& rise_driver,
               const SurfaceDevice& fall_driver, const LogRange& range, ArcForm form) {
  if (training.delay_rise.empty() && training.delay_fall.empty()) throw PointError("arc fit: no delay to fit");
  if ((!training.transition_rise.empty() && training.delay_rise.empty()) ||
      (!training.transition_fall.empty() && training.delay_fall.empty()))
    throw PointError("arc fit: a transition without its delay");

  ArcFit fit;
  std::optional<SurfaceFit> fitted[4];
  const std::vector<ArcSample>* lists[4] = {&training.delay_rise, &training.delay_fall, &training.transition_rise,
                                            &training.transition_fall};
  const char* names[4] = {"delay_rise", "delay_fall", "transition_rise", "transition_fall"};
  for (int k = 0; k < 4; ++k) {
    if (lists[k]->empty()) continue;
    fitted[k] = fit_surface(*lists[k], k % 2 == 0 ? rise_driver : fall_driver, range, form);
    fit.training_worst_ratio = std::max(fit.training_worst_ratio, fitted[k]->worst_ratio);
    fit.surfaces.push_back({names[k], *fitted[k]});
  }
  auto coefficients = [&](int k) { return fitted[k] ? &fitted[k]->coefficients : nullptr; };
  fit.model = ArcModel::from_json(
      model_json(rise_driver, fall_driver, range, coefficients(0), coefficients(1), coefficients(2), coefficients(3)));
  return fit;
}

ArcFit fit_slew_curve(const ArcTraining& training, const LogRange& range, double vdd) {
  if (!training.transition_rise.empty() || !training.transition_fall.empty())
    throw PointError("slew curve: a measured slew curve holds delays alone");
  if (training.delay_rise.empty() && training.delay_fall.empty()) throw PointError("slew curve: no delay to hold");
  ArcFit fit;
  std::optional<SlewCurve> curves[2];
  const std::vector<ArcSample>* lists[2] = {&training.delay_rise, &training.delay_fall};
  const char* names[2] = {"delay_rise", "delay_fall"};
  for (int k = 0; k < 2; ++k) {
    if (lists[k]->empty()) continue;
    std::vector<ArcSample> samples = *lists[k];
    std::sort(samples.begin(), samples.end(), [](const ArcSample& a, const ArcSample& b) { return a.slew < b.slew; });
    SlewCurve curve;
    for (const ArcSample& sample : samples) {
      curve.slews.push_back(sample.slew);
      curve.values.push_back(sample.value);
    }
    curves[k] = curve;
    SurfaceFit figures;
    figures.start = -1;
    fit.surfaces.push_back({names[k], figures});
  }
  try {
    fit.model = ArcModel::from_curves(vdd, range, curves[0], curves[1]);
  } catch (const FatalError& e) {
    throw PointError(std::string("slew curve: ") + e.what());
  }
  return fit;
}

ArcModel with_devices(const ArcModel& model, const SurfaceDevice& rise_driver,
                      const SurfaceDevice& fall_driver) {
  if (model.slew_curve()) return model;
  nlohmann::json j = model.to_json();
  j["vdd"] = fall_driver.vdd;
  j["devices"]["rise"]["drive"] = rise_driver.drive;
  j["devices"]["rise"]["vth"] = rise_driver.vth;
  j["devices"]["fall"]["drive"] = fall_driver.drive;
  j["devices"]["fall"]["vth"] = fall_driver.vth;
  return ArcModel::from_json(j);
}

std::string to_string(Quantity quantity) {
  return quantity == Quantity::delay ? "delay" : "transition";
}

HoldoutPoint compare_point(const ArcModel& model, double slew, double load, Edge edge,
                           Quantity quantity, double simulated) {
  HoldoutPoint point;
  point.slew = slew;
  point.load = load;
  point.edge = edge;
  point.quantity = quantity;
  point.simulated = simulated;
  point.model = quantity == Quantity::delay ? model.delay(edge, slew, load)
                                            : model.transition(edge, slew, load);
  point.error_ps = (point.model - simulated) / 1e-12;
  point.error_pct = 100 * (point.model - simulated) / std::abs(simulated);
  point.ratio = error_ratio(point.model, simulated);
  return point;
}

const HoldoutPoint& worst_point(const std::vector<HoldoutPoint>& points) {
  if (points.empty()) throw PointError("hold-out: no point to judge");
  const HoldoutPoint* worst = &points.front();
  for (const auto& point : points) {
    if (std::isnan(worst->ratio)) break;
    if (std::isnan(point.ratio) || point.ratio > worst->ratio) worst = &point;
  }
  return *worst;
}

nlohmann::json to_json(const HoldoutPoint& point) {
  auto number = [](double value) {
    return std::isfinite(value) ? nlohmann::json(value) : nlohmann::json(nullptr);
  };
  return {{"slew", point.slew},
          {"load", point.load},
          {"edge", to_string(point.edge)},
          {"quantity", to_string(point.quantity)},
          {"simulated", number(point.simulated)},
          {"model", number(point.model)},
          {"error_pct", number(point.error_pct)},
          {"error_ps", number(point.error_ps)}};
}

}  // namespace rove
