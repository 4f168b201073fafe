#include "views/liberty.hpp"
#include "views/function.hpp"
#include "views/table.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

namespace rove {

namespace {

const std::set<std::string> kDelayTypes = {"combinational", "rising_edge",        "falling_edge",
                                           "clear",         "preset",             "three_state_enable",
                                           "three_state_disable"};
const std::set<std::string> kConstraintTypes = {"setup_rising",    "hold_rising",      "recovery_rising",
                                                "removal_rising",  "setup_falling",    "hold_falling",
                                                "recovery_falling", "removal_falling", "min_pulse_width"};
const std::set<std::string> kSenses = {"positive_unate", "negative_unate", "non_unate"};

// Seven significant digits keep table values well inside the interpolation limit
std::string number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.7g", value);
  return buffer;
}

std::string number_list(const std::vector<double>& values, double scale) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i] / scale);
  return text;
}

// The grid as the file gives it, so that every table value is the model at a written index
std::vector<double> as_written(const std::vector<double>& grid, double scale, const std::string& name) {
  std::vector<double> written;
  for (double x : grid) written.push_back(std::stod(number(x / scale)) * scale);
  for (size_t i = 1; i < written.size(); ++i)
    if (!(written[i] > written[i - 1])) throw FatalError(name + " has points closer than seven digits can tell");
  return written;
}

Tolerance tightest(const Tolerance& a, const Tolerance& b) { return {std::min(a.pct, b.pct), std::min(a.ps, b.ps)}; }

Surface greatest(const std::vector<Surface>& states) {
  return [states](double x1, double x2) {
    double value = states.front()(x1, x2);
    for (size_t i = 1; i < states.size(); ++i) value = std::max(value, states[i](x1, x2));
    return value;
  };
}

// The six tables of an arc in a fixed order, with their Liberty names
std::vector<std::pair<const char*, const Surface*>> named_tables(const TimingTables& tables) {
  return {{"cell_rise", &tables.cell_rise},           {"rise_transition", &tables.rise_transition},
          {"cell_fall", &tables.cell_fall},           {"fall_transition", &tables.fall_transition},
          {"rise_constraint", &tables.rise_constraint}, {"fall_constraint", &tables.fall_constraint}};
}

std::vector<std::pair<const char*, Surface*>> named_tables(TimingTables& tables) {
  return {{"cell_rise", &tables.cell_rise},           {"rise_transition", &tables.rise_transition},
          {"cell_fall", &tables.cell_fall},           {"fall_transition", &tables.fall_transition},
          {"rise_constraint", &tables.rise_constraint}, {"fall_constraint", &tables.fall_constraint}};
}

std::string arc_name(const std::string& pin, const TimingArc& arc) {
  return arc.related_pin + " to " + pin + " (" + arc.timing_type + (arc.when.empty() ? "" : " when " + arc.when) + ")";
}

class Writer {
 public:
  explicit Writer(const Library& library) : library_(library) {
    time_ = time_scale(library.header);
    capacitance_ = capacitance_scale(library.header);
    voltage_ = voltage_scale(library.header);
  }

