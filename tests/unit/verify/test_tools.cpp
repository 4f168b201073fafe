#include "../scratch_folder.hpp"
#include "../views/sample_library.hpp"
#include "verify/tools.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <gtest/gtest.h>
#include <cstdlib>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

const fs::path kSource = ROVE_SOURCE_DIR;
const fs::path kDesign = kSource / "tests/cases/map/map_logic.v";

fs::path shipped_liberty(const std::string& name) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return "PDK_ROOT-unset";
  return fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / (name + ".lib");
}

const fs::path kTypical = shipped_liberty("sg13g2_stdcell_typ_1p20V_25C");

// A small library of our own, for the cases the kit's library cannot show. Its flip-flop has
// an active-low clear, as the mapping design's register needs.
std::string small_liberty(bool with_buffer, bool with_flip_flop = true) {
  struct Cell {
    const char* name;
    std::vector<const char*> inputs;
    const char* function;
    const char* sense;
  };
  std::vector<Cell> cells = {{"small_inv", {"A"}, "!A", "negative_unate"},
                             {"small_nand2", {"A", "B"}, "!(A&B)", "negative_unate"},
                             {"small_nor2", {"A", "B"}, "!(A|B)", "negative_unate"}};
  if (with_buffer) cells.push_back({"small_buf", {"A"}, "A", "positive_unate"});

  const std::string index = "        index_1 (\"0.01, 0.1, 1.0\");\n"
                            "        index_2 (\"0.001, 0.02, 0.2\");\n";
  std::string text = "library (small) {\n"
                     "  delay_model : table_lookup;\n"
                     "  time_unit : \"1ns\";\n"
                     "  voltage_unit : \"1V\";\n"
                     "  current_unit : \"1uA\";\n"
                     "  capacitive_load_unit (1, pf);\n"
                     "  default_max_transition : 1.0;\n"
                     "  lu_table_template (delay_3x3) {\n"
                     "    variable_1 : input_net_transition;\n"
                     "    variable_2 : total_output_net_capacitance;\n" +
                     index + "  }\n";
  for (const auto& cell : cells) {
    text += "  cell (" + std::string(cell.name) + ") {\n    area : " +
            std::to_string(cell.inputs.size()) + ";\n";
    for (const char* pin : cell.inputs)
      text += "    pin (" + std::string(pin) + ") { direction : input; capacitance : 0.001; }\n";
    text += "    pin (Y) {\n      direction : output;\n      max_capacitance : 0.2;\n"
            "      function : \"" + std::string(cell.function) + "\";\n";
    for (const char* pin : cell.inputs) {
      text += "      timing () {\n        related_pin : \"" + std::string(pin) + "\";\n" +
              "        timing_sense : " + cell.sense + ";\n";
      for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        text += "        " + std::string(table) + " (delay_3x3) {\n" + index +
                "          values (\"0.01, 0.05, 0.5\", \"0.03, 0.07, 0.52\", "
                "\"0.1, 0.15, 0.6\");\n        }\n";
      text += "      }\n";
    }
    text += "    }\n  }\n";
  }
  if (with_flip_flop) {
    text += "  cell (small_dfrq) {\n    area : 6;\n"
            "    ff (IQ, IQN) {\n      next_state : \"D\";\n      clocked_on : \"CLK\";\n"
            "      clear : \"!RESET_B\";\n    }\n"
            "    pin (CLK) { direction : input; clock : true; capacitance : 0.001; }\n"
            "    pin (D) { direction : input; capacitance : 0.001; }\n"
            "    pin (RESET_B) { direction : input; capacitance : 0.001; }\n"
            "    pin (Q) {\n      direction : output;\n      max_capacitance : 0.2;\n"
            "      function : \"IQ\";\n";
    for (const char* related : {"CLK", "RESET_B"}) {
      bool clock = std::string(related) == "CLK";
      text += "      timing () {\n        related_pin : \"" + std::string(related) + "\";\n" +
              "        timing_sense : " + (clock ? "non_unate" : "positive_unate") + ";\n" +
              "        timing_type : " + (clock ? "rising_edge" : "clear") + ";\n";
      for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        if (!clock && std::string(table).find("rise") != std::string::npos) continue;
        text += "        " + std::string(table) + " (delay_3x3) {\n" + index +
                "          values (\"0.1, 0.15, 0.5\", \"0.12, 0.17, 0.52\", "
                "\"0.2, 0.25, 0.6\");\n        }\n";
      }
      text += "      }\n";
    }
    text += "    }\n  }\n";
  }
  return text + "}\n";
}

}  // namespace

