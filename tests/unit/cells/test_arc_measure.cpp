#include "cells/arc_jobs.hpp"
#include "cells/arc_measure.hpp"
#include "cells/arc_plan.hpp"
#include "core/error.hpp"
#include "spice/pool.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

using rove::ArcStimulus;
using rove::Edge;
using rove::PointError;

namespace {

constexpr double kVdd = 1.2;
const ArcStimulus kStimulus{kVdd, 100e-12, 10e-15};

constexpr double kDelayFall = 40e-12;
constexpr double kTransitionFall = 30e-12;
constexpr double kDelayRise = 55e-12;
constexpr double kTransitionRise = 45e-12;

struct Corner {
  double time, value;
};

// Piecewise linear through the corners
double wave_at(const std::vector<Corner>& corners, double t) {
  if (t <= corners.front().time) return corners.front().value;
  for (size_t i = 1; i < corners.size(); ++i)
    if (t <= corners[i].time) {
      const Corner& a = corners[i - 1];
      const Corner& b = corners[i];
      return a.value + (t - a.time) / (b.time - a.time) * (b.value - a.value);
    }
  return corners.back().value;
}

std::vector<Corner> input_ramps(double rise_start, double ramp) {
  double fall_start = kStimulus.fall_start();
  return {{0, 0},
          {rise_start, 0},
          {rise_start + ramp, kVdd},
          {fall_start, kVdd},
          {fall_start + ramp, 0},
          {kStimulus.stop(), 0}};
}

std::vector<Corner> input_ramps() { return input_ramps(ArcStimulus::kLead, kStimulus.ramp()); }

// Rail-to-rail output ramps of an inverting cell, placed so that the delay and 20 to 80 %
// time are the constants above: corners 1 and 2 bound the fall, 3 and 4 the rise
std::vector<Corner> output_edges() {
  double fall_full = kTransitionFall / 0.6;
  double fall_middle = ArcStimulus::kLead + kStimulus.ramp() / 2 + kDelayFall;
  double rise_full = kTransitionRise / 0.6;
  double rise_middle = kStimulus.fall_start() + kStimulus.ramp() / 2 + kDelayRise;
  return {{0, kVdd},
          {fall_middle - fall_full / 2, kVdd},
          {fall_middle + fall_full / 2, 0},
          {rise_middle - rise_full / 2, 0},
          {rise_middle + rise_full / 2, kVdd},
          {kStimulus.stop(), kVdd}};
}

struct Waves {
  std::vector<double> time, input, output;
};

// A 2 ps grid plus every corner, so that linear interpolation is exact
Waves sampled(const std::vector<Corner>& input, const std::vector<Corner>& output) {
  std::vector<double> points;
  for (double t = 0; t <= kStimulus.stop(); t += 2e-12) points.push_back(t);
  for (const auto& wave : {input, output})
    for (const Corner& corner : wave) points.push_back(corner.time);
  std::sort(points.begin(), points.end());
  auto same = [](double a, double b) { return b - a < 1e-18; };
  points.erase(std::unique(points.begin(), points.end(), same), points.end());
  Waves run;
  for (double t : points) {
    run.time.push_back(t);
    run.input.push_back(wave_at(input, t));
    run.output.push_back(wave_at(output, t));
  }
  return run;
}

rove::ArcMeasurement measure(const Waves& run) {
  return rove::measure_arc(run.time, run.input, run.output, kVdd, kStimulus.fall_start());
}

// The PointError's message, or a note that none was thrown
std::string measure_error(const Waves& run) {
  try {
    measure(run);
  } catch (const PointError& e) {
    return e.what();
  }
  return "no error";
}

void check_ramps(const Waves& run) {
  rove::check_input_ramps(run.time, run.input, kStimulus, kStimulus.fall_start());
}

}  // namespace

