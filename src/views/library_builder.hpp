#pragma once
#include "views/liberty.hpp"

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace rove {

// One characterised arc and side state. Kind is the Liberty timing_type (combinational,
// three_state_enable, three_state_disable); rise and fall are the output's edges.
struct ArcTiming {
  std::string related, output, sense, when;
  std::string kind = "combinational";
  std::map<std::string, int> side_state;
  Surface delay_rise, delay_fall, transition_rise, transition_fall;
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

// The arc's side state as a Liberty condition (A2&!B1), or its own `when` where it has one
std::string when_of(const ArcTiming& arc);

// Arcs of one output as the Liberty writer takes them. An arc with one side state is the
// default arc and has no `when`; an arc with several gets one `when` arc per state, and
// the writer adds the default as the slowest of them. Throws FatalError on an arc with no
// surface or two arcs of the same related pin, kind and state.
std::vector<TimingArc> timing_arcs(const CellTiming& timing, const std::string& output);

// One cell without a grid: pin capacitances and limits from the characterised range
Cell build_cell(const CellView& view, const CellTiming& timing);

// One library per corner named rove_sg13g2_CORNER. Its one delay grid starts from the kit's
// delay index, which must lie inside the slew and load range that every cell was
// characterised over, and is refined until interpolation lies within 1.5% or 0.5 ps of
// every model at every cell midpoint. Throws FatalError on a cell without timing, a pin
// without capacitance, ranges that differ between cells or an index outside them.
Library build_library(const std::string& corner, double vdd, double temp, const HeaderFacts& header,
                      const DelayIndex& start, const std::vector<CellView>& cells,
                      const std::vector<CellTiming>& timing);

// The Verilog view of one cell of a built library, delays at the library's middle grid point
std::string write_verilog_cell(const Library& library, const std::string& cell);

}  // namespace rove
