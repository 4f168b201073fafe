#include "core/toml_text.hpp"

#include "core/error.hpp"

#include <algorithm>
#include <sstream>

namespace rove {

toml::table parse_toml(const std::string& text, const std::string& source_name) {
  try {
    return toml::parse(text, source_name);
  } catch (const toml::parse_error& e) {
    std::ostringstream message;
    message << source_name << ":" << e.source().begin.line << ": " << e.description();
    throw FatalError(message.str());
  }
}

void refuse_unknown_keys(const toml::table& table, const std::vector<std::string>& allowed,
                         const std::string& where) {
  for (const auto& [key, node] : table) {
    std::string name(key.str());
    if (std::find(allowed.begin(), allowed.end(), name) != allowed.end()) continue;
    std::string list;
    for (const auto& item : allowed) list += (list.empty() ? "" : ", ") + item;
    throw FatalError(where + ":" + std::to_string(node.source().begin.line) + ": unknown key '" + name +
                     "' (allowed: " + list + ")");
  }
}

}  // namespace rove