TEST(ArcMeasure, ReadsTheBuiltInDelayAndTransition) {
  auto result = measure(sampled(input_ramps(), output_edges()));
  EXPECT_EQ(result.first.edge, Edge::fall);
  EXPECT_EQ(result.second.edge, Edge::rise);
  EXPECT_NEAR(result.first.delay, kDelayFall, 1e-15);
  EXPECT_NEAR(result.first.transition, kTransitionFall, 1e-15);
  EXPECT_NEAR(result.second.delay, kDelayRise, 1e-15);
  EXPECT_NEAR(result.second.transition, kTransitionRise, 1e-15);

  auto values = result.values();
  EXPECT_NEAR(values["delay_rise"].get<double>(), kDelayRise, 1e-15);
  EXPECT_NEAR(values["delay_fall"].get<double>(), kDelayFall, 1e-15);
  EXPECT_NEAR(values["transition_rise"].get<double>(), kTransitionRise, 1e-15);
  EXPECT_NEAR(values["transition_fall"].get<double>(), kTransitionFall, 1e-15);
}

TEST(ArcMeasure, RefusesAnOutputThatNeverCrossesHalfTheSupply) {
  // low after the fall, with only a glitch to 0.4 Vdd while the input falls
  auto output = output_edges();
  double start = output[3].time;
  output.resize(3);
  output.push_back({start, 0});
  output.push_back({start + 20e-12, 0.4 * kVdd});
  output.push_back({start + 40e-12, 0});
  output.push_back({kStimulus.stop(), 0});
  EXPECT_THROW(measure(sampled(input_ramps(), output)), PointError);
}

TEST(ArcMeasure, RefusesAnOutputThatCrossesHalfTheSupplyMoreThanOnce) {
  // down past 50 %, back up past it, then down to the rail
  auto output = output_edges();
  double start = output[1].time;
  output.insert(output.begin() + 2, {{start + 10e-12, 0.4 * kVdd}, {start + 20e-12, 0.6 * kVdd}});
  std::string error = measure_error(sampled(input_ramps(), output));
  EXPECT_NE(error.find("crossed 0.6 V 3 times"), std::string::npos) << error;
}

TEST(ArcMeasure, RefusesAnOutputThatHasNotSettledBeforeTheFallingInput) {
  auto output = output_edges();
  output[2].value = output[3].value = 0.015 * kVdd;
  std::string error = measure_error(sampled(input_ramps(), output));
  EXPECT_NE(error.find("before the falling input"), std::string::npos) << error;

  output[2].value = output[3].value = 0.009 * kVdd;
  EXPECT_EQ(measure_error(sampled(input_ramps(), output)), "no error");
}

TEST(ArcMeasure, RefusesGarbledVectors) {
  Waves run = sampled(input_ramps(), output_edges());
  Waves backwards = run;
  std::swap(backwards.time[10], backwards.time[11]);
  EXPECT_THROW(measure(backwards), PointError);
  Waves repeated = run;
  repeated.time[11] = repeated.time[10];
  EXPECT_THROW(measure(repeated), PointError);

  Waves short_input = run;
  short_input.input.pop_back();
  EXPECT_THROW(measure(short_input), PointError);
  Waves short_output = run;
  short_output.output.pop_back();
  EXPECT_THROW(measure(short_output), PointError);
}

TEST(InputRamps, PassTheRampsTheJobAskedFor) {
  EXPECT_NO_THROW(check_ramps(sampled(input_ramps(), output_edges())));
}

TEST(InputRamps, RefuseASlewTheSimulatorDidNotTake) {
  auto input = input_ramps(ArcStimulus::kLead, 1.01 * kStimulus.ramp());
  EXPECT_THROW(check_ramps(sampled(input, output_edges())), PointError);
}

TEST(InputRamps, HoldTheStartWithinATenthOfAPercentOfTheRamp) {
  // 100 ps slew, a 166.7 ps ramp, so the tolerance is 0.167 ps
  const double tolerance = 1e-3 * kStimulus.ramp();
  auto late = [&](double by) {
    return sampled(input_ramps(ArcStimulus::kLead + by, kStimulus.ramp()), output_edges());
  };
  EXPECT_NO_THROW(check_ramps(late(0.9 * tolerance)));
  EXPECT_THROW(check_ramps(late(1.1 * tolerance)), PointError);
  EXPECT_THROW(check_ramps(late(1e-12)), PointError);
}