  std::string write() {
    const Library& lib = library_;
    if (lib.name.empty() || lib.corner.empty()) throw FatalError("library needs a name and a corner");
    if (!(lib.voltage > 0)) throw FatalError("library " + lib.name + " needs a positive voltage");
    if (lib.cells.empty()) throw FatalError("library " + lib.name + " has no cells");

    // grids first, so that every table can be checked against them
    bool has_constraint = false, has_width = false;
    for (const Cell& cell : lib.cells) {
      bool has_delay = false;
      for (const Pin& pin : cell.pins)
        for (const TimingArc& arc : pin.arcs) {
          if (kDelayTypes.count(arc.timing_type)) has_delay = true;
          if (arc.timing_type == "min_pulse_width") has_width = true;
          else if (kConstraintTypes.count(arc.timing_type)) has_constraint = true;
        }
      if (!has_delay) continue;
      const std::string where = "cell " + cell.name;
      check_grid(cell.slew_grid, where + " slew grid");
      check_grid(cell.load_grid, where + " load grid");
      Grid written{as_written(cell.slew_grid, time_, where + " slew grid"),
                   as_written(cell.load_grid, capacitance_, where + " load grid")};
      delay_templates_.emplace(delay_template(written), written);
      cell_grids_[cell.name] = std::move(written);
    }
    if (has_constraint || has_width) check_grid(lib.constraint_grid, "constraint grid");
    constraints_ = as_written(lib.constraint_grid, time_, "constraint grid");
    constraint_template_ = "rove_constraint_" + std::to_string(lib.constraint_grid.size()) + "x" +
                           std::to_string(lib.constraint_grid.size());
    width_template_ = "rove_width_" + std::to_string(lib.constraint_grid.size());

    const HeaderFacts& h = lib.header;
    if (!lib.banner.empty()) {
      if (lib.banner.find("*/") != std::string::npos) throw FatalError("the library banner holds '*/'");
      out_ << "/* " << lib.banner << " */\n";
    }
    out_ << "library (" << lib.name << ") {\n";
    if (!lib.comment.empty()) {
      if (lib.comment.find_first_of("\"\\\n") != std::string::npos)
        throw FatalError("the comment of library " + lib.name + " holds a quote, a backslash or a line break");
      line(1, "comment : \"" + lib.comment + "\";");
    }
    line(1, "delay_model : table_lookup;");
    line(1, "time_unit : \"" + h.time_unit + "\";");
    line(1, "voltage_unit : \"" + h.voltage_unit + "\";");
    line(1, "current_unit : \"" + h.current_unit + "\";");
    line(1, "pulling_resistance_unit : \"" + h.pulling_resistance_unit + "\";");
    line(1, "leakage_power_unit : \"" + h.leakage_power_unit + "\";");
    line(1, "capacitive_load_unit (" + number(h.capacitive_load_unit_value) + ", " + h.capacitive_load_unit_name +
                ");");
    line(1, "input_threshold_pct_rise : " + number(h.input_threshold_pct_rise) + ";");
    line(1, "input_threshold_pct_fall : " + number(h.input_threshold_pct_fall) + ";");
    line(1, "output_threshold_pct_rise : " + number(h.output_threshold_pct_rise) + ";");
    line(1, "output_threshold_pct_fall : " + number(h.output_threshold_pct_fall) + ";");
    line(1, "slew_lower_threshold_pct_rise : " + number(h.slew_lower_threshold_pct_rise) + ";");
    line(1, "slew_lower_threshold_pct_fall : " + number(h.slew_lower_threshold_pct_fall) + ";");
    line(1, "slew_upper_threshold_pct_rise : " + number(h.slew_upper_threshold_pct_rise) + ";");
    line(1, "slew_upper_threshold_pct_fall : " + number(h.slew_upper_threshold_pct_fall) + ";");
    line(1, "slew_derate_from_library : " + number(h.slew_derate_from_library) + ";");
    line(1, "nom_process : " + number(lib.process) + ";");
    line(1, "nom_voltage : " + number(lib.voltage / voltage_) + ";");
    line(1, "nom_temperature : " + number(lib.temperature) + ";");
    line(1, "operating_conditions (" + lib.corner + ") {");
    line(2, "process : " + number(lib.process) + ";");
    line(2, "voltage : " + number(lib.voltage / voltage_) + ";");
    line(2, "temperature : " + number(lib.temperature) + ";");
    line(1, "}");
    line(1, "default_operating_conditions : " + lib.corner + ";");

    // templates, the first cell of each grid size giving its index
    for (const auto& [name, grid] : delay_templates_) {
      line(1, "lu_table_template (" + name + ") {");
      line(2, "variable_1 : input_net_transition;");
      line(2, "variable_2 : total_output_net_capacitance;");
      line(2, "index_1 (\"" + number_list(grid.slews, time_) + "\");");
      line(2, "index_2 (\"" + number_list(grid.loads, capacitance_) + "\");");
      line(1, "}");
    }
    if (has_constraint) {
      line(1, "lu_table_template (" + constraint_template_ + ") {");
      line(2, "variable_1 : constrained_pin_transition;");
      line(2, "variable_2 : related_pin_transition;");
      line(2, "index_1 (\"" + number_list(constraints_, time_) + "\");");
      line(2, "index_2 (\"" + number_list(constraints_, time_) + "\");");
      line(1, "}");
    }
    if (has_width) {
      line(1, "lu_table_template (" + width_template_ + ") {");
      line(2, "variable_1 : constrained_pin_transition;");
      line(2, "index_1 (\"" + number_list(constraints_, time_) + "\");");
      line(1, "}");
    }

    std::set<std::string> cell_names;
    for (const Cell& cell : lib.cells) {
      if (!cell_names.insert(cell.name).second) throw FatalError("cell " + cell.name + " is given twice");
      write_cell(cell);
    }
    out_ << "}\n";
    return out_.str();
  }

