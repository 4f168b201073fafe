#include "spice/cache.hpp"

#include "core/error.hpp"
#include "core/io.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <tuple>

namespace rove::spice {

namespace {

namespace fs = std::filesystem;

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> out;
  std::istringstream stream(line);
  std::string word;
  while (stream >> word) out.push_back(word);
  return out;
}

std::string unquote(std::string text) {
  if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front())
    return text.substr(1, text.size() - 2);
  return text;
}

// $NAME and ${NAME} from the environment
std::string expand(const std::string& text, const fs::path& source) {
  std::string out;
  for (size_t i = 0; i < text.size();) {
    if (text[i] != '$') {
      out += text[i++];
      continue;
    }
    size_t start = i + 1;
    bool braced = start < text.size() && text[start] == '{';
    if (braced) ++start;
    size_t end = start;
    while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_'))
      ++end;
    std::string name = text.substr(start, end - start);
    if (name.empty()) {
      out += text[i++];
      continue;
    }
    const char* value = std::getenv(name.c_str());
    if (!value) throw FatalError(source.string() + " names $" + name + ", which is not set");
    out += value;
    i = braced && end < text.size() && text[end] == '}' ? end + 1 : end;
  }
  return out;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    out.push_back(line);
  }
  return out;
}

// Hashes are kept per process, keyed by path, size and time, so a rewritten file is read again
std::string file_hash(const fs::path& path) {
  static std::mutex mutex;
  static std::map<std::tuple<std::string, std::uintmax_t, fs::file_time_type::rep>, std::string> hashes;
  std::error_code error;
  auto size = fs::file_size(path, error);
  if (error) throw FatalError("cannot read " + path.string());
  auto time = fs::last_write_time(path, error).time_since_epoch().count();
  auto key = std::make_tuple(path.string(), size, time);
  std::lock_guard<std::mutex> lock(mutex);
  auto found = hashes.find(key);
  if (found != hashes.end()) return found->second;
  std::string hash = sha256_hex(read_text(path));
  hashes[key] = hash;
  return hash;
}

struct Include {
  std::string name;
  std::string section;  // empty for .include
};

// .include FILE, .inc FILE, .lib FILE SECTION; within a library file only the lines of
// the wanted section count (.lib SECTION ... .endl)
std::vector<Include> includes(const std::string& text, const std::string& section,
                              const fs::path& source) {
  std::vector<Include> out;
  bool inside = section.empty();
  bool found = section.empty();
  for (const std::string& line : lines_of(text)) {
    std::vector<std::string> parts = words(line);
    if (parts.empty() || parts[0][0] == '*') continue;
    std::string card = lower(parts[0]);
    if (card == ".lib" && parts.size() == 2) {
      if (!section.empty() && lower(parts[1]) == lower(section)) inside = found = true;
      continue;
    }
    if (card == ".endl") {
      if (!section.empty()) inside = false;
      continue;
    }
    if (!inside) continue;
    if ((card == ".include" || card == ".inc") && parts.size() >= 2)
      out.push_back({unquote(parts[1]), ""});
    else if (card == ".lib" && parts.size() >= 3)
      out.push_back({unquote(parts[1]), parts[2]});
  }
  if (!found) throw FatalError(source.string() + " has no section " + section);
  return out;
}

fs::path resolve(const std::string& name, const fs::path& folder, const std::vector<fs::path>& search) {
  fs::path path(name);
  if (path.is_absolute()) {
    if (fs::is_regular_file(path)) return path;
    throw FatalError("included file missing: " + name);
  }
  // ngspice looks on the sourcepath before the including file's folder
  for (const fs::path& dir : search)
    if (fs::is_regular_file(dir / path)) return fs::absolute(dir / path).lexically_normal();
  if (!folder.empty() && fs::is_regular_file(folder / path))
    return fs::absolute(folder / path).lexically_normal();
  throw FatalError("included file " + name + " not found on the search path or in " +
                   (folder.empty() ? std::string("the deck's folder") : folder.string()));
}

