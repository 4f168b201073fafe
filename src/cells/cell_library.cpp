#include "cells/cell_library.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "core/toml_text.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>
#include <tuple>

namespace rove {

namespace {

std::string join(const std::vector<std::string>& items, const std::string& separator = ", ") {
  std::string out;
  for (const auto& item : items) out += (out.empty() ? "" : separator) + item;
  return out;
}

bool is_identifier(const std::string& text) {
  if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_'))
    return false;
  return std::all_of(text.begin(), text.end(), [](char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  });
}

// TOML reading

std::string at_line(const std::string& where, const toml::node& node) {
  return where + ":" + std::to_string(node.source().begin.line);
}

std::string required_text(const toml::table& table, const std::string& key,
                          const std::string& where) {
  auto value = table[key].value_exact<std::string>();
  if (!value || value->empty())
    throw FatalError(where + ": missing or mistyped key '" + key + "' (a string)");
  return *value;
}

std::string optional_text(const toml::table& table, const std::string& key,
                          const std::string& where) {
  if (!table.contains(key)) return "";
  return required_text(table, key, where);
}

const toml::array& required_array(const toml::table& table, const std::string& key,
                                  const std::string& where) {
  const toml::array* array = table[key].as_array();
  if (!array) throw FatalError(where + ": missing or mistyped key '" + key + "' (a list)");
  return *array;
}

const toml::table& as_table(const toml::node& node, const std::string& where) {
  const toml::table* table = node.as_table();
  if (!table) throw FatalError(at_line(where, node) + ": expected a table");
  return *table;
}

PinDirection parse_direction(const std::string& text, const std::string& where) {
  for (PinDirection direction : {PinDirection::input, PinDirection::output, PinDirection::inout})
    if (to_string(direction) == text) return direction;
  throw FatalError(where + ": unknown direction '" + text + "' (allowed: input, output, inout)");
}

ArcKind parse_kind(const std::string& text, const std::string& where) {
  for (ArcKind kind : {ArcKind::combinational, ArcKind::three_state_enable, ArcKind::three_state_disable,
                       ArcKind::rising_edge, ArcKind::clear, ArcKind::preset})
    if (to_string(kind) == text) return kind;
  throw FatalError(where + ": unknown arc kind '" + text +
                   "' (allowed: combinational, three_state_enable, three_state_disable, rising_edge, clear, "
                   "preset)");
}

LogicFunction parse_function(const std::string& text, const std::string& where) {
  try {
    return LogicFunction::parse(text);
  } catch (const FatalError& e) {
    throw FatalError(where + ": " + e.what());
  }
}

PinDescription parse_pin(const toml::node& node, const std::string& where) {
  const toml::table& table = as_table(node, where);
  refuse_unknown_keys(table, {"name", "direction", "function", "three_state"}, where);
  PinDescription pin;
  pin.name = required_text(table, "name", at_line(where, node));
  std::string here = at_line(where, node) + " pin " + pin.name;
  if (!is_identifier(pin.name)) throw FatalError(here + ": not a pin name");
  pin.direction = parse_direction(required_text(table, "direction", here), here);
  pin.function = optional_text(table, "function", here);
  pin.three_state = optional_text(table, "three_state", here);
  if (pin.direction != PinDirection::input && pin.function.empty())
    throw FatalError(here + ": an output needs a function");
  if (pin.direction == PinDirection::input && (!pin.function.empty() || !pin.three_state.empty()))
    throw FatalError(here + ": an input has no function or three_state");
  return pin;
}

FlipFlopDescription parse_flip_flop(const toml::table& table, const std::string& where) {
  refuse_unknown_keys(
      table, {"state", "state_inverted", "clocked_on", "next_state", "clear", "preset"}, where);
  FlipFlopDescription ff;
  ff.state = required_text(table, "state", where);
  ff.state_inverted = required_text(table, "state_inverted", where);
  ff.clocked_on = required_text(table, "clocked_on", where);
  ff.next_state = required_text(table, "next_state", where);
  ff.clear = optional_text(table, "clear", where);
  ff.preset = optional_text(table, "preset", where);
  return ff;
}

LogicState parse_side_state(const toml::node& node, const ArcDescription& arc,
                            const std::string& where) {
  const toml::table& table = as_table(node, where);
  std::string here = at_line(where, node);
  LogicState state;
  for (const auto& [key, value] : table) {
    std::string pin(key.str());
    if (std::find(arc.side_pins.begin(), arc.side_pins.end(), pin) == arc.side_pins.end())
      throw FatalError(here + ": '" + pin + "' is not a side pin of " + arc.name() +
                       " (side pins: " + join(arc.side_pins) + ")");
    const auto* number = value.as_integer();
    if (!number || (number->get() != 0 && number->get() != 1))
      throw FatalError(here + ": side pin " + pin + " must be 0 or 1");
    state[pin] = number->get() == 1;
  }
  for (const auto& pin : arc.side_pins)
    if (!state.count(pin))
      throw FatalError(here + ": side state of " + arc.name() + " gives no value for " + pin);
  return state;
}

ArcDescription parse_arc(const toml::node& node, const CellDescription& cell,
                         const std::string& where) {
  const toml::table& table = as_table(node, where);
  std::string here = at_line(where, node);
  refuse_unknown_keys(table, {"related", "output", "sense", "kind", "side_states"}, here);

  ArcDescription arc;
  arc.related = required_text(table, "related", here);
  arc.output = required_text(table, "output", here);
  if (table.contains("kind")) arc.kind = parse_kind(required_text(table, "kind", here), here);
  try {
    arc.sense = parse_timing_sense(required_text(table, "sense", here));
  } catch (const FatalError& e) {
    throw FatalError(here + ": " + e.what());
  }
  here += " arc " + arc.name();

  if (!cell.has_pin(arc.related) || cell.pin(arc.related).direction == PinDirection::output)
    throw FatalError(here + ": related pin " + arc.related + " is not an input of the cell");
  if (!cell.has_pin(arc.output) || cell.pin(arc.output).direction == PinDirection::input)
    throw FatalError(here + ": " + arc.output + " is not an output of the cell");
  bool sequential = is_sequential(arc.kind);
  if (sequential && !cell.follows_state(arc.output))
    throw FatalError(here + ": " + arc.output + " does not follow a flip-flop state");
  if (!sequential && arc.kind != ArcKind::combinational && cell.pin(arc.output).three_state.empty())
    throw FatalError(here + ": " + arc.output + " has no three_state");

  for (const auto& input : cell.input_pins())
    if (input != arc.related) arc.side_pins.push_back(input);

  if (arc.kind == ArcKind::rising_edge) {
    if (table.contains("side_states"))
      throw FatalError(here + ": a clock arc takes its inputs from its stimulus and lists no side states");
  } else if (table.contains("side_states")) {
    const toml::array& states = required_array(table, "side_states", here);
    for (const auto& item : states) arc.side_states.push_back(parse_side_state(item, arc, here));
  } else if (arc.side_pins.empty()) {
    arc.side_states.push_back({});
  }
  return arc;
}

// Arc checks against the functions

const LogicFunction* find_function(std::map<std::string, LogicFunction>& cache,
                                   const std::string& text) {
  if (text.empty()) return nullptr;
  auto found = cache.find(text);
  if (found == cache.end()) found = cache.emplace(text, LogicFunction::parse(text)).first;
  return &found->second;
}

struct ArcFunctions {
  const LogicFunction* function = nullptr;
  const LogicFunction* three_state = nullptr;
};

ArcFunctions arc_functions(const CellDescription& cell, const ArcDescription& arc,
                           std::map<std::string, LogicFunction>& cache) {
  const PinDescription& output = cell.pin(arc.output);
  ArcFunctions functions{find_function(cache, output.function),
                         find_function(cache, output.three_state)};
  if (cell.ff && (functions.function->uses(cell.ff->state) ||
                  functions.function->uses(cell.ff->state_inverted)))
    throw FatalError("cell " + cell.name + " arc " + arc.name() + ": " + arc.output +
                     " follows the flip-flop state, so it has no combinational arc");
  if (arc.kind != ArcKind::combinational && !functions.three_state)
    throw FatalError("cell " + cell.name + " arc " + arc.name() + ": " + arc.output +
                     " has no three_state");
  return functions;
}

// Direction of the output change for a rising related pin, or nothing when the state does
// not sensitise the arc. For three-state arcs, "rises" means the rising pin enables
// (three_state_enable) or disables (three_state_disable) the output.
std::optional<bool> rising_response(const ArcFunctions& functions, const ArcDescription& arc,
                                    const LogicState& side_state) {
  LogicState low = side_state, high = side_state;
  low[arc.related] = false;
  high[arc.related] = true;

  if (arc.kind == ArcKind::combinational) {
    if (functions.three_state &&
        (functions.three_state->evaluate(low) || functions.three_state->evaluate(high)))
      return std::nullopt;
    bool high_value = functions.function->evaluate(high);
    if (functions.function->evaluate(low) == high_value) return std::nullopt;
    return high_value;
  }

  bool high_off = functions.three_state->evaluate(high);
  if (functions.three_state->evaluate(low) == high_off) return std::nullopt;
  return arc.kind == ArcKind::three_state_disable ? high_off : !high_off;
}

// A flip-flop arc's related pin and sense follow from the ff group: the clock's active edge
// for rising_edge, and for clear and preset the pin that drives the output to 0 or to 1
// A clear or preset acts whatever the other inputs do, so it lists every state of them: the
// slowest is the one a table without `when` must hold
void check_sequential_arc(const CellDescription& cell, const ArcDescription& arc, const std::string& where) {
  std::string here = where + " arc " + arc.name();
  const FlipFlopDescription& ff = *cell.ff;
  if (arc.kind != ArcKind::rising_edge) {
    std::vector<LogicState> expected = all_states(arc.side_pins);
    std::set<LogicState> listed(arc.side_states.begin(), arc.side_states.end());
    if (listed.size() != arc.side_states.size()) throw FatalError(here + ": a side state is listed twice");
    for (const auto& state : expected)
      if (!listed.count(state)) throw FatalError(here + ": side state " + describe_state(state) + " is not listed");
  }
  TimingSense sense = TimingSense::non_unate;
  if (arc.kind == ArcKind::rising_edge) {
    auto [clock, high] = active_pin(ff.clocked_on, here + " clocked_on");
    if (!high) throw FatalError(here + ": the ff is clocked on a falling edge, which has no rising_edge arc");
    if (arc.related != clock) throw FatalError(here + ": the ff is clocked on " + clock + ", not " + arc.related);
  } else {
    bool to_one = arc.kind == ArcKind::preset;
    bool is_state = output_is_state(cell, arc.output);
    const std::string& text = (to_one == is_state) ? ff.preset : ff.clear;
    if (text.empty())
      throw FatalError(here + ": the ff has no " + std::string(to_one == is_state ? "preset" : "clear") + " that drives " +
                       arc.output + " to " + (to_one ? "1" : "0"));
    auto [pin, high] = active_pin(text, here);
    if (arc.related != pin) throw FatalError(here + ": " + arc.output + " is driven to " + (to_one ? "1" : "0") + " by " + pin);
    sense = (high == to_one) ? TimingSense::positive_unate : TimingSense::negative_unate;
  }
  if (arc.sense != sense)
    throw FatalError(here + ": sense " + to_string(arc.sense) + " is given, but the ff makes it " + to_string(sense));
}

void check_arc(const CellDescription& cell, const ArcDescription& arc, const std::string& where) {
  if (is_sequential(arc.kind)) return check_sequential_arc(cell, arc, where);
  std::string here = where + " arc " + arc.name();
  std::vector<LogicState> expected = sensitising_states(cell, arc);
  if (expected.empty()) throw FatalError(here + ": no side state sensitises the arc");

  std::set<LogicState> listed;
  for (const auto& state : arc.side_states) {
    if (!listed.insert(state).second)
      throw FatalError(here + ": side state " + describe_state(state) + " is listed twice");
    if (std::find(expected.begin(), expected.end(), state) == expected.end())
      throw FatalError(here + ": side state " + describe_state(state) +
                       " does not sensitise the arc");
  }
  for (const auto& state : expected)
    if (!listed.count(state))
      throw FatalError(here + ": sensitising side state " + describe_state(state) +
                       " is not listed");

  TimingSense sense = arc_sense(cell, arc);
  if (sense != arc.sense)
    throw FatalError(here + ": sense " + to_string(arc.sense) + " is given, but the function is " +
                     to_string(sense));
}

void check_cell(const CellDescription& cell, const std::string& where) {
  std::set<std::string> inputs;
  for (const auto& pin : cell.input_pins()) inputs.insert(pin);
  std::set<std::string> states;
  if (cell.ff) {
    states = {cell.ff->state, cell.ff->state_inverted};
    for (const auto& state : states)
      if (!is_identifier(state) || cell.has_pin(state))
        throw FatalError(where + ": ff state '" + state + "' must be a new name");
    for (const auto& text : {cell.ff->clocked_on, cell.ff->next_state, cell.ff->clear,
                             cell.ff->preset}) {
      if (text.empty()) continue;
      LogicFunction function = parse_function(text, where + " ff");
      for (const auto& variable : function.variables())
        if (!inputs.count(variable))
          throw FatalError(where + " ff: '" + text + "' uses " + variable +
                           ", which is not an input");
    }
  }

  for (const auto& pin : cell.pins) {
    if (pin.direction == PinDirection::input) continue;
    std::string here = where + " pin " + pin.name;
    LogicFunction function = parse_function(pin.function, here);
    for (const auto& variable : function.variables())
      if (!inputs.count(variable) && !states.count(variable))
        throw FatalError(here + ": function uses " + variable + ", which is not an input");
    if (pin.three_state.empty()) continue;
    LogicFunction three_state = parse_function(pin.three_state, here + " three_state");
    for (const auto& variable : three_state.variables())
      if (!inputs.count(variable))
        throw FatalError(here + ": three_state uses " + variable + ", which is not an input");
  }

  std::set<std::tuple<std::string, std::string, ArcKind>> seen;
  for (const auto& arc : cell.arcs) {
    if (!seen.insert({arc.related, arc.output, arc.kind}).second)
      throw FatalError(where + " arc " + arc.name() + " is listed twice");
    check_arc(cell, arc, where);
  }

  // An arc left out of the description would go missing from every view
  std::map<std::string, LogicFunction> cache;
  for (const auto& output : cell.output_pins()) {
    const PinDescription& pin = cell.pin(output);
    const LogicFunction* function = find_function(cache, pin.function);
    if (cell.ff && (function->uses(cell.ff->state) || function->uses(cell.ff->state_inverted))) {
      std::vector<std::pair<std::string, ArcKind>> needed = {
          {active_pin(cell.ff->clocked_on, where + " ff clocked_on").first, ArcKind::rising_edge}};
      bool is_state = output_is_state(cell, output);
      if (!cell.ff->clear.empty())
        needed.push_back({active_pin(cell.ff->clear, where + " ff clear").first, is_state ? ArcKind::clear : ArcKind::preset});
      if (!cell.ff->preset.empty())
        needed.push_back({active_pin(cell.ff->preset, where + " ff preset").first, is_state ? ArcKind::preset : ArcKind::clear});
      for (const auto& [related, kind] : needed)
        if (!seen.count({related, output, kind}))
          throw FatalError(where + ": arc " + related + "->" + output + " " + to_string(kind) + " is missing");
      continue;
    }
    std::vector<ArcKind> kinds = {ArcKind::combinational};
    if (!pin.three_state.empty()) {
      kinds.push_back(ArcKind::three_state_enable);
      kinds.push_back(ArcKind::three_state_disable);
    }
    for (const auto& input : cell.input_pins())
      for (ArcKind kind : kinds) {
        ArcDescription arc;
        arc.related = input;
        arc.output = output;
        arc.kind = kind;
        for (const auto& side : cell.input_pins())
          if (side != input) arc.side_pins.push_back(side);
        if (!sensitising_states(cell, arc).empty() && !seen.count({input, output, kind}))
          throw FatalError(where + ": arc " + arc.name() + " is missing");
      }
  }
}

// Kit files

struct KitSubckt {
  std::vector<std::string> ports;
  std::map<std::string, std::string> pin_info;  // pin -> I, O or B
  int definitions = 0;
};

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> tokens;
  std::string token;
  while (stream >> token) tokens.push_back(token);
  return tokens;
}

// .subckt lines with their continuation lines, and the *.PININFO lines inside each
std::map<std::string, KitSubckt> read_subckts(const std::filesystem::path& path) {
  std::istringstream in(read_text(path));
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    size_t first = line.find_first_not_of(" \t");
    if (first != std::string::npos && line[first] == '+' && !lines.empty() &&
        lines.back().rfind("*", 0) != 0)
      lines.back() += " " + line.substr(first + 1);
    else
      lines.push_back(line);
  }

