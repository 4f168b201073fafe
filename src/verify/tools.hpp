#pragma once
#include <filesystem>
#include <string>
#include <vector>

namespace rove {

// Outcome of one check that drives an outside tool
struct CheckResult {
  bool pass = false;
  std::string summary;         // one line
  std::filesystem::path log;   // the tool's own output
};

// How a tool process ended
struct ToolExit {
  int code = -1;    // exit status, -1 when killed by a signal
  int signal = 0;   // the signal that killed it, 0 when it exited

  bool clean() const { return signal == 0 && code == 0; }
  std::string describe() const;
};

// Runs argv[0] (searched on PATH unless it holds a slash) in work_dir, with standard output
// and error written to log and standard input from /dev/null. environment holds NAME=value
// entries that override the inherited ones. A tool that is missing or cannot start throws
// FatalError. There is no time-out, because limits are counts.
ToolExit run_tool(const std::vector<std::string>& argv, const std::filesystem::path& log,
                  const std::filesystem::path& work_dir,
                  const std::vector<std::string>& environment = {});

inline constexpr const char* kReadLibertyScript = "sta/read_liberty.tcl";
inline constexpr const char* kReadLibertyMarker = "read_liberty done:";

// OpenSTA reads every file in libs. Fails on a missing tool or script, a non-zero exit, any
// log line holding 'warning' or 'error' in any case, and a log without the script's end
// marker and count. A relative script path is taken from the working folder of the caller.
CheckResult run_opensta_read(const std::vector<std::filesystem::path>& libs,
                             const std::filesystem::path& work_dir,
                             const std::filesystem::path& sta = "sta",
                             const std::filesystem::path& script = kReadLibertyScript);

// Yosys maps design (its top module is named after the file) onto lib with synth, dfflibmap
// and abc. Fails on a missing tool, a non-zero exit, an error or warning line, an empty
// netlist, and any mapped cell that is not a cell of lib.
CheckResult run_yosys_map(const std::filesystem::path& lib, const std::filesystem::path& design,
                          const std::filesystem::path& work_dir,
                          const std::filesystem::path& yosys = "yosys");

// Cell names of a Liberty file, in file order
std::vector<std::string> liberty_cell_names(const std::string& liberty_text);

}  // namespace rove
