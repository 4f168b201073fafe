#include "sample_library.hpp"
#include "views/library_builder.hpp"
#include "views/liberty_reader.hpp"
#include "views/table.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "../scratch_folder.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <string>

namespace fs = std::filesystem;
using sample::fF;
using sample::ps;

namespace {

constexpr double kSlewMin = 18.6 * ps, kSlewMax = 2507.4 * ps, kLoadMin = 1 * fF, kLoadMax = 300 * fF;

// The kit's 7 by 7 delay index over the same range, which is not evenly spaced in log
const rove::DelayIndex kKitIndex{{18.6 * ps, 96.6 * ps, 174 * ps, 329.4 * ps, 640.8 * ps, 1263 * ps, 2507.4 * ps},
                                 {1 * fF, 23.4 * fF, 39 * fF, 64.8 * fF, 108 * fF, 180 * fF, 300 * fF}};

fs::path shipped_typical() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return "PDK_ROOT-unset";
  return fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

rove::PinCap cap(double rise_fF, double fall_fF) {
  rove::PinCap c;
  c.rise = rise_fF * fF;
  c.fall = fall_fF * fF;
  c.rise_range = {0.9 * c.rise, c.rise};
  c.fall_range = {0.8 * c.fall, c.fall};
  return c;
}

rove::ArcTiming arc(const std::string& related, const std::string& output, std::map<std::string, int> side,
                    double rise_ps, double fall_ps, double rise_ohm, double fall_ohm,
                    const std::string& sense = "negative_unate") {
  rove::ArcTiming a;
  a.related = related;
  a.output = output;
  a.sense = sense;
  a.side_state = std::move(side);
  a.delay_rise = sample::gate(rise_ps * ps, rise_ohm);
  a.delay_fall = sample::gate(fall_ps * ps, fall_ohm);
  a.transition_rise = sample::transition(3 * ps, rise_ohm);
  a.transition_fall = sample::transition(2 * ps, fall_ohm);
  return a;
}

rove::CellTiming timing(const std::string& name) {
  rove::CellTiming t;
  t.name = name;
  t.slew_min = kSlewMin;
  t.slew_max = kSlewMax;
  t.load_min = kLoadMin;
  t.load_max = kLoadMax;
  return t;
}

rove::CellView inverter_view() {
  return {"sg13g2_inv_1", 5.4432, {{"A", "input"}, {"Y", "output"}}, {{"Y", "!A"}}, {}, {}};
}

rove::CellTiming inverter_timing() {
  rove::CellTiming t = timing("sg13g2_inv_1");
  t.pins["A"] = cap(2.1, 2.3);
  t.arcs.push_back(arc("A", "Y", {}, 9, 7, 5.5e3, 4.1e3));
  return t;
}

rove::CellView aoi_view() {
  return {"sg13g2_a21oi_1",
          7.2576,
          {{"A1", "input"}, {"A2", "input"}, {"B1", "input"}, {"Y", "output"}},
          {{"Y", "!((A1*A2)+B1)"}},
          {},
          {}};
}

// B1 has three side states with unequal delays, A1 one
rove::CellTiming aoi_timing() {
  rove::CellTiming t = timing("sg13g2_a21oi_1");
  t.pins["A1"] = cap(2.9, 3.1);
  t.pins["A2"] = cap(3.0, 2.8);
  t.pins["B1"] = cap(2.7, 2.6);
  t.arcs.push_back(arc("A1", "Y", {{"A2", 1}, {"B1", 0}}, 14, 11, 8.9e3, 5.3e3));
  t.arcs.push_back(arc("A2", "Y", {{"A1", 1}, {"B1", 0}}, 15, 12, 8.9e3, 5.6e3));
  t.arcs.push_back(arc("B1", "Y", {{"A1", 0}, {"A2", 0}}, 11, 8, 7.9e3, 4.0e3));
  t.arcs.push_back(arc("B1", "Y", {{"A1", 0}, {"A2", 1}}, 22, 10, 8.1e3, 4.2e3));
  t.arcs.push_back(arc("B1", "Y", {{"A1", 1}, {"A2", 0}}, 12, 9, 8.1e3, 4.2e3));
  return t;
}

rove::CellView ebufn_view() {
  return {"sg13g2_ebufn_2", 14.5152, {{"Z", "output"}, {"A", "input"}, {"TE_B", "input"}},
          {{"Z", "A"}}, {{"Z", "TE_B"}}, {}};
}

rove::CellTiming ebufn_timing() {
  rove::CellTiming t = timing("sg13g2_ebufn_2");
  t.pins["A"] = cap(2.6, 2.5);
  t.pins["TE_B"] = cap(6.5, 6.2);
  t.pins["Z"] = cap(4.5, 7.4);
  t.arcs.push_back(arc("A", "Z", {{"TE_B", 0}}, 30, 28, 2.8e3, 2.1e3, "positive_unate"));
  rove::ArcTiming enable = arc("TE_B", "Z", {{"A", 1}}, 25, 27, 2.9e3, 2.2e3);
  enable.kind = "three_state_enable";
  rove::ArcTiming disable = arc("TE_B", "Z", {{"A", 1}}, 35, 33, 2.9e3, 2.2e3, "positive_unate");
  disable.kind = "three_state_disable";
  t.arcs.push_back(enable);
  t.arcs.push_back(disable);
  return t;
}

rove::CellView flip_flop_view() {
  return {"sg13g2_dfrbp_1",
          52.6176,
          {{"Q", "output"}, {"Q_N", "output"}, {"CLK", "input"}, {"D", "input"}, {"RESET_B", "input"}},
          {{"Q", "IQ"}, {"Q_N", "IQN"}},
          {},
          rove::FlipFlop{"IQ", "IQN", "D", "CLK", "!RESET_B", ""}};
}

// The clear arc falls Q and the preset arc rises Q_N, each with its one edge
rove::CellTiming flip_flop_timing() {
  rove::CellTiming t = timing("sg13g2_dfrbp_1");
  t.pins["CLK"] = cap(3.0, 2.5);
  t.pins["D"] = cap(1.4, 1.7);
  t.pins["RESET_B"] = cap(5.2, 5.1);
  rove::ArcTiming q = arc("CLK", "Q", {}, 120, 115, 5.0e3, 3.5e3, "non_unate");
  q.kind = "rising_edge";
  rove::ArcTiming q_n = arc("CLK", "Q_N", {}, 150, 145, 5.1e3, 3.6e3, "non_unate");
  q_n.kind = "rising_edge";
  rove::ArcTiming clear = arc("RESET_B", "Q", {}, 0, 140, 0, 3.6e3, "positive_unate");
  clear.kind = "clear";
  clear.delay_rise = clear.transition_rise = nullptr;
  rove::ArcTiming preset = arc("RESET_B", "Q_N", {}, 170, 0, 5.2e3, 0, "negative_unate");
  preset.kind = "preset";
  preset.delay_fall = preset.transition_fall = nullptr;
  t.arcs = {q, clear, q_n, preset};
  return t;
}

// A library that leaves no cell out, or one whose left-out cells the caller takes
rove::Library build(const std::vector<rove::CellView>& views, const std::vector<rove::CellTiming>& timings,
                    std::vector<rove::LeftOut>* left_out = nullptr) {
  std::vector<rove::LeftOut> dropped;
  rove::Library library = rove::build_library("tt", 1.2, 25, sample::header(), kKitIndex, views, timings, dropped);
  if (left_out)
    *left_out = dropped;
  else
    EXPECT_TRUE(dropped.empty()) << dropped.front().cell << ": " << dropped.front().reason;
  return library;
}

rove::Library build_from(const rove::DelayIndex& index, const rove::CellView& view, const rove::CellTiming& timing) {
  std::vector<rove::LeftOut> left_out;
  return rove::build_library("tt", 1.2, 25, sample::header(), index, {view}, {timing}, left_out);
}

size_t points(const rove::Cell& cell) { return cell.slew_grid.size() + cell.load_grid.size(); }

rove::Library reference() {
  return build({inverter_view(), aoi_view(), ebufn_view()}, {inverter_timing(), aoi_timing(), ebufn_timing()});
}

const rove::WrittenArc& find_arc(const rove::WrittenPin& pin, const std::string& related, const std::string& when,
                                 const std::string& type = "combinational") {
  for (const rove::WrittenArc& a : pin.arcs)
    if (a.related_pin == related && a.when == when && a.timing_type == type) return a;
  throw rove::FatalError("no arc " + related + " when " + when);
}

template <typename Call>
void expect_fatal(Call call, const std::string& words) {
  try {
    call();
    ADD_FAILURE() << "accepted input that should fail with: " << words;
  } catch (const rove::FatalError& e) {
    EXPECT_NE(std::string(e.what()).find(words), std::string::npos) << e.what();
  }
}

}  // namespace

