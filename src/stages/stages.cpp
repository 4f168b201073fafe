#include "stages/stages.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "device/sweeps.hpp"
#include "spice/cache.hpp"
#include "spice/driver.hpp"

#include <algorithm>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>
#include <thread>

#include <sched.h>

namespace rove {

namespace {

json corner_json(const Corner& corner) {
  return {{"name", corner.name}, {"process", corner.process}, {"vdd", corner.vdd}, {"temp", corner.temp}};
}

void log_line(const std::string& text) { std::cout << text << std::endl; }

std::vector<spice::JobOutcome> run_all(const RunContext& run, const std::vector<spice::Job>& jobs,
                                       const std::string& what) {
  log_line(what + ": " + std::to_string(jobs.size()) + " jobs on " + std::to_string(run.pool.workers) +
           " workers");
  auto outcomes = spice::run_jobs(jobs, run.pool);
  int cached = 0, failed = 0;
  for (const auto& outcome : outcomes) {
    cached += outcome.cached;
    failed += !outcome.ok;
  }
  log_line(what + ": " + std::to_string(cached) + " from the cache, " + std::to_string(failed) + " failed");
  return outcomes;
}

// The parent asks its own libngspice for the version that the workers will load
std::string probe_ngspice_version(const fs::path& run_folder, const fs::path& spiceinit) {
  spice::Simulator simulator(run_folder, spiceinit, {});
  return spice::ngspice_version();
}

// Cores this process may run on, which taskset or a scheduler can make fewer than the machine's
int usable_cores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
  return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

}  // namespace

std::string hash_folder(const fs::path& folder) {
  if (!fs::is_directory(folder)) throw FatalError("model folder missing: " + folder.string());
  std::vector<fs::path> files;
  for (const auto& entry : fs::recursive_directory_iterator(folder))
    if (entry.is_regular_file()) files.push_back(fs::relative(entry.path(), folder));
  std::sort(files.begin(), files.end());
  std::string digest;
  for (const auto& file : files) digest += file.generic_string() + " " + sha256_hex(read_text(folder / file)) + "\n";
  return sha256_hex(digest);
}

std::string simulator_hash(const fs::path& spiceinit, const std::string& ngspice_version) {
  std::string digest = "spiceinit " + sha256_hex(read_text(spiceinit)) + "\n";
  for (const fs::path& file : spice::osdi_files(spiceinit)) {
    if (!fs::is_regular_file(file)) throw FatalError("OSDI file missing: " + file.string());
    digest += "osdi " + file.filename().string() + " " + sha256_hex(read_text(file)) + "\n";
  }
  digest += "ngspice " + ngspice_version + "\n";
  return sha256_hex(digest);
}

RunContext open_run(const fs::path& profile_path, const fs::path& executable) {
  RunContext run;
  run.root = fs::current_path();
  if (!fs::is_directory(run.root / "decks"))
    throw FatalError("run rove-bench from the project root: " + (run.root / "decks").string() + " is missing");
  run.build = run.root / "build";

  run.profile = load_profile(profile_path);
  run.kit = open_kit();
  run.kit.liberty(run.profile.header_lib);
  for (const auto& corner : run.profile.corners)
    if (!corner.kit_lib.empty()) run.kit.liberty(corner.kit_lib);

  run.model_dir = run.kit.models;
  run.model_hash = hash_folder(run.model_dir);
  run.decks_hash = hash_folder(run.root / "decks");
  run.simulator_hash = simulator_hash(run.kit.spiceinit, probe_ngspice_version(run.build / "run/main", run.kit.spiceinit));

  run.pool.executable = executable;
  run.pool.run_root = run.build / "run";
  run.pool.cache_dir = run.build / "cache";
  run.pool.decks_dir = run.root / "decks";
  run.pool.spiceinit = run.kit.spiceinit;
  run.pool.model_dir = run.model_dir;
  run.pool.workers = run.profile.workers > 0 ? run.profile.workers : usable_cores();
  return run;
}

spice::Measurements project_measurements() {
  spice::Measurements registry;
  add_sweep_measurements(registry);
  return registry;
}

std::string device_stamp(const RunContext& run, const Corner& corner) {
  json inputs = {{"stage", "devices"},
                 {"measurement", kSweepMeasurementVersion},
                 {"corner", corner_json(corner)},
                 {"options", run.profile.simulator_options},
                 {"models", run.model_hash},
                 {"simulator", run.simulator_hash},
                 {"decks", run.decks_hash}};
  return sha256_hex(inputs.dump());
}

json read_stage_file(const fs::path& path, const std::string& stamp) {
  if (!fs::exists(path)) throw FatalError(path.string() + " is missing; run its stage first");
  json file = read_json(path);
  if (!file.is_object() || !file.contains("stamp") || file["stamp"] != stamp)
    throw FatalError(path.string() + " was made from other inputs (profile, models, simulator or decks); run its stage again");
  return file;
}

std::vector<Missing> stage_devices(const RunContext& run) {
  std::vector<SizePair> sizes = sweep_sizes(read_text(run.kit.cell_spice));
  SweepDecks decks;
  decks.models = ".lib " + (run.model_dir / "cornerMOSlv.lib").string() + " mos_{process}";
  decks.options = run.profile.simulator_options;

  // A corner's old file goes before anything runs, so a failed sweep leaves no file behind
  std::vector<spice::Job> jobs;
  std::vector<size_t> first;
  for (const auto& corner : run.profile.corners) {
    fs::remove(run.build / "devices" / (corner.name + ".sweeps.json"));
    SweepDecks corner_decks = decks;
    corner_decks.models = render_template(decks.models, json{{"process", corner.process}});
    first.push_back(jobs.size());
    auto planned = plan_sweep_jobs(corner, sizes, corner_decks);
    jobs.insert(jobs.end(), planned.begin(), planned.end());
  }
  first.push_back(jobs.size());
  auto outcomes = run_all(run, jobs, "devices");

  std::vector<Missing> missing;
  for (size_t c = 0; c < run.profile.corners.size(); ++c) {
    const Corner& corner = run.profile.corners[c];
    std::string errors;
    std::vector<spice::Job> corner_jobs;
    std::vector<json> values;
    double seconds = 0;
    long points = 0;
    int cached = 0;
    for (size_t i = first[c]; i < first[c + 1]; ++i) {
      if (!outcomes[i].ok) errors += (errors.empty() ? "" : "; ") + outcomes[i].error;
      corner_jobs.push_back(jobs[i]);
      values.push_back(outcomes[i].values);
      seconds += outcomes[i].cpu_seconds;
      cached += outcomes[i].cached;
      if (outcomes[i].ok) points += outcomes[i].values.value("points", 0L);
    }
    if (!errors.empty()) {
      missing.push_back({"rove-bench:devices:" + corner.name, "sweeps failed: " + errors});
      continue;
    }

    json file = {{"stamp", device_stamp(run, corner)},
                 {"generated_by", "rove-bench devices"},
                 {"corner", corner_json(corner)},
                 {"step", kSweepStep},
                 {"devices", assemble_sweeps(corner_jobs, values)},
                 {"cost", {{"jobs", corner_jobs.size()}, {"cached", cached}, {"points", points},
                           {"cpu_seconds", seconds}}}};
    write_json_atomic(run.build / "devices" / (corner.name + ".sweeps.json"), file);

    std::ostringstream line;
    line << "devices " << corner.name << ": " << corner_jobs.size() << " sweeps, " << points << " points, "
         << std::fixed << std::setprecision(2) << seconds << " s of one core, " << cached << " from the cache";
    log_line(line.str());
  }
  return missing;
}

int report_missing(const RunContext& run, const std::string& stage, const std::vector<Missing>& missing) {
  std::set<std::string> pending;
  fs::path pending_path = run.root / "signoff/pending";
  if (fs::exists(pending_path)) {
    std::istringstream lines(read_text(pending_path));
    std::string line;
    while (std::getline(lines, line)) {
      std::istringstream words(line);
      std::string key;
      if (words >> key && key[0] != '#') pending.insert(key);
    }
  }

  std::ostringstream report;
  report << "# Missing after " << stage << "\n\n";
  int unlisted = 0;
  if (missing.empty()) report << "Nothing is missing.\n";
  for (const auto& item : missing) {
    bool listed = pending.count(item.key) > 0;
    unlisted += !listed;
    report << "- `" << item.key << "` " << (listed ? "(pending)" : "(NOT in signoff/pending)") << ": "
           << item.reason << "\n";
    std::cerr << stage << ": missing " << item.key << (listed ? " (pending): " : ": ") << item.reason << "\n";
  }
  write_text_atomic(run.build / "reports" / ("missing-" + stage + ".md"), report.str());
  return unlisted == 0 ? 0 : 1;
}

}  // namespace rove