TEST(RunTool, ReportsExitStatusAndLog) {
  rove::test::ScratchFolder folder("verify_tools");
  auto exit = rove::run_tool({"sh", "-c", "echo out; echo err >&2; exit 3"}, folder / "sh.log",
                             folder);
  EXPECT_EQ(exit.code, 3);
  EXPECT_FALSE(exit.clean());
  EXPECT_EQ(rove::read_text(folder / "sh.log"), "out\nerr\n");
}

TEST(RunTool, PassesEnvironmentAndFolder) {
  rove::test::ScratchFolder folder("verify_tools");
  auto exit = rove::run_tool({"sh", "-c", "echo $ROVE_PROBE; pwd"}, folder / "sh.log", folder,
                             {"ROVE_PROBE=seen"});
  EXPECT_TRUE(exit.clean());
  EXPECT_EQ(rove::read_text(folder / "sh.log"), "seen\n" + folder.path().string() + "\n");
}

TEST(RunTool, ReportsSignal) {
  rove::test::ScratchFolder folder("verify_tools");
  auto exit = rove::run_tool({"sh", "-c", "kill -SEGV $$"}, folder / "sh.log", folder);
  EXPECT_EQ(exit.signal, 11);
  EXPECT_FALSE(exit.clean());
}

TEST(RunTool, MissingToolThrows) {
  rove::test::ScratchFolder folder("verify_tools");
  EXPECT_THROW(rove::run_tool({"rove-no-such-tool"}, folder / "x.log", folder), rove::FatalError);
  EXPECT_THROW(rove::run_tool({(folder / "absent").string()}, folder / "x.log", folder),
               rove::FatalError);
}

TEST(LibertyCellNames, PlainAndQuotedNames) {
  auto names = rove::liberty_cell_names(
      "library (x) {\n cell (a_1) {\n cell_footprint : \"a\";\n }\n cell(\"b_2\") { }\n}\n");
  ASSERT_EQ(names.size(), 2u);
  EXPECT_EQ(names[0], "a_1");
  EXPECT_EQ(names[1], "b_2");
}

// each holds statetable tables continued over several lines; sg13g2_sdfbbp_1 is the one
// flip-flop marked dont_use
TEST(LibertyBufferCell, FirstBufferAndTheFlipFlopsOfEveryShippedLibrary) {
  for (const char* name :
       {"sg13g2_stdcell_typ_1p20V_25C", "sg13g2_stdcell_slow_1p08V_125C",
        "sg13g2_stdcell_fast_1p32V_m40C", "sg13g2_stdcell_typ_1p50V_25C",
        "sg13g2_stdcell_slow_1p35V_125C", "sg13g2_stdcell_fast_1p65V_m40C"}) {
    fs::path lib = shipped_liberty(name);
    ASSERT_TRUE(fs::exists(lib)) << "PDK_ROOT must hold ihp-sg13g2: " << lib;
    auto search = rove::search_liberty(rove::read_text(lib), lib.filename().string());
    EXPECT_TRUE(search.read.pass) << search.read.summary;
    EXPECT_EQ(search.buffer, "sg13g2_buf_1") << name;
    const std::vector<std::string> flip_flops = {"sg13g2_dfrbp_1",   "sg13g2_dfrbp_2",   "sg13g2_dfrbpq_1",
                                                 "sg13g2_dfrbpq_2",  "sg13g2_sdfrbp_1",  "sg13g2_sdfrbp_2",
                                                 "sg13g2_sdfrbpq_1", "sg13g2_sdfrbpq_2"};
    EXPECT_EQ(search.flip_flops, flip_flops) << name;
    EXPECT_EQ(search.read.summary, "buffer cell sg13g2_buf_1 and 8 flip-flop cells in " + lib.filename().string());
  }
}

TEST(LibertyBufferCell, ContinuedStringKeepsLineNumbers) {
  std::string text = small_liberty(true);
  size_t cell = text.find("  cell (small_buf)");
  text.insert(cell, "  comment : \"one \\\n  two \\\n  three\";\n");
  auto search = rove::search_liberty(text, "small.lib");
  EXPECT_TRUE(search.read.pass) << search.read.summary;
  EXPECT_EQ(search.buffer, "small_buf");

  text.replace(text.find("direction : output", cell), 18, "direction : outward");
  int line = 1;
  for (size_t at = 0; at < text.find("outward"); ++at) line += text[at] == '\n';
  search = rove::search_liberty(text, "small.lib");
  EXPECT_NE(search.read.summary.find("small.lib:" + std::to_string(line) + ": "),
            std::string::npos)
      << search.read.summary;
}

