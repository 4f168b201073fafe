#include "cells/arc_windows.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace rove;

namespace {

constexpr double ps = 1e-12;
constexpr double kVdd = 1.2;

// Piecewise-linear samples every 1 ps from 0 to 2 ns through the given corners
struct Waves {
  std::vector<double> time, related, output;
};

double through(const std::vector<std::pair<double, double>>& corners, double t) {
  if (t <= corners.front().first) return corners.front().second;
  for (size_t i = 1; i < corners.size(); ++i)
    if (t <= corners[i].first) {
      auto [t0, v0] = corners[i - 1];
      auto [t1, v1] = corners[i];
      return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    }
  return corners.back().second;
}

Waves built(const std::vector<std::pair<double, double>>& related, const std::vector<std::pair<double, double>>& output) {
  Waves w;
  for (int k = 0; k <= 2000; ++k) {
    double t = k * ps;
    w.time.push_back(t);
    w.related.push_back(through(related, t));
    w.output.push_back(through(output, t));
  }
  return w;
}

// TE_B rises from 100 ps over a 100 ps ramp (60 ps slew), crossing 50% at 150 ps
const std::vector<std::pair<double, double>> kRisingRelated = {{100 * ps, 0}, {200 * ps, kVdd}};

std::string failure(const Waves& w, const std::vector<MeasuredWindow>& windows, double ramp = 100 * ps) {
  try {
    measure_windows(w.time, w.related, w.output, kVdd, ramp, windows);
  } catch (const PointError& e) {
    return e.what();
  }
  return "";
}

#define EXPECT_MESSAGE(message, part) EXPECT_NE((message).find(part), std::string::npos) << (message)

}  // namespace

// A full window: 50% to 50% delay and the 20 to 80% transition, settled at its end
TEST(MeasureWindows, FullWindowGivesDelayAndTransition) {
  MeasuredWindow window{100 * ps, 2000 * ps, 100 * ps, true, Edge::rise, WindowMode::full};
  Waves w = built(kRisingRelated, {{300 * ps, 0}, {400 * ps, kVdd}});
  auto measured = measure_windows(w.time, w.related, w.output, kVdd, 100 * ps, {window});
  EXPECT_NEAR(measured[0].delay, 200 * ps, 1e-3 * ps);
  EXPECT_NEAR(measured[0].transition, 60 * ps, 1e-3 * ps);
  nlohmann::json values = window_values({window}, measured);
  EXPECT_EQ(values.size(), 2u);
  EXPECT_TRUE(values.contains("transition_rise"));
}

// The DR-8 case as waveforms: a clock edge whose Q is already at D's level, and a clear of a Q
// that is already 0, have no edge to measure
TEST(MeasureWindows, OutputAlreadyAtItsNewLevelFails) {
  MeasuredWindow clock_to_q{100 * ps, 2000 * ps, 100 * ps, true, Edge::rise, WindowMode::full};
  Waves q_high = built(kRisingRelated, {{0, kVdd}});
  EXPECT_MESSAGE(failure(q_high, {clock_to_q}), "settle check: output at 1.2 V when its measured edge begins");

  MeasuredWindow clear{100 * ps, 2000 * ps, 100 * ps, false, Edge::fall, WindowMode::full};
  Waves q_low = built({{100 * ps, kVdd}, {200 * ps, 0}}, {{0, 0}});
  EXPECT_MESSAGE(failure(q_low, {clear}), "settle check: output at 0 V when its measured edge begins");
}

// Starting 1% of the supply off the rail passes and just past it fails; the same at the end
TEST(MeasureWindows, SettleLimitOnBothSides) {
  MeasuredWindow window{100 * ps, 2000 * ps, 100 * ps, true, Edge::rise, WindowMode::full};
  for (double off : {0.0099, 0.0101}) {
    Waves start = built(kRisingRelated, {{0, off * kVdd}, {300 * ps, off * kVdd}, {400 * ps, kVdd}});
    std::string message = failure(start, {window});
    if (off < 0.01)
      EXPECT_EQ(message, "");
    else
      EXPECT_MESSAGE(message, "when its measured edge begins");

    Waves end = built(kRisingRelated, {{300 * ps, 0}, {400 * ps, (1 - off) * kVdd}});
    message = failure(end, {window});
    if (off < 0.01)
      EXPECT_EQ(message, "");
    else
      EXPECT_MESSAGE(message, "at the end of its window");
  }
}

TEST(MeasureWindows, WrongDirectionOrSecondCrossingFails) {
  MeasuredWindow window{100 * ps, 2000 * ps, 100 * ps, true, Edge::fall, WindowMode::full};
  Waves rises = built(kRisingRelated, {{300 * ps, 0}, {400 * ps, kVdd}});
  EXPECT_MESSAGE(failure(rises, {window}), "when its measured edge begins");

  window.output_edge = Edge::rise;
  Waves twice = built(kRisingRelated, {{300 * ps, 0}, {400 * ps, kVdd}, {500 * ps, 0}, {600 * ps, kVdd}});
  EXPECT_MESSAGE(failure(twice, {window}), "crossed 0.24 V 3 times");

  // the related pin falling where the window expects it to rise
  Waves related_falls = built({{100 * ps, kVdd}, {200 * ps, 0}}, {{300 * ps, 0}, {400 * ps, kVdd}});
  EXPECT_MESSAGE(failure(related_falls, {window}), "related pin crossed 0.24 V falling, not rising");

  // a ramp the simulator did not take
  EXPECT_MESSAGE(failure(rises, {MeasuredWindow{100 * ps, 2000 * ps, 100 * ps, true, Edge::rise, WindowMode::full}}, 120 * ps),
                 "read-back check");
}

TEST(MeasureWindows, GarbledInputFails) {
  MeasuredWindow window{100 * ps, 2000 * ps, 100 * ps, true, Edge::rise, WindowMode::full};
  Waves w = built(kRisingRelated, {{300 * ps, 0}, {400 * ps, kVdd}});
  Waves short_output = w;
  short_output.output.pop_back();
  EXPECT_MESSAGE(failure(short_output, {window}), "window vectors");
  Waves not_finite = w;
  not_finite.output[10] = std::nan("");
  EXPECT_MESSAGE(failure(not_finite, {window}), "is not finite");
  EXPECT_MESSAGE(failure(w, {}), "measures no edge");
  MeasuredWindow outside = window;
  outside.to = 3000 * ps;
  EXPECT_MESSAGE(failure(w, {outside}), "window check");

  EXPECT_THROW(window_from_json({{"from", 0}}), PointError);
  nlohmann::json bad = to_json(window);
  bad["edge"] = "up";
  EXPECT_THROW(window_from_json(bad), PointError);
  bad = to_json(window);
  bad["mode"] = "share";
  EXPECT_THROW(window_from_json(bad), PointError);
  EXPECT_EQ(window_from_json(to_json(window)).output_edge, Edge::rise);

  // two windows of one edge give no values
  EdgeMeasurement a{Edge::rise, 1 * ps, 1 * ps};
  EXPECT_THROW(window_values({window, window}, {a, a}), PointError);
}
