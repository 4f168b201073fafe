#include "verify/tools.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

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

// Removes a private temporary folder on every way out
struct TemporaryFolder {
  fs::path path;
  ~TemporaryFolder() {
    std::error_code ignored;
    if (!path.empty()) fs::remove_all(path, ignored);
  }
};

CheckResult opensta_read(const std::vector<fs::path>& libs, const fs::path& log,
                         const fs::path& work_dir, const fs::path& sta, const fs::path& script) {
  if (libs.empty()) return failed("OpenSTA", log, {"no Liberty file given"});
  if (!fs::is_regular_file(script))
    return failed("OpenSTA", log, {"script missing: " + script.string()});

  // the script takes the files from ROVE_LIBERTY, separated by colons
  std::vector<std::string> paths;
  for (const auto& lib : libs) {
    std::string path = fs::absolute(lib).string();
    if (path.find_first_of(":\n") != std::string::npos)
      return failed("OpenSTA", log, {"path holds a colon or a line break: " + path});
    paths.push_back(path);
  }
  std::string script_path = fs::absolute(script).string();
  ToolExit exit = run_tool({sta.string(), "-no_init", "-no_splash", "-exit", script_path}, log,
                           work_dir, {"ROVE_LIBERTY=" + join(paths, ":")});

  std::string text = read_text(log);
  std::vector<std::string> problems;
  if (!exit.clean()) problems.push_back(exit.describe());
  paths.push_back(script_path);
  std::vector<std::string> flagged = flagged_lines(text, paths);
  if (!flagged.empty()) problems.push_back(flagged_summary(flagged));
  std::string marker = std::string(kReadLibertyMarker) + " " + std::to_string(libs.size());
  bool marked = false;
  for (const auto& line : split_lines(text)) marked = marked || line == marker;
  if (!marked) problems.push_back("no line '" + marker + "' in the log");
  if (!problems.empty()) return failed("OpenSTA", log, problems);

  return {true, "OpenSTA read " + std::to_string(libs.size()) + " Liberty file" +
                    (libs.size() == 1 ? "" : "s") + " with no warning or error",
          log};
}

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

  std::set<std::string> library_cells;
  for (const auto& name : liberty_cell_names(read_text(lib))) library_cells.insert(name);
  if (library_cells.empty()) return failed("Yosys", log, {"no cell in " + lib_path});

  fs::path script = folder / (stem + ".ys");
  write_text_atomic(script, "read_verilog " + design_path + "\n" +
                                "synth -flatten -top " + top + "\n" +
                                "dfflibmap -liberty " + lib_path + "\n" +
                                "abc -liberty " + lib_path + "\n" +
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
  static const std::set<std::string> exempt = {
      "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\")."};
  std::string text = read_text(log);
  std::vector<std::string> problems;
  if (!exit.clean()) problems.push_back(exit.describe());
  std::vector<std::string> flagged =
      flagged_lines(text, {lib_path, design_path, folder.string()}, exempt);
  if (!flagged.empty()) problems.push_back(flagged_summary(flagged));
  if (!problems.empty()) return failed("Yosys", log, problems);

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
  if (total == 0) return failed("Yosys", log, {"the mapped netlist holds no cell"});
  if (!foreign.empty())
    return failed("Yosys", log,
                  {"cells not in " + lib.filename().string() + ": " + join(foreign, ", ")});

  return {true, "Yosys mapped " + top + " onto " + lib.filename().string() + " with " +
                    std::to_string(total) + " cells (" + join(tally, ", ") + ")",
          log};
}

}  // namespace

CheckResult run_opensta_read(const std::vector<fs::path>& libs, const fs::path& work_dir,
                             const fs::path& sta, const fs::path& script) {
  fs::path log = fs::absolute(work_dir) / "opensta_read.log";
  try {
    return opensta_read(libs, log, work_dir, sta, script);
  } catch (const std::exception& e) {
    return failed("OpenSTA", log, {e.what()});
  }
}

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
