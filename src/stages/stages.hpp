#pragma once
#include "cells/cell_library.hpp"
#include "cells/delay_form.hpp"
#include "core/kit.hpp"
#include "core/profile.hpp"
#include "spice/pool.hpp"

#include <nlohmann/json.hpp>

#include <filesystem>
#include <set>
#include <string>
#include <vector>

namespace rove {

// What every stage needs: the profile, the kit, the models in use and the worker pool.
// Stage files carry a stamp, a hash of every input that made them, and a reader refuses a
// file whose stamp differs from the one the current inputs give, so a file left behind by
// an earlier run with other models, simulator or profile is never taken as current.
struct RunContext {
  Profile profile;
  Kit kit;
  std::filesystem::path root;   // project root, holding decks/ and signoff/
  std::filesystem::path build;  // root/build
  std::filesystem::path model_dir;
  std::string model_hash;      // model files as given
  std::string simulator_hash;  // the .spiceinit, each OSDI file it loads, the ngspice version
  std::string ngspice_version;  // the banner libngspice prints
  std::string decks_hash;      // every deck template
  spice::PoolOptions pool;
  std::string command;  // the command line, written into every model file
};

struct Missing {
  std::string key;     // the pending key, rove-bench:devices:CORNER
  std::string reason;  // with the failed points or the measured error
};

RunContext open_run(const std::filesystem::path& profile, const std::filesystem::path& executable);

spice::Measurements project_measurements();

// Hash of every file under the folder by its relative path and content, so that it does not
// depend on where the folder lies
std::string hash_folder(const std::filesystem::path& folder);

// Hash of the .spiceinit, every OSDI file it names and the ngspice version string
std::string simulator_hash(const std::filesystem::path& spiceinit, const std::string& ngspice_version);

// Hash of the kit files a run reads: the model folder as model_hash gives it, the .spiceinit
// and each OSDI file it loads, the cell netlist, CDL and LEF, and the profile's header Liberty
std::string kit_hash(const RunContext& run);

std::string device_stamp(const RunContext& run, const Corner& corner);

// Reads a stage file and refuses a missing, garbled or stale one with FatalError
nlohmann::json read_stage_file(const std::filesystem::path& path, const std::string& stamp);

// A committed model file, refused with the command to rerun when it is missing or its stamp
// differs
nlohmann::json load_committed(const std::filesystem::path& path, const std::string& stamp);

// The device models of a corner: build/devices/CORNER.json where the run has made one,
// the committed models/CORNER/devices.json otherwise, each refused when its stamp differs
nlohmann::json load_device_model(const RunContext& run, const Corner& corner);

struct DevicesOutcome {
  std::vector<Missing> missing;       // corners and devices not written, with the reason
  std::vector<std::string> failures;  // fresh fits that do not reproduce the committed models
};

// Sweeps every corner into build/devices/CORNER.sweeps.json, fits the reference devices
// into build/devices/CORNER.json, plays each fit back against PSP, and with release writes
// models/CORNER/devices.json; without it the fresh fits are compared with those files
DevicesOutcome stage_devices(const RunContext& run, bool release);

// Stamp of an arc file: the device file's stamp, the cell's description, the kit's cell
// netlist, the arc measurement, fit and grid
std::string arc_stamp(const std::string& device_file_stamp, const CellDescription& cell, const std::string& netlist_hash,
                      const LogRange& range);

// The cell's slew and load range: loads to its max_capacitance in the profile's header_lib
LogRange cell_load_range(const RunContext& run, const CellDescription& cell);

// The arc models of a cell at a corner: the fresh build/arcs/CORNER/CELL.json where the run
// made a whole one, the committed models/CORNER/CELL.json with the fresh arcs and pins in
// place where it made part of one, the committed file otherwise. A stale or garbled file is
// refused with a FatalError.
nlohmann::json load_cell_model(const RunContext& run, const Corner& corner, const CellDescription& cell);

struct ArcsOutcome {
  std::vector<Missing> missing;       // arcs and cells not written, with the reason
  std::vector<std::string> failures;  // fresh models that do not reproduce the committed ones
};

// Characterises the profile's arcs at every corner (or the corner's named sample) into
// build/arcs/CORNER/CELL.json, and with release writes models/CORNER/CELL.json; without it
// the fresh models are compared with those files
ArcsOutcome stage_arcs(const RunContext& run, bool release);

// Writes build/reports/missing-STAGE.md; zero only when signoff/pending holds every key
int report_missing(const RunContext& run, const std::string& stage, const std::vector<Missing>& missing);

}  // namespace rove