TEST(WhenOf, SideStateInPinOrderOfTheMap) {
  rove::ArcTiming a = arc("B1", "Y", {{"A2", 0}, {"A1", 1}}, 1, 1, 1e3, 1e3);
  EXPECT_EQ(rove::when_of(a), "A1&!A2");
  a.when = "A1*!A2";
  EXPECT_EQ(rove::when_of(a), "A1*!A2");
  a.when.clear();
  a.side_state["A2"] = 2;
  expect_fatal([&] { rove::when_of(a); }, "held at 2");
}

TEST(BuildLibrary, NameCornerAndPins) {
  rove::Library library = reference();
  EXPECT_EQ(library.name, "rove_sg13g2_tt");
  EXPECT_EQ(library.corner, "tt");
  EXPECT_DOUBLE_EQ(library.voltage, 1.2);
  EXPECT_DOUBLE_EQ(library.temperature, 25);
  ASSERT_EQ(library.cells.size(), 3u);

  const rove::Cell& aoi = library.cells[1];
  ASSERT_EQ(aoi.pins.size(), 4u);
  EXPECT_EQ(aoi.pins[0].name, "A1");
  EXPECT_EQ(aoi.pins[3].name, "Y");
  EXPECT_DOUBLE_EQ(aoi.pins[0].rise_capacitance, 2.9 * fF);
  EXPECT_DOUBLE_EQ(aoi.pins[0].fall_capacitance_range.first, 0.8 * 3.1 * fF);
  EXPECT_DOUBLE_EQ(aoi.pins[0].max_transition, kSlewMax);
  EXPECT_DOUBLE_EQ(aoi.pins[3].max_capacitance, kLoadMax);
  EXPECT_EQ(aoi.pins[3].function, "!((A1*A2)+B1)");
  EXPECT_DOUBLE_EQ(aoi.pins[3].rise_capacitance, 0.0);

  const rove::Pin& z = library.cells[2].pins[0];
  EXPECT_EQ(z.three_state, "TE_B");
  EXPECT_DOUBLE_EQ(z.fall_capacitance, 7.4 * fF);
}

TEST(BuildLibrary, WrittenCapacitanceIsTheGreaterOfRiseAndFallInEitherOrder) {
  rove::WrittenLibrary written =
      rove::parse_written_liberty(rove::write_liberty(reference()), "built.lib");
  const rove::WrittenCell& aoi = written.cell("sg13g2_a21oi_1");
  EXPECT_NEAR(aoi.pin("A1").capacitance, 3.1 * fF, 1e-6 * fF);  // fall greater
  EXPECT_NEAR(aoi.pin("A2").capacitance, 3.0 * fF, 1e-6 * fF);  // rise greater
  EXPECT_NEAR(written.cell("sg13g2_ebufn_2").pin("Z").capacitance, 7.4 * fF, 1e-6 * fF);
  EXPECT_NEAR(aoi.pin("Y").max_capacitance, kLoadMax, 1e-6 * kLoadMax);
  EXPECT_NEAR(aoi.pin("B1").max_transition, kSlewMax, 1e-6 * kSlewMax);
}

TEST(BuildLibrary, SeveralSideStatesGetWhenAndTheSlowestDefault) {
  rove::Library library = reference();
  rove::WrittenLibrary written = rove::parse_written_liberty(rove::write_liberty(library), "built.lib");
  const rove::WrittenPin& y = written.cell("sg13g2_a21oi_1").pin("Y");

  // A1 has one state, so only a default; B1 has three and a default
  EXPECT_EQ(std::count_if(y.arcs.begin(), y.arcs.end(), [](const auto& a) { return a.related_pin == "A1"; }), 1);
  EXPECT_TRUE(find_arc(y, "A1", "").tables.count("cell_rise"));
  EXPECT_EQ(std::count_if(y.arcs.begin(), y.arcs.end(), [](const auto& a) { return a.related_pin == "B1"; }), 4);
  const rove::LibertyTable& slow = find_arc(y, "B1", "!A1&A2").tables.at("cell_rise");
  const rove::LibertyTable& fast = find_arc(y, "B1", "!A1&!A2").tables.at("cell_rise");
  const rove::LibertyTable& middle = find_arc(y, "B1", "A1&!A2").tables.at("cell_rise");
  const rove::LibertyTable& fallback = find_arc(y, "B1", "").tables.at("cell_rise");
  for (size_t i = 0; i < fallback.index_1.size(); ++i)
    for (size_t j = 0; j < fallback.index_2.size(); ++j)
      EXPECT_DOUBLE_EQ(fallback.values[i][j],
                       std::max({slow.values[i][j], fast.values[i][j], middle.values[i][j]}));
  EXPECT_GT(slow.values[0][0], fast.values[0][0]);
}

TEST(BuildLibrary, ThreeStateArcsKeepTheirKind) {
  rove::WrittenLibrary written =
      rove::parse_written_liberty(rove::write_liberty(reference()), "built.lib");
  const rove::WrittenPin& z = written.cell("sg13g2_ebufn_2").pin("Z");
  EXPECT_EQ(z.three_state, "TE_B");
  EXPECT_EQ(find_arc(z, "TE_B", "", "three_state_enable").timing_sense, "negative_unate");
  EXPECT_EQ(find_arc(z, "TE_B", "", "three_state_disable").timing_sense, "positive_unate");
  EXPECT_EQ(find_arc(z, "A", "").timing_sense, "positive_unate");
}