TEST(ArcFitGrid, TrainsOnAnEightByEightLogGrid) {
  auto points = rove::training_points(rove::cell_range(rove::kLoadGreatest));
  ASSERT_EQ(points.size(), 64u);
  EXPECT_DOUBLE_EQ(points.front().first, 18.6e-12);
  EXPECT_DOUBLE_EQ(points.front().second, 1e-15);
  EXPECT_DOUBLE_EQ(points.back().first, 2.5074e-9);
  EXPECT_DOUBLE_EQ(points.back().second, 300e-15);

  double slew_step = std::pow(2.5074e-9 / 18.6e-12, 1.0 / 7);
  double load_step = std::pow(300.0, 1.0 / 7);
  for (int i = 0; i < 8; ++i)
    for (int j = 0; j < 8; ++j) {
      const auto& [slew, load] = points[8 * i + j];
      EXPECT_NEAR(slew, 18.6e-12 * std::pow(slew_step, i), 1e-12 * slew) << i << " " << j;
      EXPECT_NEAR(load, 1e-15 * std::pow(load_step, j), 1e-12 * load) << i << " " << j;
    }
}

TEST(ArcFitGrid, HoldsOutMidpointsAndSeededPointsInsideTheRange) {
  auto training = rove::training_points(rove::cell_range(rove::kLoadGreatest));
  auto points = rove::holdout_points(rove::cell_range(rove::kLoadGreatest));
  ASSERT_EQ(points.size(), 59u);
  for (int i = 0; i < 7; ++i)
    for (int j = 0; j < 7; ++j) {
      const auto& [slew, load] = points[7 * i + j];
      EXPECT_NEAR(slew, std::sqrt(training[8 * i].first * training[8 * (i + 1)].first), 1e-12 * slew);
      EXPECT_NEAR(load, std::sqrt(training[j].second * training[j + 1].second), 1e-12 * load);
    }
  for (const auto& [slew, load] : points) {
    EXPECT_GE(slew, rove::kSlewLeast);
    EXPECT_LE(slew, rove::kSlewGreatest);
    EXPECT_GE(load, rove::kLoadLeast);
    EXPECT_LE(load, rove::kLoadGreatest);
  }
  EXPECT_EQ(points, rove::holdout_points(rove::cell_range(rove::kLoadGreatest)));
}

namespace {

using json = nlohmann::json;

// The arc measurement as the worker calls it, on the built waves at a given step
json measure_job(const Waves& run, double step) {
  rove::spice::Measurements registry;
  rove::add_cell_measurements(registry);
  rove::spice::Job job;
  job.id = "built";
  job.measure = "arc";
  job.parameters = {{"slew", kStimulus.slew}, {"wait", kStimulus.wait()}};
  job.analysis = kStimulus.analysis(step);
  job.context = {{"vdd", kVdd}, {"load", kStimulus.load}, {"output_follows_input", false}};
  rove::spice::Result result;
  result.vectors = {{"time", run.time}, {"v(in)", run.input}, {"v(out)", run.output}};
  return registry.at("arc").measure(job, result);
}

// The analysis a FinerStep names, or a note that none was thrown
std::string finer_analysis(const Waves& run, double step) {
  try {
    measure_job(run, step);
  } catch (const rove::spice::FinerStep& finer) {
    return finer.analysis;
  }
  return "no finer step";
}

}  // namespace

// The faster output edge here is the 30 ps fall, so the step may be 1.5 ps
TEST(ArcStep, MeasuresAtAStepJustInsideTheFasterEdgeOverTwenty) {
  Waves run = sampled(input_ramps(), output_edges());
  json values = measure_job(run, 1.499e-12);
  EXPECT_NEAR(values.at("step").get<double>(), 1.499e-12, 1e-24);
  EXPECT_NEAR(values.at("transition_fall").get<double>(), kTransitionFall, 1e-15);
}

TEST(ArcStep, AsksForAFinerStepJustPastTheFasterEdgeOverTwenty) {
  Waves run = sampled(input_ramps(), output_edges());
  std::string analysis = finer_analysis(run, 1.501e-12);
  ASSERT_NE(analysis, "no finer step");
  EXPECT_NEAR(rove::max_step_of(analysis), kTransitionFall / 25, 1e-18);
  EXPECT_EQ(analysis, kStimulus.analysis(rove::max_step_of(analysis)));
}

