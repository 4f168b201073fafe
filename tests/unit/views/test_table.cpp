#include "views/table.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

using rove::LibertyTable;
using rove::Surface;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

// Corners all differ and the table is not a plane
LibertyTable corner_table() {
  LibertyTable table;
  table.index_1 = {10 * ps, 100 * ps, 1000 * ps};
  table.index_2 = {1 * fF, 10 * fF, 100 * fF};
  table.values = {{11 * ps, 23 * ps, 61 * ps}, {17 * ps, 31 * ps, 90 * ps}, {70 * ps, 95 * ps, 160 * ps}};
  return table;
}

double by_hand(double v00, double v10, double v01, double v11, double d1, double d2) {
  return (1 - d1) * (1 - d2) * v00 + d1 * (1 - d2) * v10 + (1 - d1) * d2 * v01 + d1 * d2 * v11;
}

// Zero at a cell's corners and one at its geometric midpoint
double bump(double x, double low, double high) {
  if (x <= low || x >= high) return 0.0;
  double u = std::log(x / low) / std::log(high / low);
  return 4 * u * (1 - u);
}

std::vector<double> log_axis(double low, double high, int count) {
  std::vector<double> axis;
  for (int i = 0; i < count; ++i) axis.push_back(low * std::pow(high / low, double(i) / (count - 1)));
  return axis;
}

}  // namespace

TEST(Interpolate, OffTheGridInBothAxes) {
  LibertyTable table = corner_table();
  double expected = by_hand(11, 17, 23, 31, 30.0 / 90, 3.0 / 9) * ps;
  EXPECT_NEAR(rove::interpolate(table, 40 * ps, 4 * fF), expected, 1e-9 * ps);
}

TEST(Interpolate, LastIntervalOfBothAxes) {
  LibertyTable table = corner_table();
  double expected = by_hand(31, 95, 90, 160, 600.0 / 900, 60.0 / 90) * ps;
  EXPECT_NEAR(rove::interpolate(table, 700 * ps, 70 * fF), expected, 1e-9 * ps);
}

TEST(Interpolate, GridPointsGiveTheirValues) {
  LibertyTable table = corner_table();
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j)
      EXPECT_NEAR(rove::interpolate(table, table.index_1[i], table.index_2[j]), table.values[i][j], 1e-9 * ps);
}

TEST(Interpolate, OutsideExtendsTheEndCellLinearly) {
  LibertyTable table = corner_table();
  // beyond the last slew and below the first load: cell (1, 0)
  double above = by_hand(17, 70, 31, 95, 1900.0 / 900, -0.5 / 9) * ps;
  EXPECT_NEAR(rove::interpolate(table, 2000 * ps, 0.5 * fF), above, 1e-9 * ps);
  // below the first slew and beyond the last load: cell (0, 1)
  double below = by_hand(23, 31, 61, 90, -5.0 / 90, 190.0 / 90) * ps;
  EXPECT_NEAR(rove::interpolate(table, 5 * ps, 200 * fF), below, 1e-9 * ps);
}

TEST(Interpolate, OneAxisTable) {
  LibertyTable table;
  table.index_1 = {10 * ps, 100 * ps, 1000 * ps};
  table.values = {{5 * ps}, {8 * ps}, {20 * ps}};
  EXPECT_NEAR(rove::interpolate(table, 550 * ps, 0), 14 * ps, 1e-9 * ps);
  EXPECT_NEAR(rove::interpolate(table, 1900 * ps, 0), 32 * ps, 1e-9 * ps);
}

TEST(Interpolate, BrokenTablesThrow) {
  LibertyTable short_row = corner_table();
  short_row.values[1].pop_back();
  EXPECT_THROW(rove::interpolate(short_row, 40 * ps, 4 * fF), rove::FatalError);

  LibertyTable missing_row = corner_table();
  missing_row.values.pop_back();
  EXPECT_THROW(rove::interpolate(missing_row, 40 * ps, 4 * fF), rove::FatalError);

  LibertyTable unordered = corner_table();
  std::swap(unordered.index_2[0], unordered.index_2[1]);
  EXPECT_THROW(rove::interpolate(unordered, 40 * ps, 4 * fF), rove::FatalError);

  LibertyTable not_finite = corner_table();
  not_finite.values[2][2] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(rove::interpolate(not_finite, 40 * ps, 4 * fF), rove::FatalError);

  EXPECT_THROW(rove::interpolate(LibertyTable{}, 40 * ps, 4 * fF), rove::FatalError);
}