  std::map<std::string, KitSubckt> subckts;
  KitSubckt* current = nullptr;
  for (const auto& text : lines) {
    std::vector<std::string> tokens = split(text);
    if (tokens.empty()) continue;
    std::string keyword = lower(tokens[0]);
    if (keyword == ".subckt" && tokens.size() >= 2) {
      current = &subckts[tokens[1]];
      ++current->definitions;
      current->ports.clear();
      current->pin_info.clear();
      for (size_t i = 2; i < tokens.size(); ++i) {
        if (tokens[i].find('=') != std::string::npos || lower(tokens[i]) == "params:") break;
        current->ports.push_back(tokens[i]);
      }
    } else if (keyword == ".ends") {
      current = nullptr;
    } else if (keyword == "*.pininfo" && current) {
      for (size_t i = 1; i < tokens.size(); ++i) {
        size_t colon = tokens[i].rfind(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == tokens[i].size())
          throw FatalError(path.string() + ": garbled *.PININFO entry '" + tokens[i] + "'");
        current->pin_info[tokens[i].substr(0, colon)] = tokens[i].substr(colon + 1);
      }
    }
  }
  return subckts;
}

// MACRO name ... SIZE w BY h ; ... END name
std::map<std::string, double> read_lef_areas(const std::filesystem::path& path) {
  std::vector<std::string> tokens = split(read_text(path));
  std::map<std::string, double> areas;
  std::string macro;
  for (size_t i = 0; i < tokens.size(); ++i) {
    if (tokens[i] == "MACRO" && i + 1 < tokens.size()) {
      macro = tokens[++i];
    } else if (tokens[i] == "END" && i + 1 < tokens.size() && tokens[i + 1] == macro) {
      macro.clear();
      ++i;
    } else if (tokens[i] == "SIZE" && !macro.empty()) {
      if (i + 3 >= tokens.size() || tokens[i + 2] != "BY")
        throw FatalError(path.string() + ": garbled SIZE in MACRO " + macro);
      double width = 0, height = 0;
      try {
        size_t used_width = 0, used_height = 0;
        width = std::stod(tokens[i + 1], &used_width);
        height = std::stod(tokens[i + 3], &used_height);
        if (used_width != tokens[i + 1].size() || used_height != tokens[i + 3].size())
          throw std::invalid_argument("trailing text");
      } catch (const std::exception&) {
        throw FatalError(path.string() + ": garbled SIZE in MACRO " + macro);
      }
      if (!(width > 0 && height > 0))
        throw FatalError(path.string() + ": SIZE of MACRO " + macro + " is not positive");
      areas[macro] = width * height;
      i += 3;
    }
  }
  return areas;
}

