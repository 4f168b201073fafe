#include "core/io.hpp"
#include "core/error.hpp"

#include <openssl/evp.h>

#include <cctype>
#include <fstream>
#include <iomanip>
#include <random>
#include <sstream>
#include <unistd.h>

namespace rove {

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw FatalError("cannot read " + path.string());
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

void write_text_atomic(const fs::path& path, const std::string& text) {
  if (path.has_parent_path()) fs::create_directories(path.parent_path());
  fs::path temporary = path;
  temporary += ".tmp." + std::to_string(::getpid());
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) throw FatalError("cannot write " + temporary.string());
    out << text;
    out.flush();
    if (!out) throw FatalError("write failed for " + temporary.string());
  }
  fs::rename(temporary, path);
}

void write_json_atomic(const fs::path& path, const json& value) {
  write_text_atomic(path, value.dump(1) + "\n");
}

json read_json(const fs::path& path) {
  std::string text = read_text(path);
  try {
    return json::parse(text);
  } catch (const json::parse_error& e) {
    throw FatalError(path.string() + ": " + e.what());
  }
}

std::string sha256_hex(const std::string& data) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  EVP_MD_CTX* context = EVP_MD_CTX_new();
  EVP_DigestInit_ex(context, EVP_sha256(), nullptr);
  EVP_DigestUpdate(context, data.data(), data.size());
  EVP_DigestFinal_ex(context, digest, &length);
  EVP_MD_CTX_free(context);
  std::ostringstream hex;
  for (unsigned int i = 0; i < length; ++i)
    hex << std::hex << std::setw(2) << std::setfill('0') << static_cast<int>(digest[i]);
  return hex.str();
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string precise_number(double value) {
  std::ostringstream out;
  out << std::setprecision(12) << value;
  return out.str();
}

std::string render_template(const std::string& text, const json& values) {
  std::string out;
  out.reserve(text.size());
  size_t i = 0;
  while (i < text.size()) {
    if (text[i] != '{') {
      out += text[i++];
      continue;
    }
    size_t close = text.find('}', i);
    std::string name = close == std::string::npos ? "" : text.substr(i + 1, close - i - 1);
    bool is_name = !name.empty() && name.find_first_not_of(
        "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_") == std::string::npos;
    // SPICE expressions also use braces ({vdd}); only names given in values are placeholders
    if (!is_name || !values.contains(name)) {
      out += text[i++];
      continue;
    }
    const json& value = values.at(name);
    if (value.is_string()) {
      out += value.get<std::string>();
    } else if (value.is_number()) {
      std::ostringstream number;
      number << std::setprecision(12) << value.get<double>();
      out += number.str();
    } else {
      throw FatalError("template value " + name + " is neither text nor number");
    }
    i = close + 1;
  }
  return out;
}

}  // namespace rove
