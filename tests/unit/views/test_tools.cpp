// OpenSTA and Icarus Verilog on what the writers produce; a missing tool fails
#include "sample_library.hpp"
#include "views/function.hpp"
#include "views/liberty_reader.hpp"
#include "views/verilog.hpp"
#include "core/io.hpp"

#include <gtest/gtest.h>
#include <cstdio>
#include <regex>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace {

struct ToolRun {
  int status = -1;
  std::string output;
};

ToolRun run(const std::string& command, const fs::path& folder) {
  ToolRun result;
  std::string line = "cd '" + folder.string() + "' && " + command + " 2>&1";
  FILE* pipe = ::popen(line.c_str(), "r");
  if (!pipe) return result;
  char buffer[4096];
  size_t count;
  while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) result.output.append(buffer, count);
  int status = ::pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

bool have_tool(const std::string& name) {
  return run("command -v " + name + " > /dev/null", fs::temp_directory_path()).status == 0;
}

// a fresh folder per test, because ctest runs tests in parallel
fs::path work_folder() {
  const auto* test = testing::UnitTest::GetInstance()->current_test_info();
  fs::path folder = fs::temp_directory_path() /
                    ("rove_views_" + std::string(test->name()) + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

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
  fs::path folder = work_folder();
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
  fs::remove_all(folder);
}

TEST(Tools, IcarusCompilesAndSimulatesEveryModule) {
  ASSERT_TRUE(have_tool("iverilog")) << "Icarus Verilog (iverilog) is not on PATH";
  ASSERT_TRUE(have_tool("vvp")) << "Icarus Verilog (vvp) is not on PATH";
  fs::path folder = work_folder();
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
  fs::remove_all(folder);
}
