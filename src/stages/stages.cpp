#include "stages/stages.hpp"
#include "stages/stage_common.hpp"

#include "core/error.hpp"
#include "core/histogram.hpp"
#include "core/io.hpp"
#include "core/parallel.hpp"
#include "cells/arc_jobs.hpp"
#include "device/device_models.hpp"
#include "device/sweeps.hpp"
#include "spice/cache.hpp"
#include "spice/driver.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>
#include <thread>

#include <sched.h>

namespace rove {

namespace {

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

namespace {

// The .spiceinit and each OSDI file it loads, by name and content
std::string spiceinit_digest(const fs::path& spiceinit) {
  std::string digest = "spiceinit " + sha256_hex(read_text(spiceinit)) + "\n";
  for (const fs::path& file : spice::osdi_files(spiceinit)) {
    if (!fs::is_regular_file(file)) throw FatalError("OSDI file missing: " + file.string());
    digest += "osdi " + file.filename().string() + " " + sha256_hex(read_text(file)) + "\n";
  }
  return digest;
}

}  // namespace

std::string simulator_hash(const fs::path& spiceinit, const std::string& ngspice_version) {
  return sha256_hex(spiceinit_digest(spiceinit) + "ngspice " + ngspice_version + "\n");
}

std::string kit_hash(const RunContext& run) {
  std::string digest = "models " + run.model_hash + "\n" + spiceinit_digest(run.kit.spiceinit);
  for (const auto& [name, file] : {std::pair<const char*, fs::path>{"netlist", run.kit.cell_spice},
                                   {"cdl", run.kit.cell_cdl},
                                   {"lef", run.kit.cell_lef},
                                   {"header", run.kit.liberty(run.profile.header_lib)}})
    digest += std::string(name) + " " + file.filename().string() + " " + sha256_hex(read_text(file)) + "\n";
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
  run.ngspice_version = probe_ngspice_version(run.build / "run/main", run.kit.spiceinit);
  run.simulator_hash = simulator_hash(run.kit.spiceinit, run.ngspice_version);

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
  add_playback_measurements(registry);
  add_cell_measurements(registry);
  return registry;
}

json load_committed(const fs::path& path, const std::string& stamp) {
  if (!fs::exists(path))
    throw FatalError(path.string() + " is missing; run `rove-bench run profiles/sg13g2.toml --release` and commit it");
  json file = read_json(path);
  if (!file.is_object() || file.value("stamp", "") != stamp)
    throw FatalError(path.string() + " was made from other inputs (kit models, .spiceinit, OSDI files, ngspice "
                     "version, profile, decks or fit); run `rove-bench run profiles/sg13g2.toml --release` to make "
                     "the release models again");
  return file;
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

namespace {

struct FitTask {
  size_t corner;
  DeviceSweep sweep;
  DeviceFitResult fit;
  std::string error;
  double cpu_seconds = 0;
};

double thread_seconds() {
  timespec now{};
  clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
  return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

// Each fit is single-threaded and deterministic; the fits share the workers' cores
void run_fits(std::vector<FitTask>& tasks, int threads, const FitOptions& options) {
  for_each_index(tasks.size(), threads, [&](size_t k) {
    double start = thread_seconds();
    try {
      tasks[k].fit = fit_device(tasks[k].sweep.iv, tasks[k].sweep.cv, tasks[k].sweep.thresholds, options);
    } catch (const std::exception& e) {
      tasks[k].error = e.what();
    }
    tasks[k].cpu_seconds = thread_seconds() - start;
  });
}

}  // namespace

json load_device_model(const RunContext& run, const Corner& corner) {
  std::string stamp = fit_stamp(device_stamp(run, corner), FitOptions{});
  fs::path fresh = run.build / "devices" / (corner.name + ".json");
  if (fs::exists(fresh)) return read_stage_file(fresh, stamp);
  return load_committed(run.root / "models" / corner.name / "devices.json", stamp);
}

DevicesOutcome stage_devices(const RunContext& run, bool release) {
  std::vector<SizePair> sizes = sweep_sizes(read_text(run.kit.cell_spice));
  SweepDecks decks;
  decks.models = ".lib " + (run.model_dir / "cornerMOSlv.lib").string() + " mos_{process}";
  decks.options = run.profile.simulator_options;
  auto decks_of = [&](const Corner& corner) {
    SweepDecks corner_decks = decks;
    corner_decks.models = render_template(decks.models, json{{"process", corner.process}});
    return corner_decks;
  };
  const auto& corners = run.profile.corners;

  // A corner's old files go before anything runs, so a failed sweep or fit leaves none behind
  std::vector<spice::Job> jobs;
  std::vector<size_t> first;
  for (const auto& corner : corners) {
    fs::remove(run.build / "devices" / (corner.name + ".sweeps.json"));
    fs::remove(run.build / "devices" / (corner.name + ".json"));
    if (release) fs::remove(run.root / "models" / corner.name / "devices.json");
    first.push_back(jobs.size());
    auto planned = plan_sweep_jobs(corner, sizes, decks_of(corner));
    jobs.insert(jobs.end(), planned.begin(), planned.end());
  }
  first.push_back(jobs.size());
  auto outcomes = run_all(run, jobs, "devices");

  // sweeps
  DevicesOutcome result;
  std::vector<json> sweep_files(corners.size());
  std::vector<json> costs(corners.size());
  for (size_t c = 0; c < corners.size(); ++c) {
    const Corner& corner = corners[c];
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
      result.missing.push_back({"rove-bench:devices:" + corner.name, "sweeps failed: " + errors});
      continue;
    }
    costs[c] = {{"jobs", corner_jobs.size()}, {"cached", cached}, {"points", points}, {"cpu_seconds", seconds}};
    sweep_files[c] = {{"stamp", device_stamp(run, corner)},
                      {"generated_by", "rove-bench devices"},
                      {"corner", corner_json(corner)},
                      {"step", kSweepStep},
                      {"devices", assemble_sweeps(corner_jobs, values)},
                      {"cost", costs[c]}};
    write_json_atomic(run.build / "devices" / (corner.name + ".sweeps.json"), sweep_files[c]);
    log_line("devices " + corner.name + ": " + std::to_string(corner_jobs.size()) + " sweeps, " +
             std::to_string(points) + " points, " + fixed(seconds, 2) + " s of one core, " + std::to_string(cached) +
             " from the cache");
  }

  // fits of the reference devices
  std::vector<FitTask> tasks;
  for (size_t c = 0; c < corners.size(); ++c) {
    if (sweep_files[c].is_null()) continue;
    for (auto& sweep : reference_sweeps(sweep_files[c], corners[c])) tasks.push_back({c, sweep, {}, {}, 0});
  }
  log_line("devices: " + std::to_string(tasks.size()) + " fits on " + std::to_string(run.pool.workers) + " threads");
  run_fits(tasks, run.pool.workers, FitOptions{});

  // playback of every fit that ran
  std::vector<spice::Job> playback_jobs;
  std::vector<size_t> playback_task;
  for (size_t k = 0; k < tasks.size(); ++k) {
    if (!tasks[k].error.empty()) continue;
    auto planned = plan_playback_jobs(corners[tasks[k].corner], {tasks[k].fit}, {tasks[k].sweep},
                                      decks_of(corners[tasks[k].corner]));
    playback_jobs.push_back(planned.at(0));
    playback_task.push_back(k);
  }
  auto playback_outcomes = run_all(run, playback_jobs, "devices playback");
  std::vector<json> entries(tasks.size());
  for (size_t p = 0; p < playback_jobs.size(); ++p) {
    FitTask& task = tasks[playback_task[p]];
    if (!playback_outcomes[p].ok) {
      task.error = "playback failed: " + playback_outcomes[p].error;
      continue;
    }
    try {
      entries[playback_task[p]] = device_entry(task.fit, task.sweep, playback_figures(task.fit, task.sweep.iv, playback_outcomes[p].values));
    } catch (const FatalError& e) {
      task.error = e.what();
    }
  }

  // one model file a corner, written only when both devices pass
  std::ostringstream report;
  report << "# Device fit accuracy\n\nHeld-out drain-current errors above 1 uA as a share of the 5% bound, from "
         << run.command << ".\n";
  for (size_t c = 0; c < corners.size(); ++c) {
    const Corner& corner = corners[c];
    if (sweep_files[c].is_null()) continue;
    json devices = json::array();
    bool complete = true;
    double fit_seconds = 0;
    for (size_t k = 0; k < tasks.size(); ++k) {
      if (tasks[k].corner != c) continue;
      const FitTask& task = tasks[k];
      const std::string& device = task.sweep.iv.device;
      std::string key = "rove-bench:devices:" + corner.name + ":" + device;
      fit_seconds += task.cpu_seconds;
      if (!task.error.empty()) {
        result.missing.push_back({key, task.error});
        complete = false;
        continue;
      }
      const DeviceFitResult& fit = task.fit;
      const DerivedParams& d = fit.derived;
      log_line("devices " + corner.name + " " + device + ": held-out current " + fixed(fit.worst_current.error_pct, 2) +
               "% at Vgs " + fixed(fit.worst_current.vgs, 3) + " V Vds " + fixed(fit.worst_current.vds, 3) +
               " V, threshold " + fixed(fit.worst_threshold.error_mv, 2) + " mV at Vds " +
               fixed(fit.worst_threshold.vds, 3) + " V, playback " +
               fixed(entries[k]["playback"]["worst_current_error_pct"].get<double>(), 2) + "%, " +
               std::to_string(fit.evaluations) + " evaluations, " + fixed(task.cpu_seconds, 1) + " s");
      log_line("devices " + corner.name + " " + device + ": Vth " + fixed(d.vth_low, 4) + " / " + fixed(d.vth_vdd, 4) +
               " V, k " + fixed(d.k * 1e6, 2) + " uA/V^alpha, alpha " + fixed(d.alpha, 3) + ", lambda " +
               fixed(d.lambda, 3) + " /V, Id,sat " + fixed(d.idsat * 1e6, 2) + " uA per square, Cg " +
               fixed(d.cg * 1e3, 3) + " fF/um^2");

      std::vector<double> shares;
      for (const auto& e : fit.current_errors) shares.push_back(e.error_pct / kCurrentBoundPct);
      report << "\n## " << corner.name << " " << device << "\n\nWorst " << fixed(fit.worst_current.error_pct, 2)
             << "% at Vgs " << fixed(fit.worst_current.vgs, 3) << " V and Vds " << fixed(fit.worst_current.vds, 3)
             << " V over " << shares.size() << " points; worst threshold " << fixed(fit.worst_threshold.error_mv, 2)
             << " mV at Vds " << fixed(fit.worst_threshold.vds, 3) << " V.\n\n```\n";
      try {
        report << text_histogram(shares, 10, "held-out current error", "of the 5% bound");
      } catch (const FatalError& e) {
        report << e.what() << "\n";
      }
      report << "```\n";
      if (!fit.passed) {
        result.missing.push_back({key, "fit misses: held-out current " + fixed(fit.worst_current.error_pct, 2) +
                                           "% at Vgs " + fixed(fit.worst_current.vgs, 3) + " V Vds " +
                                           fixed(fit.worst_current.vds, 3) + " V, threshold " +
                                           fixed(fit.worst_threshold.error_mv, 2) + " mV at Vds " +
                                           fixed(fit.worst_threshold.vds, 3) + " V"});
        complete = false;
        continue;
      }
      devices.push_back(entries[k]);
    }
    if (!complete) continue;

    json cost = costs[c];
    cost["fit_cpu_seconds"] = fit_seconds;
    json file = {{"stamp", fit_stamp(device_stamp(run, corner), FitOptions{})},
                 {"sweep_stamp", sweep_files[c]["stamp"]},
                 {"generated_by", run.command},
                 {"corner", corner_json(corner)},
                 {"devices", devices},
                 {"cost", cost}};
    write_json_atomic(run.build / "devices" / (corner.name + ".json"), file);

    // The committed model is the release's; a fresh fit must reproduce it
    fs::path committed = run.root / "models" / corner.name / "devices.json";
    if (release) {
      write_json_atomic(committed, release_model(file));
      continue;
    }
    try {
      json model = load_committed(committed, file["stamp"]);
      for (const auto& difference : compare_device_models(file, model, corner)) result.failures.push_back(difference);
    } catch (const FatalError& e) {
      result.failures.push_back(e.what());
    }
  }
  write_text_atomic(run.build / "reports" / "accuracy.md", report.str());
  std::cout << report.str() << std::flush;
  for (const auto& failure : result.failures) std::cerr << "devices: " << failure << "\n";
  return result;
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
