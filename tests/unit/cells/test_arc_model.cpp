#include "cells/arc_files.hpp"
#include "cells/arc_model.hpp"
#include "cells/arc_plan.hpp"
#include "cells/delay_fit.hpp"
#include "cells/delay_form.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

using rove::ArcModel;
using rove::ArcSample;
using rove::Edge;
using rove::FatalError;
using rove::HoldoutPoint;
using rove::PointError;
using rove::Quantity;
using json = nlohmann::json;

namespace {

constexpr double kVdd = 1.2;
const rove::SurfaceDevice kRiseDevice{kVdd, 2.8e-5, 0.38};
const rove::SurfaceDevice kFallDevice{kVdd, 5.1e-5, 0.377};
const rove::LogRange kRange{rove::kSlewLeast, rove::kSlewGreatest, rove::kLoadLeast,
                            rove::kLoadGreatest};

// about 28 ps to 1.9 ns over the training grid on the nMOS
const std::vector<double> kBase = {10e-12, 0.1, 1e-15, 0.6, 0.01, 0.0, 0.05, 0.0, 0.3};
const std::vector<double> kCorrection = {-0.15, -0.2, 0.15, 0.02, 0.05, 0.03,
                                         0.01,  -0.05, 0.02, -0.02, 0.0};

json surface(const std::vector<double>& base, const std::vector<double>& correction) {
  return {{"base", base}, {"correction", correction}};
}

json device(const std::string& name, const rove::SurfaceDevice& values) {
  return {{"device", name}, {"drive", values.drive}, {"vth", values.vth}};
}

// Delay rise is rise_factor times delay fall, through the constant term
json model_json(double delay_a0 = kBase[0], double rise_factor = 1) {
  std::vector<double> base = kBase;
  base[0] = delay_a0;
  std::vector<double> rise_correction = kCorrection;
  rise_correction[0] += std::log(rise_factor);
  std::vector<double> transition_base = {5e-12, 0.15, 0.0, 0.2, 0.1, 0.0, 0.3, 0.05, 0.2};
  return {{"form", "base times exp(P3 + u4)"},
          {"vdd", kVdd},
          {"range", {{"slew", {kRange.slew_least, kRange.slew_greatest}},
                     {"load", {kRange.load_least, kRange.load_greatest}}}},
          {"devices", {{"rise", device("sg13_lv_pmos", kRiseDevice)},
                       {"fall", device("sg13_lv_nmos", kFallDevice)}}},
          {"delay", {{"rise", surface(base, rise_correction)}, {"fall", surface(base, kCorrection)}}},
          {"transition", {{"rise", surface(transition_base, kCorrection)},
                          {"fall", surface(transition_base, kCorrection)}}}};
}

ArcModel model(double delay_a0 = kBase[0], double rise_factor = 1) {
  return ArcModel::from_json(model_json(delay_a0, rise_factor));
}

HoldoutPoint point_with_ratio(double ratio, double slew = 100e-12) {
  HoldoutPoint point;
  point.slew = slew;
  point.ratio = ratio;
  return point;
}

// The model's own values at each point, as the arc measurement names them
std::vector<json> measured(const ArcModel& arc, const std::vector<rove::SlewLoad>& points) {
  std::vector<json> values;
  for (const auto& [slew, load] : points)
    values.push_back({{"delay_rise", arc.delay(Edge::rise, slew, load)},
                      {"delay_fall", arc.delay(Edge::fall, slew, load)},
                      {"transition_rise", arc.transition(Edge::rise, slew, load)},
                      {"transition_fall", arc.transition(Edge::fall, slew, load)}});
  return values;
}

json capacitance(double value, double least, double greatest) {
  return {{"value", value}, {"least", least}, {"greatest", greatest}};
}

json pin(const std::string& name, double value) {
  return {{"pin", name},
          {"rise", capacitance(value, 0.9 * value, value)},
          {"fall", capacitance(value, 0.8 * value, value)}};
}

json arc(const std::string& key, const json& arc_model) {
  return {{"key", key},
          {"name", key},
          {"model", arc_model},
          {"held_out",
           {{"worst_delay", {{"ratio", 0.3}}},
            {"worst_transition", {{"ratio", 0.4}}},
            {"passed", true},
            {"points", json::array({{{"slew", 1e-10}}})}}}};
}

json cell_file() {
  return {{"stamp", "abc123"},
          {"cell", "sg13g2_nand2_1"},
          {"cost", {{"runs", 123}}},
          {"arcs", {arc("A->Y", model_json()), arc("B->Y", model_json(12e-12))}},
          {"pins", {pin("A", 3e-15), pin("B", 3.2e-15)}}};
}

std::string check_error(const json& file) {
  try {
    rove::check_cell_file(file, "test.json");
  } catch (const FatalError& e) {
    return e.what();
  }
  return "no error";
}

}  // namespace

