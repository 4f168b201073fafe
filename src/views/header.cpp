#include "views/liberty.hpp"
#include "views/liberty_syntax.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <cmath>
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
