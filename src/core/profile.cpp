#include "core/profile.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "core/toml_text.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <set>
#include <sstream>

namespace rove {

namespace {

const std::vector<std::string> kProcesses = {"tt", "ss", "ff", "sf", "fs"};

std::string join(const std::vector<std::string>& items) {
  std::string out;
  for (const auto& item : items) out += (out.empty() ? "" : ", ") + item;
  return out;
}

template <typename T>
T required(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<T>();
  if (!value) throw FatalError(where + ": missing or mistyped key '" + key + "'");
  return *value;
}

std::vector<std::string> string_list(const toml::table& table, const std::string& key,
                                     const std::string& where) {
  std::vector<std::string> out;
  const toml::node* node = table.get(key);
  if (!node) return out;
  const toml::array* array = node->as_array();
  if (!array) throw FatalError(where + ": '" + key + "' must be a list of strings");
  for (const auto& item : *array) {
    auto text = item.value<std::string>();
    if (!text) throw FatalError(where + ": '" + key + "' must be a list of strings");
    out.push_back(*text);
  }
  return out;
}

}  // namespace

Profile parse_profile(const std::string& text, const std::string& source_name) {
  toml::table root = parse_toml(text, source_name);
  refuse_unknown_keys(root, {"name", "simulator", "header_lib", "corner", "cells", "workers"},
                      source_name);

  Profile profile;
  profile.name = required<std::string>(root, "name", source_name);
  profile.header_lib = required<std::string>(root, "header_lib", source_name);
  profile.workers = root["workers"].value_or(0);
  if (profile.workers < 0) throw FatalError(source_name + ": workers must not be negative");

  if (const toml::table* simulator = root["simulator"].as_table()) {
    refuse_unknown_keys(*simulator, {"options"}, source_name + " [simulator]");
    profile.simulator_options = string_list(*simulator, "options", source_name + " [simulator]");
  }

  profile.cells = string_list(root, "cells", source_name);
  if (profile.cells.empty()) throw FatalError(source_name + ": 'cells' names no cell");

  const toml::array* corners = root["corner"].as_array();
  if (!corners || corners->empty()) throw FatalError(source_name + ": no [[corner]]");
  std::set<std::string> names;
  for (const auto& node : *corners) {
    const toml::table* table = node.as_table();
    if (!table) throw FatalError(source_name + ": [[corner]] must be a table");
    std::string where = source_name + " [[corner]]";
    refuse_unknown_keys(*table, {"name", "process", "vdd", "temp", "kit_lib", "arcs"}, where);
    Corner corner;
    corner.name = required<std::string>(*table, "name", where);
    where += " " + corner.name;
    corner.process = required<std::string>(*table, "process", where);
    if (std::find(kProcesses.begin(), kProcesses.end(), corner.process) == kProcesses.end())
      throw FatalError(where + ": unknown process '" + corner.process + "' (allowed: " +
                       join(kProcesses) + ")");
    corner.vdd = required<double>(*table, "vdd", where);
    if (!(corner.vdd > 0.5 && corner.vdd < 2.0))
      throw FatalError(where + ": vdd " + std::to_string(corner.vdd) + " V is outside 0.5 to 2.0 V");
    corner.temp = required<double>(*table, "temp", where);
    if (!(corner.temp >= -40.0 && corner.temp <= 125.0))
      throw FatalError(where + ": temperature " + std::to_string(corner.temp) +
                       " C is outside -40 to 125 C");
    corner.kit_lib = table->get("kit_lib") ? required<std::string>(*table, "kit_lib", where) : "";
    corner.arcs = string_list(*table, "arcs", where);
    if (table->get("arcs") && corner.arcs.empty()) throw FatalError(where + ": 'arcs' names no arc");
    if (!names.insert(corner.name).second) throw FatalError(where + ": corner named twice");
    profile.corners.push_back(corner);
  }
  return profile;
}

Profile load_profile(const std::filesystem::path& path) {
  return parse_profile(read_text(path), path.string());
}

const Corner& find_corner(const Profile& profile, const std::string& name) {
  for (const auto& corner : profile.corners)
    if (corner.name == name) return corner;
  throw FatalError("profile " + profile.name + " has no corner " + name);
}

}  // namespace rove