TEST(ArcGate, PassesJustInsideFivePercentAndFailsJustPast) {
  EXPECT_DOUBLE_EQ(rove::error_bound(100e-12), 5e-12);
  EXPECT_TRUE(rove::within_bound(104.99e-12, 100e-12));
  EXPECT_FALSE(rove::within_bound(105.01e-12, 100e-12));
  EXPECT_TRUE(rove::within_bound(95.01e-12, 100e-12));
  EXPECT_FALSE(rove::within_bound(94.99e-12, 100e-12));
  EXPECT_NEAR(rove::error_ratio(104.99e-12, 100e-12), 0.998, 1e-9);
  EXPECT_NEAR(rove::error_ratio(94.99e-12, 100e-12), 1.002, 1e-9);
}

TEST(ArcGate, HoldsATwoPicosecondFloor) {
  EXPECT_DOUBLE_EQ(rove::error_bound(20e-12), 2e-12);
  EXPECT_TRUE(rove::within_bound(21.99e-12, 20e-12));
  EXPECT_FALSE(rove::within_bound(22.01e-12, 20e-12));
  EXPECT_TRUE(rove::within_bound(18.01e-12, 20e-12));
  EXPECT_FALSE(rove::within_bound(17.99e-12, 20e-12));
}

TEST(ArcGate, TakesTheFloorWhereItIsTheLargerBound) {
  // 1.9 ps is 6.3 % of 30 ps but inside the 2 ps floor
  EXPECT_DOUBLE_EQ(rove::error_bound(30e-12), 2e-12);
  EXPECT_TRUE(rove::within_bound(31.9e-12, 30e-12));
  EXPECT_FALSE(rove::within_bound(32.1e-12, 30e-12));
}

TEST(ArcGate, FailsAModelThatIsNotFinite) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double infinity = std::numeric_limits<double>::infinity();
  for (double value : {nan, infinity, -infinity}) {
    EXPECT_TRUE(std::isnan(rove::error_ratio(value, 100e-12))) << value;
    EXPECT_FALSE(rove::within_bound(value, 100e-12)) << value;
  }
  EXPECT_FALSE(rove::within_bound(100e-12, nan));
}

TEST(WorstPoint, PicksTheLargestRatioInEitherOrder) {
  std::vector<HoldoutPoint> rising = {point_with_ratio(0.2, 1e-11), point_with_ratio(0.7, 2e-11)};
  std::vector<HoldoutPoint> falling = {point_with_ratio(0.7, 2e-11), point_with_ratio(0.2, 1e-11)};
  EXPECT_DOUBLE_EQ(rove::worst_point(rising).ratio, 0.7);
  EXPECT_DOUBLE_EQ(rove::worst_point(rising).slew, 2e-11);
  EXPECT_DOUBLE_EQ(rove::worst_point(falling).ratio, 0.7);
  EXPECT_DOUBLE_EQ(rove::worst_point(falling).slew, 2e-11);
}

TEST(WorstPoint, LetsANanRatioBeatEveryFiniteOne) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  std::vector<HoldoutPoint> middle = {point_with_ratio(0.2), point_with_ratio(nan),
                                      point_with_ratio(5.0)};
  std::vector<HoldoutPoint> first = {point_with_ratio(nan), point_with_ratio(5.0)};
  std::vector<HoldoutPoint> last = {point_with_ratio(5.0), point_with_ratio(nan)};
  for (const auto& points : {middle, first, last})
    EXPECT_TRUE(std::isnan(rove::worst_point(points).ratio));
}

TEST(WorstPoint, RefusesAnEmptyList) {
  EXPECT_THROW(rove::worst_point({}), PointError);
}

TEST(SlowestState, PicksTheGreatestDelayInEitherOrder) {
  ArcModel fast = model(10e-12), slow = model(30e-12);
  for (Edge edge : {Edge::rise, Edge::fall}) {
    EXPECT_EQ(rove::slowest_state({fast, slow}, edge, 100e-12, 10e-15), 1u);
    EXPECT_EQ(rove::slowest_state({slow, fast}, edge, 100e-12, 10e-15), 0u);
  }
  EXPECT_EQ(rove::slowest_state({fast, fast}, Edge::rise, 100e-12, 10e-15), 0u);
}

TEST(SlowestState, RefusesAnEmptyList) {
  EXPECT_THROW(rove::slowest_state({}, Edge::rise, 100e-12, 10e-15), FatalError);
}

