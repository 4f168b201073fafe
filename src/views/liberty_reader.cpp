#include "views/liberty_reader.hpp"
#include "views/liberty_syntax.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <cmath>
#include <cstdlib>
#include <set>

namespace rove {

namespace {

using Kind = LibertyStatement::Kind;

const std::set<std::string> kHeaderAttributes = {
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library"};

const std::set<std::string> kTableNames = {"cell_rise",       "rise_transition", "cell_fall",
                                           "fall_transition", "rise_constraint", "fall_constraint"};

struct Template {
  std::string variable_1, variable_2;
  std::vector<double> index_1, index_2;  // as written
};

class Reader {
 public:
  Reader(std::string source, const HeaderFacts& header) : source_(std::move(source)) {
    time_ = time_scale(header);
    capacitance_ = capacitance_scale(header);
    voltage_ = voltage_scale(header);
  }

  WrittenLibrary read(const LibertyStatement& library, const HeaderFacts& header) {
    WrittenLibrary result;
    result.name = library.args.at(0);
    result.header = header;
    Seen seen(*this, "library");
    for (const LibertyStatement& s : library.children) {
      if (kHeaderAttributes.count(s.name)) {
        seen.once(s);
      } else if (s.name == "delay_model") {
        result.delay_model = simple(s, seen);
      } else if (s.name == "comment") {
        result.comment = simple(s, seen);
      } else if (s.name == "nom_process") {
        result.nom_process = number(s, simple(s, seen));
      } else if (s.name == "nom_voltage") {
        result.nom_voltage = number(s, simple(s, seen)) * voltage_;
      } else if (s.name == "nom_temperature") {
        result.nom_temperature = number(s, simple(s, seen));
      } else if (s.name == "default_operating_conditions") {
        simple(s, seen);
      } else if (s.name == "operating_conditions") {
        group(s, 1);
        result.operating_conditions = s.args[0];
        Seen inner(*this, "operating_conditions");
        for (const LibertyStatement& c : s.children) {
          if (c.name != "process" && c.name != "voltage" && c.name != "temperature") unknown(c, "operating_conditions");
          number(c, simple(c, inner));
        }
      } else if (s.name == "lu_table_template") {
        read_template(s);
      } else if (s.name == "cell") {
        result.cells.push_back(read_cell(s));
        for (size_t i = 0; i + 1 < result.cells.size(); ++i)
          if (result.cells[i].name == result.cells.back().name) fail(s, "cell " + s.args[0] + " is given twice");
      } else {
        unknown(s, "library");
      }
    }
    if (result.delay_model != "table_lookup") fail(library, "delay_model must be table_lookup");
    return result;
  }

 private:
  std::string source_;
  double time_ = 0, capacitance_ = 0, voltage_ = 0;
  std::map<std::string, Template> templates_;

  [[noreturn]] void fail(const LibertyStatement& s, const std::string& message) const {
    throw FatalError(source_ + ":" + std::to_string(s.line) + ": " + message);
  }

  [[noreturn]] void unknown(const LibertyStatement& s, const std::string& scope) const {
    fail(s, "'" + s.name + "' is not read in " + scope);
  }

  // Each attribute at most once in its group
  class Seen {
   public:
    Seen(const Reader& reader, std::string scope) : reader_(reader), scope_(std::move(scope)) {}
    void once(const LibertyStatement& s) {
      if (!names_.insert(s.name).second) reader_.fail(s, "'" + s.name + "' is given twice in " + scope_);
    }

   private:
    const Reader& reader_;
    std::string scope_;
    std::set<std::string> names_;
  };

  const std::string& simple(const LibertyStatement& s, Seen& seen) const {
    if (s.kind != Kind::simple) fail(s, "'" + s.name + "' must be 'name : value;'");
    seen.once(s);
    return s.value;
  }

  void group(const LibertyStatement& s, size_t args) const {
    if (s.kind != Kind::group || s.args.size() != args)
      fail(s, "'" + s.name + "' must be a group with " + std::to_string(args) + " name" + (args == 1 ? "" : "s"));
  }

  double number(const LibertyStatement& s, const std::string& text) const {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
      fail(s, "'" + s.name + "' value '" + text + "' is not a number");
    return value;
  }

  std::vector<double> numbers(const LibertyStatement& s, const std::string& text) const {
    std::vector<double> values;
    for (const std::string& word : list_words(text)) values.push_back(number(s, word));
    return values;
  }

  std::vector<double> index(const LibertyStatement& s) const {
    if (s.kind != Kind::complex || s.args.size() != 1) fail(s, "'" + s.name + "' must be (\"v1, v2, ...\");");
    std::vector<double> values = numbers(s, s.args[0]);
    for (size_t i = 1; i < values.size(); ++i)
      if (!(values[i] > values[i - 1])) fail(s, "'" + s.name + "' is not strictly increasing");
    return values;
  }

  void read_template(const LibertyStatement& s) {
    group(s, 1);
    Template t;
    Seen seen(*this, "lu_table_template");
    for (const LibertyStatement& c : s.children) {
      if (c.name == "variable_1")
        t.variable_1 = simple(c, seen);
      else if (c.name == "variable_2")
        t.variable_2 = simple(c, seen);
      else if (c.name == "index_1")
        seen.once(c), t.index_1 = index(c);
      else if (c.name == "index_2")
        seen.once(c), t.index_2 = index(c);
      else
        unknown(c, "lu_table_template");
    }
    const std::set<std::string> first = {"input_net_transition", "constrained_pin_transition"};
    const std::set<std::string> second = {"", "total_output_net_capacitance", "related_pin_transition"};
    if (!first.count(t.variable_1) || !second.count(t.variable_2) || t.index_1.empty() ||
        t.variable_2.empty() != t.index_2.empty())
      fail(s, "lu_table_template " + s.args[0] + " has axes that are not read");
    if (!templates_.emplace(s.args[0], t).second) fail(s, "lu_table_template " + s.args[0] + " is given twice");
  }

  WrittenCell read_cell(const LibertyStatement& s) {
    group(s, 1);
    WrittenCell cell;
    cell.name = s.args[0];
    Seen seen(*this, "cell " + cell.name);
    for (const LibertyStatement& c : s.children) {
      if (c.name == "area") {
        cell.area = number(c, simple(c, seen));
      } else if (c.name == "ff") {
        group(c, 2);
        seen.once(c);
        FlipFlop ff;
        ff.state = c.args[0];
        ff.inverted_state = c.args[1];
        Seen inner(*this, "ff");
        for (const LibertyStatement& f : c.children) {
          if (f.name == "next_state") ff.next_state = simple(f, inner);
          else if (f.name == "clocked_on") ff.clocked_on = simple(f, inner);
          else if (f.name == "clear") ff.clear = simple(f, inner);
          else if (f.name == "preset") ff.preset = simple(f, inner);
          else unknown(f, "ff");
        }
        cell.ff = ff;
      } else if (c.name == "pin") {
        group(c, 1);
        for (const WrittenPin& pin : cell.pins)
          if (pin.name == c.args[0]) fail(c, "pin " + pin.name + " is given twice");
        cell.pins.push_back(read_pin(c));
      } else {
        unknown(c, "cell " + cell.name);
      }
    }
    return cell;
  }

  std::pair<double, double> range(const LibertyStatement& s, Seen& seen) const {
    if (s.kind != Kind::complex || s.args.size() != 2) fail(s, "'" + s.name + "' must be (low, high);");
    seen.once(s);
    return {number(s, s.args[0]) * capacitance_, number(s, s.args[1]) * capacitance_};
  }

  WrittenPin read_pin(const LibertyStatement& s) {
    WrittenPin pin;
    pin.name = s.args[0];
    Seen seen(*this, "pin " + pin.name);
    for (const LibertyStatement& c : s.children) {
      if (c.name == "direction") pin.direction = simple(c, seen);
      else if (c.name == "clock") pin.clock = simple(c, seen) == "true";
      else if (c.name == "function") pin.function = simple(c, seen);
      else if (c.name == "three_state") pin.three_state = simple(c, seen);
      else if (c.name == "capacitance") pin.capacitance = number(c, simple(c, seen)) * capacitance_;
      else if (c.name == "rise_capacitance") pin.rise_capacitance = number(c, simple(c, seen)) * capacitance_;
      else if (c.name == "fall_capacitance") pin.fall_capacitance = number(c, simple(c, seen)) * capacitance_;
      else if (c.name == "rise_capacitance_range") pin.rise_capacitance_range = range(c, seen);
      else if (c.name == "fall_capacitance_range") pin.fall_capacitance_range = range(c, seen);
      else if (c.name == "max_capacitance") pin.max_capacitance = number(c, simple(c, seen)) * capacitance_;
      else if (c.name == "max_transition") pin.max_transition = number(c, simple(c, seen)) * time_;
      else if (c.name == "timing") pin.arcs.push_back(read_arc(c));
      else unknown(c, "pin " + pin.name);
    }
    if (pin.direction != "input" && pin.direction != "output") fail(s, "pin " + pin.name + " has no direction");
    return pin;
  }

  WrittenArc read_arc(const LibertyStatement& s) {
    group(s, 0);
    WrittenArc arc;
    arc.line = s.line;
    Seen seen(*this, "timing");
    for (const LibertyStatement& c : s.children) {
      if (c.name == "related_pin") arc.related_pin = simple(c, seen);
      else if (c.name == "timing_sense") arc.timing_sense = simple(c, seen);
      else if (c.name == "timing_type") arc.timing_type = simple(c, seen);
      else if (c.name == "when") arc.when = simple(c, seen);
      else if (kTableNames.count(c.name)) seen.once(c), arc.tables[c.name] = read_table(c);
      else unknown(c, "timing");
    }
    if (arc.related_pin.empty() || arc.timing_type.empty()) fail(s, "timing group needs related_pin and timing_type");
    if (arc.tables.empty()) fail(s, "timing group has no tables");
    return arc;
  }

  LibertyTable read_table(const LibertyStatement& s) {
    group(s, 1);
    auto found = templates_.find(s.args[0]);
    if (found == templates_.end()) fail(s, "table template " + s.args[0] + " is not defined before its use");
    const Template& t = found->second;
    std::vector<double> index_1 = t.index_1, index_2 = t.index_2;
    const LibertyStatement* values = nullptr;
    Seen seen(*this, s.name);
    for (const LibertyStatement& c : s.children) {
      seen.once(c);
      if (c.name == "index_1") index_1 = index(c);
      else if (c.name == "index_2") index_2 = index(c);
      else if (c.name == "values") values = &c;
      else unknown(c, s.name);
    }
    if (!values || values->kind != Kind::complex) fail(s, s.name + " has no values");
    if (t.variable_2.empty() != index_2.empty()) fail(s, s.name + " has axes that differ from its template");

    LibertyTable table;
    double second_scale = t.variable_2 == "total_output_net_capacitance" ? capacitance_ : time_;
    for (double x : index_1) table.index_1.push_back(x * time_);
    for (double x : index_2) table.index_2.push_back(x * second_scale);
    if (index_2.empty()) {
      if (values->args.size() != 1) fail(*values, "a one-axis table has one row of values");
      for (double v : numbers(*values, values->args[0])) table.values.push_back({v * time_});
    } else {
      for (const std::string& row_text : values->args) {
        std::vector<double> row;
        for (double v : numbers(*values, row_text)) row.push_back(v * time_);
        if (row.size() != index_2.size())
          fail(*values, "a row has " + std::to_string(row.size()) + " values for " + std::to_string(index_2.size()) +
                            " index_2 points");
        table.values.push_back(std::move(row));
      }
    }
    if (table.values.size() != index_1.size())
      fail(*values, "values have " + std::to_string(table.values.size()) + " rows for " +
                        std::to_string(index_1.size()) + " index_1 points");
    return table;
  }
};

}  // namespace

const WrittenPin& WrittenCell::pin(const std::string& pin_name) const {
  for (const WrittenPin& p : pins)
    if (p.name == pin_name) return p;
  throw FatalError("cell " + name + " has no pin " + pin_name);
}

const WrittenCell& WrittenLibrary::cell(const std::string& cell_name) const {
  for (const WrittenCell& c : cells)
    if (c.name == cell_name) return c;
  throw FatalError("library " + name + " has no cell " + cell_name);
}

WrittenLibrary parse_written_liberty(const std::string& text, const std::string& source) {
  LibertyStatement library = parse_liberty(text, source);
  HeaderFacts header = parse_header_facts(text, source);
  return Reader(source, header).read(library, header);
}

WrittenLibrary read_written_liberty(const std::filesystem::path& path) {
  return parse_written_liberty(read_text(path), path.string());
}

}  // namespace rove