 private:
  const Library& library_;
  std::ostringstream out_;
  double time_ = 0, capacitance_ = 0, voltage_ = 0;
  std::map<std::string, Grid> delay_templates_;  // by name, as written
  std::map<std::string, Grid> cell_grids_;       // delay grid of each cell, as written
  std::string constraint_template_, width_template_;
  std::vector<double> constraints_;

  void line(int depth, const std::string& text) { out_ << std::string(2 * depth, ' ') << text << "\n"; }

  static std::string delay_template(const Grid& grid) {
    return "rove_delay_" + std::to_string(grid.slews.size()) + "x" + std::to_string(grid.loads.size());
  }

  static void check_grid(const std::vector<double>& grid, const std::string& name) {
    if (grid.size() < 2) throw FatalError(name + " needs at least two points");
    for (size_t i = 0; i < grid.size(); ++i)
      if (!std::isfinite(grid[i]) || !(grid[i] > 0) || (i > 0 && !(grid[i] > grid[i - 1])))
        throw FatalError(name + " must be positive and strictly increasing");
  }

  // Names in an expression must be the cell's pins or its flip-flop state
  static Expr checked_expression(const Cell& cell, const std::string& text, const std::string& what) {
    Expr expr = parse_function(text);
    for (const std::string& name : names_in(expr)) {
      bool known = std::any_of(cell.pins.begin(), cell.pins.end(), [&](const Pin& p) { return p.name == name; });
      if (cell.ff && (name == cell.ff->state || name == cell.ff->inverted_state)) known = true;
      if (!known) throw FatalError("cell " + cell.name + ": " + what + " \"" + text + "\" names '" + name +
                                   "', which is not a pin of the cell");
    }
    return expr;
  }

  void write_cell(const Cell& cell) {
    if (cell.name.empty()) throw FatalError("a cell has no name");
    if (!(cell.area > 0)) throw FatalError("cell " + cell.name + " needs a positive area");
    if (cell.pins.empty()) throw FatalError("cell " + cell.name + " has no pins");
    std::set<std::string> pin_names;
    for (const Pin& pin : cell.pins)
      if (pin.name.empty() || !pin_names.insert(pin.name).second)
        throw FatalError("cell " + cell.name + ": pin name '" + pin.name + "' is empty or given twice");

    line(1, "cell (" + cell.name + ") {");
    line(2, "area : " + number(cell.area) + ";");
    if (cell.ff) {
      const FlipFlop& ff = *cell.ff;
      if (ff.next_state.empty() || ff.clocked_on.empty())
        throw FatalError("cell " + cell.name + ": ff needs next_state and clocked_on");
      line(2, "ff (" + ff.state + ", " + ff.inverted_state + ") {");
      const std::vector<std::pair<std::string, std::string>> attributes = {
          {"next_state", ff.next_state}, {"clocked_on", ff.clocked_on}, {"clear", ff.clear}, {"preset", ff.preset}};
      for (const auto& [name, text] : attributes) {
        if (text.empty()) continue;
        checked_expression(cell, text, "ff " + name);
        line(3, name + " : \"" + text + "\";");
      }
      line(2, "}");
    }
    for (const Pin& pin : cell.pins) write_pin(cell, pin);
    line(1, "}");
  }

