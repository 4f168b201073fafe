#include "cells/arc_jobs.hpp"
#include "cells/cell_library.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "../scratch_folder.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

using rove::ArcKind;
using rove::CellLibrary;
using rove::FatalError;
using rove::LogicState;
using rove::TimingSense;

namespace fs = std::filesystem;

namespace {

const fs::path kSource = ROVE_SOURCE_DIR;
const fs::path kCases = kSource / "tests/cases/cells";

std::string product_text() { return rove::read_text(kSource / "cells/sg13g2.toml"); }

rove::Kit small_kit() {
  rove::Kit kit;
  kit.cell_cdl = kCases / "small.cdl";
  kit.cell_spice = kCases / "small.spice";
  kit.cell_lef = kCases / "small.lef";
  return kit;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("test text lacks '" + from + "'");
  return text.replace(at, from.size(), to);
}

CellLibrary parse(const std::string& text) {
  return rove::parse_cell_descriptions(text, "test.toml");
}

// The FatalError's message, or a note that none was thrown
std::string parse_error(const std::string& text) {
  try {
    parse(text);
  } catch (const FatalError& e) {
    return e.what();
  }
  return "no error";
}

std::string confirm_error(const std::string& text) {
  try {
    CellLibrary library = parse(text);
    rove::confirm_against_kit(library, small_kit());
  } catch (const FatalError& e) {
    return e.what();
  }
  return "no error";
}

const char* kInverter = R"(
[supply]
power = "VDD"
ground = "VSS"

[[cell]]
name = "sg13g2_inv_1"
pins = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output", function = "!A" },
]

[[cell.arc]]
related = "A"
output = "Y"
sense = "negative_unate"
)";

#define EXPECT_MESSAGE(message, part) \
  EXPECT_NE((message).find(part), std::string::npos) << (message)

}  // namespace

TEST(CellDescriptions, ParseTheProductFile) {
  CellLibrary library = parse(product_text());
  ASSERT_EQ(library.cells.size(), 8u);
  EXPECT_EQ(library.power_pin, "VDD");
  EXPECT_EQ(library.ground_pin, "VSS");

  const auto& a21oi = library.cell("sg13g2_a21oi_1");
  EXPECT_EQ(a21oi.input_pins(), (std::vector<std::string>{"A1", "A2", "B1"}));
  EXPECT_EQ(a21oi.output_pins(), (std::vector<std::string>{"Y"}));
  EXPECT_EQ(a21oi.pin("Y").function, "!((A1*A2)+B1)");
  ASSERT_EQ(a21oi.arcs.size(), 3u);

  const auto& b1 = a21oi.arcs[2];
  EXPECT_EQ(b1.related, "B1");
  EXPECT_EQ(b1.sense, TimingSense::negative_unate);
  EXPECT_EQ(b1.side_pins, (std::vector<std::string>{"A1", "A2"}));
  ASSERT_EQ(b1.side_states.size(), 3u);
  EXPECT_EQ(b1.side_states[2], (LogicState{{"A1", true}, {"A2", false}}));

  const auto& a1 = a21oi.arcs[0];
  ASSERT_EQ(a1.side_states.size(), 1u);
  EXPECT_EQ(a1.side_states[0], (LogicState{{"A2", true}, {"B1", false}}));

  const auto& inverter = library.cell("sg13g2_inv_1");
  ASSERT_EQ(inverter.arcs.size(), 1u);
  EXPECT_EQ(inverter.arcs[0].side_states, std::vector<LogicState>{LogicState{}});
  EXPECT_THROW(library.cell("sg13g2_nor2_1"), FatalError);
  EXPECT_FALSE(inverter.multi_stage);
}