namespace {

rove::SurfaceCoefficients known_surface() {
  rove::SurfaceCoefficients known;
  known.base = kBase;
  known.correction = kCorrection;
  return known;
}

std::vector<ArcSample> known_training_samples() {
  std::vector<ArcSample> samples;
  for (const auto& [slew, load] : rove::training_points(rove::cell_range(rove::kLoadGreatest)))
    samples.push_back({slew, load, rove::surface_value(known_surface(), kFallDevice, kRange, slew, load)});
  return samples;
}

}  // namespace

TEST(SurfaceFit, RecoversAKnownSurfaceOnTheHeldOutPoints) {
  rove::SurfaceCoefficients known = known_surface();
  std::vector<ArcSample> samples = known_training_samples();
  double least = samples.front().value, greatest = least;
  for (const auto& sample : samples) {
    least = std::min(least, sample.value);
    greatest = std::max(greatest, sample.value);
  }
  ASSERT_GT(least, 10e-12);
  ASSERT_LT(greatest, 2e-9);

  rove::SurfaceFit fit = rove::fit_surface(samples, kFallDevice, kRange);
  EXPECT_LT(fit.worst_ratio, 0.1);
  for (const auto& [slew, load] : rove::holdout_points(rove::cell_range(rove::kLoadGreatest))) {
    double simulated = rove::surface_value(known, kFallDevice, kRange, slew, load);
    double fitted = rove::surface_value(fit.coefficients, kFallDevice, kRange, slew, load);
    EXPECT_LT(rove::error_ratio(fitted, simulated), 0.1) << slew << " s, " << load << " F";
  }
}

TEST(SurfaceFit, RefusesTooFewSamplesOrANonPhysicalOne) {
  std::vector<ArcSample> samples;
  for (const auto& [slew, load] : rove::training_points(rove::cell_range(rove::kLoadGreatest))) samples.push_back({slew, load, 100e-12});
  std::vector<ArcSample> few(samples.begin(), samples.begin() + rove::kBaseCoefficients +
                                                  rove::kCorrectionCoefficients - 1);
  EXPECT_THROW(rove::fit_surface(few, kFallDevice, kRange), PointError);
  for (double slew : {0.0, -1e-12}) {
    auto bad = samples;
    bad[5].slew = slew;
    EXPECT_THROW(rove::fit_surface(bad, kFallDevice, kRange), PointError) << slew;
  }
}

TEST(ArcFit, JudgesTheHeldOutPointsAndNamesTheWorst) {
  ArcModel arc = model();
  auto points = rove::holdout_points(rove::cell_range(rove::kLoadGreatest));
  auto simulated = measured(arc, points);
  auto clean = rove::judge_holdout(arc, points, simulated);
  EXPECT_TRUE(clean.passed);
  EXPECT_EQ(clean.points.size(), 4 * points.size());

  // above 40 ps the 5 % bound holds, so model / 1.0505 lands at ratio 1.01 and / 1.025 at 0.5
  const size_t far = points.size() - 1;
  double delay = arc.delay(Edge::fall, points[far].first, points[far].second);
  ASSERT_GT(delay, 40e-12);
  simulated[far]["delay_fall"] = delay / 1.0505;
  const size_t near = 20;
  double transition = arc.transition(Edge::rise, points[near].first, points[near].second);
  ASSERT_GT(transition, 40e-12);
  simulated[near]["transition_rise"] = transition / 1.025;

  auto summary = rove::judge_holdout(arc, points, simulated);
  EXPECT_FALSE(summary.passed);
  EXPECT_NEAR(summary.worst_delay.ratio, 1.01, 1e-9);
  EXPECT_DOUBLE_EQ(summary.worst_delay.slew, points[far].first);
  EXPECT_DOUBLE_EQ(summary.worst_delay.load, points[far].second);
  EXPECT_EQ(summary.worst_delay.edge, Edge::fall);
  EXPECT_EQ(summary.worst_delay.quantity, Quantity::delay);
  EXPECT_NEAR(summary.worst_transition.ratio, 0.5, 1e-9);
  EXPECT_DOUBLE_EQ(summary.worst_transition.slew, points[near].first);
  EXPECT_EQ(summary.worst_transition.edge, Edge::rise);
  EXPECT_EQ(summary.worst_transition.quantity, Quantity::transition);
}

TEST(ArcFit, CatchesSwappedEdges) {
  ArcModel arc = model(kBase[0], 2);
  auto points = rove::holdout_points(rove::cell_range(rove::kLoadGreatest));
  auto simulated = measured(arc, points);
  ASSERT_TRUE(rove::judge_holdout(arc, points, simulated).passed);
  for (auto& values : simulated) std::swap(values["delay_rise"], values["delay_fall"]);
  auto summary = rove::judge_holdout(arc, points, simulated);
  EXPECT_FALSE(summary.passed);
  EXPECT_GT(summary.worst_delay.ratio, 10);
}

