#pragma once
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace rove {

// Units, thresholds and slew derate of a shipped Liberty; our libraries repeat them
struct HeaderFacts {
  std::string time_unit, voltage_unit, current_unit, pulling_resistance_unit, leakage_power_unit;
  double capacitive_load_unit_value = 0;
  std::string capacitive_load_unit_name;
  double input_threshold_pct_rise = 0, input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0, output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0, slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0, slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;
};

// Reads the library-level attributes before the first cell and never a table.
// A missing, repeated or garbled attribute throws FatalError naming it.
HeaderFacts read_header_facts(const std::filesystem::path& shipped_liberty);
HeaderFacts parse_header_facts(const std::string& text, const std::string& source);

// Every header fact in which two libraries differ, as "NAME: A against B"
std::vector<std::string> header_differences(const HeaderFacts& ours, const HeaderFacts& shipped);

// The index of the shipped library's one delay template (input_net_transition by
// total_output_net_capacitance), in seconds and farads. It is read from the header before
// the first cell, like the facts above. No such template, two of them, or an index that is
// not positive and rising throws FatalError.
struct DelayIndex {
  std::vector<double> slews, loads;
};
DelayIndex read_delay_index(const std::filesystem::path& shipped_liberty);
DelayIndex parse_delay_index(const std::string& text, const std::string& source);

// The greatest max_capacitance over the output pins of each named cell of a shipped library,
// in farads. A cell that the library lacks, or whose outputs give no positive
// max_capacitance, throws FatalError naming it.
std::map<std::string, double> read_max_capacitances(const std::filesystem::path& shipped_liberty,
                                                    const std::vector<std::string>& cells);
std::map<std::string, double> parse_max_capacitances(const std::string& text, const std::string& source,
                                                     const std::vector<std::string>& cells);

// Seconds per time_unit and farads per capacitive_load_unit
double time_scale(const HeaderFacts& header);
double capacitance_scale(const HeaderFacts& header);
double voltage_scale(const HeaderFacts& header);

// A model of one table: seconds out. Delay arcs take (input slew s, load F); constraint
// arcs take (constrained pin slew s, related pin slew s); min_pulse_width takes (slew s, 0).
using Surface = std::function<double(double slew_s, double load_f)>;

// How far a written table may lie from its model between grid points: pct percent or ps
// picoseconds, whichever is larger at the point
struct Tolerance {
  double pct = 1.5, ps = 0.5;
};

// One delay or transition model to put on a grid, with its tolerance; label names it in messages
struct GridSurface {
  Surface model;
  Tolerance tolerance;
  std::string label;
};

// An empty Surface writes no table: a clear arc has only the fall tables, a preset arc only the
// rise tables, and a three_state_disable arc only cell_rise (0 to Z) and cell_fall (1 to Z)
struct TimingTables {
  Surface cell_rise, cell_fall, rise_transition, fall_transition;
  Surface rise_constraint, fall_constraint;
};

struct TimingArc {
  std::string related_pin;
  std::string timing_sense;  // positive_unate negative_unate non_unate, empty for a constraint
  std::string timing_type = "combinational";
  std::string when;          // empty: the default arc
  TimingTables tables;
  Tolerance delay_tolerance, transition_tolerance;  // of cell_* and of *_transition
};

// Farads and seconds in memory
struct Pin {
  std::string name;
  std::string direction;    // input output
  std::string function;     // outputs, Liberty syntax
  std::string three_state;  // outputs that float when this expression is true
  bool clock = false;
  double rise_capacitance = 0, fall_capacitance = 0;
  std::pair<double, double> rise_capacitance_range{0, 0}, fall_capacitance_range{0, 0};
  double max_capacitance = 0, max_transition = 0;
  // A three-state output's tables are indexed by the external load plus the pin's own rise
  // (cell_rise, rise_transition) or fall capacitance (cell_fall, fall_transition), because
  // OpenSTA adds that capacitance to the net's load. Farads, zero on every other pin.
  double rise_load_offset = 0, fall_load_offset = 0;
  std::vector<TimingArc> arcs;
};

struct FlipFlop {
  std::string state = "IQ", inverted_state = "IQN";
  std::string next_state, clocked_on, clear, preset;
};

struct Cell {
  std::string name;
  double area = 0;          // um^2
  std::vector<Pin> pins;    // in the kit netlist's port order
  std::optional<FlipFlop> ff;
  std::vector<double> slew_grid, load_grid;  // its delay tables, seconds and farads
};

struct Library {
  std::string banner;       // written as a block comment above the library group
  std::string comment;      // the library's comment attribute, one line without quotes or backslashes
  std::string name;         // rove_sg13g2_CORNER
  std::string corner;
  double voltage = 0, temperature = 0, process = 1;
  HeaderFacts header;
  std::vector<Cell> cells;
  std::vector<double> constraint_grid;  // both axes of every constraint table, seconds
};

// The arcs of one pin as written: several states of one related pin and timing type
// gain a default arc without `when` whose every table is the pointwise greatest over
// the states (the slowest), whose sense is theirs when they agree, else non_unate, and
// whose tolerances are the smallest among them.
std::vector<TimingArc> arcs_with_defaults(const Pin& pin);

// Every delay and transition surface of the cell's tables, defaults included, each with its
// arc's tolerance, so that refine_grid can give the cell its grid
std::vector<GridSurface> delay_surfaces(const Cell& cell);

// One lu_table_template per size of the cells' delay grids; every table gives its cell's own
// index_1 and index_2. A pin with a load offset writes each table's index_2 as the cell's load
// grid plus that edge's offset, and each value as the model at the written index less the offset.
std::string write_liberty(const Library& library);

}  // namespace rove