  void write_capacitance(const Cell& cell, const Pin& pin) {
    auto within = [](double value, const std::pair<double, double>& range) {
      return range.first > 0 && range.first <= value && value <= range.second;
    };
    if (!(pin.rise_capacitance > 0) || !(pin.fall_capacitance > 0) ||
        !within(pin.rise_capacitance, pin.rise_capacitance_range) ||
        !within(pin.fall_capacitance, pin.fall_capacitance_range))
      throw FatalError("cell " + cell.name + " pin " + pin.name +
                       ": capacitances must be positive and lie inside their ranges");
    double c = capacitance_;
    line(3, "capacitance : " + number(std::max(pin.rise_capacitance, pin.fall_capacitance) / c) + ";");
    line(3, "rise_capacitance : " + number(pin.rise_capacitance / c) + ";");
    line(3, "fall_capacitance : " + number(pin.fall_capacitance / c) + ";");
    line(3, "rise_capacitance_range (" + number(pin.rise_capacitance_range.first / c) + ", " +
                number(pin.rise_capacitance_range.second / c) + ");");
    line(3, "fall_capacitance_range (" + number(pin.fall_capacitance_range.first / c) + ", " +
                number(pin.fall_capacitance_range.second / c) + ");");
  }

  void write_pin(const Cell& cell, const Pin& pin) {
    const std::string where = "cell " + cell.name + " pin " + pin.name;
    bool output = pin.direction == "output";
    if (!output && pin.direction != "input") throw FatalError(where + ": direction must be input or output");

    line(2, "pin (" + pin.name + ") {");
    line(3, "direction : " + pin.direction + ";");
    if (pin.clock) {
      if (output) throw FatalError(where + ": an output cannot be a clock");
      line(3, "clock : true;");
    }
    if (output) {
      if (pin.function.empty()) throw FatalError(where + ": an output needs a function");
      checked_expression(cell, pin.function, "function");
      line(3, "function : \"" + pin.function + "\";");
      if (!pin.three_state.empty()) {
        checked_expression(cell, pin.three_state, "three_state");
        line(3, "three_state : \"" + pin.three_state + "\";");
      }
    } else if (!pin.function.empty() || !pin.three_state.empty()) {
      throw FatalError(where + ": an input has no function or three_state");
    }

    // outputs carry a capacitance only where it was measured with the driver off
    bool has_capacitance = !output || !pin.three_state.empty() || pin.rise_capacitance > 0 || pin.fall_capacitance > 0;
    if (has_capacitance) write_capacitance(cell, pin);
    for (double offset : {pin.rise_load_offset, pin.fall_load_offset}) {
      if (!std::isfinite(offset) || offset < 0) throw FatalError(where + ": a load offset must be finite and not negative");
      if (offset > 0 && pin.three_state.empty()) throw FatalError(where + ": only a three-state output has a load offset");
    }
    if (output) {
      if (!(pin.max_capacitance > 0) || !(pin.max_transition > 0))
        throw FatalError(where + ": an output needs max_capacitance and max_transition");
      line(3, "max_capacitance : " + number(pin.max_capacitance / capacitance_) + ";");
    }
    if (pin.max_transition > 0) line(3, "max_transition : " + number(pin.max_transition / time_) + ";");

    for (const TimingArc& arc : arcs_with_defaults(pin)) write_arc(cell, pin, arc);
    line(2, "}");
  }

