#pragma once
#include "cells/logic.hpp"
#include "core/kit.hpp"

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace rove {

// Cell descriptions from cells/sg13g2.toml, confirmed against the kit's CDL, SPICE netlist
// and LEF. Parsing checks each arc against the cell's function (sense, side states, no arc
// or sensitising state missing); confirmation checks every cell and pin name against the kit
// and reads the SPICE port order and the cell area.

enum class PinDirection { input, output, inout };

enum class ArcKind { combinational, three_state_enable, three_state_disable, rising_edge, clear, preset };

// Arcs of a flip-flop's outputs, which follow its state rather than a function of the inputs
bool is_sequential(ArcKind kind);

std::string to_string(PinDirection direction);
std::string to_string(ArcKind kind);

struct PinDescription {
  std::string name;
  PinDirection direction = PinDirection::input;
  std::string function;     // outputs, Liberty syntax
  std::string three_state;  // outputs that can float, true while the output is off
};

// The Liberty ff group; output functions name its state variables
struct FlipFlopDescription {
  std::string state;           // IQ
  std::string state_inverted;  // IQN
  std::string clocked_on;
  std::string next_state;
  std::string clear;           // empty when the cell has none
  std::string preset;          // empty when the cell has none
};

struct ArcDescription {
  std::string related;
  std::string output;
  ArcKind kind = ArcKind::combinational;
  TimingSense sense = TimingSense::positive_unate;
  std::vector<std::string> side_pins;   // every other input, in the cell's pin order
  std::vector<LogicState> side_states;  // as listed, each one sensitising; none for a flip-flop arc

  std::string name() const;  // A1->Y, or TE_B->Z three_state_enable
};

struct CellDescription {
  std::string name;
  std::vector<PinDescription> pins;
  std::optional<FlipFlopDescription> ff;
  std::vector<ArcDescription> arcs;
  bool multi_stage = false;  // an internal stage drives the output stage

  // Filled from the kit by confirm_against_kit
  std::vector<std::string> spice_ports;  // .subckt order, supply pins included
  double area = 0;                       // um^2, from the LEF SIZE

  bool has_pin(const std::string& pin) const;
  bool follows_state(const std::string& output) const;  // its function is the ff state or its inverse
  const PinDescription& pin(const std::string& pin) const;  // throws FatalError naming it
  std::vector<std::string> input_pins() const;
  std::vector<std::string> output_pins() const;
};

struct CellLibrary {
  std::string source;
  std::string power_pin;
  std::string ground_pin;
  std::vector<CellDescription> cells;

  const CellDescription& cell(const std::string& name) const;  // throws FatalError naming it
};

// Refuses unknown keys with the key's name, and any arc that disagrees with the function
CellLibrary parse_cell_descriptions(const std::string& text, const std::string& source_name);

// Every cell in the CDL and the SPICE netlist with the same pins, directions from
// *.PININFO, and an area in the LEF; a missing name stops with a FatalError naming it
void confirm_against_kit(CellLibrary& library, const Kit& kit);

CellLibrary load_cell_library(const std::filesystem::path& path, const Kit& kit);

// Instance node list in SPICE port order; every port must have a node
std::string instance_nodes(const CellDescription& cell,
                           const std::map<std::string, std::string>& node_of_pin);

// The one pin of a clock, clear, preset or three-state expression, and whether the
// expression is true when that pin is high; throws FatalError on any other expression
std::pair<std::string, bool> active_pin(const std::string& text, const std::string& where);

// True for an output that is the flip-flop state, false for its inverse
bool output_is_state(const CellDescription& cell, const std::string& output);

// Sensitising side states and sense of an arc, computed from the cell's functions
std::vector<LogicState> sensitising_states(const CellDescription& cell, const ArcDescription& arc);
TimingSense arc_sense(const CellDescription& cell, const ArcDescription& arc);

// True when a change of the input, with the other inputs at the side state, changes an
// output or its enable; outputs that follow the flip-flop state are not combinational
bool sensitises_an_output(const CellDescription& cell, const std::string& input,
                          const LogicState& side_state);

}  // namespace rove