const KitSubckt& find_subckt(const std::map<std::string, KitSubckt>& subckts,
                             const std::string& cell, const std::filesystem::path& path) {
  auto found = subckts.find(cell);
  if (found == subckts.end())
    throw FatalError("cell " + cell + " is not in " + path.string());
  if (found->second.definitions != 1)
    throw FatalError("cell " + cell + " is defined " +
                     std::to_string(found->second.definitions) + " times in " + path.string());
  return found->second;
}

std::string direction_code(PinDirection direction) {
  switch (direction) {
    case PinDirection::input: return "I";
    case PinDirection::output: return "O";
    case PinDirection::inout: return "B";
  }
  throw FatalError("unknown pin direction");
}

}  // namespace

std::string to_string(PinDirection direction) {
  switch (direction) {
    case PinDirection::input: return "input";
    case PinDirection::output: return "output";
    case PinDirection::inout: return "inout";
  }
  throw FatalError("unknown pin direction");
}

std::string to_string(ArcKind kind) {
  switch (kind) {
    case ArcKind::combinational: return "combinational";
    case ArcKind::three_state_enable: return "three_state_enable";
    case ArcKind::three_state_disable: return "three_state_disable";
    case ArcKind::rising_edge: return "rising_edge";
    case ArcKind::clear: return "clear";
    case ArcKind::preset: return "preset";
  }
  throw FatalError("unknown arc kind");
}