// Each state of a non-unate arc keeps its own sense, and only the multi-stage cells say so
TEST(CellDescriptions, ParseTheMultiStageCells) {
  CellLibrary library = parse(product_text());
  for (const char* name : {"sg13g2_buf_8", "sg13g2_mux2_1", "sg13g2_xor2_1"}) EXPECT_TRUE(library.cell(name).multi_stage) << name;

  const auto& xor2 = library.cell("sg13g2_xor2_1");
  ASSERT_EQ(xor2.arcs.size(), 2u);
  EXPECT_EQ(xor2.arcs[0].sense, TimingSense::non_unate);
  auto states = rove::arc_states(xor2);
  ASSERT_EQ(states.size(), 4u);
  EXPECT_EQ(states[0].sense(), TimingSense::positive_unate);   // A with B = 0
  EXPECT_EQ(states[1].sense(), TimingSense::negative_unate);  // A with B = 1

  const auto& mux2 = library.cell("sg13g2_mux2_1");
  ASSERT_EQ(mux2.arcs.size(), 3u);
  EXPECT_EQ(mux2.arcs[0].sense, TimingSense::positive_unate);
  EXPECT_EQ(mux2.arcs[2].related, "S");
  EXPECT_EQ(mux2.arcs[2].sense, TimingSense::non_unate);
  auto select = rove::arc_states(mux2);
  ASSERT_EQ(select.size(), 6u);
  EXPECT_EQ(select[4].sense(), TimingSense::positive_unate);   // S with A0 A1 = 01
  EXPECT_EQ(select[5].sense(), TimingSense::negative_unate);  // S with A0 A1 = 10
}

TEST(CellDescriptions, RefuseAMultiStageFlagThatIsNotABoolean) {
  std::string text = product_text();
  size_t at = text.find("multi_stage = true");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, std::string("multi_stage = true").size(), "multi_stage = \"yes\"");
  try {
    parse(text);
    ADD_FAILURE() << "accepted a multi_stage that is no boolean";
  } catch (const FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("'multi_stage' must be true or false"), std::string::npos) << e.what();
  }
}

TEST(CellDescriptions, ConfirmAgainstSmallKitFiles) {
  CellLibrary library = parse(product_text());
  rove::confirm_against_kit(library, small_kit());
  const auto& a21oi = library.cell("sg13g2_a21oi_1");
  EXPECT_EQ(a21oi.spice_ports, (std::vector<std::string>{"Y", "A1", "A2", "B1", "VDD", "VSS"}));
  EXPECT_DOUBLE_EQ(a21oi.area, 2.4 * 3.78);
  EXPECT_DOUBLE_EQ(library.cell("sg13g2_inv_1").area, 0.96 * 3.78);
  EXPECT_EQ(rove::instance_nodes(a21oi, {{"Y", "y"}, {"A1", "in"}, {"A2", "vdd"}, {"B1", "vss"},
                                         {"VDD", "vdd"}, {"VSS", "vss"}}),
            "y in vdd vss vdd vss");
}

TEST(CellDescriptions, RefuseAnInstanceWithAPortLeftOpenOrAnUnknownPin) {
  CellLibrary library = parse(kInverter);
  EXPECT_THROW(rove::instance_nodes(library.cells[0], {{"A", "in"}}), FatalError);
  rove::confirm_against_kit(library, small_kit());
  const auto& cell = library.cells[0];
  EXPECT_THROW(rove::instance_nodes(cell, {{"A", "in"}, {"VDD", "vdd"}, {"VSS", "vss"}}),
               FatalError);
  EXPECT_THROW(rove::instance_nodes(cell, {{"A", "in"}, {"Y", "y"}, {"VDD", "vdd"},
                                           {"VSS", "vss"}, {"B", "vss"}}),
               FatalError);
}

TEST(CellDescriptions, RefuseACellMissingFromTheCdl) {
  std::string text = replaced(kInverter, "sg13g2_inv_1", "sg13g2_only_spice");
  std::string message = confirm_error(text);
  EXPECT_MESSAGE(message, "sg13g2_only_spice");
  EXPECT_MESSAGE(message, "small.cdl");
}

TEST(CellDescriptions, RefuseACellMissingFromTheSpiceNetlist) {
  std::string text = replaced(kInverter, "sg13g2_inv_1", "sg13g2_only_cdl");
  std::string message = confirm_error(text);
  EXPECT_MESSAGE(message, "sg13g2_only_cdl");
  EXPECT_MESSAGE(message, "small.spice");
}