TEST(Tabulate, EvaluatesEveryPointAndRefusesNaN) {
  Surface surface = [](double s, double l) { return s + 1e3 * l; };
  LibertyTable table = rove::tabulate(surface, {10 * ps, 20 * ps}, {1 * fF, 2 * fF, 4 * fF});
  ASSERT_EQ(table.values.size(), 2u);
  ASSERT_EQ(table.values[1].size(), 3u);
  EXPECT_DOUBLE_EQ(table.values[1][2], 20 * ps + 4 * ps);

  Surface broken = [](double s, double) { return s > 15 * ps ? std::nan("") : s; };
  EXPECT_THROW(rove::tabulate(broken, {10 * ps, 20 * ps}, {1 * fF, 2 * fF}), rove::FatalError);
}

// check_interpolation

namespace {

// A constant table on one cell against a model with a bump of the given height at its midpoint
rove::InterpolationCheck one_cell_check(double base, double height, rove::Tolerance tolerance = {}) {
  LibertyTable table;
  table.index_1 = {20 * ps, 200 * ps};
  table.index_2 = {2 * fF, 20 * fF};
  table.values = {{base, base}, {base, base}};
  Surface model = [=](double s, double l) {
    return base + height * bump(s, 20 * ps, 200 * ps) * bump(l, 2 * fF, 20 * fF);
  };
  return rove::check_interpolation(table, model, tolerance);
}

}  // namespace

TEST(CheckInterpolation, PercentLimitJustInsideAndJustPast) {
  // 1.5% of about 100 ps is about 1.5 ps, above the 0.5 ps floor
  rove::InterpolationCheck inside = one_cell_check(100 * ps, 1.5 * ps);
  EXPECT_TRUE(inside.pass) << inside.worst_ratio;
  rove::InterpolationCheck past = one_cell_check(100 * ps, 1.54 * ps);
  EXPECT_FALSE(past.pass) << past.worst_ratio;
  EXPECT_GT(past.worst_ratio, 1.0);
  EXPECT_NEAR(past.worst_error_s, 1.54 * ps, 1e-6 * ps);
  EXPECT_EQ(past.midpoints, 1);
}

TEST(CheckInterpolation, PicosecondFloorJustInsideAndJustPast) {
  // 1.5% of 10 ps is 0.15 ps, so the 0.5 ps floor rules
  EXPECT_TRUE(one_cell_check(10 * ps, 0.49 * ps).pass);
  EXPECT_FALSE(one_cell_check(10 * ps, 0.51 * ps).pass);
  EXPECT_NEAR(one_cell_check(10 * ps, 0.51 * ps).limit_s, 0.5 * ps, 1e-9 * ps);
}

TEST(CheckInterpolation, NegativeErrorCountsAsWell) {
  EXPECT_FALSE(one_cell_check(100 * ps, -1.6 * ps).pass);
  EXPECT_TRUE(one_cell_check(100 * ps, -1.4 * ps).pass);
}

TEST(CheckInterpolation, PicksTheWorstMidpointInEitherOrder) {
  auto check = [](double first, double second) {
    LibertyTable table;
    table.index_1 = {20 * ps, 200 * ps, 2000 * ps};
    table.index_2 = {2 * fF, 20 * fF};
    table.values = {{50 * ps, 50 * ps}, {50 * ps, 50 * ps}, {50 * ps, 50 * ps}};
    Surface model = [=](double s, double l) {
      double across = bump(l, 2 * fF, 20 * fF);
      return 50 * ps + first * bump(s, 20 * ps, 200 * ps) * across + second * bump(s, 200 * ps, 2000 * ps) * across;
    };
    return rove::check_interpolation(table, model);
  };
  rove::InterpolationCheck early = check(3 * ps, 1 * ps);
  EXPECT_NEAR(early.slew_s, std::sqrt(20 * ps * 200 * ps), 1e-6 * ps);
  EXPECT_NEAR(early.worst_error_s, 3 * ps, 1e-6 * ps);
  rove::InterpolationCheck late = check(1 * ps, 3 * ps);
  EXPECT_NEAR(late.slew_s, std::sqrt(200 * ps * 2000 * ps), 1e-6 * ps);
  EXPECT_NEAR(late.worst_error_s, 3 * ps, 1e-6 * ps);
  EXPECT_EQ(late.midpoints, 2);
}

