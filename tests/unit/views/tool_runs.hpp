#pragma once
// Outside tools run from the unit tests: a command in a folder, and OpenSTA's report_dcalc
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace test_tools {

namespace fs = std::filesystem;

struct ToolRun {
  int status = -1;
  std::string output;
};

inline ToolRun run(const std::string& command, const fs::path& folder) {
  ToolRun result;
  std::string line = "cd '" + folder.string() + "' && " + command + " 2>&1";
  FILE* pipe = ::popen(line.c_str(), "r");
  if (!pipe) return result;
  char buffer[4096];
  size_t count;
  while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) result.output.append(buffer, count);
  int status = ::pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

inline bool have_tool(const std::string& name) {
  return run("command -v " + name + " > /dev/null", fs::temp_directory_path()).status == 0;
}

struct EdgeReport {
  double load_f = 0, delay_s = 0;
};

// Output edge (^ or v) of each arc report_dcalc prints, with its total load and delay
inline std::map<std::string, EdgeReport> dcalc_edges(const std::string& output) {
  std::map<std::string, EdgeReport> edges;
  std::regex edge(R"(^A ([\^v]) -> Z ([\^v])$)"), load(R"(total_output_net_capacitance = ([-0-9.eE+]+))"),
      delay(R"(^Delay = ([-0-9.eE+]+))");
  std::istringstream in(output);
  std::string line, current;
  std::smatch match;
  while (std::getline(in, line)) {
    if (std::regex_search(line, match, edge)) current = match[2];
    if (current.empty()) continue;
    if (std::regex_search(line, match, load) && edges[current].load_f == 0) edges[current].load_f = std::stod(match[1]) * 1e-12;
    if (std::regex_search(line, match, delay)) edges[current].delay_s = std::stod(match[1]) * 1e-9;
  }
  return edges;
}

}  // namespace test_tools