TEST(CellDescriptions, RefuseACellMissingFromTheLef) {
  rove::Kit kit = small_kit();
  rove::test::ScratchFolder folder("cells_lef");
  std::string lef = rove::read_text(kit.cell_lef);
  lef = replaced(replaced(lef, "MACRO sg13g2_inv_1", "MACRO sg13g2_other"), "END sg13g2_inv_1",
                 "END sg13g2_other");
  rove::write_text_atomic(folder / "no_inv.lef", lef);
  kit.cell_lef = folder / "no_inv.lef";

  CellLibrary library = parse(kInverter);
  std::string message = "no error";
  try {
    rove::confirm_against_kit(library, kit);
  } catch (const FatalError& e) {
    message = e.what();
  }
  EXPECT_MESSAGE(message, "sg13g2_inv_1");
  EXPECT_MESSAGE(message, "no_inv.lef");
}

TEST(CellDescriptions, RefuseAPinMissingFromTheCdl) {
  std::string text = replaced(kInverter, R"({ name = "A", direction = "input" })",
                              R"({ name = "IN", direction = "input" })");
  text = replaced(text, "function = \"!A\"", "function = \"!IN\"");
  text = replaced(text, "related = \"A\"", "related = \"IN\"");
  std::string message = confirm_error(text);
  EXPECT_MESSAGE(message, "pin IN is not in");
}

TEST(CellDescriptions, RefuseACdlPinThatIsNotDescribed) {
  // nand2's description with pin B left out, under the name of a cell whose CDL has B
  std::string nand = R"(
[supply]
power = "VDD"
ground = "VSS"

[[cell]]
name = "sg13g2_nand2_1"
pins = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output", function = "!A" },
]

[[cell.arc]]
related = "A"
output = "Y"
sense = "negative_unate"
)";
  EXPECT_MESSAGE(confirm_error(nand), "CDL pin B is not described");
}

TEST(CellDescriptions, RefuseADirectionThatDiffersFromPininfo) {
  std::string text = replaced(kInverter, "sg13g2_inv_1", "sg13g2_swapped_pininfo");
  EXPECT_MESSAGE(confirm_error(text), "pin A is input here but O in the CDL");
}

TEST(CellDescriptions, RefuseSpicePortsThatDifferFromTheCdl) {
  EXPECT_MESSAGE(confirm_error(replaced(kInverter, "sg13g2_inv_1", "sg13g2_reordered")),
                 "SPICE port order (A Y VDD VSS) differs from the CDL (Y A VDD VSS)");
  EXPECT_MESSAGE(confirm_error(replaced(kInverter, "sg13g2_inv_1", "sg13g2_extra_port")),
                 "SPICE ports (Y A VDD VSS VNW) differ from the described pins (A Y VDD VSS)");
}

TEST(CellDescriptions, RefuseAWrongSideState) {
  std::string text = replaced(product_text(), "side_states = [{ A2 = 1, B1 = 0 }]",
                              "side_states = [{ A2 = 0, B1 = 0 }]");
  std::string message = parse_error(text);
  EXPECT_MESSAGE(message, "A1->Y");
  EXPECT_MESSAGE(message, "A2=0 B1=0 does not sensitise");
}

TEST(CellDescriptions, RefuseAMissingSideState) {
  std::string text =
      replaced(product_text(), "side_states = [{ A1 = 0, A2 = 0 }, { A1 = 0, A2 = 1 }, { A1 = 1, A2 = 0 }]",
               "side_states = [{ A1 = 0, A2 = 0 }, { A1 = 0, A2 = 1 }]");
  std::string message = parse_error(text);
  EXPECT_MESSAGE(message, "B1->Y");
  EXPECT_MESSAGE(message, "A1=1 A2=0 is not listed");

  // the other order, so that the message names whichever state is left out
  text = replaced(product_text(),
                  "side_states = [{ A1 = 0, A2 = 0 }, { A1 = 0, A2 = 1 }, { A1 = 1, A2 = 0 }]",
                  "side_states = [{ A1 = 1, A2 = 0 }, { A1 = 0, A2 = 1 }]");
  EXPECT_MESSAGE(parse_error(text), "A1=0 A2=0 is not listed");
}

TEST(CellDescriptions, RefuseSideStatesLeftOutOfAMultiInputArc) {
  std::string text = replaced(product_text(), "side_states = [{ B = 1 }]\n", "");
  EXPECT_MESSAGE(parse_error(text), "B=1 is not listed");
}

