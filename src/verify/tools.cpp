#include "verify/tools.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "views/liberty_syntax.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace rove {

namespace {

bool is_executable(const fs::path& path) {
  std::error_code error;
  return fs::is_regular_file(path, error) && ::access(path.c_str(), X_OK) == 0;
}

fs::path find_executable(const std::string& name) {
  if (name.empty()) throw FatalError("empty tool name");
  if (name.find('/') != std::string::npos) {
    if (!is_executable(name)) throw FatalError("tool not found: " + name);
    return fs::absolute(name);
  }
  const char* path = std::getenv("PATH");
  std::istringstream folders(path ? path : "");
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    fs::path candidate = fs::path(folder.empty() ? "." : folder) / name;
    if (is_executable(candidate)) return fs::absolute(candidate);
  }
  throw FatalError("tool not found on PATH: " + name);
}

std::vector<std::string> merged_environment(const std::vector<std::string>& overrides) {
  std::set<std::string> overridden;
  for (const auto& entry : overrides) overridden.insert(entry.substr(0, entry.find('=')));
  std::vector<std::string> out;
  for (char** entry = environ; *entry; ++entry) {
    std::string text(*entry);
    if (!overridden.count(text.substr(0, text.find('=')))) out.push_back(text);
  }
  out.insert(out.end(), overrides.begin(), overrides.end());
  return out;
}

std::vector<char*> pointers(std::vector<std::string>& strings) {
  std::vector<char*> out;
  for (auto& text : strings) out.push_back(text.data());
  out.push_back(nullptr);
  return out;
}

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::string join(const std::vector<std::string>& items, const std::string& separator) {
  std::string out;
  for (const auto& item : items) out += (out.empty() ? "" : separator) + item;
  return out;
}

// Lines that name a warning or an error, less the exempt ones. The paths we gave the tool are
// taken out first, so that a folder called 'errors' flags nothing.
std::vector<std::string> flagged_lines(const std::string& log,
                                       const std::vector<std::string>& given_paths,
                                       const std::set<std::string>& exempt = {}) {
  std::vector<std::string> out;
  for (const auto& line : split_lines(log)) {
    std::string text = lower(line);
    for (const auto& path : given_paths) {
      std::string known = lower(path);
      for (size_t at = text.find(known); !known.empty() && at != std::string::npos;
           at = text.find(known, at))
        text.erase(at, known.size());
    }
    if (text.find("warning") == std::string::npos && text.find("error") == std::string::npos)
      continue;
    if (!exempt.count(line)) out.push_back(line);
  }
  return out;
}

// The count and the first error line, or the first warning where there is no error
std::string flagged_summary(const std::vector<std::string>& lines) {
  std::string shown = lines.front();
  for (auto it = lines.rbegin(); it != lines.rend(); ++it) {
    if (lower(*it).find("error") != std::string::npos) shown = *it;
  }
  return std::to_string(lines.size()) + " warning or error line" +
         (lines.size() == 1 ? "" : "s") + ", first shown: " + shown;
}

CheckResult failed(const std::string& tool, const fs::path& log,
                   const std::vector<std::string>& problems) {
  return {false, tool + " failed: " + join(problems, "; "), log};
}

}  // namespace

std::string ToolExit::describe() const {
  if (signal != 0) return std::string("killed by signal ") + std::to_string(signal);
  return "exit status " + std::to_string(code);
}

