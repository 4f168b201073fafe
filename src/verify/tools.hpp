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

// Yosys maps design (its top module is named after the file) onto lib with synth, dfflibmap
// and abc. abc runs its default script when lib has a buffer cell and its classic map when it
// has none, and only then is abc's warning about the missing buffer accepted. Fails on a
// Liberty text the cell search cannot read, a missing tool, a non-zero exit, any other error
// or warning line, an empty netlist, and any mapped cell that is not a cell of lib. The summary
// says how many flip-flop cells dfflibmap had, so that a register the library cannot take
// fails with "no flip-flop cell in LIB".
CheckResult run_yosys_map(const std::filesystem::path& lib, const std::filesystem::path& design,
                          const std::filesystem::path& work_dir,
                          const std::filesystem::path& yosys = "yosys");

// Cell names of a Liberty file, in file order
std::vector<std::string> liberty_cell_names(const std::string& liberty_text);

// The first cell that ABC takes for a buffer (one input, one output whose function is that
// input, no three_state, no dont_use, no register) and every flip-flop cell (an ff group, no
// dont_use). read fails on text the search cannot follow.
struct LibertySearch {
  CheckResult read;
  std::string buffer;                   // empty when there is none
  std::vector<std::string> flip_flops;  // in file order
};
LibertySearch search_liberty(const std::string& liberty_text, const std::string& source);

}  // namespace rove