TEST(CellDescriptions, RefuseASideStateListedTwice) {
  std::string text = replaced(product_text(), "side_states = [{ B = 1 }]",
                              "side_states = [{ B = 1 }, { B = 1 }]");
  EXPECT_MESSAGE(parse_error(text), "listed twice");
}

TEST(CellDescriptions, RefuseGarbledSideStates) {
  EXPECT_MESSAGE(parse_error(replaced(product_text(), "[{ B = 1 }]", "[{ B = 2 }]")),
                 "must be 0 or 1");
  EXPECT_MESSAGE(parse_error(replaced(product_text(), "[{ B = 1 }]", "[{ B = true }]")),
                 "must be 0 or 1");
  EXPECT_MESSAGE(parse_error(replaced(product_text(), "[{ B = 1 }]", "[{ C = 1 }]")),
                 "'C' is not a side pin");
  EXPECT_MESSAGE(parse_error(replaced(product_text(), "[{ A2 = 1, B1 = 0 }]", "[{ A2 = 1 }]")),
                 "no value for B1");
}

TEST(CellDescriptions, RefuseASenseThatDiffersFromTheFunction) {
  std::string text = replaced(kInverter, "negative_unate", "positive_unate");
  EXPECT_MESSAGE(parse_error(text), "sense positive_unate is given, but the function is negative_unate");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "negative_unate", "non_unate")), "non_unate");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "negative_unate", "negative")),
                 "unknown timing sense");
}

TEST(CellDescriptions, RefuseAMissingArc) {
  std::string text = replaced(product_text(),
                              "[[cell.arc]]\nrelated = \"A2\"\noutput = \"Y\"\nsense = "
                              "\"negative_unate\"\nside_states = [{ A1 = 1, B1 = 0 }]\n",
                              "");
  EXPECT_MESSAGE(parse_error(text), "arc A2->Y is missing");
}

TEST(CellDescriptions, RefuseUnknownKeysByName) {
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "[supply]", "drive = 1\n[supply]")),
                 "unknown key 'drive'");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "ground = \"VSS\"", "ground = \"VSS\"\nwell = \"VNW\"")),
                 "unknown key 'well'");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "pins = [", "drive = 1\npins = [")),
                 "unknown key 'drive'");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, R"(direction = "input" })",
                                      R"(direction = "input", cap = 1 })")),
                 "unknown key 'cap'");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "related = \"A\"", "related = \"A\"\nwhen = \"1\"")),
                 "unknown key 'when'");
}

TEST(CellDescriptions, RefuseGarbledDescriptions) {
  EXPECT_MESSAGE(parse_error("[supply\n"), "test.toml:1");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "\"!A\"", "\"!A*\"")), "function '!A*'");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "\"!A\"", "\"!B\"")), "uses B");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "direction = \"input\"", "direction = \"in\"")),
                 "unknown direction 'in'");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, ", function = \"!A\"", "")),
                 "an output needs a function");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "related = \"A\"", "related = \"Y\"")),
                 "not an input");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "output = \"Y\"", "output = \"A\"")),
                 "not an output");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "sense = \"negative_unate\"",
                                      "sense = \"negative_unate\"\nkind = \"three_state_enable\"")),
                 "has no three_state");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "sense = \"negative_unate\"",
                                      "sense = \"negative_unate\"\nkind = \"rising_edge\"")),
                 "Y does not follow a flip-flop state");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "sense = \"negative_unate\"",
                                      "sense = \"negative_unate\"\nkind = \"falling_edge\"")),
                 "unknown arc kind 'falling_edge'");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "{ name = \"A\"", "{ name = \"VDD\"")),
                 "supply pin VDD");
  EXPECT_MESSAGE(parse_error(std::string(kInverter) +
                             std::string(kInverter).substr(std::string(kInverter).find("[[cell]]"))),
                 "described twice");
  EXPECT_MESSAGE(parse_error(replaced(kInverter, "[supply]\npower = \"VDD\"\nground = \"VSS\"\n", "")),
                 "[supply]");
}