ToolExit run_tool(const std::vector<std::string>& argv, const fs::path& log,
                  const fs::path& work_dir, const std::vector<std::string>& environment) {
  if (argv.empty()) throw FatalError("run_tool: no command");
  fs::path binary = find_executable(argv[0]);
  fs::create_directories(work_dir);
  if (log.has_parent_path()) fs::create_directories(log.parent_path());

  // everything the child needs is built before fork
  std::vector<std::string> arguments = argv;
  std::vector<std::string> variables = merged_environment(environment);
  std::vector<char*> argument_pointers = pointers(arguments);
  std::vector<char*> variable_pointers = pointers(variables);
  std::string binary_text = binary.string();
  std::string folder_text = work_dir.string();

  int log_fd = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (log_fd < 0) throw FatalError("cannot write " + log.string() + ": " + std::strerror(errno));
  int null_fd = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
  int report[2];
  if (null_fd < 0 || ::pipe2(report, O_CLOEXEC) != 0) {
    ::close(log_fd);
    if (null_fd >= 0) ::close(null_fd);
    throw FatalError("cannot start " + argv[0] + ": " + std::strerror(errno));
  }

  pid_t pid = ::fork();
  if (pid == 0) {
    int error = 0;
    if (::chdir(folder_text.c_str()) != 0 || ::dup2(null_fd, 0) < 0 || ::dup2(log_fd, 1) < 0 ||
        ::dup2(log_fd, 2) < 0) {
      error = errno;
    } else {
      ::execve(binary_text.c_str(), argument_pointers.data(), variable_pointers.data());
      error = errno;
    }
    ssize_t written = ::write(report[1], &error, sizeof error);
    (void)written;
    ::_exit(127);
  }
  ::close(log_fd);
  ::close(null_fd);
  ::close(report[1]);
  if (pid < 0) {
    ::close(report[0]);
    throw FatalError("cannot fork for " + argv[0] + ": " + std::strerror(errno));
  }

  // the pipe closes unread on a successful exec
  int child_error = 0;
  ssize_t got;
  do {
    got = ::read(report[0], &child_error, sizeof child_error);
  } while (got < 0 && errno == EINTR);
  ::close(report[0]);

  int status = 0;
  while (::waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw FatalError("lost " + argv[0] + ": " + std::strerror(errno));
  }
  if (got > 0)
    throw FatalError("cannot start " + binary_text + ": " + std::strerror(child_error));

  ToolExit result;
  if (WIFSIGNALED(status)) {
    result.signal = WTERMSIG(status);
  } else {
    result.code = WEXITSTATUS(status);
  }
  return result;
}

std::vector<std::string> liberty_cell_names(const std::string& liberty_text) {
  static const std::regex cell(R"re(\bcell\s*\(\s*"?([A-Za-z0-9_$.\[\]]+)"?\s*\))re");
  std::vector<std::string> names;
  for (auto it = std::sregex_iterator(liberty_text.begin(), liberty_text.end(), cell);
       it != std::sregex_iterator(); ++it)
    names.push_back((*it)[1].str());
  return names;
}

namespace {

using Statement = LibertyStatement;

const Statement* attribute(const Statement& group, const std::string& name) {
  for (const auto& child : group.children)
    if (child.kind == Statement::Kind::simple && child.name == name) return &child;
  return nullptr;
}

// function is input, with blanks and any enclosing parentheses around it
bool is_identity(std::string function, const std::string& input) {
  function.erase(std::remove_if(function.begin(), function.end(),
                                [](unsigned char c) { return std::isspace(c); }),
                 function.end());
  size_t depth = 0;
  while (depth < function.size() && function[depth] == '(') ++depth;
  if (function.size() != input.size() + 2 * depth) return false;
  return function.compare(depth, input.size(), input) == 0 &&
         function.find_first_not_of(')', depth + input.size()) == std::string::npos;
}

FatalError syntax_error(const std::string& source, const Statement& at, const std::string& message) {
  return FatalError(source + ":" + std::to_string(at.line) + ": " + message);
}

bool is_dont_use(const Statement& cell, const std::string& source) {
  if (cell.args.size() != 1) throw syntax_error(source, cell, "a cell group needs exactly one name");
  const Statement* dont_use = attribute(cell, "dont_use");
  if (!dont_use) return false;
  std::string value = lower(dont_use->value);
  if (value != "true" && value != "false")
    throw syntax_error(source, *dont_use, "dont_use is neither true nor false: " + dont_use->value);
  return value == "true";
}

std::string flip_flop_count(size_t count) {
  if (count == 0) return "no flip-flop cell";
  return std::to_string(count) + " flip-flop cell" + (count == 1 ? "" : "s");
}

bool is_flip_flop(const Statement& cell) {
  return std::any_of(cell.children.begin(), cell.children.end(), [](const Statement& child) {
    return child.kind == Statement::Kind::group && child.name == "ff";
  });
}

// ABC leaves three-state and register cells out of its library, so none of them counts as its
// buffer
bool is_buffer(const Statement& cell, const std::string& source) {
  auto error = [&](const Statement& at, const std::string& message) { return syntax_error(source, at, message); };

  static const std::set<std::string> excluding = {"bus",   "bundle",     "ff",        "ff_bank",
                                                  "latch", "latch_bank", "statetable"};
  std::vector<std::string> inputs;
  std::vector<const Statement*> outputs;
  bool excluded = false;
  for (const auto& child : cell.children) {
    if (child.kind != Statement::Kind::group) continue;
    if (child.name != "pin") {
      excluded = excluded || excluding.count(child.name);
      continue;
    }
    if (child.args.empty())
      throw error(child, "a pin group of cell " + cell.args[0] + " has no name");
    const Statement* direction = attribute(child, "direction");
    if (!direction)
      throw error(child, "pin " + child.args[0] + " of cell " + cell.args[0] + " has no direction");
    std::string way = lower(direction->value);
    if (way == "input") {
      inputs.insert(inputs.end(), child.args.begin(), child.args.end());
    } else if (way == "output") {
      for (size_t i = 0; i < child.args.size(); ++i) outputs.push_back(&child);
    } else if (way == "inout" || way == "internal") {
      excluded = true;
    } else {
      throw error(*direction, "pin " + child.args[0] + " of cell " + cell.args[0] +
                                  " has an unknown direction: " + direction->value);
    }
  }
  if (excluded || inputs.size() != 1 || outputs.size() != 1) return false;

  const Statement* function = attribute(*outputs[0], "function");
  return function && !attribute(*outputs[0], "three_state") &&
         is_identity(function->value, inputs[0]);
}

}  // namespace

