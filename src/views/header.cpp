#include "views/liberty.hpp"
#include "views/liberty_syntax.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iterator>
#include <map>

namespace rove {

namespace {

const char* const kUnitAttributes[] = {"time_unit", "voltage_unit", "current_unit",
                                       "pulling_resistance_unit", "leakage_power_unit"};

const char* const kPercentAttributes[] = {
    "input_threshold_pct_rise",      "input_threshold_pct_fall",
    "output_threshold_pct_rise",     "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"};

const char* const kCapacitiveLoadUnit = "capacitive_load_unit";
const char* const kSlewDerate = "slew_derate_from_library";

std::string format_number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.10g", value);
  return buffer;
}

bool parse_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size() && std::isfinite(value);
}

double prefix_scale(const std::string& prefix) {
  static const std::map<std::string, double> scales = {
      {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3},
      {"", 1.0},    {"k", 1e3},   {"M", 1e6}};
  auto found = scales.find(prefix);
  return found == scales.end() ? 0.0 : found->second;
}

// "1ns", "10ps", "1kohm": a power of ten, a prefix and the base unit, or 0 when garbled
double unit_scale(const std::string& text, const std::string& base) {
  size_t digits = 0;
  while (digits < text.size() && std::isdigit(static_cast<unsigned char>(text[digits]))) ++digits;
  std::string number = text.substr(0, digits);
  if (number != "1" && number != "10" && number != "100") return 0.0;
  if (text.size() < digits + base.size() || text.compare(text.size() - base.size(), base.size(), base) != 0)
    return 0.0;
  std::string prefix = text.substr(digits, text.size() - digits - base.size());
  return std::stod(number) * prefix_scale(prefix);
}

std::string unit_base(const std::string& attribute) {
  if (attribute == "time_unit") return "s";
  if (attribute == "voltage_unit") return "V";
  if (attribute == "current_unit") return "A";
  if (attribute == "pulling_resistance_unit") return "ohm";
  return "W";
}

[[noreturn]] void refuse(const std::string& source, const std::string& attribute, const std::string& why) {
  throw FatalError(source + ": header attribute " + attribute + " " + why);
}

}  // namespace

HeaderFacts parse_header_facts(const std::string& text, const std::string& source) {
  LibertyParser parser(text, source);
  parser.open_library();

  // library-level statements up to the first cell
  std::map<std::string, LibertyStatement> found;
  auto wanted = [](const std::string& name) {
    for (const char* attribute : kUnitAttributes)
      if (name == attribute) return true;
    for (const char* attribute : kPercentAttributes)
      if (name == attribute) return true;
    return name == kCapacitiveLoadUnit || name == kSlewDerate;
  };
  while (!parser.at_end() && !parser.at_close() && parser.peek_name() != "cell") {
    LibertyStatement statement = parser.statement();
    if (!wanted(statement.name)) continue;
    if (found.count(statement.name))
      refuse(source, statement.name, "is given twice (lines " + std::to_string(found[statement.name].line) +
                                         " and " + std::to_string(statement.line) + ")");
    found[statement.name] = statement;
  }

  auto simple = [&](const std::string& name) -> const LibertyStatement& {
    auto it = found.find(name);
    if (it == found.end()) refuse(source, name, "is missing");
    if (it->second.kind != LibertyStatement::Kind::simple)
      refuse(source, name, "at line " + std::to_string(it->second.line) + " is not 'name : value;'");
    return it->second;
  };
  auto number = [&](const std::string& name, double low, double high) {
    const LibertyStatement& statement = simple(name);
    double value = 0;
    if (!parse_number(statement.value, value) || value < low || value > high)
      refuse(source, name, "at line " + std::to_string(statement.line) + " has value '" + statement.value +
                               "', not a number from " + std::to_string(low) + " to " + std::to_string(high));
    return value;
  };

  HeaderFacts facts;
  std::string* unit_fields[] = {&facts.time_unit, &facts.voltage_unit, &facts.current_unit,
                                &facts.pulling_resistance_unit, &facts.leakage_power_unit};
  for (size_t i = 0; i < std::size(kUnitAttributes); ++i) {
    const LibertyStatement& statement = simple(kUnitAttributes[i]);
    if (unit_scale(statement.value, unit_base(kUnitAttributes[i])) == 0.0)
      refuse(source, kUnitAttributes[i], "at line " + std::to_string(statement.line) + " has value '" +
                                             statement.value + "', not a unit such as 1" +
                                             unit_base(kUnitAttributes[i]));
    *unit_fields[i] = statement.value;
  }

  auto load_unit = found.find(kCapacitiveLoadUnit);
  if (load_unit == found.end()) refuse(source, kCapacitiveLoadUnit, "is missing");
  const LibertyStatement& load = load_unit->second;
  double load_value = 0;
  if (load.kind != LibertyStatement::Kind::complex || load.args.size() != 2 ||
      !parse_number(load.args[0], load_value) || load_value <= 0 ||
      (load.args[1] != "ff" && load.args[1] != "pf"))
    refuse(source, kCapacitiveLoadUnit, "at line " + std::to_string(load.line) + " is not '(VALUE, ff|pf)'");
  facts.capacitive_load_unit_value = load_value;
  facts.capacitive_load_unit_name = load.args[1];

  double* percent_fields[] = {&facts.input_threshold_pct_rise,      &facts.input_threshold_pct_fall,
                              &facts.output_threshold_pct_rise,     &facts.output_threshold_pct_fall,
                              &facts.slew_lower_threshold_pct_rise, &facts.slew_lower_threshold_pct_fall,
                              &facts.slew_upper_threshold_pct_rise, &facts.slew_upper_threshold_pct_fall};
  for (size_t i = 0; i < std::size(kPercentAttributes); ++i)
    *percent_fields[i] = number(kPercentAttributes[i], 0.0, 100.0);
  facts.slew_derate_from_library = number(kSlewDerate, 1e-3, 1.0);
  return facts;
}