TEST(BuildLibrary, GridSpansTheRangeAndEveryTablePassesTheInterpolationCheck) {
  rove::Library library = reference();
  for (const rove::Cell& cell : library.cells) {
    EXPECT_DOUBLE_EQ(cell.slew_grid.front(), kSlewMin);
    EXPECT_DOUBLE_EQ(cell.slew_grid.back(), kSlewMax);
    EXPECT_DOUBLE_EQ(cell.load_grid.front(), kLoadMin);
    EXPECT_DOUBLE_EQ(cell.load_grid.back(), kLoadMax);
    EXPECT_GE(cell.slew_grid.size(), 7u);
    EXPECT_GE(cell.load_grid.size(), 7u);

    std::vector<rove::GridSurface> surfaces = rove::delay_surfaces(cell);
    ASSERT_FALSE(surfaces.empty());
    for (const rove::GridSurface& surface : surfaces) {
      rove::LibertyTable table = rove::tabulate(surface.model, cell.slew_grid, cell.load_grid);
      rove::InterpolationCheck check = rove::check_interpolation(table, surface.model, surface.tolerance);
      EXPECT_TRUE(check.pass) << surface.label << " worst ratio " << check.worst_ratio;
    }
  }
}

TEST(BuildLibrary, PlaneModelsKeepTheKitIndex) {
  rove::CellTiming t = inverter_timing();
  rove::Surface plane = [](double s, double l) { return 5 * ps + 0.3 * s + 4e3 * l; };
  t.arcs[0].delay_rise = t.arcs[0].delay_fall = t.arcs[0].transition_rise = t.arcs[0].transition_fall = plane;
  rove::Library library = build({inverter_view()}, {t});
  EXPECT_EQ(library.cells[0].slew_grid, kKitIndex.slews);
  EXPECT_EQ(library.cells[0].load_grid, kKitIndex.loads);
}

TEST(BuildLibrary, RefinedGridKeepsEveryKitIndexPoint) {
  rove::Library library = reference();
  for (const rove::Cell& cell : library.cells) {
    for (double slew : kKitIndex.slews)
      EXPECT_NE(std::find(cell.slew_grid.begin(), cell.slew_grid.end(), slew), cell.slew_grid.end()) << slew;
    for (double load : kKitIndex.loads)
      EXPECT_NE(std::find(cell.load_grid.begin(), cell.load_grid.end(), load), cell.load_grid.end()) << load;
  }
}

// The kit's own sg13g2_buf_8 index is its delay index scaled to 2.4 pF
TEST(BuildLibrary, StartGridScalesTheKitLoadsToTheCell) {
  rove::CellTiming buffer = timing("sg13g2_buf_8");
  buffer.load_max = 2400 * fF;
  rove::Grid grid = rove::start_grid(kKitIndex, buffer);
  EXPECT_EQ(grid.slews, kKitIndex.slews);
  const double expected[] = {1, 187.2, 312, 518.4, 864, 1440, 2400};
  ASSERT_EQ(grid.loads.size(), 7u);
  for (size_t j = 0; j < 7; ++j) EXPECT_NEAR(grid.loads[j], expected[j] * fF, 1e-9 * expected[j] * fF) << j;
  EXPECT_EQ(grid.loads.back(), 2400 * fF);

  rove::CellTiming higher_floor = timing("sg13g2_inv_1");
  higher_floor.load_min = 2 * fF;
  EXPECT_EQ(rove::start_grid(kKitIndex, higher_floor).loads.front(), 2 * fF);
}

TEST(BuildLibrary, GridPointOutsideTheCharacterisedRangeFails) {
  rove::DelayIndex wide_slew = kKitIndex;
  wide_slew.slews.back() = kSlewMax * 1.00001;
  expect_fatal([&] { build_from(wide_slew, inverter_view(), inverter_timing()); },
               "outside the characterised slew range");
  rove::DelayIndex low_slew = kKitIndex;
  low_slew.slews.front() = kSlewMin * 0.99999;
  expect_fatal([&] { build_from(low_slew, inverter_view(), inverter_timing()); },
               "outside the characterised slew range");

  // scaled to 10 fF the kit's second load is 0.78 fF, below the cell's least
  rove::CellTiming small = inverter_timing();
  small.load_max = 10 * fF;
  expect_fatal([&] { build_from(kKitIndex, inverter_view(), small); }, "outside the characterised load range");

  rove::DelayIndex just_inside = kKitIndex;
  just_inside.slews.back() = kSlewMax * (1 + 0.5e-6);
  EXPECT_NO_THROW(build_from(just_inside, inverter_view(), inverter_timing()));
}

TEST(BuildLibrary, CurvedModelsRefineTheGrid) {
  rove::CellTiming t = inverter_timing();
  t.arcs[0].delay_rise = [](double s, double l) { return 5 * ps + 40 * ps * std::sqrt(s / (10 * ps)) * (1 + l / fF); };
  rove::Library library = build({inverter_view()}, {t});
  EXPECT_GT(points(library.cells[0]), 14u);
}

TEST(ArcTolerance, FullUpToARatioOfPointSixThenScaledToZeroAtPointNine) {
  EXPECT_DOUBLE_EQ(rove::arc_tolerance(0.2).pct, 1.5);
  EXPECT_DOUBLE_EQ(rove::arc_tolerance(0.6).ps, 0.5);
  rove::Tolerance scaled = rove::arc_tolerance(0.71);
  EXPECT_NEAR(scaled.pct, 0.95, 1e-9);
  EXPECT_NEAR(scaled.ps, 0.95 / 3, 1e-9);
  EXPECT_GT(rove::tolerance_scale(0.899), 0);
  EXPECT_LE(rove::tolerance_scale(0.9), 0);
  expect_fatal([] { rove::arc_tolerance(0.9); }, "0.90 of the bound leaves no interpolation margin");
}