TEST(CheckInterpolation, ExactTableOfAPlanePasses) {
  Surface plane = [](double s, double l) { return 7 * ps + 0.4 * s + 3e3 * l + 2e13 * s * l; };
  LibertyTable table = rove::tabulate(plane, log_axis(18.6 * ps, 2507.4 * ps, 7), log_axis(1 * fF, 300 * fF, 7));
  rove::InterpolationCheck check = rove::check_interpolation(table, plane);
  EXPECT_TRUE(check.pass);
  EXPECT_EQ(check.midpoints, 36);
  EXPECT_LT(check.worst_ratio, 1e-6);
}

TEST(CheckInterpolation, UnusableInputFails) {
  Surface model = [](double s, double l) { return s + 1e3 * l; };
  LibertyTable single;
  single.index_1 = {20 * ps};
  single.index_2 = {2 * fF, 20 * fF};
  single.values = {{1 * ps, 2 * ps}};
  EXPECT_THROW(rove::check_interpolation(single, model), rove::FatalError);

  LibertyTable table = rove::tabulate(model, {20 * ps, 200 * ps}, {2 * fF, 20 * fF});
  EXPECT_THROW(rove::check_interpolation(table, Surface{}), rove::FatalError);
  Surface broken = [](double, double) { return std::numeric_limits<double>::infinity(); };
  EXPECT_THROW(rove::check_interpolation(table, broken), rove::FatalError);

  LibertyTable garbled = table;
  garbled.values[0].push_back(3 * ps);
  EXPECT_THROW(rove::check_interpolation(garbled, model), rove::FatalError);

  LibertyTable one_axis;
  one_axis.index_1 = {20 * ps, 200 * ps};
  one_axis.values = {{1 * ps}, {2 * ps}};
  EXPECT_THROW(rove::check_interpolation(one_axis, model), rove::FatalError);

  EXPECT_THROW(rove::check_interpolation(table, model, {0.0, 0.5}), rove::FatalError);
}

// without_load_offset

TEST(WithoutLoadOffset, TakesTheOffsetOffTheLoadIndexOnly) {
  LibertyTable written = corner_table();
  LibertyTable shifted = rove::without_load_offset(written, 0.6 * fF);
  EXPECT_EQ(shifted.index_1, written.index_1);
  EXPECT_EQ(shifted.values, written.values);
  ASSERT_EQ(shifted.index_2.size(), 3u);
  EXPECT_DOUBLE_EQ(shifted.index_2[0], 0.4 * fF);
  EXPECT_DOUBLE_EQ(shifted.index_2[1], 9.4 * fF);
  EXPECT_DOUBLE_EQ(shifted.index_2[2], 99.4 * fF);
  EXPECT_EQ(rove::without_load_offset(written, 0).index_2, written.index_2);
}

// The shifted table at an external load is the written one at that load plus the offset
TEST(WithoutLoadOffset, InterpolatesAtTheExternalLoad) {
  LibertyTable written = corner_table();
  const double offset = 0.6 * fF;
  LibertyTable shifted = rove::without_load_offset(written, offset);

  // off the grid in both axes, then in the last interval of both
  double inside = by_hand(11, 17, 23, 31, 30.0 / 90, 3.0 / 9) * ps;
  EXPECT_NEAR(rove::interpolate(shifted, 40 * ps, 4 * fF - offset), inside, 1e-9 * ps);
  double last = by_hand(31, 95, 90, 160, 600.0 / 900, 60.0 / 90) * ps;
  EXPECT_NEAR(rove::interpolate(shifted, 700 * ps, 70 * fF - offset), last, 1e-9 * ps);
  EXPECT_NEAR(rove::interpolate(shifted, 100 * ps, 9.4 * fF), 31 * ps, 1e-9 * ps);
}

