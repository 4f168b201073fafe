#include "cells/arc_files.hpp"
#include "cells/arc_plan.hpp"
#include "cells/delay_fit.hpp"
#include "cells/delay_form.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <iterator>
#include <limits>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

using rove::ArcSample;
using rove::FoldModel;
using rove::PointError;
using rove::WeightTrial;
using json = nlohmann::json;

namespace {

const rove::SurfaceDevice kDevice{1.2, 5.1e-5, 0.377};
const rove::LogRange kRange = rove::cell_range(rove::kLoadGreatest);

rove::SurfaceCoefficients truth() {
  rove::SurfaceCoefficients surface;
  surface.base = {10e-12, 0.1, 1e-15, 0.6, 0.01, 0.0, 0.05, 0.0, 0.3};
  surface.correction = {-0.15, -0.2, 0.15, 0.02, 0.05, 0.03, 0.01, -0.05, 0.02, -0.02, 0.0};
  surface.stage = {15e-12, 0.02, 0.25, 400e-12};
  return surface;
}

double true_value(double slew, double load) { return rove::surface_value(truth(), kDevice, kRange, slew, load); }

std::vector<ArcSample> samples_at(const std::vector<rove::SlewLoad>& points) {
  std::vector<ArcSample> samples;
  for (const auto& [slew, load] : points) samples.push_back({slew, load, true_value(slew, load)});
  return samples;
}

std::vector<ArcSample> training_samples() { return samples_at(rove::training_points(kRange)); }

// A fit that misses every point by a share of the value that depends on the weight alone
rove::FoldFitter off_by(std::map<double, double> share) {
  return [share](const std::vector<ArcSample>&, double weight) -> FoldModel {
    double factor = 1 + share.at(weight);
    return [factor](double slew, double load) { return factor * true_value(slew, load); };
  };
}

WeightTrial trial(double weight, double ratio) {
  WeightTrial t;
  t.weight = weight;
  t.ratio = ratio;
  return t;
}

std::set<std::pair<double, double>> positions(const std::vector<ArcSample>& samples) {
  std::set<std::pair<double, double>> out;
  for (const auto& sample : samples) out.insert({sample.slew, sample.load});
  return out;
}

bool is_corner(const ArcSample& sample) {
  auto at = [](double value, double end) { return std::fabs(value / end - 1) < 1e-9; };
  return (at(sample.slew, kRange.slew_least) || at(sample.slew, kRange.slew_greatest)) &&
         (at(sample.load, kRange.load_least) || at(sample.load, kRange.load_greatest));
}

std::string error_of(const std::vector<ArcSample>& samples, const rove::FoldFitter& fit) {
  try {
    rove::cross_validate(samples, {2, 7}, fit);
  } catch (const PointError& e) {
    return e.what();
  }
  return "no error";
}

}  // namespace

TEST(CrossValidation, PicksTheWeightWithTheLowerFoldErrorInEitherOrder) {
  // 1% and 2% of a value above 40 ps are 0.2 and 0.4 of the bound
  auto samples = training_samples();
  auto lower_first = rove::cross_validate(samples, {2, 7}, off_by({{2, 0.01}, {7, 0.02}}));
  EXPECT_EQ(lower_first.chosen, 0u);
  EXPECT_NEAR(lower_first.trials[0].ratio, 0.2, 1e-9);
  EXPECT_NEAR(lower_first.trials[1].ratio, 0.4, 1e-9);
  EXPECT_EQ(rove::cross_validate(samples, {7, 2}, off_by({{2, 0.01}, {7, 0.02}})).chosen, 1u);

  // the greater weight with the lower error
  EXPECT_EQ(rove::cross_validate(samples, {2, 7}, off_by({{2, 0.02}, {7, 0.01}})).chosen, 1u);
  EXPECT_EQ(rove::cross_validate(samples, {7, 2}, off_by({{2, 0.02}, {7, 0.01}})).chosen, 0u);
}

TEST(CrossValidation, GivesATieToTheGreaterWeightInEitherOrder) {
  auto samples = training_samples();
  auto ascending = rove::cross_validate(samples, {2, 7}, off_by({{2, 0.01}, {7, 0.01}}));
  EXPECT_EQ(ascending.trials[ascending.chosen].weight, 7);
  auto descending = rove::cross_validate(samples, {7, 2}, off_by({{2, 0.01}, {7, 0.01}}));
  EXPECT_EQ(descending.trials[descending.chosen].weight, 7);

  // a ratio one step below the tie goes to the smaller weight, in either order
  double tie = 0.3, below = std::nextafter(tie, 0.0);
  EXPECT_EQ(rove::pick_weight({trial(5, tie), trial(50, tie)}), 1u);
  EXPECT_EQ(rove::pick_weight({trial(50, tie), trial(5, tie)}), 0u);
  EXPECT_EQ(rove::pick_weight({trial(5, below), trial(50, tie)}), 0u);
  EXPECT_EQ(rove::pick_weight({trial(50, tie), trial(5, below)}), 1u);
}