std::string ArcDescription::name() const {
  std::string out = related + "->" + output;
  if (kind != ArcKind::combinational) out += " " + to_string(kind);
  return out;
}

std::pair<std::string, bool> active_pin(const std::string& text, const std::string& where) {
  LogicFunction function = parse_function(text, where);
  if (function.variables().size() != 1)
    throw FatalError(where + ": '" + text + "' must name one pin, or its inverse");
  const std::string& pin = function.variables().front();
  bool high = function.evaluate({{pin, true}});
  if (high == function.evaluate({{pin, false}})) throw FatalError(where + ": '" + text + "' is constant");
  return {pin, high};
}

bool output_is_state(const CellDescription& cell, const std::string& output) {
  LogicFunction function = LogicFunction::parse(cell.pin(output).function);
  return function.evaluate({{cell.ff->state, true}, {cell.ff->state_inverted, false}});
}

bool is_sequential(ArcKind kind) {
  return kind == ArcKind::rising_edge || kind == ArcKind::clear || kind == ArcKind::preset;
}

bool CellDescription::follows_state(const std::string& output) const {
  if (!ff || !has_pin(output) || pin(output).direction == PinDirection::input) return false;
  LogicFunction function = LogicFunction::parse(pin(output).function);
  return function.uses(ff->state) || function.uses(ff->state_inverted);
}