TEST(WithoutLoadOffset, OffsetJustBelowTheFirstLoadPassesAndAtItFails) {
  LibertyTable written = corner_table();
  EXPECT_GT(rove::without_load_offset(written, 0.999 * fF).index_2[0], 0);
  try {
    rove::without_load_offset(written, 1 * fF);
    ADD_FAILURE() << "shifted a load index to zero";
  } catch (const rove::FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("is not positive"), std::string::npos) << e.what();
  }
  EXPECT_THROW(rove::without_load_offset(written, 1.001 * fF), rove::FatalError);
}

TEST(WithoutLoadOffset, UnusableInputFails) {
  LibertyTable written = corner_table();
  EXPECT_THROW(rove::without_load_offset(written, -0.1 * fF), rove::FatalError);
  EXPECT_THROW(rove::without_load_offset(written, std::nan("")), rove::FatalError);
  EXPECT_THROW(rove::without_load_offset(written, std::numeric_limits<double>::infinity()), rove::FatalError);

  LibertyTable one_axis;
  one_axis.index_1 = {10 * ps, 100 * ps};
  one_axis.values = {{5 * ps}, {8 * ps}};
  EXPECT_THROW(rove::without_load_offset(one_axis, 0.1 * fF), rove::FatalError);

  LibertyTable short_row = written;
  short_row.values[1].pop_back();
  EXPECT_THROW(rove::without_load_offset(short_row, 0.1 * fF), rove::FatalError);
  EXPECT_THROW(rove::without_load_offset(LibertyTable{}, 0.1 * fF), rove::FatalError);
}

// refine_grid

namespace {

const std::vector<double> kSlews = log_axis(18.6 * ps, 2507.4 * ps, 7);
const std::vector<double> kLoads = log_axis(1 * fF, 300 * fF, 7);

// Every surface at the full tolerance
std::vector<rove::GridSurface> full(const std::vector<Surface>& surfaces) {
  std::vector<rove::GridSurface> gridded;
  for (const Surface& surface : surfaces) gridded.push_back({surface, {}, ""});
  return gridded;
}

bool contains_all(const std::vector<double>& axis, const std::vector<double>& points) {
  return std::all_of(points.begin(), points.end(),
                     [&](double x) { return std::find(axis.begin(), axis.end(), x) != axis.end(); });
}

// A delay shaped like a gate's: intrinsic part, slew share that grows with the ratio of
// input slew to output time, and a drive term
Surface gate_delay(double intrinsic, double drive_ohm) {
  return [=](double s, double l) {
    double output = drive_ohm * (l + 0.5 * fF);
    return intrinsic + output + 0.25 * s * s / (s + 2 * output);
  };
}

}  // namespace

TEST(RefineGrid, LeavesAPlaneAlone) {
  Surface plane = [](double s, double l) { return 7 * ps + 0.4 * s + 3e3 * l + 2e13 * s * l; };
  rove::Grid grid = rove::refine_grid(full({plane}), kSlews, kLoads);
  EXPECT_EQ(grid.slews, kSlews);
  EXPECT_EQ(grid.loads, kLoads);
}

