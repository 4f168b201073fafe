#include "views/verilog.hpp"
#include "views/function.hpp"
#include "core/error.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <sstream>

namespace rove {

namespace {

std::string ns(double seconds, const std::string& where) {
  if (!std::isfinite(seconds) || seconds < 0) throw FatalError(where + ": a path delay must be finite and not negative");
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", seconds * 1e9);
  return buffer;
}

std::string join(const std::vector<std::string>& items) {
  std::string text;
  for (size_t i = 0; i < items.size(); ++i) text += (i ? ", " : "") + items[i];
  return text;
}

// `X` or `!X`: the pin and whether it acts when high
std::optional<std::pair<std::string, bool>> single_pin(const Expr& expr) {
  if (expr.op == Expr::Op::name) return std::pair<std::string, bool>{expr.name, true};
  if (expr.op == Expr::Op::negate && expr.operands[0].op == Expr::Op::name)
    return std::pair<std::string, bool>{expr.operands[0].name, false};
  return std::nullopt;
}

std::pair<std::string, bool> active_level(const std::string& text, const std::string& where) {
  if (auto level = single_pin(parse_function(text))) return *level;
  throw FatalError(where + ": \"" + text + "\" must be a pin or its inverse");
}

std::string polarity(const std::string& sense) {
  if (sense == "positive_unate") return "+:";
  if (sense == "negative_unate") return "-:";
  return ":";
}

class ModuleWriter {
 public:
  ModuleWriter(const Cell& cell, double slew, double load) : cell_(cell), slew_(slew), load_(load) {}

  std::string write() {
    if (cell_.name.empty() || cell_.pins.empty()) throw FatalError("a Verilog module needs a cell name and pins");
    std::vector<std::string> ports, inputs, outputs;
    for (const Pin& pin : cell_.pins) {
      ports.push_back(pin.name);
      if (pin.direction == "input") inputs.push_back(pin.name);
      else if (pin.direction == "output") outputs.push_back(pin.name);
      else throw FatalError("cell " + cell_.name + " pin " + pin.name + ": direction must be input or output");
    }
    if (outputs.empty()) throw FatalError("cell " + cell_.name + " has no output");

    out_ << "`timescale 1ns/1ps\n";
    out_ << "module " << cell_.name << " (" << join(ports) << ");\n";
    out_ << "  output " << join(outputs) << ";\n";
    if (!inputs.empty()) out_ << "  input " << join(inputs) << ";\n";
    if (cell_.ff) write_state();

    // functions
    for (const Pin& pin : cell_.pins) {
      if (pin.direction != "output") continue;
      if (pin.function.empty()) throw FatalError("cell " + cell_.name + " pin " + pin.name + " has no function");
      Expr function = checked(pin.function);
      if (pin.three_state.empty()) {
        out_ << "  assign " << pin.name << " = " << to_verilog(function) << ";\n";
        continue;
      }
      // a buffer of one input under one control pin is a gate primitive
      Expr off = checked(pin.three_state);
      auto data = single_pin(function);
      auto control = single_pin(off);
      if (data && data->second && is_input(data->first) && control)
        out_ << "  " << (control->second ? "bufif0" : "bufif1") << " (" << pin.name << ", " << data->first << ", "
             << control->first << ");\n";
      else
        out_ << "  assign " << pin.name << " = " << to_verilog(off) << " ? 1'bz : " << to_verilog(function) << ";\n";
    }

    out_ << "  specify\n";
    for (const Pin& pin : cell_.pins)
      if (pin.direction == "output") write_paths(pin);
    out_ << "  endspecify\n";
    out_ << "endmodule\n";
    return out_.str();
  }

 private:
  const Cell& cell_;
  double slew_, load_;
  std::ostringstream out_;

  bool is_input(const std::string& name) const {
    for (const Pin& pin : cell_.pins)
      if (pin.name == name && pin.direction == "input") return true;
    return false;
  }

  Expr checked(const std::string& text) const {
    Expr expr = parse_function(text);
    for (const std::string& name : names_in(expr)) {
      bool known = cell_.ff && (name == cell_.ff->state || name == cell_.ff->inverted_state);
      for (const Pin& pin : cell_.pins) known = known || (pin.name == name && pin.direction == "input");
      if (!known)
        throw FatalError("cell " + cell_.name + ": \"" + text + "\" names '" + name + "', which is not an input");
    }
    return expr;
  }

  void write_state() {
    const FlipFlop& ff = *cell_.ff;
    const std::string where = "cell " + cell_.name + " ff";
    if (!ff.clear.empty() && !ff.preset.empty())
      throw FatalError(where + ": a flip-flop with both clear and preset is not written");
    auto [clock, rising] = active_level(ff.clocked_on, where);
    checked(ff.clocked_on);
    std::string events = std::string(rising ? "posedge " : "negedge ") + clock;
    std::string asynchronous, value;
    if (!ff.clear.empty() || !ff.preset.empty()) {
      const std::string& text = ff.clear.empty() ? ff.preset : ff.clear;
      checked(text);
      auto [pin, high] = active_level(text, where);
      events += std::string(high ? " or posedge " : " or negedge ") + pin;
      asynchronous = to_verilog(parse_function(text));
      value = ff.clear.empty() ? "1'b1" : "1'b0";
    }

    out_ << "  reg " << ff.state << ";\n";
    out_ << "  wire " << ff.inverted_state << ";\n";
    out_ << "  assign " << ff.inverted_state << " = ~" << ff.state << ";\n";
    out_ << "  always @(" << events << ")\n";
    if (asynchronous.empty()) {
      out_ << "    " << ff.state << " <= " << to_verilog(checked(ff.next_state)) << ";\n";
    } else {
      out_ << "    if (" << asynchronous << ") " << ff.state << " <= " << value << ";\n";
      out_ << "    else " << ff.state << " <= " << to_verilog(checked(ff.next_state)) << ";\n";
    }
  }

