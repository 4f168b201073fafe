#include "cells/arc_jobs.hpp"
#include "cells/step_guide.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <vector>

using namespace rove;

namespace {

constexpr double kStop = 10e-9;

EdgeMeasurement edge_at(double related_middle, double from, double to) {
  EdgeMeasurement edge;
  edge.related_middle = related_middle;
  edge.output_from = from;
  edge.output_to = to;
  edge.transition = to - from;
  return edge;
}

}  // namespace

TEST(StepGuides, PulseGivesBackItsGuide) {
  StepGuide guide{2e-9, 2.0999e-9, 1e-12};
  std::vector<double> pulse = guide_pulse(guide, kStop);
  ASSERT_EQ(pulse.size(), 8u);
  EXPECT_EQ(pulse[0], 0);
  EXPECT_EQ(pulse[1], 0);
  EXPECT_DOUBLE_EQ(pulse[6], 4e-12);
  EXPECT_EQ(pulse[7], 25);
  StepGuide read = guide_of(pulse, kStop);
  EXPECT_DOUBLE_EQ(read.start, 2e-9);
  EXPECT_DOUBLE_EQ(read.spacing, 1e-12);
  EXPECT_NEAR(read.end, 2.1e-9, 1e-18);
  EXPECT_GE(read.end, guide.end);
}

TEST(StepGuides, WholePeriodsReachPastTheEnd) {
  StepGuide read = guide_of(guide_pulse({1e-9, 1.0101e-9, 1e-12}, kStop), kStop);
  EXPECT_NEAR(read.end, 1.012e-9, 1e-18);
}

TEST(StepGuides, OffGuideLiesPastTheStop) {
  std::vector<double> pulse = guide_pulse(StepGuide{}, kStop);
  EXPECT_GT(pulse[2], kStop);
  EXPECT_FALSE(guide_of(pulse, kStop).on());
}

// a corner a hair from the stop makes ngspice fail on the sliver of a step before it
TEST(StepGuides, NoCornerWithinALongestStepOfTheStop) {
  StepGuide read = guide_of(guide_pulse({9.9e-9, kStop + 1e-12, 1e-12}, kStop), kStop);
  ASSERT_TRUE(read.on());
  EXPECT_LE(read.end, kStop - ArcStimulus::kLongestStep);
  EXPECT_GT(read.end, kStop - ArcStimulus::kLongestStep - 4e-12);
  EXPECT_FALSE(guide_of(guide_pulse({kStop - 15e-12, kStop, 1e-12}, kStop), kStop).on());
}

TEST(StepGuides, GarbledPulseFails) {
  EXPECT_THROW(guide_of({0, 0, 1e-9, 1e-12}, kStop), PointError);
  EXPECT_THROW(guide_of({0, 1, 1e-9, 1e-12, 1e-12, 1e-12, 4e-12, 3}, kStop), PointError);
  EXPECT_THROW(guide_of({0, 0, 1e-9, 1e-12, 2e-12, 1e-12, 4e-12, 3}, kStop), PointError);
  EXPECT_THROW(guide_of({0, 0, 1e-9, 1e-12, 1e-12, 1e-12, 4e-12, 2.5}, kStop), PointError);
  EXPECT_THROW(guide_pulse({2e-9, 1e-9, 1e-12}, kStop), FatalError);
}

TEST(StepGuides, JobWithoutItsGuidesFails) {
  spice::Job job;
  job.id = "tt/cell/point";
  for (int k = 0; k < kStepGuides - 1; ++k) job.alters.push_back({guide_element(k), "pulse", guide_pulse({}, kStop)});
  EXPECT_THROW(job_guides(job, kStop), PointError);
  job.alters.push_back({guide_element(kStepGuides - 1), "pulse", guide_pulse({1e-9, 2e-9, 1e-12}, kStop)});
  std::vector<StepGuide> guides = job_guides(job, kStop);
  ASSERT_EQ(guides.size(), static_cast<size_t>(kStepGuides));
  EXPECT_FALSE(guides.front().on());
  EXPECT_TRUE(guides.back().on());
}

TEST(StepGuides, LongestStepInEitherOrder) {
  std::vector<double> time = {0, 1e-12, 4e-12, 5e-12, 7e-12, 8e-12};
  EXPECT_DOUBLE_EQ(longest_step(time, 0.5e-12, 7.5e-12), 3e-12);
  std::vector<double> other = {0, 1e-12, 3e-12, 4e-12, 7e-12, 8e-12};
  EXPECT_DOUBLE_EQ(longest_step(other, 0.5e-12, 7.5e-12), 3e-12);
  // an interval that only reaches into the stretch counts
  EXPECT_DOUBLE_EQ(longest_step(time, 4.5e-12, 4.6e-12), 1e-12);
  EXPECT_DOUBLE_EQ(longest_step(time, 1.5e-12, 1.6e-12), 3e-12);
  EXPECT_THROW(longest_step(time, 9e-12, 10e-12), PointError);
  EXPECT_THROW(longest_step({}, 0, 1e-12), PointError);
}

TEST(StepGuides, EdgeStretchAndItsStep) {
  EdgeMeasurement edge = edge_at(1e-9, 1.2e-9, 1.22e-9);
  Stretch stretch = edge_stretch(edge);
  double margin = kGuideLead * 20e-12 + ArcStimulus::kLongestStep;
  EXPECT_NEAR(stretch.start, 1.2e-9 - margin, 1e-18);
  EXPECT_NEAR(stretch.end, 1.22e-9 + margin, 1e-18);
  EXPECT_NEAR(stretch.step, 20e-12 / ArcStimulus::kStepsPerOutputEdge, 1e-24);
}

// the lead runs from the ramp's start at the step that the ramp sets, the longest step for a
// slow ramp
TEST(StepGuides, LeadStretchRunsFromTheRamp) {
  EdgeMeasurement edge = edge_at(1e-9, 1.2e-9, 1.22e-9);
  MeasuredWindow window;
  window.related_start = 0.98e-9;
  Stretch fast = lead_stretch(edge, window, 31e-12);
  EXPECT_DOUBLE_EQ(fast.start, 0.98e-9);
  EXPECT_DOUBLE_EQ(fast.end, edge_stretch(edge).start);
  EXPECT_NEAR(fast.step, 31e-12 / ArcStimulus::kStepsPerRamp, 1e-24);
  EXPECT_DOUBLE_EQ(lead_stretch(edge, window, 4e-9).step, ArcStimulus::kLongestStep);
}

TEST(StepGuides, FirstGuideAndAScaledOne) {
  Stretch stretch{1e-9, 2e-9, 1e-12};
  StepGuide first = guide_for(stretch, StepGuide{}, 5e-12);
  double target = 1e-12 * ArcStimulus::kStepsPerOutputEdge / ArcStimulus::kStepsPerOutputRerun;
  EXPECT_NEAR(first.spacing, kGuideStepsPerSpacing * target, 1e-24);
  EXPECT_DOUBLE_EQ(first.start, 1e-9 - kGuideReach);
  EXPECT_DOUBLE_EQ(first.end, 2e-9 + kGuideReach);
  StepGuide again = guide_for(stretch, first, 1.2e-12);
  EXPECT_NEAR(again.spacing, first.spacing * target / 1.2e-12, 1e-24);
  EXPECT_LT(again.spacing, first.spacing);
}