bool CellDescription::has_pin(const std::string& name) const {
  return std::any_of(pins.begin(), pins.end(),
                     [&](const PinDescription& pin) { return pin.name == name; });
}

const PinDescription& CellDescription::pin(const std::string& name) const {
  for (const auto& pin : pins)
    if (pin.name == name) return pin;
  throw FatalError("cell " + this->name + " has no pin " + name);
}

std::vector<std::string> CellDescription::input_pins() const {
  std::vector<std::string> out;
  for (const auto& pin : pins)
    if (pin.direction != PinDirection::output) out.push_back(pin.name);
  return out;
}

std::vector<std::string> CellDescription::output_pins() const {
  std::vector<std::string> out;
  for (const auto& pin : pins)
    if (pin.direction != PinDirection::input) out.push_back(pin.name);
  return out;
}

const CellDescription& CellLibrary::cell(const std::string& name) const {
  for (const auto& cell : cells)
    if (cell.name == name) return cell;
  throw FatalError(source + " describes no cell " + name);
}

std::vector<LogicState> sensitising_states(const CellDescription& cell, const ArcDescription& arc) {
  std::map<std::string, LogicFunction> cache;
  ArcFunctions functions = arc_functions(cell, arc, cache);
  std::vector<LogicState> out;
  for (const auto& state : all_states(arc.side_pins))
    if (rising_response(functions, arc, state)) out.push_back(state);
  return out;
}