HeaderFacts read_header_facts(const std::filesystem::path& shipped_liberty) {
  return parse_header_facts(read_text(shipped_liberty), shipped_liberty.string());
}

std::vector<std::string> header_differences(const HeaderFacts& ours, const HeaderFacts& shipped) {
  std::vector<std::string> differences;
  auto text = [&](const char* name, const std::string& a, const std::string& b) {
    if (a != b) differences.push_back(std::string(name) + ": " + a + " against " + b);
  };
  auto number = [&](const char* name, double a, double b) {
    if (a != b) differences.push_back(std::string(name) + ": " + format_number(a) + " against " + format_number(b));
  };
  text("time_unit", ours.time_unit, shipped.time_unit);
  text("voltage_unit", ours.voltage_unit, shipped.voltage_unit);
  text("current_unit", ours.current_unit, shipped.current_unit);
  text("pulling_resistance_unit", ours.pulling_resistance_unit, shipped.pulling_resistance_unit);
  text("leakage_power_unit", ours.leakage_power_unit, shipped.leakage_power_unit);
  number("capacitive_load_unit value", ours.capacitive_load_unit_value, shipped.capacitive_load_unit_value);
  text("capacitive_load_unit name", ours.capacitive_load_unit_name, shipped.capacitive_load_unit_name);
  number("input_threshold_pct_rise", ours.input_threshold_pct_rise, shipped.input_threshold_pct_rise);
  number("input_threshold_pct_fall", ours.input_threshold_pct_fall, shipped.input_threshold_pct_fall);
  number("output_threshold_pct_rise", ours.output_threshold_pct_rise, shipped.output_threshold_pct_rise);
  number("output_threshold_pct_fall", ours.output_threshold_pct_fall, shipped.output_threshold_pct_fall);
  number("slew_lower_threshold_pct_rise", ours.slew_lower_threshold_pct_rise, shipped.slew_lower_threshold_pct_rise);
  number("slew_lower_threshold_pct_fall", ours.slew_lower_threshold_pct_fall, shipped.slew_lower_threshold_pct_fall);
  number("slew_upper_threshold_pct_rise", ours.slew_upper_threshold_pct_rise, shipped.slew_upper_threshold_pct_rise);
  number("slew_upper_threshold_pct_fall", ours.slew_upper_threshold_pct_fall, shipped.slew_upper_threshold_pct_fall);
  number("slew_derate_from_library", ours.slew_derate_from_library, shipped.slew_derate_from_library);
  return differences;
}