// A one-cell surface with a bump at its midpoint, just below and just above the tolerance
// that a ratio of 0.71 leaves, on the percent limit and on the picosecond floor
TEST(ArcTolerance, JustInsideAndJustPastTheScaledLimit) {
  const rove::Tolerance tolerance = rove::arc_tolerance(0.71);
  const std::vector<double> slews = {20 * ps, 200 * ps}, loads = {2 * fF, 20 * fF};
  auto bumped = [](double base, double height) {
    return rove::Surface([=](double s, double l) {
      double u = std::log(s / (20 * ps)) / std::log(10.0), v = std::log(l / (2 * fF)) / std::log(10.0);
      return base + height * 16 * u * (1 - u) * v * (1 - v);
    });
  };
  auto refined = [&](double base, double height) {
    rove::Grid grid = rove::refine_grid({{bumped(base, height), tolerance, "bump"}}, slews, loads);
    return grid.slews.size() + grid.loads.size() > 4;
  };
  auto passes = [&](double base, double height) {
    rove::Surface model = bumped(base, height);
    return rove::check_interpolation(rove::tabulate(model, slews, loads), model, tolerance).pass;
  };

  double percent = 100 * ps * tolerance.pct / 100;
  EXPECT_FALSE(refined(100 * ps, 0.99 * percent));
  EXPECT_TRUE(passes(100 * ps, 0.99 * percent));
  EXPECT_TRUE(refined(100 * ps, 1.01 * percent));
  EXPECT_FALSE(passes(100 * ps, 1.01 * percent));

  double floor = tolerance.ps * ps;
  EXPECT_FALSE(refined(10 * ps, 0.99 * floor));
  EXPECT_TRUE(passes(10 * ps, 0.99 * floor));
  EXPECT_TRUE(refined(10 * ps, 1.01 * floor));
  EXPECT_FALSE(passes(10 * ps, 1.01 * floor));
}

// One quantity curved and the other a plane, so that only the curved one's ratio matters
TEST(ArcTolerance, LargerHeldOutRatioGivesAFinerGrid) {
  auto grid_points = [](bool curved_transition, double delay_ratio, double transition_ratio) {
    rove::CellTiming t = inverter_timing();
    rove::ArcTiming& a = t.arcs[0];
    rove::Surface plane = [](double s, double l) { return 5 * ps + 0.3 * s + 4e3 * l; };
    rove::Surface curved = sample::gate(15 * ps, 9e3);
    a.delay_rise = a.delay_fall = curved_transition ? plane : curved;
    a.transition_rise = a.transition_fall = curved_transition ? curved : plane;
    a.delay_ratio = delay_ratio;
    a.transition_ratio = transition_ratio;
    return points(build({inverter_view()}, {t}).cells[0]);
  };
  size_t delay = grid_points(false, 0.2, 0.2), transition = grid_points(true, 0.2, 0.2);
  EXPECT_GT(grid_points(false, 0.8, 0.2), delay);
  EXPECT_GT(grid_points(true, 0.2, 0.8), transition);
  EXPECT_EQ(grid_points(false, 0.6, 0.8), delay);
  EXPECT_EQ(grid_points(true, 0.8, 0.6), transition);
}

// The written default takes the smallest tolerance among its states
TEST(ArcTolerance, DefaultArcTakesTheTightestState) {
  rove::CellTiming t = aoi_timing();
  t.arcs[3].delay_ratio = 0.75;
  t.arcs[4].transition_ratio = 0.8;
  rove::Cell cell = rove::build_cell(aoi_view(), t);
  std::vector<rove::TimingArc> arcs = rove::arcs_with_defaults(cell.pins[3]);
  const rove::TimingArc& fallback = arcs.back();
  ASSERT_TRUE(fallback.related_pin == "B1" && fallback.when.empty());
  EXPECT_NEAR(fallback.delay_tolerance.pct, rove::arc_tolerance(0.75).pct, 1e-12);
  EXPECT_NEAR(fallback.transition_tolerance.ps, rove::arc_tolerance(0.8).ps, 1e-12);
  EXPECT_DOUBLE_EQ(arcs[0].delay_tolerance.pct, 1.5);

  t.arcs[2].delay_ratio = 0.9;
  expect_fatal([&] { rove::build_cell(aoi_view(), t); }, "leaves no interpolation margin");
}

// A step that no grid resolves leaves its cell out, named with the worst midpoint
TEST(BuildLibrary, CellPastTheGridCapIsLeftOutAndListed) {
  rove::CellTiming step = aoi_timing();
  step.arcs[1].delay_fall = [](double s, double l) { return (s < 300 * ps ? 40 * ps : 80 * ps) + 1e3 * l; };
  std::vector<rove::LeftOut> left_out;
  rove::Library library = build({inverter_view(), aoi_view()}, {inverter_timing(), step}, &left_out);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_EQ(left_out[0].cell, "sg13g2_a21oi_1");
  EXPECT_NE(left_out[0].reason.find("would pass " + std::to_string(rove::kMostGridPoints) + " points; worst midpoint"), std::string::npos) << left_out[0].reason;
  EXPECT_NE(left_out[0].reason.find("A2 to Y"), std::string::npos) << left_out[0].reason;
  ASSERT_EQ(library.cells.size(), 1u);
  EXPECT_EQ(library.cells[0].name, "sg13g2_inv_1");
}

TEST(BuildLibrary, MissingPinCapacitanceFails) {
  rove::CellTiming t = aoi_timing();
  t.pins.erase("A2");
  expect_fatal([&] { build({aoi_view()}, {t}); }, "pin A2 has no measured capacitance");
  rove::CellTiming z = ebufn_timing();
  z.pins.erase("Z");
  expect_fatal([&] { build({ebufn_view()}, {z}); }, "pin Z has no measured capacitance");
}

TEST(BuildLibrary, MissingOrExtraTimingFails) {
  expect_fatal([&] { build({inverter_view(), aoi_view()}, {inverter_timing()}); }, "timing for 1 cells");
  expect_fatal([&] { build({inverter_view()}, {aoi_timing()}); }, "sg13g2_inv_1 has no timing");
  expect_fatal([&] { build({inverter_view(), inverter_view()}, {inverter_timing(), inverter_timing()}); },
               "given twice");
  expect_fatal([&] { build({}, {}); }, "no cells");
}