TEST(CellDescriptions, HoldThreeStateAndFlipFlopCells) {
  CellLibrary library = rove::parse_cell_descriptions(
      rove::read_text(kCases / "reference_cells.toml"), "reference_cells.toml");
  const auto& ebufn = library.cell("sg13g2_ebufn_2");
  ASSERT_EQ(ebufn.arcs.size(), 3u);
  EXPECT_EQ(ebufn.arcs[1].kind, ArcKind::three_state_enable);
  EXPECT_EQ(rove::arc_sense(ebufn, ebufn.arcs[1]), TimingSense::negative_unate);
  EXPECT_EQ(rove::arc_sense(ebufn, ebufn.arcs[2]), TimingSense::positive_unate);
  EXPECT_TRUE(rove::sensitises_an_output(ebufn, "TE_B", {{"A", false}}));
  EXPECT_FALSE(rove::sensitises_an_output(ebufn, "A", {{"TE_B", true}}));
  EXPECT_TRUE(rove::sensitises_an_output(ebufn, "A", {{"TE_B", false}}));

  const auto& mux = library.cell("sg13g2_mux2_1");
  EXPECT_EQ(mux.arcs[2].sense, TimingSense::non_unate);

  const auto& flop = library.cell("sg13g2_dfrbp_1");
  ASSERT_TRUE(flop.ff.has_value());
  EXPECT_EQ(flop.ff->clear, "!RESET_B");
  ASSERT_EQ(flop.arcs.size(), 4u);
  EXPECT_EQ(flop.arcs[2].kind, ArcKind::clear);
  EXPECT_EQ(flop.arcs[3].kind, ArcKind::preset);
  EXPECT_TRUE(flop.arcs[0].side_states.empty());
  EXPECT_EQ(flop.arcs[2].side_states.size(), 4u);  // every level of CLK and D
  EXPECT_FALSE(rove::sensitises_an_output(flop, "D", {{"CLK", true}, {"RESET_B", true}}));
  auto flop_states = rove::arc_states(flop);
  ASSERT_EQ(flop_states.size(), 10u);
  EXPECT_EQ(flop_states[0].edges(), (std::vector<rove::Edge>{rove::Edge::rise, rove::Edge::fall}));
  EXPECT_EQ(flop_states[2].name(), "RESET_B->Q clear CLK=0 D=0");
  EXPECT_EQ(flop_states[2].edges(), std::vector<rove::Edge>{rove::Edge::fall});
  EXPECT_EQ(flop_states[9].edges(), std::vector<rove::Edge>{rove::Edge::rise});
  auto ebufn_states = rove::arc_states(ebufn);
  ASSERT_EQ(ebufn_states.size(), 5u);
  EXPECT_EQ(ebufn_states[1].edges(), std::vector<rove::Edge>{rove::Edge::fall});  // enable, A = 0
  EXPECT_EQ(ebufn_states[2].edges(), std::vector<rove::Edge>{rove::Edge::rise});  // enable, A = 1
  EXPECT_EQ(ebufn_states[3].edges(), std::vector<rove::Edge>{rove::Edge::rise});  // disable, 0 to Z
  EXPECT_EQ(ebufn_states[4].edges(), std::vector<rove::Edge>{rove::Edge::fall});  // disable, 1 to Z
  EXPECT_FALSE(ebufn_states[4].has_transition());
  EXPECT_EQ(ebufn_states[1].sense(), TimingSense::negative_unate);

  // A three-state arc through a disabled output does not sensitise
  std::string text = rove::read_text(kCases / "reference_cells.toml");
  EXPECT_MESSAGE(parse_error(replaced(text, "side_states = [{ TE_B = 0 }]",
                                      "side_states = [{ TE_B = 0 }, { TE_B = 1 }]")),
                 "TE_B=1 does not sensitise");
  EXPECT_MESSAGE(parse_error(replaced(text, "kind = \"three_state_enable\"\nsense = \"negative_unate\"",
                                      "kind = \"three_state_enable\"\nsense = \"positive_unate\"")),
                 "three_state_enable: sense positive_unate is given");
  EXPECT_MESSAGE(parse_error(replaced(text, "clear = \"!RESET_B\"", "clear = \"!RESET\"")),
                 "uses RESET");
  EXPECT_MESSAGE(parse_error(replaced(text, "next_state = \"D\"\n", "")), "next_state");

  // flip-flop arcs follow the ff group
  EXPECT_MESSAGE(parse_error(replaced(text, "kind = \"clear\"\nsense = \"positive_unate\"",
                                      "kind = \"clear\"\nsense = \"negative_unate\"")),
                 "RESET_B->Q clear: sense negative_unate is given, but the ff makes it positive_unate");
  EXPECT_MESSAGE(parse_error(replaced(text, "output = \"Q_N\"\nkind = \"preset\"", "output = \"Q_N\"\nkind = \"clear\"")),
                 "the ff has no preset that drives Q_N to 0");
  EXPECT_MESSAGE(parse_error(replaced(text, "related = \"CLK\"\noutput = \"Q_N\"", "related = \"D\"\noutput = \"Q_N\"")),
                 "the ff is clocked on CLK, not D");
  EXPECT_MESSAGE(parse_error(replaced(text, "kind = \"rising_edge\"\nsense = \"non_unate\"",
                                      "kind = \"rising_edge\"\nsense = \"non_unate\"\nside_states = [{ D = 1, RESET_B = 1 }]")),
                 "lists no side states");
  EXPECT_MESSAGE(parse_error(replaced(text, "side_states = [{ CLK = 0, D = 0 }, { CLK = 0, D = 1 }, { CLK = 1, D = 0 }, { CLK = 1, D = 1 }]\n",
                                      "side_states = [{ CLK = 0, D = 0 }, { CLK = 0, D = 1 }, { CLK = 1, D = 0 }]\n")),
                 "RESET_B->Q clear: side state CLK=1 D=1 is not listed");
  EXPECT_MESSAGE(parse_error(replaced(text, "side_states = [{ CLK = 0, D = 0 }, { CLK = 0, D = 1 }, { CLK = 1, D = 0 }, { CLK = 1, D = 1 }]\n",
                                      "side_states = [{ CLK = 0, D = 0 }, { CLK = 0, D = 0 }, { CLK = 0, D = 1 }, { CLK = 1, D = 0 }, { CLK = 1, D = 1 }]\n")),
                 "a side state is listed twice");
  std::string without_clear = text;
  size_t cut = without_clear.find("[[cell.arc]]\nrelated = \"RESET_B\"\noutput = \"Q\"");
  ASSERT_NE(cut, std::string::npos);
  without_clear.erase(cut, without_clear.find("[[cell.arc]]", cut + 1) - cut);
  EXPECT_MESSAGE(parse_error(without_clear), "arc RESET_B->Q clear is missing");
}