DelayIndex parse_delay_index(const std::string& text, const std::string& source) {
  HeaderFacts facts = parse_header_facts(text, source);
  LibertyParser parser(text, source);
  parser.open_library();

  std::vector<LibertyStatement> templates;
  while (!parser.at_end() && !parser.at_close() && parser.peek_name() != "cell") {
    LibertyStatement statement = parser.statement();
    if (statement.name != "lu_table_template" || statement.kind != LibertyStatement::Kind::group) continue;
    std::map<std::string, std::string> variables;
    for (const auto& child : statement.children)
      if (child.kind == LibertyStatement::Kind::simple) variables[child.name] = child.value;
    if (variables["variable_1"] == "input_net_transition" &&
        variables["variable_2"] == "total_output_net_capacitance")
      templates.push_back(statement);
  }
  if (templates.size() != 1)
    throw FatalError(source + ": the header holds " + std::to_string(templates.size()) +
                     " delay templates (input_net_transition by total_output_net_capacitance), not one");
  const LibertyStatement& found = templates.front();
  const std::string where = source + ": lu_table_template at line " + std::to_string(found.line);

  auto axis = [&](const std::string& name, double scale) {
    std::vector<double> values;
    int count = 0;
    for (const auto& child : found.children) {
      if (child.name != name) continue;
      ++count;
      if (child.kind != LibertyStatement::Kind::complex || child.args.size() != 1)
        throw FatalError(where + " " + name + " is not one quoted list");
      for (const std::string& word : list_words(child.args.front())) {
        double value = 0;
        if (!parse_number(word, value) || !(value > 0))
          throw FatalError(where + " " + name + " holds '" + word + "', not a positive number");
        if (!values.empty() && !(value * scale > values.back()))
          throw FatalError(where + " " + name + " does not rise at '" + word + "'");
        values.push_back(value * scale);
      }
    }
    if (count != 1) throw FatalError(where + " has " + std::to_string(count) + " " + name + " lines, not one");
    if (values.size() < 2) throw FatalError(where + " " + name + " has fewer than two points");
    return values;
  };
  return {axis("index_1", time_scale(facts)), axis("index_2", capacitance_scale(facts))};
}

DelayIndex read_delay_index(const std::filesystem::path& shipped_liberty) {
  return parse_delay_index(read_text(shipped_liberty), shipped_liberty.string());
}

std::map<std::string, double> parse_max_capacitances(const std::string& text, const std::string& source,
                                                     const std::vector<std::string>& cells) {
  double scale = capacitance_scale(parse_header_facts(text, source));
  LibertyParser parser(text, source);
  parser.open_library();

  std::map<std::string, double> found;
  while (!parser.at_end() && !parser.at_close()) {
    LibertyStatement statement = parser.statement();
    if (statement.name != "cell" || statement.args.size() != 1) continue;
    const std::string& name = statement.args.front();
    if (std::find(cells.begin(), cells.end(), name) == cells.end()) continue;

    double greatest = 0;
    for (const auto& pin : statement.children) {
      if (pin.name != "pin" || pin.kind != LibertyStatement::Kind::group) continue;
      bool output = false;
      const LibertyStatement* limit = nullptr;
      for (const auto& child : pin.children) {
        if (child.name == "direction" && child.value == "output") output = true;
        if (child.name == "max_capacitance") limit = &child;
      }
      if (!output || !limit) continue;
      double value = 0;
      if (!parse_number(limit->value, value) || !(value > 0))
        throw FatalError(source + ": cell " + name + " max_capacitance at line " + std::to_string(limit->line) +
                         " is '" + limit->value + "', not a positive number");
      greatest = std::max(greatest, value * scale);
    }
    if (!(greatest > 0)) throw FatalError(source + ": cell " + name + " gives no max_capacitance on an output");
    found[name] = greatest;
  }
  for (const auto& cell : cells)
    if (!found.count(cell)) throw FatalError(source + " holds no cell " + cell);
  return found;
}

std::map<std::string, double> read_max_capacitances(const std::filesystem::path& shipped_liberty,
                                                    const std::vector<std::string>& cells) {
  return parse_max_capacitances(read_text(shipped_liberty), shipped_liberty.string(), cells);
}

double time_scale(const HeaderFacts& header) {
  double scale = unit_scale(header.time_unit, "s");
  if (scale == 0.0) throw FatalError("time_unit '" + header.time_unit + "' is not a time unit");
  return scale;
}

double voltage_scale(const HeaderFacts& header) {
  double scale = unit_scale(header.voltage_unit, "V");
  if (scale == 0.0) throw FatalError("voltage_unit '" + header.voltage_unit + "' is not a voltage unit");
  return scale;
}

double capacitance_scale(const HeaderFacts& header) {
  double prefix = header.capacitive_load_unit_name == "pf"   ? 1e-12
                  : header.capacitive_load_unit_name == "ff" ? 1e-15
                                                             : 0.0;
  if (prefix == 0.0 || !(header.capacitive_load_unit_value > 0))
    throw FatalError("capacitive_load_unit (" + std::to_string(header.capacitive_load_unit_value) + ", " +
                     header.capacitive_load_unit_name + ") is not a capacitance unit");
  return header.capacitive_load_unit_value * prefix;
}

}  // namespace rove
