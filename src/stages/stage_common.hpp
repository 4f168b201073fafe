#pragma once
#include "core/profile.hpp"

#include <nlohmann/json.hpp>

#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>

namespace rove {

// Shared by the stage implementations: log lines, fixed-point figures and the corner entry
// that every stage file and stamp carries

inline void log_line(const std::string& text) { std::cout << text << std::endl; }

inline std::string fixed(double value, int digits) {
  std::ostringstream out;
  out << std::fixed << std::setprecision(digits) << value;
  return out.str();
}

inline nlohmann::json corner_json(const Corner& corner) {
  return {{"name", corner.name}, {"process", corner.process}, {"vdd", corner.vdd}, {"temp", corner.temp}};
}

}  // namespace rove
