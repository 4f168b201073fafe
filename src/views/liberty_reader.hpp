#pragma once
#include "views/liberty.hpp"
#include "views/table.hpp"

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace rove {

// What write_liberty writes, read back in SI units (seconds, farads, volts)
struct WrittenArc {
  std::string related_pin, timing_sense, timing_type, when;
  std::map<std::string, LibertyTable> tables;  // cell_rise, rise_transition, ..., fall_constraint
  int line = 0;
};

struct WrittenPin {
  std::string name, direction, function, three_state;
  bool clock = false;
  double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;
  std::pair<double, double> rise_capacitance_range{0, 0}, fall_capacitance_range{0, 0};
  double max_capacitance = 0, max_transition = 0;
  std::vector<WrittenArc> arcs;
};

struct WrittenCell {
  std::string name;
  double area = 0;
  std::vector<WrittenPin> pins;
  std::optional<FlipFlop> ff;

  const WrittenPin& pin(const std::string& name) const;  // throws FatalError when absent
};

struct WrittenLibrary {
  std::string name, delay_model, operating_conditions;
  std::string comment;  // empty when the library has none
  HeaderFacts header;
  double nom_process = 0, nom_voltage = 0, nom_temperature = 0;
  std::vector<WrittenCell> cells;

  const WrittenCell& cell(const std::string& name) const;  // throws FatalError when absent
};

// Reads only the statements write_liberty writes. Anything else, a syntax error, a table
// whose size does not match its indices or a number that does not parse throws
// FatalError with the file and line. It is never pointed at a shipped library's tables.
WrittenLibrary read_written_liberty(const std::filesystem::path& path);
WrittenLibrary parse_written_liberty(const std::string& text, const std::string& source);

}  // namespace rove
