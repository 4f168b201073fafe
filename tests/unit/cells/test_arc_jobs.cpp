#include "cells/arc_jobs.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <gtest/gtest.h>

#include <set>

using namespace rove;

namespace {

const fs::path kSource = ROVE_SOURCE_DIR;

CellLibrary small_library() {
  CellLibrary library = parse_cell_descriptions(read_text(kSource / "cells/sg13g2.toml"), "sg13g2.toml");
  Kit kit;
  kit.cell_cdl = kSource / "tests/cases/cells/small.cdl";
  kit.cell_spice = kSource / "tests/cases/cells/small.spice";
  kit.cell_lef = kSource / "tests/cases/cells/small.lef";
  confirm_against_kit(library, kit);
  return library;
}

const Corner kTypical{"tt", "tt", 1.2, 25, "", {}};
const std::vector<std::string> kCells = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"};

CellDecks decks() { return {".lib /kit/cornerMOSlv.lib mos_tt", "/kit/sg13g2_stdcell.spice", {}}; }

}  // namespace

TEST(ArcStates, GiveEachSideStateItsOwnModel) {
  CellLibrary library = small_library();
  auto states = corner_arc_states(library, kCells, kTypical);
  ASSERT_EQ(states.size(), 8u);
  std::set<std::string> keys;
  for (const auto& state : states) keys.insert(state.cell->name + " " + state.key());
  EXPECT_EQ(keys.size(), 8u);
  EXPECT_TRUE(keys.count("sg13g2_a21oi_1 B1->Y:A1=0,A2=1"));
  EXPECT_TRUE(keys.count("sg13g2_inv_1 A->Y"));
  EXPECT_EQ(states.back().name(), "B1->Y A1=1 A2=0");
  for (const auto& state : states) EXPECT_EQ(state.sense(), TimingSense::negative_unate) << state.name();
}

TEST(ArcStates, TakeTheCornerSampleAndRefuseAnUnknownArcByName) {
  CellLibrary library = small_library();
  Corner sampled = kTypical;
  sampled.arcs = {"sg13g2_a21oi_1 B1->Y"};
  auto states = corner_arc_states(library, kCells, sampled);
  ASSERT_EQ(states.size(), 3u);
  for (const auto& state : states) EXPECT_EQ(state.arc->related, "B1");

  sampled.arcs = {"sg13g2_a21oi_1 C1->Y"};
  try {
    corner_arc_states(library, kCells, sampled);
    ADD_FAILURE() << "an unknown arc was taken";
  } catch (const FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("sg13g2_a21oi_1 C1->Y"), std::string::npos) << e.what();
  }
  EXPECT_THROW(corner_arc_states(library, {"nokit_inv_1"}, kTypical), FatalError);
}

// Slew and wait go in by alterparam and the load by alter after the reset, and the side
// pins sit on the rails of their state
TEST(ArcJobs, SetSlewByParameterAndLoadByAlter) {
  CellLibrary library = small_library();
  auto states = corner_arc_states(library, kCells, kTypical);
  const ArcState& b1 = states.back();
  auto jobs = plan_arc_jobs(kTypical, b1, library, training_points(cell_range(kLoadGreatest)), "training", decks());
  ASSERT_EQ(jobs.size(), 64u);
  const spice::Job& last = jobs.back();
  EXPECT_EQ(last.id, "tt/sg13g2_a21oi_1/B1->Y:A1=1,A2=0/training/63");
  EXPECT_EQ(last.measure, "arc");
  EXPECT_EQ(last.deck, "arc.sp");
  ASSERT_EQ(last.parameters.size(), 2u);
  EXPECT_EQ(last.parameters[0].first, "slew");
  EXPECT_DOUBLE_EQ(last.parameters[0].second, kSlewGreatest);
  EXPECT_EQ(last.parameters[1].first, "wait");
  ASSERT_EQ(last.alters.size(), 1u);
  EXPECT_EQ(last.alters[0].element, "cload");
  EXPECT_EQ(last.alters[0].parameter, "capacitance");
  EXPECT_DOUBLE_EQ(last.alters[0].values.at(0), kLoadGreatest);
  EXPECT_EQ(last.context["output_follows_input"], false);

  // ports in the netlist's order
  std::string ports = last.deck_values["ports"];
  std::map<std::string, std::string> nodes = {{"A1", "vdd"}, {"A2", "vss"}, {"B1", "in"},
                                              {"Y", "out"},  {"VDD", "vdd"}, {"VSS", "vss"}};
  std::string expected;
  for (const auto& port : b1.cell->spice_ports) expected += (expected.empty() ? "" : " ") + nodes.at(port);
  EXPECT_EQ(ports, expected);

  std::string deck = render_template(read_text(kSource / "decks/arc.sp"), last.deck_values);
  EXPECT_EQ(deck.find("{cell}"), std::string::npos);
  EXPECT_NE(deck.find("xcell " + expected + " sg13g2_a21oi_1"), std::string::npos) << deck;
  EXPECT_NE(deck.find(".param slew="), std::string::npos);
  EXPECT_NE(deck.find(".param wait="), std::string::npos);
  EXPECT_NE(deck.find("\ncload out 0 "), std::string::npos);
}

TEST(PinCapJobs, RunEverySideStateOfEveryInput) {
  CellLibrary library = small_library();
  auto jobs = plan_pin_cap_jobs(kTypical, library.cell("sg13g2_a21oi_1"), library, decks());
  ASSERT_EQ(jobs.size(), 12u);
  EXPECT_EQ(jobs[0].measure, "pin_cap");
  EXPECT_EQ(jobs[0].saves, std::vector<std::string>{"i(vin)"});
  EXPECT_EQ(jobs[0].context["side_state"].size(), 2u);
}