// An inverter to 300 fF on the kit index and a buffer to 2.4 pF whose curve adds points
TEST(BuildLibrary, CellsOfDifferentRangesGetTheirOwnGridsAndTemplates) {
  rove::CellTiming inverter = inverter_timing();
  rove::Surface plane = [](double s, double l) { return 5 * ps + 0.3 * s + 4e3 * l; };
  inverter.arcs[0].delay_rise = inverter.arcs[0].delay_fall = plane;
  inverter.arcs[0].transition_rise = inverter.arcs[0].transition_fall = plane;
  rove::CellView buffer_view{"sg13g2_buf_8", 19.9584, {{"A", "input"}, {"X", "output"}}, {{"X", "A"}}, {}, {}};
  rove::CellTiming buffer = timing("sg13g2_buf_8");
  buffer.load_max = 2400 * fF;
  buffer.pins["A"] = cap(3.1, 3.0);
  buffer.arcs.push_back(arc("A", "X", {}, 35, 38, 0.9e3, 0.7e3, "positive_unate"));

  rove::Library library = build({inverter_view(), buffer_view}, {inverter, buffer});
  const rove::Cell& narrow = library.cells[0];
  const rove::Cell& wide = library.cells[1];
  EXPECT_EQ(narrow.load_grid, kKitIndex.loads);
  EXPECT_EQ(wide.load_grid.back(), 2400 * fF);
  ASSERT_NE(points(wide), points(narrow));
  EXPECT_DOUBLE_EQ(wide.pins[1].max_capacitance, 2400 * fF);

  std::string text = rove::write_liberty(library);
  size_t templates = 0;
  for (size_t at = text.find("lu_table_template (rove_delay_"); at != std::string::npos;
       at = text.find("lu_table_template (rove_delay_", at + 1))
    ++templates;
  EXPECT_EQ(templates, 2u);

  rove::test::ScratchFolder folder("views_ranges");
  rove::write_text_atomic(folder / "ranges.lib", text);
  rove::WrittenLibrary written = rove::read_written_liberty(folder / "ranges.lib");
  const rove::LibertyTable& wide_table = find_arc(written.cell("sg13g2_buf_8").pin("X"), "A", "").tables.at("cell_fall");
  const rove::LibertyTable& narrow_table = find_arc(written.cell("sg13g2_inv_1").pin("Y"), "A", "").tables.at("cell_fall");
  ASSERT_EQ(wide_table.index_2.size(), wide.load_grid.size());
  EXPECT_NEAR(wide_table.index_2.back(), 2400 * fF, 1e-6 * 2400 * fF);
  EXPECT_TRUE(std::any_of(wide_table.index_2.begin(), wide_table.index_2.end(),
                          [](double load) { return std::fabs(load - 187.2 * fF) < 1e-6 * 187.2 * fF; }));
  EXPECT_NEAR(narrow_table.index_2.back(), kLoadMax, 1e-6 * kLoadMax);
  EXPECT_NEAR(written.cell("sg13g2_buf_8").pin("X").max_capacitance, 2400 * fF, 1e-6 * 2400 * fF);
}

// xor2 A with B low follows A and with B high inverts it; the first state is slower on the
// rise and the second on the fall, so the default takes an edge from each
TEST(BuildLibrary, NonUnateDefaultHoldsTheSlowerStateOfEachEdgeInEitherOrder) {
  rove::CellView view{"sg13g2_xor2_1", 10.8864, {{"A", "input"}, {"B", "input"}, {"X", "output"}}, {{"X", "(A^B)"}}, {}, {}};
  rove::ArcTiming follows = arc("A", "X", {{"B", 0}}, 40, 20, 6e3, 3e3, "positive_unate");
  rove::ArcTiming inverts = arc("A", "X", {{"B", 1}}, 25, 35, 4e3, 5e3, "negative_unate");

  for (bool follows_first : {true, false}) {
    rove::CellTiming t = timing("sg13g2_xor2_1");
    t.pins["A"] = cap(4.4, 4.9);
    t.pins["B"] = cap(4.6, 4.5);
    t.arcs = follows_first ? std::vector<rove::ArcTiming>{follows, inverts} : std::vector<rove::ArcTiming>{inverts, follows};
    rove::Library library = build({view}, {t});
    rove::WrittenLibrary written = rove::parse_written_liberty(rove::write_liberty(library), "built.lib");
    const rove::WrittenPin& x = written.cell("sg13g2_xor2_1").pin("X");
    const rove::WrittenArc& low = find_arc(x, "A", "!B");
    const rove::WrittenArc& high = find_arc(x, "A", "B");
    const rove::WrittenArc& fallback = find_arc(x, "A", "");
    EXPECT_EQ(low.timing_sense, "positive_unate");
    EXPECT_EQ(high.timing_sense, "negative_unate");
    EXPECT_EQ(fallback.timing_sense, "non_unate");

    const rove::LibertyTable& rise = fallback.tables.at("cell_rise");
    const rove::LibertyTable& fall = fallback.tables.at("cell_fall");
    for (size_t i = 0; i < rise.index_1.size(); ++i)
      for (size_t j = 0; j < rise.index_2.size(); ++j) {
        EXPECT_EQ(rise.values[i][j], low.tables.at("cell_rise").values[i][j]) << i << "," << j;
        EXPECT_GT(rise.values[i][j], high.tables.at("cell_rise").values[i][j]) << i << "," << j;
        EXPECT_EQ(fall.values[i][j], high.tables.at("cell_fall").values[i][j]) << i << "," << j;
        EXPECT_GT(fall.values[i][j], low.tables.at("cell_fall").values[i][j]) << i << "," << j;
      }
  }
}

TEST(BuildLibrary, BrokenArcsFail) {
  rove::CellTiming twice = aoi_timing();
  twice.arcs.push_back(twice.arcs[2]);
  expect_fatal([&] { build({aoi_view()}, {twice}); }, "given twice");

  rove::CellTiming unnamed = aoi_timing();
  unnamed.arcs[2].side_state.clear();
  expect_fatal([&] { build({aoi_view()}, {unnamed}); }, "names none");

  rove::CellTiming no_transition = inverter_timing();
  no_transition.arcs[0].transition_fall = nullptr;
  expect_fatal([&] { build({inverter_view()}, {no_transition}); },
               "arc A to Y (combinational) has a fall delay without its transition model");
  rove::CellTiming no_delay = inverter_timing();
  no_delay.arcs[0].delay_rise = nullptr;
  expect_fatal([&] { build({inverter_view()}, {no_delay}); }, "has a rise transition without its delay model");
  rove::CellTiming no_edge = inverter_timing();
  rove::ArcTiming& empty = no_edge.arcs[0];
  empty.delay_rise = empty.delay_fall = empty.transition_rise = empty.transition_fall = nullptr;
  expect_fatal([&] { build({inverter_view()}, {no_edge}); }, "arc A to Y (combinational) has no edge");

  rove::CellTiming stray = inverter_timing();
  stray.arcs[0].output = "X";
  expect_fatal([&] { build({inverter_view()}, {stray}); }, "ends at no output");

  rove::CellTiming not_finite = inverter_timing();
  not_finite.arcs[0].delay_fall = [](double s, double) { return s > 1e-9 ? NAN : 1e-11; };
  expect_fatal([&] { build({inverter_view()}, {not_finite}); }, "not finite");
}

TEST(BuildLibrary, HeaderRepeatsTheShippedTypicalHeader) {
  ASSERT_TRUE(fs::exists(shipped_typical())) << "PDK_ROOT must hold ihp-sg13g2: " << shipped_typical();
  rove::HeaderFacts shipped = rove::read_header_facts(shipped_typical());
  std::vector<rove::LeftOut> left_out;
  rove::Library library =
      rove::build_library("tt", 1.2, 25, shipped, kKitIndex, {inverter_view()}, {inverter_timing()}, left_out);
  rove::HeaderFacts ours = rove::parse_header_facts(rove::write_liberty(library), "built.lib");
  EXPECT_EQ(ours.time_unit, shipped.time_unit);
  EXPECT_EQ(ours.capacitive_load_unit_value, shipped.capacitive_load_unit_value);
  EXPECT_EQ(ours.capacitive_load_unit_name, shipped.capacitive_load_unit_name);
  EXPECT_EQ(ours.input_threshold_pct_rise, shipped.input_threshold_pct_rise);
  EXPECT_EQ(ours.output_threshold_pct_fall, shipped.output_threshold_pct_fall);
  EXPECT_EQ(ours.slew_lower_threshold_pct_rise, shipped.slew_lower_threshold_pct_rise);
  EXPECT_EQ(ours.slew_upper_threshold_pct_fall, shipped.slew_upper_threshold_pct_fall);
  EXPECT_EQ(ours.slew_derate_from_library, shipped.slew_derate_from_library);
}