TEST(ArcFit, RefusesUnequalListsOrAMissingValue) {
  ArcModel arc = model();
  auto points = rove::holdout_points(rove::cell_range(rove::kLoadGreatest));
  auto simulated = measured(arc, points);
  auto short_list = simulated;
  short_list.pop_back();
  EXPECT_THROW(rove::judge_holdout(arc, points, short_list), PointError);
  EXPECT_THROW(rove::judge_holdout(arc, {}, {}), PointError);
  for (const char* name : {"delay_rise", "delay_fall", "transition_rise", "transition_fall"}) {
    auto missing = simulated;
    missing[7].erase(name);
    EXPECT_THROW(rove::judge_holdout(arc, points, missing), PointError) << name;
  }
  simulated[3]["delay_fall"] = "fast";
  EXPECT_THROW(rove::judge_holdout(arc, points, simulated), PointError);
}

TEST(ArcFile, PassesAGoodFile) {
  EXPECT_EQ(check_error(cell_file()), "no error");
}

TEST(ArcFile, RefusesAGarbledShape) {
  EXPECT_NE(check_error(json::array({cell_file()})), "no error");
  json file = cell_file();
  file.erase("stamp");
  EXPECT_NE(check_error(file).find("stamp"), std::string::npos);
  file = cell_file();
  file.erase("arcs");
  EXPECT_NE(check_error(file).find("arcs"), std::string::npos);
  file = cell_file();
  file["arcs"] = "A->Y";
  EXPECT_NE(check_error(file).find("arcs"), std::string::npos);
}

TEST(ArcFile, RefusesAGarbledModel) {
  json file = cell_file();
  file["arcs"][1]["model"]["delay"]["rise"]["correction"].erase(0);
  EXPECT_NE(check_error(file).find("B->Y"), std::string::npos);
  file = cell_file();
  file["arcs"][0]["model"]["transition"]["fall"]["base"][2] = "1e-15";
  EXPECT_NE(check_error(file).find("A->Y"), std::string::npos);
  file = cell_file();
  file["arcs"][0]["model"]["vdd"] = "1.2";
  EXPECT_NE(check_error(file).find("A->Y"), std::string::npos);
  file = cell_file();
  file["arcs"][0].erase("model");
  EXPECT_NE(check_error(file).find("A->Y"), std::string::npos);
}

TEST(ArcFile, RefusesTheSameArcTwice) {
  json file = cell_file();
  file["arcs"][1]["key"] = "A->Y";
  EXPECT_NE(check_error(file).find("twice"), std::string::npos);
}

TEST(ArcFile, RefusesACapacitanceThatIsNotPositiveOrLiesOutsideItsRange) {
  for (double value : {0.0, -3e-15}) {
    json file = cell_file();
    file["pins"][0]["rise"]["value"] = value;
    EXPECT_NE(check_error(file).find("pin A rise"), std::string::npos) << value;
  }
  json file = cell_file();
  file["pins"][1]["fall"]["value"] = 4e-15;
  EXPECT_NE(check_error(file).find("outside its range"), std::string::npos);
  file = cell_file();
  file["pins"][1]["fall"]["value"] = 2e-15;
  EXPECT_NE(check_error(file).find("outside its range"), std::string::npos);
  file = cell_file();
  file["pins"][0]["fall"]["least"] = 0.0;
  EXPECT_NE(check_error(file).find("pin A fall"), std::string::npos);
}

TEST(ArcFile, RefusesAMissingPinEdge) {
  for (const char* edge : {"rise", "fall"}) {
    json file = cell_file();
    file["pins"][1].erase(edge);
    EXPECT_NE(check_error(file).find("pin B has no"), std::string::npos) << edge;
  }
}

TEST(CellModels, FindNoDifferenceBetweenIdenticalFiles) {
  EXPECT_TRUE(rove::compare_cell_models(cell_file(), cell_file()).empty());
}

TEST(CellModels, FindAPinCapacitanceChangeAboveATenthOfAPercent) {
  for (double factor : {1.002, 1.0005}) {
    json fresh = cell_file();
    for (const char* field : {"value", "greatest"}) {
      double value = fresh["pins"][0]["rise"][field].get<double>();
      fresh["pins"][0]["rise"][field] = value * factor;
    }
    auto differences = rove::compare_cell_models(fresh, cell_file());
    if (factor > 1.001) {
      ASSERT_FALSE(differences.empty());
      EXPECT_NE(differences.front().find("pin A rise"), std::string::npos) << differences.front();
    } else {
      EXPECT_TRUE(differences.empty());
    }
  }
}

