#include "cells/arc_disable.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <utility>
#include <vector>

using namespace rove;

namespace {

constexpr double ps = 1e-12;
constexpr double uA = 1e-6;
constexpr double kVdd = 1.2;
constexpr double kDrive = 300 * uA;

using Corners = std::vector<std::pair<double, double>>;

double through(const Corners& corners, double t) {
  if (t <= corners.front().first) return corners.front().second;
  for (size_t i = 1; i < corners.size(); ++i)
    if (t <= corners[i].first) {
      auto [t0, v0] = corners[i - 1];
      auto [t1, v1] = corners[i];
      return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    }
  return corners.back().second;
}

struct Waves {
  std::vector<double> time, related, current;
};

// Samples every spacing from 0 to 1200 ps through the given corners
Waves built(const Corners& related, const Corners& current, double spacing = 1 * ps) {
  Waves w;
  for (int k = 0; k * spacing <= 1200 * ps * (1 + 1e-12); ++k) {
    double t = k * spacing;
    w.time.push_back(t);
    w.related.push_back(through(related, t));
    w.current.push_back(through(current, t));
  }
  return w;
}

// TE_B rises from 100 ps over a 100 ps ramp (60 ps slew), crossing 50% at 150 ps
const Corners kRisingRelated = {{100 * ps, 0}, {200 * ps, kVdd}};

DisableWindow window_of(Edge edge) { return {100 * ps, 100 * ps, 1200 * ps, true, edge}; }

// The driver's current into Z: sinking for 0 to Z (rise), sourcing for 1 to Z (fall)
double into_z(Edge edge, double drive) { return edge == Edge::rise ? -drive : drive; }

// Held until 200 ps, then falling linearly to the given share of it at 300 ps, then held
Corners falling_to(Edge edge, double share, double drive = kDrive) {
  return {{200 * ps, into_z(edge, drive)}, {300 * ps, into_z(edge, share * drive)}};
}

std::string failure(const Waves& w, const DisableWindow& window, double vdd = kVdd) {
  try {
    measure_disable(w.time, w.related, w.current, vdd, window);
  } catch (const PointError& e) {
    return e.what();
  }
  return "";
}

#define EXPECT_MESSAGE(message, part) EXPECT_NE((message).find(part), std::string::npos) << (message)

}  // namespace

// Falling to 0 over 200 to 300 ps, the current passes 90% at 210 ps and 10% at 290 ps, 140 ps
// after TE_B's 50% crossing, whichever way it flows
TEST(MeasureDisable, DelayByHandOnBothEdges) {
  for (Edge edge : {Edge::rise, Edge::fall}) {
    Waves w = built(kRisingRelated, falling_to(edge, 0));
    DisableMeasurement measured = measure_disable(w.time, w.related, w.current, kVdd, window_of(edge));
    EXPECT_NEAR(measured.delay, 140 * ps, 1e-3 * ps) << to_string(edge);
    EXPECT_NEAR(measured.fall, 80 * ps, 1e-3 * ps) << to_string(edge);
    EXPECT_DOUBLE_EQ(measured.before, into_z(edge, kDrive)) << to_string(edge);
  }
}

// A current that ends at 9.9% of its drive crosses 10% once, between two samples 10 ps apart
// (at 299.889 ps), and one that ends at 10.1% never does and fails its point
TEST(MeasureDisable, CrossingJustBeforeAndJustAfterTenPercent) {
  for (Edge edge : {Edge::rise, Edge::fall}) {
    Waves below = built(kRisingRelated, falling_to(edge, 0.099), 10 * ps);
    DisableMeasurement measured = measure_disable(below.time, below.related, below.current, kVdd, window_of(edge));
    double crossing = 200 * ps + 100 * ps * 0.9 / 0.901;
    EXPECT_NEAR(measured.delay, crossing - 150 * ps, 1e-6 * ps) << to_string(edge);

    Waves above = built(kRisingRelated, falling_to(edge, 0.101), 10 * ps);
    std::string message = failure(above, window_of(edge));
    EXPECT_MESSAGE(message, "threshold check: the driver's current never fell to 10 % of its");
    EXPECT_MESSAGE(message, "least " + std::string(edge == Edge::rise ? "-30.3" : "30.3") + " uA");
  }
}