TEST(WriteVerilogCell, SpecifyDelayIsTheTableAtTheMiddleGridPoint) {
  rove::Library library = reference();
  std::string text = rove::write_verilog_cell(library, "sg13g2_a21oi_1");
  rove::WrittenLibrary written = rove::parse_written_liberty(rove::write_liberty(library), "built.lib");
  const rove::WrittenArc& a1 = find_arc(written.cell("sg13g2_a21oi_1").pin("Y"), "A1", "");
  const rove::LibertyTable& rise = a1.tables.at("cell_rise");
  const rove::LibertyTable& fall = a1.tables.at("cell_fall");
  size_t i = (rise.index_1.size() - 1) / 2, j = (rise.index_2.size() - 1) / 2;
  char expected[96];
  std::snprintf(expected, sizeof expected, "(A1 => Y) = (%.6g, %.6g);", rise.values[i][j] * 1e9,
                fall.values[i][j] * 1e9);
  EXPECT_NE(text.find(expected), std::string::npos) << expected << "\n" << text;
  expect_fatal([&] { rove::write_verilog_cell(library, "sg13g2_nokit_1"); }, "no cell sg13g2_nokit_1");
}

TEST(WriteVerilogCell, IcarusAcceptsEveryCellWithSpecify) {
  ASSERT_EQ(std::system("command -v iverilog > /dev/null"), 0) << "Icarus Verilog (iverilog) is not on PATH";
  rove::Library library = reference();
  rove::test::ScratchFolder folder("views_builder");
  std::string modules;
  for (const rove::Cell& cell : library.cells) modules += rove::write_verilog_cell(library, cell.name);
  rove::write_text_atomic(folder / "cells.v", modules);
  std::string command = "cd '" + folder.path().string() + "' && iverilog -gspecify -o cells.vvp cells.v > iverilog.log 2>&1";
  int status = std::system(command.c_str());
  std::string log = rove::read_text(folder / "iverilog.log");
  EXPECT_EQ(status, 0) << log;
  EXPECT_TRUE(log.empty()) << log;
}

// Partial arcs

TEST(PartialArcs, ClearAndPresetKeepTheirOneEdge) {
  rove::Library library = build({flip_flop_view()}, {flip_flop_timing()});
  rove::WrittenLibrary written = rove::parse_written_liberty(rove::write_liberty(library), "built.lib");
  const rove::WrittenCell& cell = written.cell("sg13g2_dfrbp_1");
  const rove::WrittenArc& clear = find_arc(cell.pin("Q"), "RESET_B", "", "clear");
  ASSERT_EQ(clear.tables.size(), 2u);
  EXPECT_TRUE(clear.tables.count("cell_fall") && clear.tables.count("fall_transition"));
  const rove::WrittenArc& preset = find_arc(cell.pin("Q_N"), "RESET_B", "", "preset");
  ASSERT_EQ(preset.tables.size(), 2u);
  EXPECT_TRUE(preset.tables.count("cell_rise") && preset.tables.count("rise_transition"));
  EXPECT_EQ(find_arc(cell.pin("Q"), "CLK", "", "rising_edge").tables.size(), 4u);
}

// OpenSTA warns about a disable arc without transition tables, so it has them like any arc
TEST(PartialArcs, DisableArcNeedsItsTransitions) {
  rove::WrittenLibrary written = rove::parse_written_liberty(rove::write_liberty(reference()), "built.lib");
  const rove::WrittenArc& disable = find_arc(written.cell("sg13g2_ebufn_2").pin("Z"), "TE_B", "", "three_state_disable");
  EXPECT_EQ(disable.tables.size(), 4u);

  // one edge of the two is enough
  rove::CellTiming rise_only = ebufn_timing();
  rise_only.arcs[2].delay_fall = rise_only.arcs[2].transition_fall = nullptr;
  rove::WrittenLibrary one = rove::parse_written_liberty(rove::write_liberty(build({ebufn_view()}, {rise_only})), "built.lib");
  const rove::WrittenArc& to_z = find_arc(one.cell("sg13g2_ebufn_2").pin("Z"), "TE_B", "", "three_state_disable");
  ASSERT_EQ(to_z.tables.size(), 2u);
  EXPECT_TRUE(to_z.tables.count("cell_rise") && to_z.tables.count("rise_transition"));

  rove::CellTiming without_transition = ebufn_timing();
  without_transition.arcs[2].transition_fall = nullptr;
  expect_fatal([&] { build({ebufn_view()}, {without_transition}); },
               "arc TE_B to Z (three_state_disable when A) has a fall delay without its transition model");
  rove::CellTiming no_edge = ebufn_timing();
  no_edge.arcs[2].delay_rise = no_edge.arcs[2].delay_fall = nullptr;
  no_edge.arcs[2].transition_rise = no_edge.arcs[2].transition_fall = nullptr;
  expect_fatal([&] { build({ebufn_view()}, {no_edge}); }, "arc TE_B to Z (three_state_disable when A) has no edge");
}

// A disable arc's transition tables take their tolerance from its ratio like any arc's
TEST(PartialArcs, DisableArcTakesItsTransitionTolerance) {
  rove::CellTiming t = ebufn_timing();
  t.arcs[2].transition_ratio = 0.85;
  EXPECT_NO_THROW(build({ebufn_view()}, {t}));
  t.arcs[2].transition_ratio = 0.95;
  expect_fatal([&] { build({ebufn_view()}, {t}); }, "leaves no interpolation margin");
}

