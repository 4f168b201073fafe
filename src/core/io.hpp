#pragma once
#include <nlohmann/json.hpp>
#include <filesystem>
#include <string>

namespace rove {

namespace fs = std::filesystem;
using json = nlohmann::json;

std::string read_text(const fs::path& path);

// Written to a temporary file and renamed, so a file is either whole or absent
void write_text_atomic(const fs::path& path, const std::string& text);
void write_json_atomic(const fs::path& path, const json& value);

// Throws FatalError naming the file on a missing or garbled file
json read_json(const fs::path& path);

std::string sha256_hex(const std::string& data);

// 12 significant digits, for analysis lines and messages
std::string precise_number(double value);

// ASCII lower case, for SPICE names, which ngspice compares without case
std::string lower(std::string text);

// {name} substitution for the names given; other braces are SPICE expressions and stay
std::string render_template(const std::string& text, const json& values);

}  // namespace rove