TimingSense arc_sense(const CellDescription& cell, const ArcDescription& arc) {
  std::map<std::string, LogicFunction> cache;
  ArcFunctions functions = arc_functions(cell, arc, cache);
  bool rises = false, falls = false;
  for (const auto& state : all_states(arc.side_pins)) {
    std::optional<bool> response = rising_response(functions, arc, state);
    if (!response) continue;
    (*response ? rises : falls) = true;
  }
  if (!rises && !falls)
    throw FatalError("cell " + cell.name + " arc " + arc.name() + ": no side state sensitises it");
  if (rises && falls) return TimingSense::non_unate;
  return rises ? TimingSense::positive_unate : TimingSense::negative_unate;
}

bool sensitises_an_output(const CellDescription& cell, const std::string& input,
                          const LogicState& side_state) {
  std::map<std::string, LogicFunction> cache;
  for (const auto& output : cell.output_pins()) {
    const PinDescription& pin = cell.pin(output);
    const LogicFunction* function = find_function(cache, pin.function);
    if (cell.ff && (function->uses(cell.ff->state) || function->uses(cell.ff->state_inverted)))
      continue;
    std::vector<ArcKind> kinds = {ArcKind::combinational};
    if (!pin.three_state.empty()) kinds.push_back(ArcKind::three_state_enable);
    for (ArcKind kind : kinds) {
      ArcDescription arc;
      arc.related = input;
      arc.output = output;
      arc.kind = kind;
      ArcFunctions functions = arc_functions(cell, arc, cache);
      if (rising_response(functions, arc, side_state)) return true;
    }
  }
  return false;
}