// Two side states of a clear arc, fall only, the slower first and then second
TEST(PartialArcs, DefaultOfStatesThatAllLackAnEdgeHasNoSuchTable) {
  for (bool slower_first : {true, false}) {
    rove::CellTiming t = flip_flop_timing();
    rove::ArcTiming slow = t.arcs[1], fast = t.arcs[1];
    slow.side_state = {{"D", 0}};
    fast.side_state = {{"D", 1}};
    fast.delay_fall = sample::gate(90 * ps, 3.0e3);
    t.arcs[1] = slower_first ? slow : fast;
    t.arcs.push_back(slower_first ? fast : slow);
    rove::Cell cell = rove::build_cell(flip_flop_view(), t);
    std::vector<rove::TimingArc> arcs = rove::arcs_with_defaults(cell.pins[0]);
    const rove::TimingArc& fallback = arcs.back();
    ASSERT_TRUE(fallback.timing_type == "clear" && fallback.when.empty());
    EXPECT_FALSE(fallback.tables.cell_rise);
    EXPECT_FALSE(fallback.tables.rise_transition);
    ASSERT_TRUE(fallback.tables.cell_fall);
    EXPECT_DOUBLE_EQ(fallback.tables.cell_fall(100 * ps, 10 * fF), slow.delay_fall(100 * ps, 10 * fF));
    EXPECT_GT(slow.delay_fall(100 * ps, 10 * fF), fast.delay_fall(100 * ps, 10 * fF));

    rove::Library library = build({flip_flop_view()}, {t});
    rove::WrittenLibrary written = rove::parse_written_liberty(rove::write_liberty(library), "built.lib");
    EXPECT_EQ(find_arc(written.cell("sg13g2_dfrbp_1").pin("Q"), "RESET_B", "", "clear").tables.size(), 2u);
  }

  rove::CellTiming uneven = flip_flop_timing();
  rove::ArcTiming other = uneven.arcs[1];
  uneven.arcs[1].side_state = {{"D", 0}};
  other.side_state = {{"D", 1}};
  other.delay_rise = sample::gate(100 * ps, 3.0e3);
  other.transition_rise = sample::transition(2 * ps, 3.0e3);
  uneven.arcs.push_back(other);
  rove::Cell cell = rove::build_cell(flip_flop_view(), uneven);
  expect_fatal([&] { rove::arcs_with_defaults(cell.pins[0]); }, "has cell_rise in some side states only");
}

// Three-state index

TEST(ThreeStateIndex, OffsetsAreTheThreeStateOutputsOwnCapacitance) {
  rove::Cell ebufn = rove::build_cell(ebufn_view(), ebufn_timing());
  const rove::Pin& z = ebufn.pins[0];
  EXPECT_DOUBLE_EQ(z.rise_load_offset, 4.5 * fF);
  EXPECT_DOUBLE_EQ(z.fall_load_offset, 7.4 * fF);
  EXPECT_DOUBLE_EQ(ebufn.pins[1].rise_load_offset, 0.0);
  EXPECT_DOUBLE_EQ(ebufn.pins[2].fall_load_offset, 0.0);
  rove::Cell inverter = rove::build_cell(inverter_view(), inverter_timing());
  EXPECT_DOUBLE_EQ(inverter.pins[1].rise_load_offset, 0.0);
  EXPECT_DOUBLE_EQ(inverter.pins[1].fall_load_offset, 0.0);
}

// Z's rise capacitance below its fall capacitance and then above it, so that neither edge
// can take the other's offset unseen
TEST(ThreeStateIndex, EachTableIsIndexedByItsOwnEdgesTotalLoad) {
  for (bool rise_smaller : {true, false}) {
    rove::CellTiming t = ebufn_timing();
    t.pins["Z"] = rise_smaller ? cap(4.5, 7.4) : cap(7.4, 4.5);
    rove::Library library = build({ebufn_view()}, {t});
    const rove::Cell& cell = library.cells[0];
    const rove::Pin& z = cell.pins[0];
    std::string text = rove::write_liberty(library);
    rove::WrittenLibrary written = rove::parse_written_liberty(text, "built.lib");
    const rove::WrittenPin& read = written.cell("sg13g2_ebufn_2").pin("Z");
    EXPECT_NEAR(read.max_capacitance, kLoadMax, 1e-6 * kLoadMax);

    // the template stays on the external load
    char first_load[32];
    std::snprintf(first_load, sizeof first_load, "index_2 (\"%.7g, ", kLoadMin / 1e-12);
    size_t template_at = text.find("lu_table_template (rove_delay_");
    EXPECT_EQ(text.find("index_2", template_at), text.find(first_load, template_at));

    std::vector<rove::TimingArc> arcs = rove::arcs_with_defaults(z);
    int tables = 0;
    for (const rove::TimingArc& arc : arcs) {
      const rove::WrittenArc& match = find_arc(read, arc.related_pin, arc.when, arc.timing_type);
      for (const auto& [name, model] : {std::pair<std::string, const rove::Surface*>{"cell_rise", &arc.tables.cell_rise},
                                        {"rise_transition", &arc.tables.rise_transition},
                                        {"cell_fall", &arc.tables.cell_fall},
                                        {"fall_transition", &arc.tables.fall_transition}}) {
        if (!*model) continue;
        double offset = name.find("rise") != std::string::npos ? z.rise_load_offset : z.fall_load_offset;
        EXPECT_DOUBLE_EQ(offset, name.find("rise") != std::string::npos ? t.pins["Z"].rise : t.pins["Z"].fall);
        const rove::LibertyTable& table = match.tables.at(name);
        ASSERT_EQ(table.index_2.size(), cell.load_grid.size());
        rove::LibertyTable external = rove::without_load_offset(table, offset);
        for (size_t j = 0; j < cell.load_grid.size(); ++j) {
          EXPECT_NEAR(table.index_2[j], cell.load_grid[j] + offset, 1e-6 * (cell.load_grid[j] + offset)) << name;
          EXPECT_NEAR(external.index_2[j], cell.load_grid[j], 1e-6 * (cell.load_grid[j] + offset)) << name;
        }
        for (size_t i = 0; i < table.index_1.size(); ++i)
          for (size_t j = 0; j < table.index_2.size(); ++j) {
            double expected = (*model)(external.index_1[i], external.index_2[j]);
            EXPECT_NEAR(external.values[i][j], expected, 1e-6 * expected) << name << " " << i << "," << j;
          }
        const rove::Tolerance& tolerance =
            name.find("transition") != std::string::npos ? arc.transition_tolerance : arc.delay_tolerance;
        rove::InterpolationCheck check = rove::check_interpolation(external, *model, tolerance);
        EXPECT_TRUE(check.pass) << name << " " << check.worst_ratio;
        ++tables;
      }
    }
    EXPECT_EQ(tables, 12);
  }
}

// The grid and the Verilog delays stay on the external load
TEST(ThreeStateIndex, GridAndVerilogDelaysUseTheExternalLoad) {
  rove::Library library = reference();
  const rove::Cell& cell = library.cells[2];
  EXPECT_DOUBLE_EQ(cell.load_grid.front(), kLoadMin);
  EXPECT_DOUBLE_EQ(cell.load_grid.back(), kLoadMax);
  std::string text = rove::write_verilog_cell(library, "sg13g2_ebufn_2");
  double s = cell.slew_grid[(cell.slew_grid.size() - 1) / 2], l = cell.load_grid[(cell.load_grid.size() - 1) / 2];
  const rove::CellTiming timing = ebufn_timing();
  const rove::ArcTiming& a = timing.arcs[0];
  char expected[96];
  std::snprintf(expected, sizeof expected, "(A => Z) = (%.6g, %.6g);", a.delay_rise(s, l) * 1e9, a.delay_fall(s, l) * 1e9);
  EXPECT_NE(text.find(expected), std::string::npos) << expected << "\n" << text;
}

// ff group and clock