TEST(CellModels, NameAnArcWhoseDelayMoves) {
  json fresh = cell_file();
  fresh["arcs"][1]["model"] = model_json(12.5e-12);
  auto differences = rove::compare_cell_models(fresh, cell_file());
  ASSERT_EQ(differences.size(), 1u);
  EXPECT_NE(differences.front().find("B->Y"), std::string::npos) << differences.front();

  fresh["arcs"][1]["model"] = model_json(12e-12 * (1 + 1e-5));
  EXPECT_TRUE(rove::compare_cell_models(fresh, cell_file()).empty());
}

TEST(CellModels, FindAnArcTheCommittedFileLacks) {
  json fresh = cell_file();
  fresh["arcs"].push_back(arc("C->Y", model_json()));
  auto differences = rove::compare_cell_models(fresh, cell_file());
  ASSERT_EQ(differences.size(), 1u);
  EXPECT_NE(differences.front().find("C->Y"), std::string::npos) << differences.front();
}

TEST(CellModels, MergeReplacesByKeyAndKeepsTheRest) {
  json fresh = {{"arcs", {arc("B->Y", model_json(20e-12))}}, {"pins", {pin("A", 5e-15)}}};
  json merged = rove::merge_cell_models(cell_file(), fresh);
  ASSERT_EQ(merged["arcs"].size(), 2u);
  EXPECT_EQ(merged["arcs"][0], cell_file()["arcs"][0]);
  EXPECT_EQ(merged["arcs"][1]["key"], "B->Y");
  EXPECT_EQ(merged["arcs"][1]["model"], model_json(20e-12));
  ASSERT_EQ(merged["pins"].size(), 2u);
  EXPECT_EQ(merged["pins"][0], pin("A", 5e-15));
  EXPECT_EQ(merged["pins"][1], cell_file()["pins"][1]);
  EXPECT_EQ(merged["stamp"], "abc123");
}

TEST(CellModels, ReleaseDropsCostAndPointListsOnly) {
  json release = rove::release_cell_model(cell_file());
  EXPECT_FALSE(release.contains("cost"));
  ASSERT_EQ(release["arcs"].size(), 2u);
  for (const auto& entry : release["arcs"]) {
    EXPECT_FALSE(entry["held_out"].contains("points"));
    EXPECT_DOUBLE_EQ(entry["held_out"]["worst_delay"]["ratio"].get<double>(), 0.3);
    EXPECT_DOUBLE_EQ(entry["held_out"]["worst_transition"]["ratio"].get<double>(), 0.4);
    EXPECT_TRUE(entry["held_out"]["passed"].get<bool>());
  }
  EXPECT_EQ(release["pins"], cell_file()["pins"]);
  EXPECT_EQ(check_error(release), "no error");
}

namespace {

// tau held at 100 ps, so z runs from 0.186 to 25.074 over the slew range
std::vector<double> constant_tau_base(double b6, double b7) { return {100e-12, 0, 0, 0, 0, 0, b6, b7, 0}; }

}  // namespace

TEST(LeastDenominator, FindsTheVertexInsideTheRange) {
  // 1 - 10 k z + k z^2 has its least value 1 - 25 k at z = 5
  double k = 0.036;
  EXPECT_NEAR(rove::least_denominator(constant_tau_base(-10 * k, k), kFallDevice, kRange), 1 - 25 * k, 1e-12);
}

TEST(LeastDenominator, TakesTheNearerEndWhenTheVertexLiesOutside) {
  double k = 0.001;  // vertex at z = 50, beyond 25.074
  double z_high = rove::kSlewGreatest / 100e-12;
  EXPECT_NEAR(rove::least_denominator(constant_tau_base(-100 * k, k), kFallDevice, kRange),
              1 + z_high * (-100 * k + z_high * k), 1e-12);
}

TEST(LeastDenominator, TakesTheLesserEndInEitherOrder) {
  double z_low = rove::kSlewLeast / 100e-12, z_high = rove::kSlewGreatest / 100e-12;
  EXPECT_NEAR(rove::least_denominator(constant_tau_base(-0.02, 0), kFallDevice, kRange), 1 - 0.02 * z_high, 1e-12);
  EXPECT_NEAR(rove::least_denominator(constant_tau_base(0.02, 0), kFallDevice, kRange), 1 + 0.02 * z_low, 1e-12);
}