TEST(CrossValidation, RefusesNoCandidateOrARatioThatIsNotFinite) {
  EXPECT_THROW(rove::pick_weight({}), PointError);
  EXPECT_THROW(rove::pick_weight({trial(5, 0.3), trial(50, std::numeric_limits<double>::quiet_NaN())}), PointError);
  EXPECT_THROW(rove::pick_weight({trial(5, std::numeric_limits<double>::infinity()), trial(50, 0.3)}), PointError);
  EXPECT_THROW(rove::cross_validate(training_samples(), {}, off_by({})), PointError);
}

TEST(CrossValidation, FoldsPartitionTheTrainingPointsAndTrainOnTheCorners) {
  auto samples = training_samples();
  auto folds = rove::sample_folds(samples);
  ASSERT_EQ(folds.size(), samples.size());
  std::map<int, int> count;
  for (size_t i = 0; i < samples.size(); ++i) {
    ++count[folds[i]];
    EXPECT_EQ(folds[i] == -1, is_corner(samples[i])) << samples[i].slew << " s, " << samples[i].load << " F";
  }
  EXPECT_EQ(count, (std::map<int, int>{{-1, 4}, {0, 15}, {1, 15}, {2, 15}, {3, 15}}));

  // what each fold fits and what it is judged on, seen from the fitter
  std::vector<std::set<std::pair<double, double>>> parts, judged;
  auto spy = [&](const std::vector<ArcSample>& part, double) -> FoldModel {
    parts.push_back(positions(part));
    judged.emplace_back();
    auto* seen = &judged.back();
    return [seen](double slew, double load) {
      seen->insert({slew, load});
      return true_value(slew, load);
    };
  };
  rove::cross_validate(samples, {15}, spy);
  ASSERT_EQ(parts.size(), 4u);
  auto all = positions(samples);
  std::vector<ArcSample> corners;
  for (const auto& sample : samples)
    if (is_corner(sample)) corners.push_back(sample);
  ASSERT_EQ(corners.size(), 4u);
  std::set<std::pair<double, double>> held_union;
  for (size_t fold = 0; fold < 4; ++fold) {
    EXPECT_EQ(parts[fold].size() + judged[fold].size(), all.size()) << fold;
    for (const auto& point : judged[fold]) {
      EXPECT_EQ(parts[fold].count(point), 0u) << fold;
      EXPECT_TRUE(held_union.insert(point).second) << "a point held out twice";
    }
    for (const auto& corner : corners) EXPECT_EQ(parts[fold].count({corner.slew, corner.load}), 1u) << fold;
  }
  EXPECT_EQ(held_union.size(), all.size() - 4);
}

TEST(CrossValidation, SeesNoHeldOutOrDensePoint) {
  // the dense line's two ends are training corners
  auto training = positions(training_samples());
  std::set<std::pair<double, double>> gate;
  for (const auto& list : {rove::holdout_points(kRange), rove::dense_line(kRange)})
    for (const auto& point : list)
      if (!training.count(point)) gate.insert(point);
  ASSERT_EQ(gate.size(), 59u + 22u);

  std::vector<std::pair<double, double>> seen;
  auto spy = [&](const std::vector<ArcSample>& part, double) -> FoldModel {
    for (const auto& sample : part) seen.push_back({sample.slew, sample.load});
    return [&seen](double slew, double load) {
      seen.push_back({slew, load});
      return true_value(slew, load);
    };
  };
  rove::cross_validate(training_samples(), {1.5, 15, 150}, spy);
  ASSERT_FALSE(seen.empty());
  for (const auto& point : seen) {
    EXPECT_EQ(training.count(point), 1u) << point.first << " s, " << point.second << " F";
    EXPECT_EQ(gate.count(point), 0u) << point.first << " s, " << point.second << " F";
  }
}