TEST(LibertyBufferCell, OwnSmallLibraries) {
  auto with = rove::search_liberty(small_liberty(true), "small.lib");
  EXPECT_TRUE(with.read.pass) << with.read.summary;
  EXPECT_EQ(with.buffer, "small_buf");
  EXPECT_EQ(with.flip_flops, std::vector<std::string>{"small_dfrq"});
  EXPECT_EQ(with.read.summary, "buffer cell small_buf and 1 flip-flop cell in small.lib");

  auto without = rove::search_liberty(small_liberty(false, false), "small.lib");
  EXPECT_TRUE(without.read.pass) << without.read.summary;
  EXPECT_EQ(without.buffer, "");
  EXPECT_TRUE(without.flip_flops.empty());
  EXPECT_EQ(without.read.summary, "no buffer cell and no flip-flop cell in small.lib");
}

TEST(LibertyBufferCell, FunctionInParenthesesIsABuffer) {
  std::string text = small_liberty(true);
  text.replace(text.find("function : \"A\""), 14, "function : \"( (A) )\"");
  EXPECT_EQ(rove::search_liberty(text, "small.lib").buffer, "small_buf");
}

// ABC leaves these cells out of its library
TEST(LibertyBufferCell, DontUseOrThreeStateIsNoBufferAndDontUseNoFlipFlop) {
  std::string text = small_liberty(true);
  std::string dont_use = text;
  dont_use.insert(dont_use.find("area", dont_use.find("cell (small_buf)")),
                  "dont_use : true;\n    ");
  auto search = rove::search_liberty(dont_use, "small.lib");
  EXPECT_TRUE(search.read.pass) << search.read.summary;
  EXPECT_EQ(search.buffer, "");

  std::string three_state = text;
  three_state.insert(three_state.find("function : \"A\""), "three_state : \"A\";\n      ");
  search = rove::search_liberty(three_state, "small.lib");
  EXPECT_TRUE(search.read.pass) << search.read.summary;
  EXPECT_EQ(search.buffer, "");

  std::string unused_register = text;
  unused_register.insert(unused_register.find("area", unused_register.find("cell (small_dfrq)")), "dont_use : true;\n    ");
  search = rove::search_liberty(unused_register, "small.lib");
  EXPECT_TRUE(search.read.pass) << search.read.summary;
  EXPECT_TRUE(search.flip_flops.empty());
  EXPECT_EQ(search.buffer, "small_buf");
}

TEST(LibertyBufferCell, UnreadableTextFails) {
  std::string text = small_liberty(true);
  std::vector<std::string> unreadable = {
      "",
      "cell (small_buf) { }\n",
      text.substr(0, text.size() / 2),
      text + "cell (extra) { }\n",
      std::string(text).replace(text.find("direction : output"), 18, "direction : outward"),
      std::string(text).replace(text.find("direction : input"), 18, ""),
      std::string(text).replace(text.find("area"), 4, "dont_use : maybe;\n    area")};
  for (const auto& broken : unreadable) {
    auto search = rove::search_liberty(broken, "broken.lib");
    EXPECT_FALSE(search.read.pass) << broken.substr(0, 200);
    EXPECT_EQ(search.buffer, "");
    EXPECT_TRUE(search.flip_flops.empty());
    EXPECT_NE(search.read.summary.find("cannot read the Liberty text: broken.lib:"),
              std::string::npos)
        << search.read.summary;
  }
}

TEST(YosysMap, DesignOntoShippedTypicalLibrary) {
  ASSERT_TRUE(fs::exists(kTypical)) << kTypical;
  rove::test::ScratchFolder folder("verify_tools");
  auto result = rove::run_yosys_map(kTypical, kDesign, folder);
  EXPECT_TRUE(result.pass) << result.summary;
  EXPECT_NE(result.summary.find("Yosys mapped map_logic onto sg13g2_stdcell_typ_1p20V_25C.lib"),
            std::string::npos)
      << result.summary;
  EXPECT_NE(result.summary.find("sg13g2_dfrbp"), std::string::npos) << result.summary;
  EXPECT_NE(result.summary.find("; 8 flip-flop cells in sg13g2_stdcell_typ_1p20V_25C.lib; "), std::string::npos)
      << result.summary;
  EXPECT_TRUE(fs::exists(result.log));
}