TEST(LeastDenominator, FollowsTauAcrossTheLoadRange) {
  // tau grows from about 100 ps to 400 ps with the load, so z is largest at the least load
  std::vector<double> base = {100e-12, 0, 0, 0, 0, 0, -0.02, 0, 0};
  base[1] = 300e-12 * kFallDevice.drive / (kVdd * rove::kLoadGreatest);
  double tau_least = 100e-12 + base[1] * kVdd * rove::kLoadLeast / kFallDevice.drive;
  EXPECT_NEAR(rove::least_denominator(base, kFallDevice, kRange), 1 - 0.02 * rove::kSlewGreatest / tau_least, 1e-9);
}

TEST(LeastDenominator, IsNotANumberWhereTauIsNotPositive) {
  std::vector<double> base = constant_tau_base(0, 0);
  base[0] = -1e-12;
  EXPECT_TRUE(std::isnan(rove::least_denominator(base, kFallDevice, kRange)));
  base[0] = 0;
  EXPECT_TRUE(std::isnan(rove::least_denominator(base, kFallDevice, kRange)));
}

TEST(SurfaceFit, KeepsTheDenominatorAtItsFloorOverTheRange) {
  rove::SurfaceFit fit = rove::fit_surface(known_training_samples(), kFallDevice, kRange);
  EXPECT_GE(rove::least_denominator(fit.coefficients.base, kFallDevice, kRange), rove::kLeastDenominator);
}

// Multi-stage form

TEST(InputStage, MatchesAHandCalculation) {
  // 5 ps + 0.1 x 100 ps + 0.2 x (100 ps)^2 / 400 ps = 5 + 10 + 5 ps
  EXPECT_NEAR(rove::stage_value({5e-12, 0.1, 0.2, 300e-12}, 100e-12), 20e-12, 1e-18);
  EXPECT_EQ(rove::stage_value({}, 100e-12), 0.0);
  EXPECT_TRUE(std::isnan(rove::stage_value({5e-12, 0.1, 0.2, 0.0}, 100e-12)));
  EXPECT_TRUE(std::isnan(rove::stage_value({5e-12, 0.1, 0.2}, 100e-12)));
}

TEST(InputStage, WholeValueMatchesAHandCalculation) {
  // tau = 10 ps + 0.1 x 1.2 V x 10 fF / 51 uA = 33.529 ps, z = 100 / 33.529 = 2.9825,
  // base = 33.529 x (1 + 0.6 z) / (1 + 0.05 z) + 0.3 x 100 ps x 0.377 / 1.2 = 81.392 + 9.425 ps,
  // times exp(0.1) = 100.368 ps, plus the input stage's 20 ps
  rove::SurfaceCoefficients surface;
  surface.base = {10e-12, 0.1, 0, 0.6, 0, 0, 0.05, 0, 0.3};
  surface.correction[0] = 0.1;
  surface.stage = {5e-12, 0.1, 0.2, 300e-12};
  EXPECT_NEAR(rove::surface_value(surface, kFallDevice, kRange, 100e-12, 10e-15), 120.368e-12, 0.002e-12);
}

TEST(StartPicker, KeepsTheSmallerWorstInEitherOrder) {
  rove::SurfaceCoefficients first, second;
  first.base[0] = 1e-12;
  second.base[0] = 2e-12;

  rove::StartPicker picker;
  EXPECT_TRUE(picker.empty());
  EXPECT_TRUE(picker.offer(first, 0.5, 0));
  EXPECT_TRUE(picker.offer(second, 0.3, 1));
  EXPECT_EQ(picker.start(), 1);
  EXPECT_DOUBLE_EQ(picker.worst_ratio(), 0.3);
  EXPECT_DOUBLE_EQ(picker.best().base[0], 2e-12);

  rove::StartPicker reversed;
  EXPECT_TRUE(reversed.offer(second, 0.3, 1));
  EXPECT_FALSE(reversed.offer(first, 0.5, 0));
  EXPECT_EQ(reversed.start(), 1);
  EXPECT_DOUBLE_EQ(reversed.best().base[0], 2e-12);
}

TEST(StartPicker, KeepsTheFirstOfATieAndNeverANan) {
  rove::SurfaceCoefficients first, second;
  first.base[0] = 1e-12;
  second.base[0] = 2e-12;
  rove::StartPicker picker;
  EXPECT_FALSE(picker.offer(first, std::numeric_limits<double>::quiet_NaN(), 0));
  EXPECT_TRUE(picker.empty());
  EXPECT_TRUE(picker.offer(first, 0.4, 1));
  EXPECT_FALSE(picker.offer(second, 0.4, 2));
  EXPECT_EQ(picker.start(), 1);
}

namespace {

// A slow input stage on an output stage: flat for fast inputs, bending up past the knee
rove::SurfaceCoefficients multi_stage_surface() {
  rove::SurfaceCoefficients surface;
  surface.base = kBase;
  surface.correction = kCorrection;
  surface.stage = {15e-12, 0.02, 0.25, 400e-12};
  return surface;
}

}  // namespace

