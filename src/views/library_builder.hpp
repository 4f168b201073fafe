#pragma once
#include "views/liberty.hpp"
#include "views/table.hpp"

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace rove {

// One characterised arc and side state. Kind is the Liberty timing_type (combinational,
// rising_edge, clear, preset, three_state_enable, three_state_disable); rise and fall are the
// output's edges. A surface is empty where the kind has no such edge: a clear arc has only the
// fall, a preset arc only the rise, and a disable arc has delays (rise 0 to Z, fall 1 to Z) and
// no transitions. The ratios are the worst held-out model error over its bound, which sets the
// tolerance of the arc's tables.
struct ArcTiming {
  std::string related, output, sense, when;
  std::string kind = "combinational";
  std::map<std::string, int> side_state;
  Surface delay_rise, delay_fall, transition_rise, transition_fall;
  double delay_ratio = 0, transition_ratio = 0;
};

// Farads; the ranges are the least and greatest over the side states
struct PinCap {
  double rise = 0, fall = 0;
  std::pair<double, double> rise_range{0, 0}, fall_range{0, 0};
};

// What the arcs stage measured and fitted for one cell at one corner, seconds and farads
struct CellTiming {
  std::string name;
  std::map<std::string, PinCap> pins;
  std::vector<ArcTiming> arcs;
  double slew_min = 0, slew_max = 0, load_min = 0, load_max = 0;
};

// The logic side of a cell: signal pins (name, direction) in SPICE port order, supplies left
// out, output functions and three-state conditions in Liberty syntax
struct CellView {
  std::string name;
  double area = 0;
  std::vector<std::pair<std::string, std::string>> pins;
  std::map<std::string, std::string> functions;
  std::map<std::string, std::string> three_state;
  std::optional<FlipFlop> ff;
};

// The share of the full interpolation tolerance (1.5% or 0.5 ps) that an arc whose worst
// held-out ratio is r may use: min(1, (0.9 - r) / 0.3). Zero or less leaves no margin.
double tolerance_scale(double held_out_ratio);

// The tolerance at that scale; throws FatalError where the ratio leaves no margin
Tolerance arc_tolerance(double held_out_ratio);

// The arc's side state as a Liberty condition (A2&!B1), or its own `when` where it has one
std::string when_of(const ArcTiming& arc);

// Arcs of one output as the Liberty writer takes them. An arc with one side state is the
// default arc and has no `when`; an arc with several gets one `when` arc per state, and
// the writer adds the default as the slowest of them. Each arc's tolerances come from its
// ratios. Throws FatalError on an arc with no edge, a delay without its transition or the
// reverse (a disable arc with any transition), an arc whose ratio leaves no margin, or two arcs
// of the same related pin, kind and state.
std::vector<TimingArc> timing_arcs(const CellTiming& timing, const std::string& output);

// One cell without a grid: pin capacitances and limits from the characterised range, the ff
// group with `clock` on the pin it is clocked on, and a three-state output's load offsets from
// its measured capacitance
Cell build_cell(const CellView& view, const CellTiming& timing);

// The grid a cell's tables start from: the kit's delay index with its slews as they are and
// its loads scaled by the cell's greatest load over the kit's last, the first load kept at
// the cell's least. Throws FatalError on an index with fewer than two points on an axis.
Grid start_grid(const DelayIndex& index, const CellTiming& timing);

// A cell that build_library left out, and why
struct LeftOut {
  std::string cell, reason;
};

// One library per corner named rove_sg13g2_CORNER. Each cell gets its own grid from
// start_grid, refined until interpolation lies within each arc's tolerance of its model at
// every cell midpoint. A cell whose grid would pass kMostGridPoints on an axis is left out
// and listed with the worst midpoint. Throws FatalError on a cell without timing, a pin
// without capacitance or a grid point outside the cell's characterised range.
Library build_library(const std::string& corner, double vdd, double temp, const HeaderFacts& header,
                      const DelayIndex& start, const std::vector<CellView>& cells,
                      const std::vector<CellTiming>& timing, std::vector<LeftOut>& left_out);

// The Verilog view of one cell of a built library, delays at the middle point of its grid
std::string write_verilog_cell(const Library& library, const std::string& cell);

}  // namespace rove