TEST(RefineGrid, CurvedSurfacesEndWithinTheLimitEverywhere) {
  std::vector<Surface> surfaces = {gate_delay(8 * ps, 4e3), gate_delay(15 * ps, 9e3)};
  rove::Grid grid = rove::refine_grid(full(surfaces), kSlews, kLoads);
  EXPECT_TRUE(contains_all(grid.slews, kSlews));
  EXPECT_TRUE(contains_all(grid.loads, kLoads));
  EXPECT_GT(grid.slews.size() + grid.loads.size(), kSlews.size() + kLoads.size());
  EXPECT_LE(grid.slews.size(), 24u);
  EXPECT_LE(grid.loads.size(), 24u);
  for (const Surface& surface : surfaces) {
    rove::InterpolationCheck check =
        rove::check_interpolation(rove::tabulate(surface, grid.slews, grid.loads), surface);
    EXPECT_TRUE(check.pass) << check.worst_ratio;
  }
  // the starting grid alone misses, so the check is not empty
  rove::InterpolationCheck start =
      rove::check_interpolation(rove::tabulate(surfaces[1], kSlews, kLoads), surfaces[1]);
  EXPECT_FALSE(start.pass);
}

TEST(RefineGrid, SplitsOnlyTheAxisThatHelps) {
  Surface curved_in_slew = [](double s, double l) { return 20 * ps + 3e3 * l + 0.5 * s * s / 1e-9; };
  rove::Grid by_slew = rove::refine_grid(full({curved_in_slew}), kSlews, kLoads);
  EXPECT_GT(by_slew.slews.size(), kSlews.size());
  EXPECT_EQ(by_slew.loads, kLoads);

  Surface curved_in_load = [](double s, double l) { return 20 * ps + 0.3 * s + 2e-9 * std::sqrt(l / (300 * fF)); };
  rove::Grid by_load = rove::refine_grid(full({curved_in_load}), kSlews, kLoads);
  EXPECT_EQ(by_load.slews, kSlews);
  EXPECT_GT(by_load.loads.size(), kLoads.size());
}

// A disable is flat in load and its measured slew curve has corners. Here the worst cell has a
// spike at its midpoint and a taller one at the midpoint of its lower half, so splitting its
// slew leaves a larger miss at the new midpoints, while splitting its load leaves the miss
// exactly as it was. The load split makes no progress and must not be chosen.
TEST(RefineGrid, SurfaceFlatInLoadWithCornersInSlewGetsSlewPoints) {
  double low = std::log(kSlews[2]), high = std::log(kSlews[3]);
  double middle = (low + high) / 2, quarter = (low + middle) / 2, width = 0.08;
  auto spike = [&](double x, double at, double height) {
    return height * std::max(0.0, 1 - std::fabs(x - at) / width);
  };
  Surface surface = [=](double s, double) {
    double x = std::log(s);
    return 25 * ps + spike(x, middle, 1 * ps) + spike(x, quarter, 2 * ps);
  };
  rove::Grid grid = rove::refine_grid(full({surface}), kSlews, kLoads);
  EXPECT_EQ(grid.loads, kLoads);
  EXPECT_GT(grid.slews.size(), kSlews.size());
  EXPECT_TRUE(rove::check_interpolation(rove::tabulate(surface, grid.slews, grid.loads), surface).pass);
}

TEST(RefineGrid, RefinesJustPastTheLimitButNotJustInside) {
  std::vector<double> slews = {20 * ps, 200 * ps}, loads = {2 * fF, 20 * fF};
  auto bumped = [](double base, double height) {
    return Surface([=](double s, double l) {
      return base + height * bump(s, 20 * ps, 200 * ps) * bump(l, 2 * fF, 20 * fF);
    });
  };
  rove::Grid inside = rove::refine_grid(full({bumped(100 * ps, 1.49 * ps)}), slews, loads);
  EXPECT_EQ(inside.slews.size() + inside.loads.size(), 4u);
  rove::Grid past = rove::refine_grid(full({bumped(100 * ps, 1.54 * ps)}), slews, loads);
  EXPECT_GT(past.slews.size() + past.loads.size(), 4u);

  rove::Grid floor_inside = rove::refine_grid(full({bumped(10 * ps, 0.49 * ps)}), slews, loads);
  EXPECT_EQ(floor_inside.slews.size() + floor_inside.loads.size(), 4u);
  rove::Grid floor_past = rove::refine_grid(full({bumped(10 * ps, 0.51 * ps)}), slews, loads);
  EXPECT_GT(floor_past.slews.size() + floor_past.loads.size(), 4u);
}