TEST(SurfaceFit, RecoversAKnownMultiStageSurfaceOnTheHeldOutPoints) {
  rove::SurfaceCoefficients truth = multi_stage_surface();
  const rove::LogRange range = rove::cell_range(rove::kLoadGreatest);
  std::vector<ArcSample> samples;
  for (const auto& [slew, load] : rove::training_points(range))
    samples.push_back({slew, load, rove::surface_value(truth, kFallDevice, range, slew, load)});

  rove::SurfaceFit fit = rove::fit_surface(samples, kFallDevice, range, rove::ArcForm::multi_stage);
  ASSERT_EQ(fit.coefficients.stage.size(), 4u);
  EXPECT_LT(fit.worst_ratio, 0.2);
  auto points = rove::holdout_points(range);
  auto dense = rove::dense_line(range);
  points.insert(points.end(), dense.begin(), dense.end());
  for (const auto& [slew, load] : points) {
    double expected = rove::surface_value(truth, kFallDevice, range, slew, load);
    EXPECT_LT(rove::error_ratio(rove::surface_value(fit.coefficients, kFallDevice, range, slew, load), expected), 0.3)
        << slew * 1e12 << " ps, " << load * 1e15 << " fF";
  }
}

TEST(SurfaceFit, LeavesTheInputStageOutOfASingleStageFit) {
  const rove::LogRange range = rove::cell_range(rove::kLoadGreatest);
  std::vector<ArcSample> samples;
  rove::SurfaceCoefficients truth;
  truth.base = kBase;
  truth.correction = kCorrection;
  for (const auto& [slew, load] : rove::training_points(range))
    samples.push_back({slew, load, rove::surface_value(truth, kFallDevice, range, slew, load)});
  EXPECT_TRUE(rove::fit_surface(samples, kFallDevice, range).coefficients.stage.empty());
}

TEST(ArcModel, ReadsAndWritesTheMultiStageForm) {
  json j = model_json();
  j["form"] = rove::kMultiStageModelForm;
  for (const char* quantity : {"delay", "transition"})
    for (const char* edge : {"rise", "fall"}) j[quantity][edge]["stage"] = {15e-12, 0.02, 0.25, 400e-12};
  ArcModel model = ArcModel::from_json(j);
  EXPECT_TRUE(model.multi_stage());
  EXPECT_EQ(model.to_json(), j);

  // the stage adds to the single-stage value at every point
  ArcModel single = ArcModel::from_json(model_json());
  double slew = 200e-12, load = 20e-15;
  EXPECT_NEAR(model.delay(Edge::fall, slew, load) - single.delay(Edge::fall, slew, load),
              rove::stage_value({15e-12, 0.02, 0.25, 400e-12}, slew), 1e-18);
}

TEST(ArcModel, RefusesAStageThatDoesNotMatchItsForm) {
  json with_stage = model_json();
  with_stage["delay"]["rise"]["stage"] = {15e-12, 0.02, 0.25, 400e-12};
  EXPECT_THROW(ArcModel::from_json(with_stage), FatalError);

  json without_stage = model_json();
  without_stage["form"] = rove::kMultiStageModelForm;
  EXPECT_THROW(ArcModel::from_json(without_stage), FatalError);

  json bad_knee = model_json();
  bad_knee["form"] = rove::kMultiStageModelForm;
  for (const char* quantity : {"delay", "transition"})
    for (const char* edge : {"rise", "fall"}) bad_knee[quantity][edge]["stage"] = {15e-12, 0.02, 0.25, 0.0};
  EXPECT_THROW(ArcModel::from_json(bad_knee), FatalError);

  json other_form = model_json();
  other_form["form"] = "nokit form";
  EXPECT_THROW(ArcModel::from_json(other_form), FatalError);
}

namespace {

// A measured disable curve over the whole slew range: four knots whose values all differ
rove::ArcTraining curve_training() {
  rove::ArcTraining training;
  const double slews[] = {rove::kSlewLeast, 100e-12, 500e-12, rove::kSlewGreatest};
  const double values[] = {160e-12, 140e-12, 120e-12, 270e-12};
  for (int k = 3; k >= 0; --k) training.delay_fall.push_back({slews[k], rove::kLoadLeast, values[k]});
  return training;
}

}  // namespace