TEST(CrossValidation, FailsAFoldThatCannotBeFitted) {
  auto samples = training_samples();
  auto refusing = [](const std::vector<ArcSample>&, double weight) -> FoldModel {
    if (weight == 7) throw PointError("arc fit: too few samples");
    return [](double slew, double load) { return true_value(slew, load); };
  };
  std::string message = error_of(samples, refusing);
  EXPECT_NE(message.find("fold 1 of 4 with stage-prior weight 7"), std::string::npos) << message;
  EXPECT_NE(message.find("too few samples"), std::string::npos) << message;

  auto undefined = [](const std::vector<ArcSample>&, double) -> FoldModel {
    return [](double, double) { return std::numeric_limits<double>::quiet_NaN(); };
  };
  EXPECT_NE(error_of(samples, undefined).find("no finite error"), std::string::npos);

  // the four corners alone leave every fold empty
  std::vector<ArcSample> corners;
  for (const auto& sample : samples)
    if (is_corner(sample)) corners.push_back(sample);
  ASSERT_EQ(corners.size(), 4u);
  EXPECT_NE(error_of(corners, refusing).find("holds no point"), std::string::npos);
}

TEST(CrossValidation, FailsASurfaceWhoseFoldHasTooFewSamplesForItsCoefficients) {
  // 5 slews by 6 loads are 30 samples for 24 coefficients, but the first fold holds out 7
  std::vector<rove::SlewLoad> points;
  for (int i = 0; i < 5; ++i)
    for (int j = 0; j < 6; ++j)
      points.push_back({kRange.slew_least * std::pow(kRange.slew_greatest / kRange.slew_least, i / 4.0),
                        kRange.load_least * std::pow(kRange.load_greatest / kRange.load_least, j / 5.0)});
  std::string message;
  try {
    rove::fit_surface(samples_at(points), kDevice, kRange, rove::ArcForm::multi_stage);
  } catch (const PointError& e) {
    message = e.what();
  }
  EXPECT_NE(message.find("fold 1 of 4"), std::string::npos) << message;
  EXPECT_NE(message.find("23 samples for 24 coefficients"), std::string::npos) << message;
}

TEST(CrossValidation, FileHoldsTheChosenWeightAndEveryCandidate) {
  rove::SurfaceFit fit;
  fit.worst_ratio = 0.2;
  fit.base_worst_ratio = 1.1;
  fit.start = 13;
  fit.stage_prior = 50;
  for (double weight : {15.0, 50.0}) {
    WeightTrial t = trial(weight, weight / 100);
    t.fold_ratios = {weight / 200, weight / 100, weight / 300, weight / 400};
    fit.trials.push_back(t);
  }
  json j = rove::to_json(fit);
  EXPECT_EQ(j.at("stage_prior").at("weight"), 50);
  EXPECT_EQ(j.at("stage_prior").at("folds"), 4);
  ASSERT_EQ(j.at("stage_prior").at("candidates").size(), 2u);
  EXPECT_EQ(j.at("stage_prior").at("candidates")[0].at("weight"), 15);
  EXPECT_DOUBLE_EQ(j.at("stage_prior").at("candidates")[1].at("ratio").get<double>(), 0.5);
  EXPECT_EQ(j.at("stage_prior").at("candidates")[1].at("fold_ratios").size(), 4u);

  // a single-stage surface keeps the figures it had
  rove::SurfaceFit single = fit;
  single.stage_prior = 0;
  single.trials.clear();
  EXPECT_EQ(rove::to_json(single), (json{{"training_worst_ratio", 0.2}, {"base_worst_ratio", 1.1}, {"start", 13}}));
}

TEST(CrossValidation, MultiStageFitRecordsEveryCandidateAndFitsWithThePickedOne) {
  rove::SurfaceFit fit = rove::fit_surface(training_samples(), kDevice, kRange, rove::ArcForm::multi_stage);
  ASSERT_EQ(fit.trials.size(), std::size(rove::kStagePriorWeights));
  for (size_t k = 0; k < fit.trials.size(); ++k) {
    EXPECT_EQ(fit.trials[k].weight, rove::kStagePriorWeights[k]);
    ASSERT_EQ(fit.trials[k].fold_ratios.size(), 4u);
    double worst = 0;
    for (double ratio : fit.trials[k].fold_ratios) worst = std::max(worst, ratio);
    EXPECT_EQ(fit.trials[k].ratio, worst);
  }
  EXPECT_EQ(fit.stage_prior, fit.trials[rove::pick_weight(fit.trials)].weight);
  EXPECT_TRUE(rove::fit_surface(training_samples(), kDevice, kRange).trials.empty());
}
