#pragma once
#include "verify/tools.hpp"
#include "views/liberty_reader.hpp"
#include "core/profile.hpp"
#include "spice/pool.hpp"

#include <nlohmann/json.hpp>

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace rove {

// The verify stage reads what the earlier stages wrote under the build folder and judges it:
// OpenSTA and Yosys on every written Liberty, the written tables against the stage files'
// models and against direct runs of the kit netlist, and the device and arc hold-out
// errors. Every check is one line of build/reports/accuracy.md, and a check that cannot run
// fails.

inline constexpr double kTablePct = 1.5, kTablePs = 0.5;
inline constexpr double kKitNetlistPct = 5, kKitNetlistPs = 2;
inline constexpr double kArcHoldoutPct = 5, kArcHoldoutPs = 2;
inline constexpr double kDeviceCurrentPct = 5, kDeviceThresholdMv = 10;
inline constexpr int kHistogramBins = 10;

using RunJobs = std::function<std::vector<spice::JobOutcome>(const std::vector<spice::Job>&)>;
using PlanPoints = std::function<std::vector<spice::Job>(const std::string& corner, const std::string& cell,
                                                         const nlohmann::json& arc,
                                                         const std::vector<std::pair<double, double>>& points)>;

struct VerifyInputs {
  std::filesystem::path build;         // holds lib/, arcs/, devices/ and reports/
  std::vector<Corner> corners;
  std::vector<std::string> cells;      // every cell must have its arc file at every corner
  std::filesystem::path map_design;    // tests/cases/map/map_logic.v
  std::filesystem::path read_script = kReadLibertyScript;
  std::filesystem::path sta = "sta", yosys = "yosys";
  RunJobs run_jobs;                    // measured "arc" values in seconds
  PlanPoints plan_points;              // one job per point
};

struct CheckLine {
  std::string check, corner;
  bool pass = false;
  std::string detail;
};

// build/lib/CORNER/rove_sg13g2_CORNER.lib, build/arcs/CORNER/CELL.json, build/devices/CORNER.json
std::filesystem::path written_liberty_path(const std::filesystem::path& build, const std::string& corner);
std::filesystem::path arc_file_path(const std::filesystem::path& build, const std::string& corner,
                                    const std::string& cell);
std::filesystem::path device_file_path(const std::filesystem::path& build, const std::string& corner);

// Every device's held-out drain currents (5%, the file lists those above 1 uA) and
// thresholds (10 mV), worst over the devices; both lv devices must be there
CheckLine check_device_holdout(const nlohmann::json& devices_file, const std::string& corner);

// Every passed arc's held-out points within 5% or 2 ps of the simulation, recomputed from the
// simulated and model values. Failed arcs gate nothing here, because no view holds them.
CheckLine check_arc_holdout(const std::map<std::string, nlohmann::json>& cell_files, const std::string& corner);

// Every written table of every written arc against its model at every cell midpoint, the
// default arcs against the slowest state; every written arc needs a passed model and every
// passed arc of a written cell must be written
CheckLine check_table_interpolation(const WrittenLibrary& written,
                                    const std::map<std::string, nlohmann::json>& cell_files,
                                    const std::string& corner);

// Each written arc's tables at their largest slew and smallest load against one direct run of
// the kit netlist per side state (5% or 2 ps); a default arc takes the slowest state's run
CheckLine check_kit_netlist(const WrittenLibrary& written, const std::map<std::string, nlohmann::json>& cell_files,
                            const std::string& corner, const RunJobs& run_jobs, const PlanPoints& plan_points);

// Device current and threshold and arc hold-out errors of one corner as text histograms
std::string holdout_histograms(const nlohmann::json& devices_file,
                               const std::map<std::string, nlohmann::json>& cell_files,
                               const std::string& corner);

// Runs every check, prints each line and the histograms, writes build/reports/accuracy.md and
// returns 0 only when every check passed
int run_verify(const VerifyInputs& in);

}  // namespace rove