TEST(SlewCurve, PointsAreTheWholeRangeAtTheLeastLoad) {
  rove::ArcPoints points = rove::slew_curve_points(kRange);
  ASSERT_EQ(points.training.size(), static_cast<size_t>(rove::kSlewCurvePoints));
  EXPECT_EQ(points.holdout.size(), static_cast<size_t>(rove::kSlewCurvePoints - 1 + rove::kRandomHoldoutPoints));
  EXPECT_TRUE(points.dense.empty());
  EXPECT_DOUBLE_EQ(points.training.front().first, rove::kSlewLeast);
  EXPECT_DOUBLE_EQ(points.training.back().first, rove::kSlewGreatest);
  for (const auto& point : points.training) EXPECT_DOUBLE_EQ(point.second, rove::kLoadLeast);
  for (const auto& point : points.holdout) EXPECT_DOUBLE_EQ(point.second, rove::kLoadLeast);
  EXPECT_NEAR(points.holdout[0].first, std::sqrt(points.training[0].first * points.training[1].first), 1e-24);
  for (size_t k = 0; k < points.holdout.size(); ++k)
    for (const auto& knot : points.training) EXPECT_NE(points.holdout[k].first, knot.first) << k;
}

// Linear in ln(slew) between the knots, off them, in the last interval and past the ends,
// and the same at any load
TEST(SlewCurve, InterpolatesInLogSlewAndIgnoresTheLoad) {
  rove::ArcFit fit = rove::fit_slew_curve(curve_training(), kRange, kVdd);
  const ArcModel& model = fit.model;
  EXPECT_TRUE(model.slew_curve());
  EXPECT_TRUE(model.has_delay(Edge::fall));
  EXPECT_FALSE(model.has_delay(Edge::rise));
  EXPECT_FALSE(model.has_transition(Edge::fall));
  EXPECT_DOUBLE_EQ(model.delay(Edge::fall, 100e-12, 1e-15), 140e-12);
  double middle = std::sqrt(100e-12 * 500e-12);
  EXPECT_NEAR(model.delay(Edge::fall, middle, 1e-15), 130e-12, 1e-18);
  double last = std::sqrt(500e-12 * rove::kSlewGreatest);
  EXPECT_NEAR(model.delay(Edge::fall, last, 250e-15), 195e-12, 1e-18);
  EXPECT_DOUBLE_EQ(model.delay(Edge::fall, middle, 300e-15), model.delay(Edge::fall, middle, 1e-15));
  double beyond = rove::kSlewGreatest * std::sqrt(rove::kSlewGreatest / 500e-12);
  EXPECT_NEAR(model.delay(Edge::fall, beyond, 1e-15), 345e-12, 1e-18);
  EXPECT_THROW(model.delay(Edge::rise, middle, 1e-15), FatalError);
  EXPECT_THROW(model.transition(Edge::fall, middle, 1e-15), FatalError);

  ArcModel again = ArcModel::from_json(model.to_json());
  EXPECT_DOUBLE_EQ(again.delay(Edge::fall, last, 1e-15), model.delay(Edge::fall, last, 1e-15));
  EXPECT_TRUE(rove::with_devices(model, kRiseDevice, kFallDevice).slew_curve());
}

TEST(SlewCurve, RefusesGarbledCurves) {
  rove::ArcTraining twice = curve_training();
  twice.delay_fall.push_back(twice.delay_fall.front());
  EXPECT_THROW(rove::fit_slew_curve(twice, kRange, kVdd), PointError);
  rove::ArcTraining with_transition = curve_training();
  with_transition.transition_fall = with_transition.delay_fall;
  EXPECT_THROW(rove::fit_slew_curve(with_transition, kRange, kVdd), PointError);
  rove::ArcTraining short_range = curve_training();
  short_range.delay_fall.front().slew = 2e-9;
  EXPECT_THROW(rove::fit_slew_curve(short_range, kRange, kVdd), PointError);
  rove::ArcTraining not_finite = curve_training();
  not_finite.delay_fall[1].value = std::nan("");
  EXPECT_THROW(rove::fit_slew_curve(not_finite, kRange, kVdd), PointError);
  EXPECT_THROW(rove::fit_slew_curve({}, kRange, kVdd), PointError);

  json j = rove::fit_slew_curve(curve_training(), kRange, kVdd).model.to_json();
  json falling = j;
  falling["delay"]["fall"]["slews"][2] = 50e-12;
  EXPECT_THROW(ArcModel::from_json(falling), FatalError);
  json uneven = j;
  uneven["delay"]["fall"]["values"].erase(0);
  EXPECT_THROW(ArcModel::from_json(uneven), FatalError);
  json transition = j;
  transition["transition"]["fall"] = j["delay"]["fall"];
  EXPECT_THROW(ArcModel::from_json(transition), FatalError);
  json edge = j;
  edge["delay"]["up"] = j["delay"]["fall"];
  EXPECT_THROW(ArcModel::from_json(edge), FatalError);
}