CellLibrary parse_cell_descriptions(const std::string& text, const std::string& source_name) {
  toml::table root = parse_toml(text, source_name);
  refuse_unknown_keys(root, {"supply", "cell"}, source_name);

  CellLibrary library;
  library.source = source_name;
  const toml::table* supply = root["supply"].as_table();
  if (!supply) throw FatalError(source_name + ": missing table [supply]");
  refuse_unknown_keys(*supply, {"power", "ground"}, source_name + " [supply]");
  library.power_pin = required_text(*supply, "power", source_name + " [supply]");
  library.ground_pin = required_text(*supply, "ground", source_name + " [supply]");

  const toml::array* cells = root["cell"].as_array();
  if (!cells || cells->empty()) throw FatalError(source_name + ": no [[cell]]");
  std::set<std::string> names;
  for (const auto& node : *cells) {
    const toml::table& table = as_table(node, source_name);
    std::string where = at_line(source_name, node);
    refuse_unknown_keys(table, {"name", "pins", "ff", "arc", "multi_stage"}, where);

    CellDescription cell;
    cell.name = required_text(table, "name", where);
    where = source_name + " cell " + cell.name;
    if (!names.insert(cell.name).second) throw FatalError(where + ": described twice");
    if (table.contains("multi_stage")) {
      const auto* flag = table["multi_stage"].as_boolean();
      if (!flag) throw FatalError(where + ": 'multi_stage' must be true or false");
      cell.multi_stage = flag->get();
    }

    for (const auto& item : required_array(table, "pins", where)) {
      PinDescription pin = parse_pin(item, where);
      if (cell.has_pin(pin.name)) throw FatalError(where + ": pin " + pin.name + " listed twice");
      if (pin.name == library.power_pin || pin.name == library.ground_pin)
        throw FatalError(where + ": supply pin " + pin.name + " is listed under pins");
      cell.pins.push_back(pin);
    }
    if (cell.input_pins().empty() || cell.output_pins().empty())
      throw FatalError(where + ": a cell needs an input and an output");

    if (table.contains("ff")) {
      const toml::table* ff = table["ff"].as_table();
      if (!ff) throw FatalError(where + ": 'ff' must be a table");
      cell.ff = parse_flip_flop(*ff, where + " ff");
    }

    if (table.contains("arc")) {
      const toml::array* arcs = table["arc"].as_array();
      if (!arcs) throw FatalError(where + ": 'arc' must be a list of [[cell.arc]] tables");
      for (const auto& item : *arcs) cell.arcs.push_back(parse_arc(item, cell, where));
    }

    check_cell(cell, where);
    library.cells.push_back(cell);
  }
  return library;
}

