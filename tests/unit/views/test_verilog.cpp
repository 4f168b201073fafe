#include "sample_library.hpp"
#include "views/verilog.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>
#include <cstdio>
#include <string>
#include <tuple>

using sample::fF;
using sample::ps;

namespace {

std::string in_ns(double seconds) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", seconds * 1e9);
  return buffer;
}

void expect_line(const std::string& text, const std::string& line) {
  EXPECT_NE(text.find(line + "\n"), std::string::npos) << "missing: " << line << "\n" << text;
}

}  // namespace

TEST(WriteVerilog, CombinationalCell) {
  rove::Library library = sample::library();
  std::string text = rove::write_verilog(library.cells[3]);
  EXPECT_EQ(text.rfind("`timescale 1ns/1ps\n", 0), 0u);
  expect_line(text, "module sg13g2_a21oi_1 (Y, A1, A2, B1);");
  expect_line(text, "  output Y;");
  expect_line(text, "  input A1, A2, B1;");
  expect_line(text, "  assign Y = ~((A1 & A2) | B1);");

  // the middle of a 7-point grid is its fourth point
  double s = library.cells[3].slew_grid[3], l = library.cells[3].load_grid[3];
  const rove::TimingTables& a1 = library.cells[3].pins[0].arcs[0].tables;
  expect_line(text, "    (A1 => Y) = (" + in_ns(a1.cell_rise(s, l)) + ", " + in_ns(a1.cell_fall(s, l)) + ");");
  EXPECT_EQ(text.find("VDD"), std::string::npos);
  EXPECT_EQ(text.find("VSS"), std::string::npos);
  EXPECT_NE(text.find("  endspecify\nendmodule\n"), std::string::npos);
}

TEST(WriteVerilog, SideStatesUseTheSlowestDefault) {
  rove::Library library = sample::library();
  std::string text = rove::write_verilog(library.cells[3]);
  double s = library.cells[3].slew_grid[3], l = library.cells[3].load_grid[3];
  const std::vector<rove::TimingArc>& arcs = library.cells[3].pins[0].arcs;
  double rise = std::max({arcs[2].tables.cell_rise(s, l), arcs[3].tables.cell_rise(s, l), arcs[4].tables.cell_rise(s, l)});
  double fall = std::max({arcs[2].tables.cell_fall(s, l), arcs[3].tables.cell_fall(s, l), arcs[4].tables.cell_fall(s, l)});
  expect_line(text, "    (B1 => Y) = (" + in_ns(rise) + ", " + in_ns(fall) + ");");
  size_t first = text.find("(B1 => Y)");
  EXPECT_EQ(text.find("(B1 => Y)", first + 1), std::string::npos);
}

TEST(WriteVerilog, MiddleOfAnEvenGridIsTheLowerMiddle) {
  rove::Cell cell = sample::inverter();
  cell.slew_grid = {10 * ps, 20 * ps, 40 * ps, 80 * ps};
  cell.load_grid = {1 * fF, 2 * fF};
  std::string text = rove::write_verilog(cell);
  const rove::TimingTables& t = cell.pins[0].arcs[0].tables;
  expect_line(text, "    (A => Y) = (" + in_ns(t.cell_rise(20 * ps, 1 * fF)) + ", " + in_ns(t.cell_fall(20 * ps, 1 * fF)) + ");");
}

TEST(WriteVerilog, ThreeStateCell) {
  rove::Library library = sample::library();
  const rove::Cell& cell = library.cells[5];
  std::string text = rove::write_verilog(cell);
  expect_line(text, "  bufif0 (Z, A, TE_B);");
  EXPECT_EQ(text.find("assign"), std::string::npos) << text;
  double s = cell.slew_grid[3], l = cell.load_grid[3];
  const rove::TimingTables& enable = cell.pins[0].arcs[1].tables;
  const rove::TimingTables& disable = cell.pins[0].arcs[2].tables;
  std::string z1 = in_ns(enable.cell_rise(s, l)), z0 = in_ns(enable.cell_fall(s, l));
  expect_line(text, "    (TE_B => Z) = (" + z1 + ", " + z0 + ", " + in_ns(disable.cell_rise(s, l)) + ", " + z1 + ", " +
                        in_ns(disable.cell_fall(s, l)) + ", " + z0 + ");");
}

TEST(WriteVerilog, ActiveHighEnableIsBufif1) {
  rove::Cell cell = sample::three_state_buffer();
  cell.pins[2].name = "EN";
  cell.pins[0].three_state = "!EN";
  for (rove::TimingArc& arc : cell.pins[0].arcs)
    if (arc.related_pin == "TE_B") arc.related_pin = "EN";
  cell.slew_grid = sample::log_axis(18.6 * ps, 2507.4 * ps, 7);
  cell.load_grid = sample::log_axis(1 * fF, 300 * fF, 7);
  std::string text = rove::write_verilog(cell);
  expect_line(text, "  bufif1 (Z, A, EN);");
  EXPECT_NE(text.find("    (EN => Z) = ("), std::string::npos) << text;
}