  double at_middle(const Surface& surface) const { return surface(slew_, load_); }

  std::string pair_of(const TimingTables& tables, const std::string& where) const {
    if (tables.cell_rise && tables.cell_fall)
      return "(" + ns(at_middle(tables.cell_rise), where) + ", " + ns(at_middle(tables.cell_fall), where) + ")";
    if (tables.cell_rise) return ns(at_middle(tables.cell_rise), where);
    if (tables.cell_fall) return ns(at_middle(tables.cell_fall), where);
    throw FatalError(where + " has no delay table");
  }

  void write_paths(const Pin& pin) {
    std::map<std::string, const TimingArc*> enables, disables;
    std::vector<std::string> three_state_order;
    const std::vector<TimingArc> arcs = arcs_with_defaults(pin);
    for (const TimingArc& arc : arcs) {
      if (!arc.when.empty()) continue;
      const std::string where = "cell " + cell_.name + " arc " + arc.related_pin + " to " + pin.name;
      const std::string& type = arc.timing_type;
      if (type == "combinational") {
        out_ << "    (" << arc.related_pin << " => " << pin.name << ") = " << pair_of(arc.tables, where) << ";\n";
      } else if (type == "rising_edge" || type == "falling_edge") {
        if (!cell_.ff) throw FatalError(where + ": an edge arc needs the cell's ff group");
        std::string sign = pin.function == cell_.ff->state           ? "+:"
                           : pin.function == cell_.ff->inverted_state ? "-:"
                                                                      : ":";
        out_ << "    (" << (type == "rising_edge" ? "posedge " : "negedge ") << arc.related_pin << " => ("
             << pin.name << " " << sign << " " << to_verilog(checked(cell_.ff->next_state))
             << ")) = " << pair_of(arc.tables, where) << ";\n";
      } else if (type == "clear" || type == "preset") {
        // Q_N's arc from a clear is a preset arc, so the edge comes from whichever names the pin
        if (!cell_.ff) throw FatalError(where + ": a " + type + " arc needs the cell's ff group");
        const std::string& text = cell_.ff->clear.empty() ? cell_.ff->preset : cell_.ff->clear;
        if (text.empty()) throw FatalError(where + ": the ff group has no clear or preset");
        auto [related, high] = active_level(text, where);
        if (related != arc.related_pin) throw FatalError(where + ": the ff acts on \"" + text + "\"");
        out_ << "    (" << (high ? "posedge " : "negedge ") << arc.related_pin << " => (" << pin.name << " "
             << polarity(arc.timing_sense) << " " << arc.related_pin << ")) = " << pair_of(arc.tables, where)
             << ";\n";
      } else if (type == "three_state_enable" || type == "three_state_disable") {
        auto& slot = type == "three_state_enable" ? enables : disables;
        if (!enables.count(arc.related_pin) && !disables.count(arc.related_pin))
          three_state_order.push_back(arc.related_pin);
        slot[arc.related_pin] = &arc;
      }
    }

    // both three-state arcs of a pin make one six-value path (01 10 0z z1 1z z0)
    for (const std::string& related : three_state_order) {
      const std::string where = "cell " + cell_.name + " arc " + related + " to " + pin.name;
      if (!enables.count(related) || !disables.count(related))
        throw FatalError(where + ": a three-state path needs both its enable and its disable arc");
      const TimingTables& enable = enables[related]->tables;
      const TimingTables& disable = disables[related]->tables;
      if (!enable.cell_rise || !enable.cell_fall || !disable.cell_rise || !disable.cell_fall)
        throw FatalError(where + ": a three-state path needs rise and fall delays of both arcs");
      std::string z1 = ns(at_middle(enable.cell_rise), where), z0 = ns(at_middle(enable.cell_fall), where);
      std::string to_z_from_0 = ns(at_middle(disable.cell_rise), where);
      std::string to_z_from_1 = ns(at_middle(disable.cell_fall), where);
      out_ << "    (" << related << " => " << pin.name << ") = (" << z1 << ", " << z0 << ", " << to_z_from_0 << ", "
           << z1 << ", " << to_z_from_1 << ", " << z0 << ");\n";
    }
  }
};

}  // namespace

std::string write_verilog(const Cell& cell) {
  const std::vector<double>& slews = cell.slew_grid;
  const std::vector<double>& loads = cell.load_grid;
  if (slews.empty() || loads.empty()) throw FatalError("cell " + cell.name + ": the table grid is empty");
  return ModuleWriter(cell, slews[(slews.size() - 1) / 2], loads[(loads.size() - 1) / 2]).write();
}

}  // namespace rove
