#include "cells/arc_disable.hpp"
#include "cells/arc_files.hpp"
#include "cells/arc_jobs.hpp"
#include "cells/arc_measure.hpp"
#include "cells/arc_model.hpp"
#include "cells/arc_plan.hpp"
#include "cells/arc_windows.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "device/device_models.hpp"
#include "device/sweeps.hpp"
#include "stages/liberty.hpp"
#include "views/liberty_reader.hpp"
#include "../views/tool_runs.hpp"
#include "../scratch_folder.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <tuple>
#include <cstdio>
#include <functional>
#include <iostream>

using namespace rove;

namespace {

const fs::path kSource = ROVE_SOURCE_DIR;

// The committed tt models and the kit's cell descriptions, read once
struct LibertyStage : ::testing::Test {
  static inline CellLibrary library;
  static inline std::map<std::string, json> models;
  static inline HeaderFacts header;
  static inline DelayIndex index;

  static void SetUpTestSuite() {
    Kit kit = open_kit();
    library = load_cell_library(kSource / "cells/sg13g2.toml", kit);
    for (const char* cell : {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_ebufn_2", "sg13g2_dfrbp_1"})
      models[cell] = read_json(kSource / "models/tt" / (std::string(cell) + ".json"));
    header = read_header_facts(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"));
    index = read_delay_index(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"));
  }

  static json& arc_of(json& model, const std::string& key) {
    for (json& arc : model.at("arcs"))
      if (arc.at("key") == key) return arc;
    throw FatalError("no arc " + key);
  }

  // The library of the given cells at tt, each from its model file
  static Library built(const std::vector<std::string>& cells, std::vector<Missing>& missing) {
    std::vector<CellView> views;
    std::vector<CellTiming> timings;
    for (const std::string& name : cells) {
      const CellDescription& cell = library.cell(name);
      std::optional<CellTiming> timing = cell_timing(cell, models.at(name), "tt", missing);
      if (!timing) continue;
      views.push_back(cell_view(cell, library));
      timings.push_back(*timing);
    }
    std::vector<LeftOut> left_out;
    Library built_library = build_library("tt", 1.2, 25, header, index, views, timings, left_out);
    EXPECT_TRUE(left_out.empty());
    return built_library;
  }

  static ArcModel model_of(const std::string& cell, const std::string& key) {
    json model = models.at(cell);
    return ArcModel::from_json(arc_of(model, key).at("model"));
  }
};

}  // namespace

TEST_F(LibertyStage, ViewPinsFollowTheSpicePortsWithoutSupplies) {
  CellView view = cell_view(library.cell("sg13g2_a21oi_1"), library);
  ASSERT_EQ(view.pins.size(), 4u);
  EXPECT_EQ(view.pins[0], (std::pair<std::string, std::string>{"Y", "output"}));
  EXPECT_EQ(view.pins[1].first, "A1");
  EXPECT_EQ(view.pins[3], (std::pair<std::string, std::string>{"B1", "input"}));
  EXPECT_EQ(view.functions.at("Y"), "!((A1*A2)+B1)");
  EXPECT_GT(view.area, 0);
}

TEST_F(LibertyStage, EveryArcOfAPassingCellIsTaken) {
  std::vector<Missing> missing;
  std::optional<CellTiming> timing = cell_timing(library.cell("sg13g2_a21oi_1"), models.at("sg13g2_a21oi_1"), "tt", missing);
  ASSERT_TRUE(timing);
  EXPECT_TRUE(missing.empty());
  EXPECT_EQ(timing->arcs.size(), 5u);
  EXPECT_EQ(timing->pins.size(), 3u);
  EXPECT_DOUBLE_EQ(timing->slew_max, 2.5074e-9);
  EXPECT_DOUBLE_EQ(timing->load_min, 1e-15);
}

// A cell whose arc missed its gate is left out of the library and listed for the pending file
TEST_F(LibertyStage, CellWhoseArcMissesIsAbsentAndListed) {
  json saved = models.at("sg13g2_a21oi_1");
  json& arc = arc_of(models.at("sg13g2_a21oi_1"), "B1->Y:A1=1,A2=0");
  arc.at("held_out").at("passed") = false;
  arc.at("held_out").at("worst_delay").at("ratio") = 1.23;

  std::vector<Missing> missing;
  Library library_built = built({"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"}, missing);
  models.at("sg13g2_a21oi_1") = saved;

  ASSERT_EQ(missing.size(), 1u);
  EXPECT_EQ(missing[0].key, "rove:liberty:sg13g2_a21oi_1/tt/present");
  EXPECT_NE(missing[0].reason.find("B1->Y A1=1 A2=0 misses its hold-out gate: worst_delay 1.23 of the bound"),
            std::string::npos)
      << missing[0].reason;
  ASSERT_EQ(library_built.cells.size(), 2u);
  WrittenLibrary written = parse_written_liberty(write_liberty(library_built), "built.lib");
  EXPECT_THROW(written.cell("sg13g2_a21oi_1"), FatalError);
  EXPECT_NO_THROW(written.cell("sg13g2_nand2_1"));

  RunContext run;
  test::ScratchFolder root("liberty_pending");
  run.root = root;
  run.build = run.root / "build";
  write_text_atomic(run.root / "signoff/pending", "rove:liberty:sg13g2_a21oi_1/tt/present   arc B1 missed\n");
  EXPECT_EQ(report_missing(run, "liberty", missing), 0);
  write_text_atomic(run.root / "signoff/pending", "rove:liberty:sg13g2_a21oi_1/ss/present   another corner\n");
  EXPECT_EQ(report_missing(run, "liberty", missing), 1);
}

// A ratio of 0.93 passes the hold-out gate but leaves no room for interpolation
TEST_F(LibertyStage, CellWhoseArcLeavesNoMarginIsAbsentAndListed) {
  json model = models.at("sg13g2_a21oi_1");
  json& arc = arc_of(model, "B1->Y:A1=1,A2=0");
  ASSERT_TRUE(arc.at("held_out").at("passed").get<bool>());
  arc.at("held_out").at("worst_transition").at("ratio") = 0.93;
  std::vector<Missing> missing;
  EXPECT_FALSE(cell_timing(library.cell("sg13g2_a21oi_1"), model, "tt", missing));
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_EQ(missing[0].key, "rove:liberty:sg13g2_a21oi_1/tt/present");
  EXPECT_NE(missing[0].reason.find("B1->Y A1=1 A2=0 leaves no interpolation margin"), std::string::npos)
      << missing[0].reason;
  EXPECT_NE(missing[0].reason.find("worst_transition 0.93 of the bound"), std::string::npos) << missing[0].reason;

  arc.at("held_out").at("worst_transition").at("ratio") = 0.89;
  missing.clear();
  std::optional<CellTiming> kept = cell_timing(library.cell("sg13g2_a21oi_1"), model, "tt", missing);
  ASSERT_TRUE(kept);
  EXPECT_TRUE(missing.empty());
  EXPECT_DOUBLE_EQ(kept->arcs.back().transition_ratio, 0.89);
}

// A multi-stage arc is held to the larger of its held-out and dense line ratios
TEST_F(LibertyStage, ArcRatiosAreTheWorstOfHeldOutAndDenseLine) {
  json model = models.at("sg13g2_inv_1");
  json& arc = arc_of(model, "A->Y");
  double delay = arc.at("held_out").at("worst_delay").at("ratio").get<double>();
  double transition = arc.at("held_out").at("worst_transition").at("ratio").get<double>();
  ASSERT_LT(delay, 0.75);
  arc["dense_line"] = {{"worst_delay", {{"ratio", 0.75}}}, {"worst_transition", {{"ratio", 0.01}}}, {"passed", true}};
  std::vector<Missing> missing;
  std::optional<CellTiming> timing = cell_timing(library.cell("sg13g2_inv_1"), model, "tt", missing);
  ASSERT_TRUE(timing);
  EXPECT_DOUBLE_EQ(timing->arcs[0].delay_ratio, 0.75);
  EXPECT_DOUBLE_EQ(timing->arcs[0].transition_ratio, transition);

  arc.at("dense_line").at("worst_delay").at("ratio") = nullptr;
  EXPECT_THROW(cell_timing(library.cell("sg13g2_inv_1"), model, "tt", missing), FatalError);
}

// xor2 from the inverter's model in every state: A with B low follows A, with B high it
// inverts, whatever the description's non_unate says
TEST_F(LibertyStage, EachSideStateCarriesItsOwnSense) {
  const json& inverter = models.at("sg13g2_inv_1");
  json model = inverter;
  model["cell"] = "sg13g2_xor2_1";
  json pin = inverter.at("pins").at(0);
  model["pins"] = json::array();
  for (const char* name : {"A", "B"}) {
    pin["pin"] = name;
    model["pins"].push_back(pin);
  }
  model["arcs"] = json::array();
  const std::pair<const char*, const char*> states[] = {
      {"A->X:B=0", "positive_unate"}, {"A->X:B=1", "negative_unate"}, {"B->X:A=0", "positive_unate"}, {"B->X:A=1", "negative_unate"}};
  for (const auto& [key, sense] : states) {
    json arc = inverter.at("arcs").at(0);
    arc["key"] = key;
    arc["sense"] = sense;
    model["arcs"].push_back(arc);
  }

  std::vector<Missing> missing;
  std::optional<CellTiming> timing = cell_timing(library.cell("sg13g2_xor2_1"), model, "tt", missing);
  ASSERT_TRUE(timing) << (missing.empty() ? "" : missing[0].reason);
  ASSERT_EQ(timing->arcs.size(), 4u);
  for (size_t k = 0; k < 4; ++k) EXPECT_EQ(timing->arcs[k].sense, states[k].second) << states[k].first;
  EXPECT_EQ(timing->arcs[1].side_state.at("B"), 1);

  model["arcs"][1]["sense"] = "non_unate";
  EXPECT_THROW(cell_timing(library.cell("sg13g2_xor2_1"), model, "tt", missing), FatalError);
}

TEST_F(LibertyStage, CellWithAnArcMissingFromItsFileIsAbsentAndListed) {
  json model = models.at("sg13g2_nand2_1");
  json kept = json::array();
  for (const json& arc : model.at("arcs"))
    if (arc.at("key") != "B->Y:A=1") kept.push_back(arc);
  model.at("arcs") = kept;
  std::vector<Missing> missing;
  EXPECT_FALSE(cell_timing(library.cell("sg13g2_nand2_1"), model, "tt", missing));
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_EQ(missing[0].key, "rove:liberty:sg13g2_nand2_1/tt/present");
  EXPECT_NE(missing[0].reason.find("arc B->Y A=1 has no model"), std::string::npos) << missing[0].reason;
}

TEST_F(LibertyStage, GarbledModelFileFails) {
  std::vector<Missing> missing;
  json no_pins = models.at("sg13g2_inv_1");
  no_pins.erase("pins");
  EXPECT_THROW(cell_timing(library.cell("sg13g2_inv_1"), no_pins, "tt", missing), FatalError);
  json other_cell = models.at("sg13g2_inv_1");
  EXPECT_THROW(cell_timing(library.cell("sg13g2_nand2_1"), other_cell, "tt", missing), FatalError);
  json no_passed = models.at("sg13g2_inv_1");
  no_passed.at("arcs").at(0).at("held_out").erase("passed");
  EXPECT_THROW(cell_timing(library.cell("sg13g2_inv_1"), no_passed, "tt", missing), FatalError);
  json garbled_model = models.at("sg13g2_inv_1");
  garbled_model.at("arcs").at(0).at("model").at("delay").erase("rise");
  EXPECT_THROW(cell_timing(library.cell("sg13g2_inv_1"), garbled_model, "tt", missing), FatalError);
  EXPECT_TRUE(missing.empty());
}

// The written value at a grid point is the model there, on the right edge and in ns
TEST_F(LibertyStage, TableValueAtAGridPointIsTheModel) {
  std::vector<Missing> missing;
  Library library_built = built({"sg13g2_inv_1"}, missing);
  WrittenLibrary written = parse_written_liberty(write_liberty(library_built), "built.lib");
  const WrittenArc& arc = written.cell("sg13g2_inv_1").pin("Y").arcs.at(0);
  ArcModel model = model_of("sg13g2_inv_1", "A->Y");
  size_t i = 3, j = 2;
  double slew = library_built.cells[0].slew_grid[i], load = library_built.cells[0].load_grid[j];
  double rise = model.delay(Edge::rise, slew, load), fall = model.delay(Edge::fall, slew, load);
  ASSERT_GT(std::fabs(rise - fall), 0.05 * std::max(rise, fall)) << "the edges must differ for this test";
  EXPECT_NEAR(arc.tables.at("cell_rise").values[i][j], rise, 1e-5 * rise);
  EXPECT_NEAR(arc.tables.at("cell_fall").values[i][j], fall, 1e-5 * fall);
  EXPECT_NEAR(arc.tables.at("rise_transition").values[i][j], model.transition(Edge::rise, slew, load),
              1e-5 * model.transition(Edge::rise, slew, load));
}

TEST_F(LibertyStage, SpecifyDelayIsTheTableAtTheMiddleGridPoint) {
  std::vector<Missing> missing;
  Library library_built = built({"sg13g2_inv_1"}, missing);
  WrittenLibrary written = parse_written_liberty(write_liberty(library_built), "built.lib");
  const WrittenArc& arc = written.cell("sg13g2_inv_1").pin("Y").arcs.at(0);
  const LibertyTable& rise = arc.tables.at("cell_rise");
  const LibertyTable& fall = arc.tables.at("cell_fall");
  size_t i = (rise.index_1.size() - 1) / 2, j = (rise.index_2.size() - 1) / 2;
  ASSERT_GT(std::fabs(rise.values[i][j] - fall.values[i][j]), 0.05 * rise.values[i][j]);
  char expected[96];
  std::snprintf(expected, sizeof expected, "(A => Y) = (%.6g, %.6g);", rise.values[i][j] * 1e9, fall.values[i][j] * 1e9);
  std::string verilog = write_verilog_cell(library_built, "sg13g2_inv_1");
  EXPECT_NE(verilog.find(expected), std::string::npos) << expected << "\n" << verilog;
  EXPECT_NE(verilog.find("`timescale 1ns/1ps"), std::string::npos);
}

TEST_F(LibertyStage, WrittenTablesPassTheInterpolationCheck) {
  std::vector<Missing> missing;
  Library library_built = built({"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"}, missing);
  test::ScratchFolder folder("liberty_interpolation");
  write_text_atomic(folder / "good.lib", write_liberty(library_built));
  LibraryInterpolation check = check_library_interpolation(library_built, folder / "good.lib");
  EXPECT_TRUE(check.worst.pass) << check.where << " " << check.worst.worst_ratio;
  EXPECT_GT(check.worst.worst_ratio, 0);
  EXPECT_EQ(check.tables, 4 * 9);  // arcs: inv 1, nand2 2, a21oi 6 (three states and a default under B1)
  ASSERT_EQ(check.cells.size(), 3u);
  EXPECT_EQ(check.cells[2].cell, "sg13g2_a21oi_1");
  EXPECT_EQ(check.cells[2].tables, 4 * 6);
  EXPECT_DOUBLE_EQ(check.cells[2].tightest.pct, 1.5);
  EXPECT_LE(check.cells[2].worst.worst_ratio, check.worst.worst_ratio);
}

// A tighter tolerance on one arc is the one its tables are checked against
TEST_F(LibertyStage, InterpolationCheckUsesEachArcsOwnTolerance) {
  std::vector<Missing> missing;
  Library library_built = built({"sg13g2_inv_1"}, missing);
  test::ScratchFolder folder("liberty_own_tolerance");
  write_text_atomic(folder / "inv.lib", write_liberty(library_built));
  LibraryInterpolation full = check_library_interpolation(library_built, folder / "inv.lib");
  for (Pin& pin : library_built.cells[0].pins)
    for (TimingArc& arc : pin.arcs) arc.delay_tolerance = arc.transition_tolerance = arc_tolerance(0.8);
  LibraryInterpolation tight = check_library_interpolation(library_built, folder / "inv.lib");
  EXPECT_NEAR(tight.worst.worst_ratio, 3 * full.worst.worst_ratio, 1e-6 * full.worst.worst_ratio);
  EXPECT_NEAR(tight.cells[0].tightest.pct, 0.5, 1e-9);
}

// A written value 10% off at an inner grid point moves its four neighbouring midpoints by
// 2.5%, which the check finds and names
TEST_F(LibertyStage, InterpolationCheckFindsATamperedTable) {
  std::vector<Missing> missing;
  Library library_built = built({"sg13g2_inv_1"}, missing);
  std::string text = write_liberty(library_built);
  WrittenLibrary written = parse_written_liberty(text, "built.lib");
  const LibertyTable& fall = written.cell("sg13g2_inv_1").pin("Y").arcs.at(0).tables.at("fall_transition");
  size_t i = fall.index_1.size() / 2, j = fall.index_2.size() / 2;
  char old_value[32], new_value[32];
  std::snprintf(old_value, sizeof old_value, "%.7g", fall.values[i][j] * 1e9);
  std::snprintf(new_value, sizeof new_value, "%.7g", fall.values[i][j] * 1e9 * 1.10);
  size_t table = text.find("fall_transition");
  size_t at = text.find(old_value, table);
  ASSERT_NE(at, std::string::npos) << old_value;
  text.replace(at, std::string(old_value).size(), new_value);
  test::ScratchFolder folder("liberty_tampered");
  write_text_atomic(folder / "tampered.lib", text);
  LibraryInterpolation check = check_library_interpolation(library_built, folder / "tampered.lib");
  EXPECT_FALSE(check.worst.pass);
  EXPECT_NE(check.where.find("fall_transition"), std::string::npos) << check.where;
}

TEST_F(LibertyStage, InterpolationCheckRefusesAMissingOrGarbledFile) {
  std::vector<Missing> missing;
  Library library_built = built({"sg13g2_inv_1", "sg13g2_nand2_1"}, missing);
  test::ScratchFolder folder("liberty_refused");
  EXPECT_THROW(check_library_interpolation(library_built, folder / "absent.lib"), FatalError);
  write_text_atomic(folder / "garbled.lib", "library (x) { cell (");
  EXPECT_THROW(check_library_interpolation(library_built, folder / "garbled.lib"), FatalError);
  Library one = built({"sg13g2_inv_1"}, missing);
  write_text_atomic(folder / "short.lib", write_liberty(one));
  EXPECT_THROW(check_library_interpolation(library_built, folder / "short.lib"), FatalError);
}

// The three-state and flip-flop cells from their committed models: one Liberty arc for each
// three-state kind joining its two data states, one edge for clear and preset, and written
// tables that pass the interpolation check with Z's capacitance taken off their index
TEST_F(LibertyStage, ThreeStateAndFlipFlopArcsFromTheirModels) {
  std::vector<Missing> missing;
  std::optional<CellTiming> ebufn = cell_timing(library.cell("sg13g2_ebufn_2"), models.at("sg13g2_ebufn_2"), "tt", missing);
  ASSERT_TRUE(ebufn) << (missing.empty() ? "" : missing[0].reason);
  ASSERT_EQ(ebufn->arcs.size(), 3u);
  EXPECT_EQ(ebufn->arcs[1].kind, "three_state_enable");
  EXPECT_EQ(ebufn->arcs[1].sense, "negative_unate");
  EXPECT_TRUE(ebufn->arcs[1].side_state.empty());
  const ArcTiming& disable = ebufn->arcs[2];
  ASSERT_TRUE(disable.delay_rise && disable.delay_fall && disable.transition_rise && disable.transition_fall);
  // the disable's transition repeats the enable's of the same edge, and 0 to Z comes from A at 0
  EXPECT_DOUBLE_EQ(disable.transition_fall(300e-12, 50e-15), ebufn->arcs[1].transition_fall(300e-12, 50e-15));
  EXPECT_DOUBLE_EQ(disable.transition_rise(900e-12, 5e-15), ebufn->arcs[1].transition_rise(900e-12, 5e-15));
  EXPECT_DOUBLE_EQ(disable.transition_ratio, ebufn->arcs[1].transition_ratio);
  ArcModel zero_to_z = arc_model_of(models.at("sg13g2_ebufn_2"), "TE_B->Z:three_state_disable:A=0");
  ArcModel one_to_z = arc_model_of(models.at("sg13g2_ebufn_2"), "TE_B->Z:three_state_disable:A=1");
  EXPECT_DOUBLE_EQ(disable.delay_rise(300e-12, 50e-15), zero_to_z.delay(Edge::rise, 300e-12, 50e-15));
  EXPECT_DOUBLE_EQ(disable.delay_fall(300e-12, 50e-15), one_to_z.delay(Edge::fall, 300e-12, 50e-15));
  EXPECT_GT(std::fabs(zero_to_z.delay(Edge::rise, 300e-12, 50e-15) - one_to_z.delay(Edge::fall, 300e-12, 50e-15)), 1e-12);
  EXPECT_TRUE(ebufn->pins.count("Z"));

  std::optional<CellTiming> flop = cell_timing(library.cell("sg13g2_dfrbp_1"), models.at("sg13g2_dfrbp_1"), "tt", missing);
  ASSERT_TRUE(flop) << (missing.empty() ? "" : missing[0].reason);
  // two clock arcs, then the clear and the preset in each state of CLK and D
  ASSERT_EQ(flop->arcs.size(), 10u);
  EXPECT_EQ(flop->arcs[2].kind, "clear");
  EXPECT_EQ(flop->arcs[2].side_state.size(), 2u);
  EXPECT_TRUE(flop->arcs[2].delay_fall && !flop->arcs[2].delay_rise);
  EXPECT_EQ(flop->arcs[6].kind, "preset");
  EXPECT_TRUE(flop->arcs[6].delay_rise && !flop->arcs[6].delay_fall);

  Library library_built = built({"sg13g2_ebufn_2", "sg13g2_dfrbp_1"}, missing);
  ASSERT_EQ(library_built.cells.size(), 2u);
  test::ScratchFolder folder("liberty_sequence_cells");
  write_text_atomic(folder / "two.lib", write_liberty(library_built));
  LibraryInterpolation check = check_library_interpolation(library_built, folder / "two.lib");
  EXPECT_TRUE(check.worst.pass) << check.where << " " << check.worst.worst_ratio;
  // ebufn_2 A, enable and disable with four tables each; dfrbp_1 two clock arcs of four, and
  // clear and preset of two in four states and a default each
  EXPECT_EQ(check.tables, 3 * 4 + 2 * 4 + 2 * 5 * 2);

  // the written disable takes cell_rise from A at 0 and cell_fall from A at 1, flat in load
  WrittenLibrary written = read_written_liberty(folder / "two.lib");
  const WrittenArc* written_disable = nullptr;
  for (const WrittenArc& arc : written.cell("sg13g2_ebufn_2").pin("Z").arcs)
    if (arc.timing_type == "three_state_disable") written_disable = &arc;
  ASSERT_NE(written_disable, nullptr);
  for (const auto& [table, model, edge] : {std::make_tuple("cell_rise", &zero_to_z, Edge::rise),
                                           std::make_tuple("cell_fall", &one_to_z, Edge::fall)}) {
    const LibertyTable& values = written_disable->tables.at(table);
    for (size_t i = 0; i < values.index_1.size(); ++i)
      for (size_t j = 0; j < values.index_2.size(); ++j) {
        double expected = model->delay(edge, values.index_1[i], kLoadLeast);
        EXPECT_NEAR(values.values[i][j], expected, 1e-5 * expected) << table << " " << i << " " << j;
      }
  }
}

// OpenSTA reads ebufn_2's A to Z delay at a training load, which is the first point of the
// load grid, as the model at that external load, and Z's capacitance moves the model there
// by more than 1%, so a table indexed without it could not pass
TEST_F(LibertyStage, OpenStaReadsTheEbufnDelayAtATrainingLoadAsTheModel) {
  ASSERT_TRUE(test_tools::have_tool("sta")) << "OpenSTA (sta) is not on PATH";
  std::vector<Missing> missing;
  Library library_built = built({"sg13g2_ebufn_2"}, missing);
  ASSERT_EQ(library_built.cells.size(), 1u);
  const Cell& cell = library_built.cells[0];
  const double load = kLoadLeast;
  ASSERT_DOUBLE_EQ(cell.load_grid.front(), load);
  ASSERT_EQ(training_points(cell_range(cell.load_grid.back())).front().second, load);
  char slew_text[32];
  std::snprintf(slew_text, sizeof slew_text, "%.7g", cell.slew_grid[2] * 1e9);
  double slew = std::stod(slew_text) * 1e-9;
  ArcModel model = arc_model_of(models.at("sg13g2_ebufn_2"), "A->Z:TE_B=0");
  const Pin& z = cell.pins[0];
  ASSERT_EQ(z.name, "Z");

  test::ScratchFolder folder("liberty_ebufn_dcalc");
  write_text_atomic(folder / "rove_sg13g2_tt.lib", write_liberty(library_built));
  write_text_atomic(folder / "one.v", "module one (a, te, z);\n  input a, te;\n  output z;\n"
                                      "  sg13g2_ebufn_2 u1 (.Z(z), .A(a), .TE_B(te));\nendmodule\n");
  write_text_atomic(folder / "dcalc.tcl", "read_liberty rove_sg13g2_tt.lib\nread_verilog one.v\nlink_design one\n"
                                          "set_input_transition " + std::string(slew_text) + " [get_ports a]\n"
                                          "set_load 0.001 [get_ports z]\nreport_dcalc -from u1/A -to u1/Z -digits 7\n");
  test_tools::ToolRun sta = test_tools::run("sta -no_init -exit dcalc.tcl", folder);
  ASSERT_EQ(sta.status, 0) << sta.output;
  auto edges = test_tools::dcalc_edges(sta.output);
  ASSERT_EQ(edges.size(), 2u) << sta.output;
  for (Edge edge : {Edge::rise, Edge::fall}) {
    const test_tools::EdgeReport& report = edges.at(edge == Edge::rise ? "^" : "v");
    double offset = edge == Edge::rise ? z.rise_load_offset : z.fall_load_offset;
    double at_load = model.delay(edge, slew, load), at_index = model.delay(edge, slew, load + offset);
    EXPECT_NEAR(report.load_f, load + offset, 1e-3 * offset) << to_string(edge);
    EXPECT_NEAR(report.delay_s, at_load, 0.01 * at_load) << to_string(edge);
    EXPECT_GT(std::fabs(at_index / at_load - 1), 0.01) << to_string(edge);
    std::cout << "ebufn_2 A to Z " << to_string(edge) << " at " << slew_text << " ns and 1 fF: OpenSTA " << report.delay_s * 1e12
              << " ps at " << report.load_f * 1e15 << " fF, model " << at_load * 1e12 << " ps, model at the whole index "
              << at_index * 1e12 << " ps\n";
  }
}

namespace {

LibraryStamps sample_stamps() {
  LibraryStamps stamps;
  stamps.kit = sha256_hex("kit");
  stamps.devices = sha256_hex("devices");
  stamps.arcs = {{"sg13g2_inv_1", sha256_hex("inv")}, {"sg13g2_nand2_1", sha256_hex("nand")}};
  stamps.profile = sha256_hex("profile");
  stamps.measurements = {{"sweep", 2}, {"arc", 3}};
  stamps.ngspice = "ngspice-45 shared library; Creation Date: unit";
  return stamps;
}

// The written library with its comment's text replaced
fs::path with_comment(const fs::path& folder, const std::string& name, std::string text, const std::string& comment,
                      const std::string& replacement) {
  size_t at = text.find(comment);
  EXPECT_NE(at, std::string::npos);
  text.replace(at, comment.size(), replacement);
  write_text_atomic(folder / name, text);
  return folder / name;
}

}  // namespace

// A stage run on copies of the committed tt models, stamped for this run: the written
// library's comment names the run's kit, device and arc stamps, profile, measurements and
// ngspice, each computed here from the stamp functions
TEST_F(LibertyStage, WrittenLibraryNamesTheRunsStamps) {
  test::ScratchFolder root("liberty_stamps");
  RunContext run;
  run.root = root;
  run.build = root / "build";
  run.kit = open_kit();
  run.profile.name = "unit";
  run.profile.header_lib = "sg13g2_stdcell_typ_1p20V_25C";
  run.profile.cells = {"sg13g2_inv_1", "sg13g2_nand2_1"};
  run.profile.corners = {{"tt", "tt", 1.2, 25, "", {"sg13g2_inv_1 A->Y"}}};
  run.model_hash = sha256_hex("kit models");
  run.simulator_hash = sha256_hex("kit spiceinit and ngspice-45");
  run.decks_hash = sha256_hex("decks");
  run.ngspice_version = "ngspice-45 shared library; Creation Date: unit";
  run.command = "rove-bench liberty unit";
  const Corner& corner = run.profile.corners[0];
  for (const fs::path& file : {fs::path("cells/sg13g2.toml"), fs::path(kMappedDesign)})
    write_text_atomic(root / file, read_text(kSource / file));

  std::string devices = fit_stamp(device_stamp(run, corner), FitOptions{});
  write_json_atomic(root / "models/tt/devices.json", json{{"stamp", devices}, {"devices", json::array()}});
  std::vector<std::pair<std::string, std::string>> arcs;
  for (const std::string& name : run.profile.cells) {
    const CellDescription& cell = library.cell(name);
    arcs.emplace_back(name, arc_stamp(devices, cell, sha256_hex(read_text(run.kit.cell_spice)), cell_load_range(run, cell)));
    json model = models.at(name);
    model["stamp"] = arcs.back().second;
    write_json_atomic(root / "models/tt" / (name + ".json"), model);
  }

  LibertyOutcome outcome = stage_liberty(run, false);
  EXPECT_TRUE(outcome.missing.empty()) << outcome.missing[0].reason;
  // Yosys cannot map the design's register onto these two cells; that failure is not ours here
  for (const std::string& failure : outcome.failures) EXPECT_EQ(failure.find("Yosys mapping"), 3u) << failure;
  WrittenLibrary written = read_written_liberty(run.build / "lib/tt/rove_sg13g2_tt.lib");
  LibraryStamps named = parse_stamp_comment(written.comment, "rove_sg13g2_tt.lib");
  EXPECT_EQ(named.kit, kit_hash(run));
  EXPECT_EQ(named.devices, devices);
  EXPECT_EQ(named.arcs, arcs);
  EXPECT_EQ(named.profile, profile_stamp(run, corner));
  std::vector<std::pair<std::string, int>> measurements = {{"sweep", kSweepMeasurementVersion},
                                                           {"arc", kArcMeasurementVersion},
                                                           {"pin_cap", kPinCapMeasurementVersion},
                                                           {"windows", kWindowMeasurementVersion},
                                                           {"flip_flop", kFlipFlopMeasurementVersion},
                                                           {"disable", kDisableMeasurementVersion}};
  EXPECT_EQ(named.measurements, measurements);
  EXPECT_EQ(named.ngspice, run.ngspice_version);
  EXPECT_TRUE(stamp_comment_differences(run.build / "lib/tt/rove_sg13g2_tt.lib",
                                        library_stamps(run, corner, kit_hash(run), arcs))
                  .empty());
}

TEST_F(LibertyStage, MissingGarbledOrOtherStampCommentIsCaught) {
  test::ScratchFolder folder("liberty_comment");
  LibraryStamps stamps = sample_stamps();
  EXPECT_EQ(parse_stamp_comment(stamp_comment(stamps), "round trip"), stamps);

  std::vector<Missing> missing;
  Library library_built = built({"sg13g2_inv_1"}, missing);
  library_built.comment = stamp_comment(stamps);
  std::string text = write_liberty(library_built);
  write_text_atomic(folder / "good.lib", text);
  EXPECT_TRUE(stamp_comment_differences(folder / "good.lib", stamps).empty());

  // missing
  Library without = library_built;
  without.comment.clear();
  write_text_atomic(folder / "without.lib", write_liberty(without));
  try {
    stamp_comment_differences(folder / "without.lib", stamps);
    ADD_FAILURE() << "a library without a comment passed";
  } catch (const FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("has no stamp comment"), std::string::npos) << e.what();
  }

  // garbled
  const std::string comment = stamp_comment(stamps);
  const std::string short_hash = sha256_hex("devices").substr(1);
  const std::pair<std::string, std::string> garbled[] = {
      {sha256_hex("devices"), short_hash},
      {"; profile " + sha256_hex("profile"), ""},
      {"arc 3", "arc three"},
      {"arc 3", "arc 0"},
      {"sg13g2_nand2_1 " + sha256_hex("nand"), "sg13g2_nand2_1"},
      {"rove-bench stamps: ", "stamps: "},
      {"kit ", "models "}};
  for (const auto& [part, replacement] : garbled) {
    std::string changed = comment;
    changed.replace(changed.find(part), part.size(), replacement);
    fs::path file = with_comment(folder, "garbled.lib", text, comment, changed);
    EXPECT_THROW(stamp_comment_differences(file, stamps), FatalError) << changed;
  }
  EXPECT_THROW(stamp_comment_differences(with_comment(folder, "twice.lib", text, "  comment : ",
                                                      "  comment : \"again\";\n  comment : "),
                                         stamps),
               FatalError);

  // well formed, but another run's, in either order
  LibraryStamps other = stamps;
  other.arcs[1].second = sha256_hex("another nand");
  std::vector<std::string> differences = stamp_comment_differences(folder / "good.lib", other);
  ASSERT_EQ(differences.size(), 1u);
  EXPECT_NE(differences[0].find("arcs entry 2"), std::string::npos) << differences[0];
  library_built.comment = stamp_comment(other);
  write_text_atomic(folder / "other.lib", write_liberty(library_built));
  EXPECT_EQ(stamp_comment_differences(folder / "other.lib", stamps).size(), 1u);

  LibraryStamps fewer = stamps;
  fewer.arcs.pop_back();
  fewer.ngspice = "ngspice-46";
  differences = stamp_comment_differences(folder / "good.lib", fewer);
  ASSERT_EQ(differences.size(), 2u);
  EXPECT_NE(differences[0].find("the run's is 'nothing'"), std::string::npos) << differences[0];
  EXPECT_NE(differences[1].find("ngspice"), std::string::npos) << differences[1];

  Library quoted = library_built;
  quoted.comment = "rove-bench stamps: \"kit\"";
  EXPECT_THROW(write_liberty(quoted), FatalError);
}

// The release and CI profiles differ in their name and arc samples only, so each corner's
// profile stamp, and so the library comment that signoff's rebuilt check compares, agree
TEST(LibraryStampsTest, ProfileStampLeavesOutTheProfilesNameAndArcSample) {
  RunContext release, ci;
  release.profile = load_profile(kSource / "profiles/sg13g2.toml");
  ci.profile = load_profile(kSource / "profiles/ci.toml");
  ASSERT_NE(release.profile.name, ci.profile.name);
  ASSERT_EQ(release.profile.corners.size(), ci.profile.corners.size());
  for (size_t k = 0; k < ci.profile.corners.size(); ++k) {
    const Corner& corner = ci.profile.corners[k];
    EXPECT_FALSE(corner.arcs.empty()) << corner.name;
    EXPECT_EQ(profile_stamp(ci, corner), profile_stamp(release, find_corner(release.profile, corner.name)))
        << corner.name;
  }

  const Corner& typical = find_corner(release.profile, "tt");
  std::string stamp = profile_stamp(release, typical);
  for (auto change : std::vector<std::function<void(RunContext&, Corner&)>>{
           [](RunContext&, Corner& c) { c.temp += 1; }, [](RunContext&, Corner& c) { c.vdd += 0.01; },
           [](RunContext&, Corner& c) { c.process = "ss"; },
           [](RunContext& r, Corner&) { r.profile.simulator_options.push_back("reltol=1e-4"); }}) {
    RunContext run = release;
    Corner corner = typical;
    change(run, corner);
    EXPECT_NE(profile_stamp(run, corner), stamp);
  }
}
