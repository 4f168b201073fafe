#pragma once
#include <filesystem>
#include <string>
#include <vector>

namespace rove {

struct Corner {
  std::string name;     // tt
  std::string process;  // tt ss ff sf fs, the section mos_<process> of cornerMOSlv.lib
  double vdd = 0;
  double temp = 0;
  std::string kit_lib;  // shipped Liberty of the same conditions, empty where the kit has none
  std::vector<std::string> arcs;  // "CELL RELATED->OUTPUT" with every side state; empty: every arc
};

struct Profile {
  std::string name;
  std::vector<std::string> simulator_options;  // .option lines, e.g. "reltol=1e-4"
  std::string header_lib;                      // shipped Liberty whose header facts every corner repeats
  std::vector<Corner> corners;
  std::vector<std::string> cells;
  int workers = 0;  // 0: one per core
};

// Refuses unknown keys, temperatures outside -40 to 125 C and unknown processes
Profile load_profile(const std::filesystem::path& path);
Profile parse_profile(const std::string& text, const std::string& source_name);

const Corner& find_corner(const Profile& profile, const std::string& name);

}  // namespace rove