TEST(YosysMap, DesignOntoOwnSmallLibrary) {
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "small.lib", small_liberty(true));
  auto result = rove::run_yosys_map(folder / "small.lib", kDesign, folder);
  EXPECT_TRUE(result.pass) << result.summary;
  EXPECT_EQ(result.summary.find("sg13g2"), std::string::npos) << result.summary;
  EXPECT_NE(result.summary.find("small_dfrq 1"), std::string::npos) << result.summary;
  EXPECT_NE(result.summary.find("; 1 flip-flop cell in small.lib; "), std::string::npos) << result.summary;
}

// our writer's library with sg13g2_dfrbp_1, its clear on RESET_B
TEST(YosysMap, DesignOntoAWrittenLibrary) {
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "rove_sg13g2_tt.lib", rove::write_liberty(sample::library()));
  auto result = rove::run_yosys_map(folder / "rove_sg13g2_tt.lib", kDesign, folder);
  EXPECT_TRUE(result.pass) << result.summary;
  EXPECT_NE(result.summary.find("sg13g2_dfrbp_1 1"), std::string::npos) << result.summary;
  EXPECT_NE(result.summary.find("; 1 flip-flop cell in rove_sg13g2_tt.lib; "), std::string::npos) << result.summary;
}

// the design's register has an active-low clear, which no cell of such a library gives
TEST(YosysMap, DesignOntoALibraryWithoutFlipFlopFails) {
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "small.lib", small_liberty(true, false));
  auto result = rove::run_yosys_map(folder / "small.lib", kDesign, folder);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.summary.find("$_DFF_PN0_"), std::string::npos) << result.summary;
  EXPECT_NE(result.summary.find("; no flip-flop cell in small.lib; "), std::string::npos) << result.summary;
}

// dfflibmap leaves a dont_use flip-flop alone, as the search does
TEST(YosysMap, DontUseFlipFlopFails) {
  rove::test::ScratchFolder folder("verify_tools");
  std::string text = small_liberty(true);
  text.insert(text.find("area", text.find("cell (small_dfrq)")), "dont_use : true;\n    ");
  rove::write_text_atomic(folder / "small.lib", text);
  auto result = rove::run_yosys_map(folder / "small.lib", kDesign, folder);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.summary.find("; no flip-flop cell in small.lib; "), std::string::npos) << result.summary;
}

TEST(YosysMap, CellOutsideTheLibraryFails) {
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "small.lib", small_liberty(true));
  rove::write_text_atomic(folder / "outside.v",
                          "(* blackbox *) module foreign_gate (input A, output Y); endmodule\n"
                          "module outside (input a, b, output y);\n"
                          "  wire n = ~(a & b);\n"
                          "  foreign_gate u1 (.A(n), .Y(y));\n"
                          "endmodule\n");
  auto result = rove::run_yosys_map(folder / "small.lib", folder / "outside.v", folder);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.summary.find("cells not in small.lib: foreign_gate"), std::string::npos)
      << result.summary;
}

TEST(YosysMap, FlipFlopWithoutOneInTheLibraryFails) {
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "small.lib", small_liberty(true, false));
  rove::write_text_atomic(folder / "register.v",
                          "module register (input clk, d, output reg q);\n"
                          "  always @(posedge clk) q <= ~d;\n"
                          "endmodule\n");
  auto result = rove::run_yosys_map(folder / "small.lib", folder / "register.v", folder);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.summary.find("$_DFF_P_"), std::string::npos) << result.summary;
  EXPECT_NE(result.summary.find("no flip-flop cell in small.lib"), std::string::npos) << result.summary;
}

TEST(YosysMap, EmptyNetlistFails) {
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "small.lib", small_liberty(true));
  rove::write_text_atomic(folder / "wires.v", "module wires (input a, output y);\n"
                                              "  assign y = a;\n"
                                              "endmodule\n");
  auto result = rove::run_yosys_map(folder / "small.lib", folder / "wires.v", folder);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.summary.find("holds no cell"), std::string::npos) << result.summary;
}

TEST(YosysMap, LibraryWithBufferUsesDefaultMapper) {
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "small.lib", small_liberty(true));
  auto result = rove::run_yosys_map(folder / "small.lib", kDesign, folder);
  EXPECT_TRUE(result.pass) << result.summary;
  EXPECT_NE(result.summary.find("; buffer cell small_buf in small.lib, so ABC's default mapper"),
            std::string::npos)
      << result.summary;
  EXPECT_EQ(rove::read_text(result.log).find("ABC: + map"), std::string::npos);
}