// The value before the edge is the sample at the ramp start, not the peak that the related
// pin's coupling adds after it: the 10% level stays 30 uA
TEST(MeasureDisable, ValueBeforeTheEdgeIsTheCurrentAtTheRampStart) {
  Corners current = {{100 * ps, -kDrive}, {120 * ps, -1.1 * kDrive}, {200 * ps, -1.1 * kDrive}, {300 * ps, 0}};
  Waves w = built(kRisingRelated, current);
  DisableMeasurement measured = measure_disable(w.time, w.related, w.current, kVdd, window_of(Edge::rise));
  EXPECT_DOUBLE_EQ(measured.before, -kDrive);
  double crossing = 200 * ps + 100 * ps * (1.1 - 0.1) / 1.1;
  EXPECT_NEAR(measured.delay, crossing - 150 * ps, 1e-3 * ps);
  double ninety = 200 * ps + 100 * ps * (1.1 - 0.9) / 1.1;
  EXPECT_NEAR(measured.fall, crossing - ninety, 1e-3 * ps);
}

// Z held at Vdd needs the driver to sink and Z held at 0 needs it to source; a current of the
// other sign, or under 1 uA, is no drive current
TEST(MeasureDisable, DriveOfTheWrongSignOrUnderTheLeastFails) {
  Waves sourcing = built(kRisingRelated, falling_to(Edge::fall, 0));
  EXPECT_MESSAGE(failure(sourcing, window_of(Edge::rise)), "drive check: the driver's current into Z at the ramp start is 300 uA, where it must be negative");
  Waves sinking = built(kRisingRelated, falling_to(Edge::rise, 0));
  EXPECT_MESSAGE(failure(sinking, window_of(Edge::fall)), "drive check: the driver's current into Z at the ramp start is -300 uA, where it must be positive");

  for (Edge edge : {Edge::rise, Edge::fall}) {
    Waves weak = built(kRisingRelated, falling_to(edge, 0, 0.99 * uA));
    EXPECT_MESSAGE(failure(weak, window_of(edge)), "under the least drive current of 1 uA");
    Waves enough = built(kRisingRelated, falling_to(edge, 0, 1.01 * uA));
    EXPECT_EQ(failure(enough, window_of(edge)), "");
  }
}

TEST(MeasureDisable, CurrentThatFallsThroughTenPercentTwiceFails) {
  Corners current = {{200 * ps, kDrive}, {300 * ps, 0}, {400 * ps, 0.5 * kDrive}, {500 * ps, 0}};
  Waves w = built(kRisingRelated, current);
  EXPECT_MESSAGE(failure(w, window_of(Edge::fall)), "crossed 10 % of its 300 uA before the edge 3 times");
}

TEST(MeasureDisable, GarbledInputFails) {
  Waves w = built(kRisingRelated, falling_to(Edge::fall, 0));
  Waves short_current = w;
  short_current.current.pop_back();
  EXPECT_MESSAGE(failure(short_current, window_of(Edge::fall)), "disable vectors");
  Waves empty;
  EXPECT_MESSAGE(failure(empty, window_of(Edge::fall)), "disable vectors: 0 times");
  Waves not_finite = w;
  not_finite.current[10] = std::nan("");
  EXPECT_MESSAGE(failure(not_finite, window_of(Edge::fall)), "sample 10 is not finite");
  Waves backwards = w;
  backwards.time[20] = backwards.time[19];
  EXPECT_MESSAGE(failure(backwards, window_of(Edge::fall)), "time does not increase at sample 20");
  EXPECT_MESSAGE(failure(w, window_of(Edge::fall), 0), "supply 0 V");

  DisableWindow outside = window_of(Edge::fall);
  outside.stop = 1300 * ps;
  EXPECT_MESSAGE(failure(w, outside), "window check");
  DisableWindow no_ramp = window_of(Edge::fall);
  no_ramp.ramp = 0;
  EXPECT_MESSAGE(failure(w, no_ramp), "ramp 0 s");

  // a ramp the simulator did not take, and the related pin falling where it should rise
  DisableWindow longer = window_of(Edge::fall);
  longer.ramp = 120 * ps;
  EXPECT_MESSAGE(failure(w, longer), "read-back check");
  Waves related_falls = built({{100 * ps, kVdd}, {200 * ps, 0}}, falling_to(Edge::fall, 0));
  EXPECT_MESSAGE(failure(related_falls, window_of(Edge::fall)), "related pin crossed 0.24 V falling, not rising");

  EXPECT_THROW(disable_window_from_json({{"ramp_start", 0}}), PointError);
  nlohmann::json bad = to_json(window_of(Edge::fall));
  bad["edge"] = "up";
  EXPECT_THROW(disable_window_from_json(bad), PointError);
  DisableWindow back = disable_window_from_json(to_json(window_of(Edge::rise)));
  EXPECT_EQ(back.edge, Edge::rise);
  EXPECT_DOUBLE_EQ(back.stop, 1200 * ps);
}