LibertySearch search_liberty(const std::string& liberty_text, const std::string& source) {
  LibertySearch search;

  // cell by cell, so that a large library is never held whole as statements
  try {
    LibertyParser parser(liberty_text, source);
    parser.open_library();
    while (!parser.at_close()) {
      if (parser.at_end()) parser.fail(parser.line(), "library group is not closed");
      Statement statement = parser.statement();
      if (statement.kind != Statement::Kind::group || statement.name != "cell") continue;
      if (is_dont_use(statement, source)) continue;
      if (is_flip_flop(statement)) search.flip_flops.push_back(statement.args[0]);
      if (is_buffer(statement, source) && search.buffer.empty()) search.buffer = statement.args[0];
    }
    parser.close();
    if (!parser.at_end()) parser.fail(parser.line(), "text after the library group");
  } catch (const std::exception& e) {
    search.read = {false, std::string("cannot read the Liberty text: ") + e.what(), {}};
    search.buffer.clear();
    search.flip_flops.clear();
    return search;
  }
  search.read = {true, (search.buffer.empty() ? "no buffer cell" : "buffer cell " + search.buffer) + " and " +
                           flip_flop_count(search.flip_flops.size()) + " in " + source,
                 {}};
  return search;
}

namespace {

// Removes a private temporary folder on every way out
struct TemporaryFolder {
  fs::path path;
  ~TemporaryFolder() {
    std::error_code ignored;
    if (!path.empty()) fs::remove_all(path, ignored);
  }
};

CheckResult yosys_map(const fs::path& lib, const fs::path& design, const fs::path& folder,
                      const std::string& stem, const fs::path& log, const fs::path& yosys) {
  std::string top = design.stem().string();
  fs::path netlist = folder / (stem + ".json");
  std::string lib_path = fs::absolute(lib).string();
  std::string design_path = fs::absolute(design).string();

  // yosys splits script arguments at blanks, and quotes end an argument
  for (const auto& path : {lib_path, design_path, netlist.string()}) {
    if (path.find_first_of(" \t\n\"") != std::string::npos)
      return failed("Yosys", log, {"path holds a blank or a quote: " + path});
  }

  std::string lib_text = read_text(lib);
  std::set<std::string> library_cells;
  for (const auto& name : liberty_cell_names(lib_text)) library_cells.insert(name);
  if (library_cells.empty()) return failed("Yosys", log, {"no cell in " + lib_path});

  // abc's default script maps with &nf, which crashes on a library with no buffer cell. Its
  // classic map copes, and only warns that the library has no buffer.
  std::string lib_name = lib.filename().string();
  LibertySearch search = search_liberty(lib_text, lib_name);
  if (!search.read.pass) return failed("Yosys", log, {search.read.summary});
  bool classic = search.buffer.empty();
  std::string mapper = classic ? "no buffer cell in " + lib_name + ", so ABC's classic map"
                               : "buffer cell " + search.buffer + " in " + lib_name + ", so ABC's default mapper";
  std::string registers = flip_flop_count(search.flip_flops.size()) + " in " + lib_name;

  fs::path script = folder / (stem + ".ys");
  write_text_atomic(script, "read_verilog " + design_path + "\n" +
                                "synth -flatten -top " + top + "\n" +
                                "dfflibmap -liberty " + lib_path + "\n" +
                                "abc -liberty " + lib_path +
                                (classic ? " -script +strash;dch;map" : "") + "\n" +
                                "opt_clean\n" +
                                "stat -liberty " + lib_path + "\n" +
                                "write_json " + netlist.string() + "\n");
  fs::remove(netlist);

  // abc hangs when TERM is dumb or unset and TMPDIR is long, so TMPDIR is a short folder
  // under /tmp. It is our own for each run, because yosys caches each Liberty file's abc
  // form in TMPDIR by path and whole-second mtime, and would map a library rewritten within
  // the same second with the old cells.
  std::string temporary_template = "/tmp/rove-yosys-XXXXXX";
  if (!::mkdtemp(temporary_template.data()))
    return failed("Yosys", log,
                  {std::string("cannot make a folder in /tmp: ") + std::strerror(errno)});
  TemporaryFolder temporary{temporary_template};
  ToolExit exit = run_tool({yosys.string(), "-s", script.string()}, log, folder,
                           {"TMPDIR=" + temporary.path.string()});

  // abc says this of every combinational design
  std::set<std::string> exempt = {
      "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\")."};
  if (classic)
    exempt.insert("ABC: Warnings: genlib library reader cannot detect the buffer gate.");
  std::string text = read_text(log);
  std::vector<std::string> problems;
  if (!exit.clean()) problems.push_back(exit.describe());
  std::vector<std::string> flagged =
      flagged_lines(text, {lib_path, design_path, folder.string()}, exempt);
  if (!flagged.empty()) problems.push_back(flagged_summary(flagged));
  if (!problems.empty()) {
    problems.push_back(registers);
    problems.push_back(mapper);
    return failed("Yosys", log, problems);
  }

  // every instance of every module but the black boxes
  std::map<std::string, int> counts;
  json mapped = read_json(netlist);
  for (const auto& [name, module] : mapped.at("modules").items()) {
    if (module.contains("attributes") && module["attributes"].contains("blackbox")) continue;
    for (const auto& [instance, cell] : module.at("cells").items())
      ++counts[cell.at("type").get<std::string>()];
  }

  int total = 0;
  std::vector<std::string> foreign;
  std::vector<std::string> tally;
  for (const auto& [type, count] : counts) {
    total += count;
    tally.push_back(type + " " + std::to_string(count));
    if (!library_cells.count(type)) foreign.push_back(type);
  }
  if (total == 0) return failed("Yosys", log, {"the mapped netlist holds no cell", registers, mapper});
  if (!foreign.empty())
    return failed("Yosys", log, {"cells not in " + lib_name + ": " + join(foreign, ", "), registers, mapper});

  return {true, "Yosys mapped " + top + " onto " + lib_name + " with " + std::to_string(total) + " cells (" +
                    join(tally, ", ") + "); " + registers + "; " + mapper,
          log};
}

}  // namespace

CheckResult run_yosys_map(const fs::path& lib, const fs::path& design, const fs::path& work_dir,
                          const fs::path& yosys) {
  fs::path folder = fs::absolute(work_dir);
  std::string stem = "yosys_" + design.stem().string() + "_" + lib.stem().string();
  fs::path log = folder / (stem + ".log");
  try {
    return yosys_map(lib, design, folder, stem, log, yosys);
  } catch (const std::exception& e) {
    return failed("Yosys", log, {e.what()});
  }
}

}  // namespace rove