// the default mapper crashes on such a library, ABC's classic map only warns
TEST(YosysMap, LibraryWithoutBufferMapsWithClassicMap) {
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "small.lib", small_liberty(false));
  auto result = rove::run_yosys_map(folder / "small.lib", kDesign, folder);
  EXPECT_TRUE(result.pass) << result.summary;
  EXPECT_NE(result.summary.find("; no buffer cell in small.lib, so ABC's classic map"),
            std::string::npos)
      << result.summary;
  std::string log = rove::read_text(result.log);
  EXPECT_NE(log.find("ABC: + map"), std::string::npos);
  EXPECT_NE(log.find("ABC: Warnings: genlib library reader cannot detect the buffer gate."),
            std::string::npos);
}

TEST(YosysMap, DontUseBufferMapsWithClassicMap) {
  rove::test::ScratchFolder folder("verify_tools");
  std::string text = small_liberty(true);
  text.insert(text.find("area", text.find("cell (small_buf)")), "dont_use : true;\n    ");
  rove::write_text_atomic(folder / "small.lib", text);
  auto result = rove::run_yosys_map(folder / "small.lib", kDesign, folder);
  EXPECT_TRUE(result.pass) << result.summary;
  EXPECT_NE(result.summary.find("no buffer cell in small.lib, so ABC's classic map"),
            std::string::npos)
      << result.summary;
}

TEST(YosysMap, LibraryWithoutBufferAndAnotherWarningFails) {
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "small.lib", small_liberty(false));
  rove::write_text_atomic(folder / "undriven.v", "module undriven (input a, b, output y, z);\n"
                                                 "  wire n;\n"
                                                 "  assign y = ~(a & b);\n"
                                                 "  assign z = ~(n & a);\n"
                                                 "endmodule\n");
  auto result = rove::run_yosys_map(folder / "small.lib", folder / "undriven.v", folder);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(
      result.summary.find("first shown: Warning: Wire undriven.\\n is used but has no driver."),
      std::string::npos)
      << result.summary;
  EXPECT_NE(result.summary.find("no buffer cell in small.lib, so ABC's classic map"),
            std::string::npos)
      << result.summary;
  EXPECT_NE(rove::read_text(result.log).find("cannot detect the buffer gate"), std::string::npos);
}

TEST(YosysMap, GarbledLibraryFails) {
  ASSERT_TRUE(fs::exists(kTypical)) << kTypical;
  rove::test::ScratchFolder folder("verify_tools");
  std::string text = rove::read_text(kTypical).substr(0, 3000) + "\n  cell (x) { area : ; \n";
  rove::write_text_atomic(folder / "garbled.lib", text);
  auto result = rove::run_yosys_map(folder / "garbled.lib", kDesign, folder);
  EXPECT_FALSE(result.pass) << result.summary;
  EXPECT_NE(result.summary.find("cannot read the Liberty text: garbled.lib:"), std::string::npos)
      << result.summary;
}

TEST(YosysMap, MissingLibraryFails) {
  rove::test::ScratchFolder folder("verify_tools");
  auto result = rove::run_yosys_map(folder / "absent.lib", kDesign, folder);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.summary.find("cannot read " + (folder / "absent.lib").string()),
            std::string::npos)
      << result.summary;
}

TEST(YosysMap, MissingDesignFails) {
  ASSERT_TRUE(fs::exists(kTypical)) << kTypical;
  rove::test::ScratchFolder folder("verify_tools");
  auto result = rove::run_yosys_map(kTypical, folder / "absent.v", folder);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.summary.find("exit status 1"), std::string::npos) << result.summary;
}

TEST(YosysMap, UnusableWorkFolderFails) {
  ASSERT_TRUE(fs::exists(kTypical)) << kTypical;
  rove::test::ScratchFolder folder("verify_tools");
  rove::write_text_atomic(folder / "plain_file", "x\n");
  auto result = rove::run_yosys_map(kTypical, kDesign, folder / "plain_file/sub");
  EXPECT_FALSE(result.pass);
}

TEST(YosysMap, MissingToolFails) {
  ASSERT_TRUE(fs::exists(kTypical)) << kTypical;
  rove::test::ScratchFolder folder("verify_tools");
  auto result = rove::run_yosys_map(kTypical, kDesign, folder, folder / "no-yosys");
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.summary.find("tool not found"), std::string::npos) << result.summary;
}
