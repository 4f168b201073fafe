#pragma once
#include <toml++/toml.hpp>

#include <string>
#include <vector>

namespace rove {

// Parses TOML text; a syntax error is a FatalError naming the source and line
toml::table parse_toml(const std::string& text, const std::string& source_name);

// A key outside allowed is a FatalError naming it, its line and the allowed keys
void refuse_unknown_keys(const toml::table& table, const std::vector<std::string>& allowed,
                         const std::string& where);

}  // namespace rove