  void write_arc(const Cell& cell, const Pin& pin, const TimingArc& arc) {
    const std::string where = "cell " + cell.name + " arc " + arc_name(pin.name, arc);
    bool output = pin.direction == "output";
    bool delay = kDelayTypes.count(arc.timing_type) > 0;
    bool constraint = kConstraintTypes.count(arc.timing_type) > 0;
    if (!delay && !constraint) throw FatalError(where + ": unknown timing_type");
    if (delay != output) throw FatalError(where + ": delay arcs end at outputs and constraint arcs at inputs");
    if (std::none_of(cell.pins.begin(), cell.pins.end(), [&](const Pin& p) { return p.name == arc.related_pin; }))
      throw FatalError(where + ": related_pin is not a pin of the cell");
    if (delay && !kSenses.count(arc.timing_sense)) throw FatalError(where + ": timing_sense must be a unateness");
    if (constraint && !arc.timing_sense.empty()) throw FatalError(where + ": a constraint has no timing_sense");
    if (!arc.when.empty()) checked_expression(cell, arc.when, "when");

    const TimingTables& t = arc.tables;
    bool any = false;
    for (const auto& [name, surface] : named_tables(t)) {
      bool constraint_table = std::string(name).find("constraint") != std::string::npos;
      if (*surface && constraint_table != constraint)
        throw FatalError(where + ": " + name + " does not belong to a " + arc.timing_type + " arc");
      any = any || static_cast<bool>(*surface);
    }
    if (!any) throw FatalError(where + " has no tables");
    if (static_cast<bool>(t.cell_rise) != static_cast<bool>(t.rise_transition) ||
        static_cast<bool>(t.cell_fall) != static_cast<bool>(t.fall_transition))
      throw FatalError(where + ": each delay table needs its transition table and each transition its delay");

    line(3, "timing () {");
    line(4, "related_pin : \"" + arc.related_pin + "\";");
    if (delay) line(4, "timing_sense : " + arc.timing_sense + ";");
    line(4, "timing_type : " + arc.timing_type + ";");
    if (!arc.when.empty()) line(4, "when : \"" + arc.when + "\";");
    for (const auto& [name, surface] : named_tables(t)) {
      if (!*surface) continue;
      if (delay) {
        const Grid& grid = cell_grids_.at(cell.name);
        double offset = std::string(name).find("rise") != std::string::npos ? pin.rise_load_offset : pin.fall_load_offset;
        write_table(name, delay_template(grid), offset_table(*surface, cell, grid, offset, where), true);
      } else if (arc.timing_type == "min_pulse_width") {
        write_table(name, width_template_, tabulate(*surface, constraints_, {}), false);
      } else {
        write_table(name, constraint_template_, tabulate(*surface, constraints_, constraints_), false);
      }
    }
    line(3, "}");
  }

  // The model at each written index less the offset, so that a reader taking the offset off
  // the index gets the model exactly at the points it reads
  LibertyTable offset_table(const Surface& surface, const Cell& cell, const Grid& grid, double offset,
                            const std::string& where) const {
    if (offset == 0) return tabulate(surface, grid.slews, grid.loads);
    std::vector<double> loads;
    for (double load : cell.load_grid) loads.push_back(load + offset);
    loads = as_written(loads, capacitance_, where + " load index");
    Surface external = [&surface, offset](double slew, double load) { return surface(slew, load - offset); };
    return tabulate(external, grid.slews, loads);
  }