// Only a buffer of one input under one control is a gate primitive
TEST(WriteVerilog, OtherThreeStateOutputsKeepTheAssignment) {
  rove::Cell cell = sample::three_state_buffer();
  cell.slew_grid = sample::log_axis(18.6 * ps, 2507.4 * ps, 7);
  cell.load_grid = sample::log_axis(1 * fF, 300 * fF, 7);
  const std::vector<std::tuple<std::string, std::string, std::string>> cases = {
      {"!A", "TE_B", "  assign Z = TE_B ? 1'bz : ~A;"},
      {"A", "TE_B*A", "  assign Z = (TE_B & A) ? 1'bz : A;"},
      {"(A^TE_B)", "TE_B", "  assign Z = TE_B ? 1'bz : (A ^ TE_B);"}};
  for (const auto& [function, three_state, line] : cases) {
    cell.pins[0].function = function;
    cell.pins[0].three_state = three_state;
    std::string text = rove::write_verilog(cell);
    expect_line(text, line);
    EXPECT_EQ(text.find("bufif"), std::string::npos) << text;
  }
}

TEST(WriteVerilog, FlipFlop) {
  rove::Library library = sample::library();
  const rove::Cell& cell = library.cells[6];
  std::string text = rove::write_verilog(cell);
  expect_line(text, "module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);");
  expect_line(text, "  always @(posedge CLK or negedge RESET_B)");
  expect_line(text, "    if (~RESET_B) IQ <= 1'b0;");
  expect_line(text, "    else IQ <= D;");
  expect_line(text, "  assign Q_N = IQN;");
  double s = cell.slew_grid[3], l = cell.load_grid[3];
  const rove::TimingTables& clock = cell.pins[0].arcs[0].tables;
  expect_line(text, "    (posedge CLK => (Q +: D)) = (" + in_ns(clock.cell_rise(s, l)) + ", " +
                        in_ns(clock.cell_fall(s, l)) + ");");
  const rove::TimingTables& inverted = cell.pins[1].arcs[0].tables;
  expect_line(text, "    (posedge CLK => (Q_N -: D)) = (" + in_ns(inverted.cell_rise(s, l)) + ", " +
                        in_ns(inverted.cell_fall(s, l)) + ");");
  expect_line(text, "    (negedge RESET_B => (Q +: RESET_B)) = " + in_ns(cell.pins[0].arcs[1].tables.cell_fall(s, l)) + ";");
  expect_line(text, "    (negedge RESET_B => (Q_N -: RESET_B)) = " + in_ns(cell.pins[1].arcs[1].tables.cell_rise(s, l)) + ";");
  // timing checks are never judged in Icarus, which warns on them
  EXPECT_EQ(text.find("$setup"), std::string::npos);
  EXPECT_EQ(text.find("$width"), std::string::npos);
}

TEST(WriteVerilog, RefusesWhatItCannotWrite) {
  rove::Library library = sample::library();
  auto refused = [&](const std::function<void(rove::Cell&)>& spoil, size_t index) {
    rove::Cell cell = library.cells[index];
    spoil(cell);
    EXPECT_THROW(rove::write_verilog(cell), rove::FatalError);
  };
  refused([](rove::Cell& c) { c.pins[0].function = "!(A1*C)"; }, 3);
  refused([](rove::Cell& c) { c.pins[0].function = "A1 A2"; }, 3);
  refused([](rove::Cell& c) { c.pins[0].function.clear(); }, 3);
  refused([](rove::Cell& c) { c.pins[0].arcs[0].tables.cell_rise = [](double, double) { return -1 * ps; }; }, 3);
  refused([](rove::Cell& c) { c.pins[0].arcs[0].tables.cell_fall = [](double, double) { return std::nan(""); }; }, 3);
  refused([](rove::Cell& c) { c.pins[1].direction = "inout"; }, 3);
  refused([](rove::Cell& c) { c.pins[0].arcs.pop_back(); }, 5);  // the disable arc
  refused([](rove::Cell& c) { c.pins[0].arcs[2].tables.cell_fall = {}; }, 5);
  refused([](rove::Cell& c) { c.ff->preset = "!D"; }, 6);
  refused([](rove::Cell& c) { c.ff->clocked_on = "CLK*D"; }, 6);
  refused([](rove::Cell& c) { c.ff.reset(); }, 6);
  rove::Cell no_grid = library.cells[0];
  no_grid.slew_grid.clear();
  EXPECT_THROW(rove::write_verilog(no_grid), rove::FatalError);
}
