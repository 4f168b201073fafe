// OpenSTA and Icarus Verilog on what the writers produce; a missing tool fails
#include "sample_library.hpp"
#include "tool_runs.hpp"
#include "../scratch_folder.hpp"
#include "views/function.hpp"
#include "views/library_builder.hpp"
#include "views/liberty_reader.hpp"
#include "views/verilog.hpp"
#include "core/io.hpp"

#include <gtest/gtest.h>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace fs = std::filesystem;
using namespace test_tools;

namespace {

std::vector<std::string> complaints(const std::string& output) {
  std::vector<std::string> lines;
  std::istringstream in(output);
  std::string line;
  std::regex complaint("warning|error", std::regex::icase);
  while (std::getline(in, line))
    if (std::regex_search(line, complaint)) lines.push_back(line);
  return lines;
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

}  // namespace

TEST(Tools, OpenStaInterpolatesAsWeDo) {
  ASSERT_TRUE(have_tool("sta")) << "OpenSTA (sta) is not on PATH";
  rove::test::ScratchFolder folder("views_interpolation");
  rove::Library library = sample::library();
  std::string text = rove::write_liberty(library);
  rove::write_text_atomic(folder / "rove_sg13g2_tt.lib", text);
  rove::write_text_atomic(folder / "one.v",
                          "module one (a, y);\n  input a;\n  output y;\n"
                          "  sg13g2_inv_1 u1 (.Y(y), .A(a));\nendmodule\n");
  rove::WrittenLibrary written = rove::parse_written_liberty(text, "written");
  const rove::WrittenArc& arc = written.cell("sg13g2_inv_1").pin("Y").arcs.at(0);

  // inside the table off the grid, then beyond the last slew and below the first load
  for (auto [slew_ns, load_pf] : {std::pair<double, double>{0.15, 0.0071}, {3.0, 0.0005}}) {
    char script[512];
    std::snprintf(script, sizeof script,
                  "read_liberty rove_sg13g2_tt.lib\nread_verilog one.v\nlink_design one\n"
                  "set_input_transition %.6g [get_ports a]\nset_load %.6g [get_ports y]\n"
                  "report_dcalc -from u1/A -to u1/Y -digits 7\n",
                  slew_ns, load_pf);
    rove::write_text_atomic(folder / "dcalc.tcl", script);
    ToolRun sta = run("sta -no_init -exit dcalc.tcl", folder);
    ASSERT_EQ(sta.status, 0) << sta.output;
    EXPECT_TRUE(complaints(sta.output).empty()) << joined(complaints(sta.output));

    // falling output first, then rising: delay and slew of each
    std::vector<double> reported;
    std::regex value("Table value = ([-0-9.eE+]+)");
    for (std::sregex_iterator it(sta.output.begin(), sta.output.end(), value), end; it != end; ++it)
      reported.push_back(std::stod((*it)[1]) * 1e-9);
    ASSERT_EQ(reported.size(), 4u) << sta.output;
    double s = slew_ns * 1e-9, l = load_pf * 1e-12;
    const char* names[] = {"cell_fall", "fall_transition", "cell_rise", "rise_transition"};
    for (int k = 0; k < 4; ++k) {
      double ours = rove::interpolate(arc.tables.at(names[k]), s, l);
      EXPECT_NEAR(reported[k], ours, 1e-6 * std::fabs(ours) + 1e-16) << names[k] << " at " << slew_ns << " ns";
    }
  }
}

namespace {

using sample::fF;
using sample::ps;

// A three-state buffer whose delays grow by far more than 1% over Z's own capacitance
rove::Library three_state_library() {
  rove::CellView view{"sg13g2_ebufn_2", 14.5152, {{"Z", "output"}, {"A", "input"}, {"TE_B", "input"}},
                      {{"Z", "A"}}, {{"Z", "TE_B"}}, {}};
  rove::CellTiming timing;
  timing.name = view.name;
  timing.slew_min = 18.6 * ps;
  timing.slew_max = 2507.4 * ps;
  timing.load_min = 1 * fF;
  timing.load_max = 300 * fF;
  auto cap = [](double rise_fF, double fall_fF) {
    return rove::PinCap{rise_fF * fF, fall_fF * fF, {rise_fF * fF, rise_fF * fF}, {fall_fF * fF, fall_fF * fF}};
  };
  timing.pins = {{"A", cap(2.6, 2.5)}, {"TE_B", cap(6.5, 6.2)}, {"Z", cap(4.5, 7.4)}};
  auto arc = [](const std::string& related, const std::string& kind, const std::string& sense, double rise_ps,
                double fall_ps, double rise_ohm, double fall_ohm) {
    rove::ArcTiming a;
    a.related = related;
    a.output = "Z";
    a.kind = kind;
    a.sense = sense;
    a.delay_rise = sample::gate(rise_ps * ps, rise_ohm);
    a.delay_fall = sample::gate(fall_ps * ps, fall_ohm);
    a.transition_rise = sample::transition(3 * ps, rise_ohm);
    a.transition_fall = sample::transition(2 * ps, fall_ohm);
    return a;
  };
  timing.arcs = {arc("A", "combinational", "positive_unate", 30, 28, 2.8e3, 2.1e3),
                 arc("TE_B", "three_state_enable", "negative_unate", 25, 27, 2.9e3, 2.2e3),
                 arc("TE_B", "three_state_disable", "positive_unate", 35, 33, 2.9e3, 2.2e3)};

  const rove::DelayIndex kit{{18.6 * ps, 96.6 * ps, 174 * ps, 329.4 * ps, 640.8 * ps, 1263 * ps, 2507.4 * ps},
                             {1 * fF, 23.4 * fF, 39 * fF, 64.8 * fF, 108 * fF, 180 * fF, 300 * fF}};
  std::vector<rove::LeftOut> left_out;
  rove::Library library = rove::build_library("tt", 1.2, 25, sample::header(), kit, {view}, {timing}, left_out);
  EXPECT_TRUE(left_out.empty());
  return library;
}

}  // namespace

// OpenSTA adds a three-state output's own capacitance to its net's load, so each table's load
// index holds that edge's capacitance. The port load of 1 fF is the first load of the grid and
// the slew a grid point, so no interpolation blurs the comparison.
TEST(Tools, OpenStaGivesTheModelAtTheExternalLoadOfAThreeStateOutput) {
  ASSERT_TRUE(have_tool("sta")) << "OpenSTA (sta) is not on PATH";
  rove::test::ScratchFolder folder("views_three_state");
  rove::Library library = three_state_library();
  ASSERT_EQ(library.cells.size(), 1u);
  const rove::Cell& cell = library.cells[0];
  const double load = 1 * fF;
  ASSERT_DOUBLE_EQ(cell.load_grid.front(), load);
  char slew_text[32];
  std::snprintf(slew_text, sizeof slew_text, "%.7g", cell.slew_grid[1] * 1e9);
  double slew = std::stod(slew_text) * 1e-9;
  const rove::TimingTables& model = cell.pins[0].arcs[0].tables;
  const double rise_model = model.cell_rise(slew, load), fall_model = model.cell_fall(slew, load);

  rove::write_text_atomic(folder / "one.v",
                          "module one (a, te, z);\n  input a, te;\n  output z;\n"
                          "  sg13g2_ebufn_2 u1 (.Z(z), .A(a), .TE_B(te));\nendmodule\n");
  rove::write_text_atomic(folder / "dcalc.tcl",
                          "read_liberty rove_sg13g2_tt.lib\nread_verilog one.v\nlink_design one\n"
                          "set_input_transition " + std::string(slew_text) + " [get_ports a]\n"
                          "set_load 0.001 [get_ports z]\nreport_dcalc -from u1/A -to u1/Z -digits 7\n");
  auto timed = [&](const rove::Library& written) {
    rove::write_text_atomic(folder / "rove_sg13g2_tt.lib", rove::write_liberty(written));
    ToolRun sta = run("sta -no_init -exit dcalc.tcl", folder);
    EXPECT_EQ(sta.status, 0) << sta.output;
    std::map<std::string, EdgeReport> edges = dcalc_edges(sta.output);
    EXPECT_EQ(edges.size(), 2u) << sta.output;
    return edges;
  };

  // OpenSTA's load is the port's and Z's own, and its delay the model at the port's load
  std::map<std::string, EdgeReport> offset = timed(library);
  EXPECT_NEAR(offset["^"].load_f, load + 4.5 * fF, 1e-6 * fF);
  EXPECT_NEAR(offset["v"].load_f, load + 7.4 * fF, 1e-6 * fF);
  EXPECT_NEAR(offset["^"].delay_s, rise_model, 0.01 * rise_model);
  EXPECT_NEAR(offset["v"].delay_s, fall_model, 0.01 * fall_model);

  // tables indexed by the external load alone are read at Z's capacitance too far out
  rove::Library plain = library;
  plain.cells[0].pins[0].rise_load_offset = plain.cells[0].pins[0].fall_load_offset = 0;
  std::map<std::string, EdgeReport> without = timed(plain);
  EXPECT_NEAR(without["^"].load_f, load + 4.5 * fF, 1e-6 * fF);
  EXPECT_GT(std::fabs(without["^"].delay_s - rise_model), 0.01 * rise_model);
  EXPECT_GT(std::fabs(without["v"].delay_s - fall_model), 0.01 * fall_model);
}

TEST(Tools, IcarusCompilesAndSimulatesEveryModule) {
  ASSERT_TRUE(have_tool("iverilog")) << "Icarus Verilog (iverilog) is not on PATH";
  ASSERT_TRUE(have_tool("vvp")) << "Icarus Verilog (vvp) is not on PATH";
  rove::test::ScratchFolder folder("views_icarus");
  rove::Library library = sample::library();
  std::string modules;
  for (const rove::Cell& cell : library.cells) modules += rove::write_verilog(cell);
  rove::write_text_atomic(folder / "cells.v", modules);

  // every input assignment of the combinational cells against the Liberty function
  std::ostringstream bench;
  bench << "`timescale 1ns/1ps\nmodule bench;\n";
  int instance = 0;
  for (const rove::Cell& cell : library.cells) {
    if (cell.ff) continue;
    for (const rove::Pin& pin : cell.pins) bench << "  " << (pin.direction == "input" ? "reg " : "wire ") << pin.name << "_" << instance << ";\n";
    bench << "  " << cell.name << " u" << instance << " (";
    for (size_t i = 0; i < cell.pins.size(); ++i)
      bench << (i ? ", " : "") << "." << cell.pins[i].name << "(" << cell.pins[i].name << "_" << instance << ")";
    bench << ");\n";
    ++instance;
  }
  bench << "  reg CLK, D, RESET_B;\n  wire Q, Q_N;\n"
        << "  sg13g2_dfrbp_1 ff (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B));\n";
  bench << "  initial begin\n";
  instance = 0;
  int checks = 0;
  for (const rove::Cell& cell : library.cells) {
    if (cell.ff) continue;
    std::vector<std::string> inputs;
    for (const rove::Pin& pin : cell.pins)
      if (pin.direction == "input") inputs.push_back(pin.name);
    const rove::Pin& out = cell.pins[0];
    rove::Expr function = rove::parse_function(out.function);
    for (unsigned bits = 0; bits < (1u << inputs.size()); ++bits) {
      std::map<std::string, bool> values;
      for (size_t i = 0; i < inputs.size(); ++i) {
        values[inputs[i]] = (bits >> i) & 1u;
        bench << "    " << inputs[i] << "_" << instance << " = " << ((bits >> i) & 1u) << ";\n";
      }
      bool floating = !out.three_state.empty() && rove::evaluate(rove::parse_function(out.three_state), values);
      std::string expected = floating ? "1'bz" : (rove::evaluate(function, values) ? "1'b1" : "1'b0");
      bench << "    #5 if (" << out.name << "_" << instance << " !== " << expected << ") $display(\"MISMATCH "
            << cell.name << " " << bits << "\");\n";
      ++checks;
    }
    ++instance;
  }
  bench << "    RESET_B = 0; CLK = 0; D = 1;\n"
        << "    #5 if (Q !== 1'b0 || Q_N !== 1'b1) $display(\"MISMATCH reset\");\n"
        << "    RESET_B = 1; #5 CLK = 1;\n"
        << "    #5 if (Q !== 1'b1 || Q_N !== 1'b0) $display(\"MISMATCH clocked\");\n"
        << "    D = 0; CLK = 0; #5 if (Q !== 1'b1) $display(\"MISMATCH falling edge\");\n"
        << "    $display(\"DONE %0d\", " << checks << ");\n    $finish;\n  end\nendmodule\n";
  rove::write_text_atomic(folder / "bench.v", bench.str());

  ToolRun compile = run("iverilog -gspecify -o bench.vvp cells.v bench.v", folder);
  ASSERT_EQ(compile.status, 0) << compile.output;
  EXPECT_TRUE(compile.output.empty()) << compile.output;
  ToolRun simulate = run("vvp -n bench.vvp", folder);
  EXPECT_EQ(simulate.status, 0) << simulate.output;
  EXPECT_EQ(simulate.output.find("MISMATCH"), std::string::npos) << simulate.output;
  EXPECT_NE(simulate.output.find("DONE " + std::to_string(checks)), std::string::npos) << simulate.output;
}