void confirm_against_kit(CellLibrary& library, const Kit& kit) {
  std::map<std::string, KitSubckt> cdl = read_subckts(kit.cell_cdl);
  std::map<std::string, KitSubckt> spice = read_subckts(kit.cell_spice);
  std::map<std::string, double> areas = read_lef_areas(kit.cell_lef);

  for (auto& cell : library.cells) {
    const KitSubckt& cdl_cell = find_subckt(cdl, cell.name, kit.cell_cdl);
    std::string where = "cell " + cell.name;

    // Names and directions from the CDL
    if (cdl_cell.pin_info.empty())
      throw FatalError(where + ": no *.PININFO in " + kit.cell_cdl.string());
    for (const auto& pin : cell.pins) {
      auto info = cdl_cell.pin_info.find(pin.name);
      if (info == cdl_cell.pin_info.end())
        throw FatalError(where + ": pin " + pin.name + " is not in " + kit.cell_cdl.string());
      if (info->second != direction_code(pin.direction))
        throw FatalError(where + ": pin " + pin.name + " is " + to_string(pin.direction) +
                         " here but " + info->second + " in the CDL *.PININFO");
    }
    for (const auto& supply : {library.power_pin, library.ground_pin}) {
      auto info = cdl_cell.pin_info.find(supply);
      if (info == cdl_cell.pin_info.end() || info->second != "B")
        throw FatalError(where + ": supply pin " + supply + " is not a B pin in " +
                         kit.cell_cdl.string());
    }
    for (const auto& [name, code] : cdl_cell.pin_info)
      if (!cell.has_pin(name) && name != library.power_pin && name != library.ground_pin)
        throw FatalError(where + ": CDL pin " + name + " is not described");

    // Port order from the SPICE netlist, which the decks instantiate
    const KitSubckt& spice_cell = find_subckt(spice, cell.name, kit.cell_spice);
    std::vector<std::string> expected;
    for (const auto& pin : cell.pins) expected.push_back(pin.name);
    expected.push_back(library.power_pin);
    expected.push_back(library.ground_pin);
    std::vector<std::string> sorted_expected = expected, sorted_ports = spice_cell.ports;
    std::sort(sorted_expected.begin(), sorted_expected.end());
    std::sort(sorted_ports.begin(), sorted_ports.end());
    if (sorted_ports != sorted_expected)
      throw FatalError(where + ": SPICE ports (" + join(spice_cell.ports, " ") +
                       ") differ from the described pins (" + join(expected, " ") + ")");
    if (spice_cell.ports != cdl_cell.ports)
      throw FatalError(where + ": SPICE port order (" + join(spice_cell.ports, " ") +
                       ") differs from the CDL (" + join(cdl_cell.ports, " ") + ")");
    cell.spice_ports = spice_cell.ports;

    auto area = areas.find(cell.name);
    if (area == areas.end())
      throw FatalError(where + ": no MACRO with a SIZE in " + kit.cell_lef.string());
    cell.area = area->second;
  }
}

CellLibrary load_cell_library(const std::filesystem::path& path, const Kit& kit) {
  CellLibrary library = parse_cell_descriptions(read_text(path), path.string());
  confirm_against_kit(library, kit);
  return library;
}

std::string instance_nodes(const CellDescription& cell,
                           const std::map<std::string, std::string>& node_of_pin) {
  if (cell.spice_ports.empty())
    throw FatalError("cell " + cell.name + " has no SPICE ports (not confirmed against the kit)");
  std::vector<std::string> nodes;
  for (const auto& port : cell.spice_ports) {
    auto found = node_of_pin.find(port);
    if (found == node_of_pin.end() || found->second.empty())
      throw FatalError("cell " + cell.name + ": no node for port " + port);
    nodes.push_back(found->second);
  }
  for (const auto& [pin, node] : node_of_pin)
    if (std::find(cell.spice_ports.begin(), cell.spice_ports.end(), pin) == cell.spice_ports.end())
      throw FatalError("cell " + cell.name + " has no port " + pin);
  return join(nodes, " ");
}

}  // namespace rove