void hash_tree(const std::string& text, const std::string& section, const fs::path& source,
               const fs::path& folder, const std::vector<fs::path>& search,
               std::set<std::string>& seen, nlohmann::json& files) {
  for (const Include& include : includes(text, section, source)) {
    fs::path path = resolve(include.name, folder, search);
    std::string tag = path.string() + "\n" + lower(include.section);
    if (!seen.insert(tag).second) continue;
    files.push_back({path.string(), include.section, file_hash(path)});
    hash_tree(read_text(path), include.section, path, path.parent_path(), search, seen, files);
  }
}

}  // namespace

std::vector<fs::path> osdi_files(const fs::path& spiceinit) {
  std::vector<fs::path> out;
  for (const std::string& line : lines_of(read_text(spiceinit))) {
    std::vector<std::string> parts = words(line);
    if (parts.size() >= 2 && lower(parts[0]) == "osdi")
      out.emplace_back(expand(unquote(parts[1]), spiceinit));
  }
  return out;
}

std::vector<fs::path> sourcepath_folders(const fs::path& spiceinit) {
  std::vector<fs::path> out;
  for (const std::string& line : lines_of(read_text(spiceinit))) {
    std::vector<std::string> parts = words(line);
    if (parts.size() < 2 || parts[0][0] == '*') continue;
    std::string command = lower(parts[0]);
    if ((command != "setcs" && command != "set") || lower(parts[1]).rfind("sourcepath", 0) != 0) continue;
    for (size_t i = 2; i < parts.size(); ++i) {
      std::string word = parts[i];
      if (word == "=" || word == "(" || word == ")" || lower(word) == "$sourcepath") continue;
      fs::path dir(expand(unquote(word), spiceinit));
      if (std::find(out.begin(), out.end(), dir) == out.end()) out.push_back(dir);
    }
  }
  return out;
}

std::string cache_key(const std::string& rendered_deck, const fs::path& search_dir,
                      const fs::path& spiceinit, const std::vector<std::string>& options,
                      const std::string& ngspice_version, const Job& job, int measurement_version) {
  std::vector<fs::path> search = sourcepath_folders(spiceinit);
  if (!search_dir.empty() && std::find(search.begin(), search.end(), search_dir) == search.end())
    search.push_back(search_dir);

  nlohmann::json files = nlohmann::json::array();
  std::set<std::string> seen;
  hash_tree(rendered_deck, "", fs::path("rendered deck"), fs::path(), search, seen, files);

  nlohmann::json osdi = nlohmann::json::array();
  for (const fs::path& file : osdi_files(spiceinit)) {
    if (!fs::is_regular_file(file)) throw FatalError("OSDI file missing: " + file.string());
    osdi.push_back({file.string(), file_hash(file)});
  }

  nlohmann::json point = {{"parameters", job.parameters}, {"alters", job.alters},
                          {"analysis", job.analysis},     {"saves", job.saves},
                          {"measure", job.measure},       {"context", job.context}};
  nlohmann::json all = {{"deck", rendered_deck},
                        {"files", files},
                        {"osdi", osdi},
                        {"spiceinit", file_hash(spiceinit)},
                        {"options", options},
                        {"ngspice", ngspice_version},
                        {"point", point},
                        {"measurement_version", measurement_version}};
  return sha256_hex(all.dump());
}

Cache::Cache(fs::path dir) : dir_(std::move(dir)) {}

fs::path Cache::file(const std::string& key) const {
  bool hex = key.size() == 64 && std::all_of(key.begin(), key.end(), [](unsigned char c) {
               return std::isdigit(c) || (c >= 'a' && c <= 'f');
             });
  if (!hex) throw FatalError("cache key is not a SHA-256: '" + key + "'");
  return dir_ / key.substr(0, 2) / (key + ".json");
}

std::optional<nlohmann::json> Cache::get(const std::string& key) const {
  fs::path path = file(key);
  if (!fs::is_regular_file(path)) return std::nullopt;
  nlohmann::json stored = nlohmann::json::parse(read_text(path), nullptr, false);
  if (stored.is_discarded() || !stored.is_object() || !stored.contains("values") ||
      stored.value("key", std::string()) != key)
    return std::nullopt;
  return stored["values"];
}

void Cache::put(const std::string& key, const nlohmann::json& value) {
  write_json_atomic(file(key), {{"key", key}, {"values", value}});
}

}  // namespace rove::spice
