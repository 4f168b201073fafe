#pragma once
#include "stages/stages.hpp"
#include "views/library_builder.hpp"
#include "views/table.hpp"

#include <nlohmann/json.hpp>

#include <filesystem>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace rove {

// The logic view of a described cell: signal pins in SPICE port order, supplies left out
CellView cell_view(const CellDescription& cell, const CellLibrary& library);

// The timing of one cell from the model file the loader served. Every arc and side state
// of the description must be in the file with a passed hold-out check and a worst held-out
// ratio that leaves an interpolation margin (tolerance_scale above zero); otherwise the cell
// is left out, and one Missing entry (rove:liberty:CELL/CORNER/present) names each arc that
// is absent or short with its measured error. Each state's sense is its own (positive_unate
// or negative_unate). A garbled file throws FatalError.
std::optional<CellTiming> cell_timing(const CellDescription& cell, const nlohmann::json& model_file,
                                      const std::string& corner, std::vector<Missing>& missing);

// The written tables of one library read back, each against the model it was made from and
// within its own arc's tolerance, at every cell midpoint. Ratios are shares of that
// tolerance. A written arc or table with no model, or a model with no written table, throws
// FatalError.
struct CellInterpolation {
  std::string cell;
  InterpolationCheck worst;
  std::string where;   // pin, arc and table of the worst midpoint
  Tolerance tightest;  // the smallest tolerance among its tables
  int tables = 0;
};
struct LibraryInterpolation {
  InterpolationCheck worst;
  std::string where;  // cell, pin, arc and table of the worst midpoint
  int tables = 0;
  std::vector<CellInterpolation> cells;  // in library order
};
LibraryInterpolation check_library_interpolation(const Library& built, const std::filesystem::path& written);

// The stamps that a written library names in its comment attribute, so that the library can
// be traced to the run that made it. Runs of one corner on the same kit, models and simulator
// give the same stamps whatever their profile's name or arc sample, so a CI run's library
// and the committed release sample carry the same comment.
struct LibraryStamps {
  std::string kit;      // kit_hash
  std::string devices;  // stamp of the corner's device model file
  std::vector<std::pair<std::string, std::string>> arcs;  // each cell's arc model file stamp, in library order
  std::string profile;  // profile_stamp
  std::vector<std::pair<std::string, int>> measurements;  // name and version
  std::string ngspice;  // the version banner

  bool operator==(const LibraryStamps& other) const;
};

// Hash of the corner's process, supply and temperature and the simulator options; the
// profile's name and the corner's arc sample stay out of it
std::string profile_stamp(const RunContext& run, const Corner& corner);

// The stamps of a corner's library from the run and the arc model stamps of its cells
LibraryStamps library_stamps(const RunContext& run, const Corner& corner, const std::string& kit,
                             const std::vector<std::pair<std::string, std::string>>& arcs);

// One line: "rove-bench stamps: kit K; devices D; arcs CELL S, CELL S; profile P;
// measurements sweep 2, arc 3; ngspice V"
std::string stamp_comment(const LibraryStamps& stamps);

// Reads that line back. An empty, reordered or garbled one (a part missing, a hash that is not
// 64 hex digits, a version that is not a positive whole number) throws FatalError naming where.
LibraryStamps parse_stamp_comment(const std::string& comment, const std::string& where);

// The comment of a written library against the run's stamps: each part that differs,
// empty when they agree. A missing or garbled comment throws FatalError.
std::vector<std::string> stamp_comment_differences(const std::filesystem::path& written, const LibraryStamps& expected);

struct LibertyOutcome {
  std::vector<Missing> missing;       // cells and corners left out, with the reason
  std::vector<std::string> failures;  // own checks that failed
};

// Writes build/lib/CORNER/rove_sg13g2_CORNER.lib for every corner and build/verilog/CELL.v
// from the profile's first corner, from the models that the loader serves, then maps the
// design under tests/cases/map with each library in Yosys and checks the written tables
// against the models. A cell that build_library leaves out is listed in missing. With release the first corner's Liberty is also copied to
// models/liberty/ as the committed sample.
LibertyOutcome stage_liberty(const RunContext& run, bool release);

inline constexpr const char* kMappedDesign = "tests/cases/map/map_logic.v";

}  // namespace rove