TEST(FlipFlopView, FfGroupClockAndThreeStatePinReadBackAsDescribed) {
  std::vector<rove::CellView> views = {ebufn_view(), flip_flop_view()};
  std::vector<rove::CellTiming> timings = {ebufn_timing(), flip_flop_timing()};
  rove::Library library = build(views, timings);
  rove::test::ScratchFolder folder("views_flip_flop");
  rove::write_text_atomic(folder / "ff.lib", rove::write_liberty(library));
  rove::WrittenLibrary written = rove::read_written_liberty(folder / "ff.lib");

  const rove::WrittenCell& flip_flop = written.cell("sg13g2_dfrbp_1");
  const rove::FlipFlop& described = *views[1].ff;
  ASSERT_TRUE(flip_flop.ff.has_value());
  EXPECT_EQ(flip_flop.ff->state, described.state);
  EXPECT_EQ(flip_flop.ff->inverted_state, described.inverted_state);
  EXPECT_EQ(flip_flop.ff->next_state, described.next_state);
  EXPECT_EQ(flip_flop.ff->clocked_on, described.clocked_on);
  EXPECT_EQ(flip_flop.ff->clear, described.clear);
  EXPECT_EQ(flip_flop.ff->preset, described.preset);
  for (const auto& [name, direction] : views[1].pins) {
    EXPECT_EQ(flip_flop.pin(name).direction, direction) << name;
    EXPECT_EQ(flip_flop.pin(name).clock, name == "CLK") << name;
  }
  EXPECT_EQ(flip_flop.pin("Q").function, "IQ");
  EXPECT_EQ(flip_flop.pin("Q_N").function, "IQN");

  const rove::WrittenPin& z = written.cell("sg13g2_ebufn_2").pin("Z");
  EXPECT_EQ(z.function, views[0].functions.at("Z"));
  EXPECT_EQ(z.three_state, views[0].three_state.at("Z"));
  const rove::PinCap& measured = timings[0].pins.at("Z");
  EXPECT_NEAR(z.rise_capacitance, measured.rise, 1e-6 * measured.rise);
  EXPECT_NEAR(z.fall_capacitance, measured.fall, 1e-6 * measured.fall);
  EXPECT_NEAR(z.fall_capacitance_range.first, measured.fall_range.first, 1e-6 * measured.fall);
  EXPECT_FALSE(written.cell("sg13g2_ebufn_2").ff.has_value());
}

TEST(FlipFlopView, ClockedOnMustNameOneInput) {
  rove::CellView inverted = flip_flop_view();
  inverted.ff->clocked_on = "!CLK";
  rove::Cell cell = rove::build_cell(inverted, flip_flop_timing());
  EXPECT_TRUE(cell.pins[2].clock);
  EXPECT_FALSE(cell.pins[3].clock);

  for (const char* clocked_on : {"CK", "Q", "CLK*D"}) {
    rove::CellView view = flip_flop_view();
    view.ff->clocked_on = clocked_on;
    expect_fatal([&] { rove::build_cell(view, flip_flop_timing()); }, "must name one input of the cell");
  }
  rove::CellView unclocked = flip_flop_view();
  unclocked.ff->clocked_on.clear();
  expect_fatal([&] { rove::build_cell(unclocked, flip_flop_timing()); }, "ff clocked_on is empty");
}

// Z follows A while TE_B is low and floats while it is high; Q takes D on a rising CLK and
// clears while RESET_B is low
TEST(WriteVerilogCell, IcarusSimulatesTheThreeStateBufferAndTheFlipFlop) {
  ASSERT_EQ(std::system("command -v iverilog > /dev/null"), 0) << "Icarus Verilog (iverilog) is not on PATH";
  ASSERT_EQ(std::system("command -v vvp > /dev/null"), 0) << "Icarus Verilog (vvp) is not on PATH";
  rove::Library library = build({ebufn_view(), flip_flop_view()}, {ebufn_timing(), flip_flop_timing()});
  std::string modules = rove::write_verilog_cell(library, "sg13g2_ebufn_2") +
                        rove::write_verilog_cell(library, "sg13g2_dfrbp_1");
  EXPECT_NE(modules.find("  bufif0 (Z, A, TE_B);\n"), std::string::npos) << modules;

  const std::vector<std::pair<std::string, std::string>> steps = {
      {"TE_B = 0; A = 0;", "Z !== 1'b0"},
      {"A = 1;", "Z !== 1'b1"},
      {"TE_B = 1;", "Z !== 1'bz"},
      {"A = 0;", "Z !== 1'bz"},
      {"TE_B = 0;", "Z !== 1'b0"},
      {"CLK = 0; D = 1; RESET_B = 0;", "Q !== 1'b0 || Q_N !== 1'b1"},
      {"RESET_B = 1;", "Q !== 1'b0"},
      {"CLK = 1;", "Q !== 1'b1 || Q_N !== 1'b0"},
      {"CLK = 0; D = 0;", "Q !== 1'b1"},
      {"CLK = 1;", "Q !== 1'b0 || Q_N !== 1'b1"},
      {"CLK = 0; D = 1;", "Q !== 1'b0"},
      {"CLK = 1;", "Q !== 1'b1"},
      {"RESET_B = 0;", "Q !== 1'b0 || Q_N !== 1'b1"},
      {"CLK = 0;", "Q !== 1'b0"},
      {"CLK = 1;", "Q !== 1'b0"}};
  std::string bench = "`timescale 1ns/1ps\nmodule bench;\n  reg A, TE_B, CLK, D, RESET_B;\n  wire Z, Q, Q_N;\n"
                      "  sg13g2_ebufn_2 buffer (.Z(Z), .A(A), .TE_B(TE_B));\n"
                      "  sg13g2_dfrbp_1 register (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B));\n"
                      "  initial begin\n";
  for (size_t k = 0; k < steps.size(); ++k)
    bench += "    " + steps[k].first + "\n    #5 if (" + steps[k].second + ") $display(\"MISMATCH step " +
             std::to_string(k) + "\");\n";
  bench += "    $display(\"DONE " + std::to_string(steps.size()) + "\");\n    $finish;\n  end\nendmodule\n";

  rove::test::ScratchFolder folder("views_simulate");
  rove::write_text_atomic(folder / "cells.v", modules);
  rove::write_text_atomic(folder / "bench.v", bench);
  std::string in_folder = "cd '" + folder.path().string() + "' && ";
  int compiled = std::system((in_folder + "iverilog -gspecify -o bench.vvp cells.v bench.v > iverilog.log 2>&1").c_str());
  std::string compile_log = rove::read_text(folder / "iverilog.log");
  ASSERT_EQ(compiled, 0) << compile_log;
  EXPECT_TRUE(compile_log.empty()) << compile_log;
  int simulated = std::system((in_folder + "vvp -n bench.vvp > vvp.log 2>&1").c_str());
  std::string run_log = rove::read_text(folder / "vvp.log");
  EXPECT_EQ(simulated, 0) << run_log;
  EXPECT_EQ(run_log.find("MISMATCH"), std::string::npos) << run_log;
  EXPECT_NE(run_log.find("DONE " + std::to_string(steps.size())), std::string::npos) << run_log;
}