// The rising edge made the faster one: 1.6 ps is fine for the 45 ps fall but not the 30 ps rise
TEST(ArcStep, TakesTheFasterEdgeInEitherOrder) {
  std::vector<Corner> output = output_edges();
  double fall_middle = (output[1].time + output[2].time) / 2;
  double rise_middle = (output[3].time + output[4].time) / 2;
  double fall_full = kTransitionRise / 0.6, rise_full = kTransitionFall / 0.6;
  output[1].time = fall_middle - fall_full / 2;
  output[2].time = fall_middle + fall_full / 2;
  output[3].time = rise_middle - rise_full / 2;
  output[4].time = rise_middle + rise_full / 2;
  Waves run = sampled(input_ramps(), output);
  EXPECT_NEAR(rove::max_step_of(finer_analysis(run, 1.6e-12)), kTransitionFall / 25, 1e-18);
  EXPECT_NEAR(rove::max_step_of(finer_analysis(sampled(input_ramps(), output_edges()), 1.6e-12)),
              kTransitionFall / 25, 1e-18);
  EXPECT_NEAR(measure_job(run, 1.4e-12).at("transition_rise").get<double>(), kTransitionFall, 1e-15);
}

TEST(ArcStep, ReadsTheMaximumStepOfATransientLine) {
  EXPECT_DOUBLE_EQ(rove::max_step_of("tran 1e-12 5e-9 0 2e-12"), 2e-12);
  EXPECT_DOUBLE_EQ(rove::max_step_of(kStimulus.analysis(3e-12)), 3e-12);
}

TEST(ArcStep, RefusesALineThatIsNoTransientWithAMaximumStep) {
  for (const char* line : {"tran 1e-12 5e-9", "tran 1e-12 5e-9 0 2p", "dc vin 0 1.2 0.01 x 0", "tran 1e-12 5e-9 0 0",
                           "", "tran 1e-12 5e-9 0 nan"})
    EXPECT_THROW(rove::max_step_of(line), PointError) << line;
}

TEST(ArcPoints, DenseLineOnlyForAMultiStageArc) {
  const rove::LogRange range = rove::cell_range(rove::kLoadGreatest);
  rove::ArcPoints single = rove::arc_points(range, false);
  EXPECT_EQ(single.training.size(), 64u);
  EXPECT_EQ(single.holdout.size(), 59u);
  EXPECT_TRUE(single.dense.empty());

  rove::ArcPoints multi = rove::arc_points(range, true);
  EXPECT_EQ(multi.training, single.training);
  EXPECT_EQ(multi.holdout, single.holdout);
  ASSERT_EQ(multi.dense.size(), 24u);
  for (const auto& [slew, load] : multi.dense) EXPECT_DOUBLE_EQ(load, rove::kLoadLeast);
  EXPECT_DOUBLE_EQ(multi.dense.front().first, rove::kSlewLeast);
  EXPECT_DOUBLE_EQ(multi.dense.back().first, rove::kSlewGreatest);
  for (size_t i = 1; i < multi.dense.size(); ++i)
    EXPECT_NEAR(multi.dense[i].first / multi.dense[i - 1].first, multi.dense[1].first / multi.dense[0].first, 1e-9);
}

TEST(ArcPoints, ReachTheCellsOwnGreatestLoad) {
  const rove::LogRange range = rove::cell_range(2.4e-12);
  rove::ArcPoints points = rove::arc_points(range, true);
  double training_greatest = 0, holdout_greatest = 0;
  for (const auto& [slew, load] : points.training) training_greatest = std::max(training_greatest, load);
  for (const auto& [slew, load] : points.holdout) {
    holdout_greatest = std::max(holdout_greatest, load);
    EXPECT_LE(load, 2.4e-12);
    EXPECT_GE(load, rove::kLoadLeast);
  }
  EXPECT_DOUBLE_EQ(training_greatest, 2.4e-12);
  // the last midpoint column lies between the two greatest training loads, 0.79 and 2.4 pF
  EXPECT_GT(holdout_greatest, 1.3e-12);
  EXPECT_THROW(rove::cell_range(rove::kLoadLeast), rove::FatalError);
  EXPECT_THROW(rove::cell_range(std::nan("")), rove::FatalError);
}