  void write_table(const std::string& name, const std::string& template_name, const LibertyTable& table,
                   bool load_axis) {
    line(4, name + " (" + template_name + ") {");
    line(5, "index_1 (\"" + number_list(table.index_1, time_) + "\");");
    if (!table.index_2.empty())
      line(5, "index_2 (\"" + number_list(table.index_2, load_axis ? capacitance_ : time_) + "\");");
    if (table.index_2.empty()) {
      std::vector<double> column;
      for (const auto& row : table.values) column.push_back(row[0]);
      line(5, "values (\"" + number_list(column, time_) + "\");");
    } else {
      line(5, "values ( \\");
      for (size_t i = 0; i < table.values.size(); ++i)
        line(6, "\"" + number_list(table.values[i], time_) + "\"" + (i + 1 < table.values.size() ? ", \\" : " \\"));
      line(5, ");");
    }
    line(4, "}");
  }
};

}  // namespace

std::vector<TimingArc> arcs_with_defaults(const Pin& pin) {
  // groups of one related pin and timing type, in the order they first appear
  std::vector<std::vector<const TimingArc*>> groups;
  for (const TimingArc& arc : pin.arcs) {
    auto group = std::find_if(groups.begin(), groups.end(), [&](const auto& g) {
      return g.front()->related_pin == arc.related_pin && g.front()->timing_type == arc.timing_type;
    });
    if (group == groups.end())
      groups.push_back({&arc});
    else
      group->push_back(&arc);
  }

  std::vector<TimingArc> arcs;
  for (const auto& group : groups) {
    std::set<std::string> whens;
    for (const TimingArc* arc : group)
      if (!whens.insert(arc->when).second)
        throw FatalError("pin " + pin.name + ": arc " + arc_name(pin.name, *arc) + " is given twice");
    if (group.size() == 1 && group.front()->when.empty()) {
      arcs.push_back(*group.front());
      continue;
    }
    if (whens.count(""))
      throw FatalError("pin " + pin.name + ": arc " + arc_name(pin.name, *group.front()) +
                       " has side states and a default; the default is derived from the states");

    TimingArc fallback;
    fallback.related_pin = group.front()->related_pin;
    fallback.timing_type = group.front()->timing_type;
    fallback.timing_sense = group.front()->timing_sense;
    fallback.delay_tolerance = group.front()->delay_tolerance;
    fallback.transition_tolerance = group.front()->transition_tolerance;
    for (const TimingArc* arc : group) {
      arcs.push_back(*arc);
      if (arc->timing_sense != fallback.timing_sense) fallback.timing_sense = "non_unate";
      fallback.delay_tolerance = tightest(fallback.delay_tolerance, arc->delay_tolerance);
      fallback.transition_tolerance = tightest(fallback.transition_tolerance, arc->transition_tolerance);
    }
    auto fallback_tables = named_tables(fallback.tables);
    for (size_t k = 0; k < fallback_tables.size(); ++k) {
      std::vector<Surface> states;
      for (const TimingArc* arc : group)
        if (*named_tables(arc->tables)[k].second) states.push_back(*named_tables(arc->tables)[k].second);
      if (states.empty()) continue;
      if (states.size() != group.size())
        throw FatalError("pin " + pin.name + ": arc " + arc_name(pin.name, *group.front()) + " has " +
                         fallback_tables[k].first + " in some side states only");
      *fallback_tables[k].second = greatest(states);
    }
    arcs.push_back(std::move(fallback));
  }
  return arcs;
}

std::vector<GridSurface> delay_surfaces(const Cell& cell) {
  std::vector<GridSurface> surfaces;
  for (const Pin& pin : cell.pins)
    for (const TimingArc& arc : arcs_with_defaults(pin)) {
      if (!kDelayTypes.count(arc.timing_type)) continue;
      for (const auto& [name, surface] : named_tables(arc.tables)) {
        std::string table = name;
        if (!*surface || table.find("constraint") != std::string::npos) continue;
        bool transition = table.find("transition") != std::string::npos;
        surfaces.push_back({*surface, transition ? arc.transition_tolerance : arc.delay_tolerance,
                            cell.name + " " + arc_name(pin.name, arc) + " " + table});
      }
    }
  return surfaces;
}

std::string write_liberty(const Library& library) { return Writer(library).write(); }

}  // namespace rove