TEST(Kit, RefusesAKitOtherThanIhpSg13g2) {
  rove::test::ScratchFolder root("cells_nokit");
  fs::create_directories(root / "nokit");
  try {
    rove::open_kit(root, "nokit");
    FAIL() << "no error";
  } catch (const FatalError& e) {
    EXPECT_MESSAGE(std::string(e.what()), "nokit");
  }
}

// CI always sets PDK_ROOT, so a missing kit fails here instead of skipping
TEST(CellDescriptions, ConfirmAgainstTheRealKit) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  rove::Kit kit = rove::open_kit(root, rove::kKitName);

  CellLibrary library = rove::load_cell_library(kSource / "cells/sg13g2.toml", kit);
  EXPECT_EQ(library.cell("sg13g2_inv_1").spice_ports,
            (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
  EXPECT_EQ(library.cell("sg13g2_nand2_1").spice_ports,
            (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));
  EXPECT_EQ(library.cell("sg13g2_a21oi_1").spice_ports,
            (std::vector<std::string>{"Y", "A1", "A2", "B1", "VDD", "VSS"}));
  EXPECT_NEAR(library.cell("sg13g2_a21oi_1").area, 2.4 * 3.78, 1e-9);

  CellLibrary reference = rove::load_cell_library(kCases / "reference_cells.toml", kit);
  EXPECT_EQ(reference.cell("sg13g2_dfrbp_1").spice_ports,
            (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
  EXPECT_EQ(reference.cell("sg13g2_ebufn_2").spice_ports,
            (std::vector<std::string>{"Z", "A", "TE_B", "VDD", "VSS"}));
  EXPECT_NEAR(reference.cell("sg13g2_buf_8").area, 6.24 * 3.78, 1e-9);
}