TEST(RefineGrid, EachSurfaceIsHeldToItsOwnTolerance) {
  std::vector<double> slews = {20 * ps, 200 * ps}, loads = {2 * fF, 20 * fF};
  Surface bumped = [](double s, double l) {
    return 100 * ps + 1.2 * ps * bump(s, 20 * ps, 200 * ps) * bump(l, 2 * fF, 20 * fF);
  };
  Surface flat = [](double s, double l) { return 30 * ps + 0.2 * s + 1e3 * l; };
  const rove::Tolerance tight{0.95, 0.32};
  rove::Grid loose = rove::refine_grid({{bumped, {}, ""}, {flat, tight, ""}}, slews, loads);
  EXPECT_EQ(loose.slews.size() + loose.loads.size(), 4u);
  rove::Grid refined = rove::refine_grid({{flat, {}, ""}, {bumped, tight, ""}}, slews, loads);
  EXPECT_GT(refined.slews.size() + refined.loads.size(), 4u);
}

TEST(RefineGrid, TheWorstSurfaceDecidesInEitherOrder) {
  Surface flat = [](double s, double l) { return 30 * ps + 0.2 * s + 1e3 * l; };
  Surface curved = gate_delay(15 * ps, 9e3);
  rove::Grid forward = rove::refine_grid(full({flat, curved}), kSlews, kLoads);
  rove::Grid backward = rove::refine_grid(full({curved, flat}), kSlews, kLoads);
  rove::Grid alone = rove::refine_grid(full({curved}), kSlews, kLoads);
  EXPECT_EQ(forward.slews, alone.slews);
  EXPECT_EQ(forward.loads, alone.loads);
  EXPECT_EQ(backward.slews, alone.slews);
  EXPECT_EQ(backward.loads, alone.loads);
}

TEST(RefineGrid, FailsWhenAnAxisWouldPassTheCount) {
  // a step in slew: no grid resolves it, and neither axis helps, so either may run out first
  Surface step = [](double s, double l) { return (s < 300 * ps ? 40 * ps : 80 * ps) + 1e3 * l; };
  try {
    rove::refine_grid({{step, {}, "a21oi A1 fall"}}, kSlews, kLoads, 12);
    ADD_FAILURE() << "a step was refined into a passing grid";
  } catch (const rove::GridLimitError& e) {
    std::string message = e.what();
    EXPECT_NE(message.find("axis would pass 12 points"), std::string::npos) << message;
    EXPECT_NE(message.find("worst midpoint"), std::string::npos) << message;
    EXPECT_NE(message.find("at slew"), std::string::npos) << message;
    EXPECT_NE(message.find("error"), std::string::npos) << message;
    EXPECT_NE(message.find("a21oi A1 fall"), std::string::npos) << message;
  }
}

TEST(RefineGrid, BadInputFails) {
  Surface plane = [](double s, double l) { return s + 1e3 * l; };
  EXPECT_THROW(rove::refine_grid({}, kSlews, kLoads), rove::FatalError);
  EXPECT_THROW(rove::refine_grid(full({Surface{}}), kSlews, kLoads), rove::FatalError);
  EXPECT_THROW(rove::refine_grid(full({plane}), {20 * ps}, kLoads), rove::FatalError);
  EXPECT_THROW(rove::refine_grid(full({plane}), kSlews, {0.0, 1 * fF}), rove::FatalError);
  EXPECT_THROW(rove::refine_grid(full({plane}), {200 * ps, 20 * ps}, kLoads), rove::FatalError);
  EXPECT_THROW(rove::refine_grid(full({plane}), kSlews, kLoads, 6), rove::FatalError);
  EXPECT_THROW(rove::refine_grid({{plane, {0.0, 0.5}, ""}}, kSlews, kLoads), rove::FatalError);
  EXPECT_THROW(rove::refine_grid({{plane, {1.5, -0.5}, ""}}, kSlews, kLoads), rove::FatalError);
  Surface broken = [](double s, double) { return s > 1e-9 ? std::nan("") : s; };
  EXPECT_THROW(rove::refine_grid(full({plane, broken}), kSlews, kLoads), rove::FatalError);
}
