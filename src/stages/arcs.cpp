#include "stages/stages.hpp"
#include "stages/stage_common.hpp"

#include "cells/arc_files.hpp"
#include "cells/arc_jobs.hpp"
#include "cells/step_guide.hpp"
#include "cells/arc_measure.hpp"
#include "core/error.hpp"
#include "core/histogram.hpp"
#include "core/io.hpp"
#include "core/parallel.hpp"
#include "device/sweeps.hpp"
#include "views/liberty.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <map>
#include <mutex>
#include <sstream>

namespace rove {

namespace {

json cell_json(const CellDescription& cell) {
  json pins = json::array();
  for (const auto& pin : cell.pins)
    pins.push_back({{"name", pin.name}, {"direction", to_string(pin.direction)}, {"function", pin.function},
                    {"three_state", pin.three_state}});
  json arcs = json::array();
  for (const auto& arc : cell.arcs) {
    json states = json::array();
    for (const auto& state : arc.side_states) states.push_back(describe_state(state));
    arcs.push_back({{"name", arc.name()}, {"sense", to_string(arc.sense)}, {"side_states", states}});
  }
  json out = {{"name", cell.name}, {"pins", pins}, {"arcs", arcs}, {"ports", cell.spice_ports}};
  if (cell.multi_stage) out["multi_stage"] = true;
  return out;
}

const json& device_entry_of(const json& model, const char* device, const std::string& corner) {
  for (const auto& entry : model.at("devices"))
    if (entry.value("device", "") == device) return entry;
  throw FatalError("device model at " + corner + " has no " + device);
}

struct CornerDevices {
  SurfaceDevice rise;  // pMOS
  SurfaceDevice fall;  // nMOS
  std::string stamp;   // of the device file
  std::string error;
};

CornerDevices corner_devices(const RunContext& run, const Corner& corner) {
  CornerDevices devices;
  try {
    json model = load_device_model(run, corner);
    devices.stamp = model.at("stamp").get<std::string>();
    devices.fall = driving_device(device_entry_of(model, kNmos, corner.name).at("derived").get<DerivedParams>(), corner.vdd);
    devices.rise = driving_device(device_entry_of(model, kPmos, corner.name).at("derived").get<DerivedParams>(), corner.vdd);
  } catch (const std::exception& e) {
    devices.error = e.what();
  }
  return devices;
}

// One arc and side state at one corner: its jobs, and after the run its fit and hold-out
struct StateTask {
  size_t corner = 0;
  ArcState state;
  LogRange range;
  ArcPoints points;
  size_t first_training = 0, first_holdout = 0, first_dense = 0, dense_end = 0;
  std::vector<json> training, holdout, dense;  // dense stays empty for a single-stage arc
  std::string error;
  ArcFit fit;
  HoldoutSummary summary, dense_summary;
  double cpu_seconds = 0;  // of its simulations
};

struct CellTask {
  size_t corner = 0;
  const CellDescription* cell = nullptr;
  size_t first = 0, count = 0;
};

void fit_states(std::vector<StateTask>& tasks, const std::vector<CornerDevices>& devices, int threads) {
  for_each_index(tasks.size(), threads, [&](size_t k) {
    StateTask& task = tasks[k];
    if (!task.error.empty()) return;
    const std::vector<SlewLoad>& training = task.points.training;
    try {
      ArcTraining samples;
      for (size_t i = 0; i < training.size(); ++i) {
        const json& v = task.training[i];
        auto [slew, load] = training[i];
        for (Edge edge : task.state.edges()) {
          bool rise = edge == Edge::rise;
          (rise ? samples.delay_rise : samples.delay_fall).push_back({slew, load, v.at("delay_" + to_string(edge)).get<double>()});
          if (task.state.has_transition())
            (rise ? samples.transition_rise : samples.transition_fall)
                .push_back({slew, load, v.at("transition_" + to_string(edge)).get<double>()});
        }
      }
      const CornerDevices& d = devices[task.corner];
      if (task.state.slew_curve()) {
        task.fit = fit_slew_curve(samples, task.range, d.fall.vdd);
        task.summary = judge_holdout(task.fit.model, task.points.holdout, task.holdout);
        return;
      }
      ArcForm form = task.state.cell->multi_stage ? ArcForm::multi_stage : ArcForm::single_stage;
      task.fit = fit_arc(samples, d.rise, d.fall, task.range, form);
      task.summary = judge_holdout(task.fit.model, task.points.holdout, task.holdout);
      if (form == ArcForm::multi_stage) {
        task.dense_summary = judge_holdout(task.fit.model, task.points.dense, task.dense);
        task.summary.passed = task.summary.passed && task.dense_summary.passed;
      }
    } catch (const std::exception& e) {
      task.error = e.what();
    }
  });
}

std::string missing_key(const Corner& corner, const ArcState& state) {
  return "rove-bench:arc:" + corner.name + ":" + state.cell->name + ":" + state.key();
}

std::string point_text(const HoldoutPoint& point) {
  return to_string(point.quantity) + " " + to_string(point.edge) + " " + fixed(point.ratio, 2) + " of the bound (" +
         fixed(point.error_pct, 2) + "%, " + fixed(point.error_ps, 2) + " ps) at " + fixed(point.slew * 1e12, 1) +
         " ps and " + fixed(point.load * 1e15, 2) + " fF";
}

double median(std::vector<double> values) {
  if (values.empty()) return 0;
  std::sort(values.begin(), values.end());
  size_t n = values.size();
  return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

// Median and worst error over the points where the moved model is defined; a rational base
// fitted at one corner can meet a pole at another corner's drive, and those points are counted
std::string cross_text(const HoldoutSummary& summary, Quantity quantity) {
  std::vector<double> errors;
  int undefined = 0, total = 0;
  for (const auto& point : summary.points) {
    if (point.quantity != quantity) continue;
    ++total;
    if (std::isfinite(point.ratio))
      errors.push_back(std::abs(point.error_pct));
    else
      ++undefined;
  }
  std::string out = to_string(quantity) + " ";
  if (total == 0) return out + "not measured";
  if (errors.empty()) return out + "undefined at all " + std::to_string(total) + " points";
  out += "median " + fixed(median(errors), 1) + "%, worst " + fixed(*std::max_element(errors.begin(), errors.end()), 1) + "%";
  if (undefined > 0) out += ", undefined at " + std::to_string(undefined) + " of " + std::to_string(total) + " points";
  return out;
}

}  // namespace

std::string arc_stamp(const std::string& device_file_stamp, const CellDescription& cell, const std::string& netlist_hash,
                      const LogRange& range) {
  json inputs = {{"stage", "arcs"},
                 {"devices", device_file_stamp},
                 {"measurement", {{"arc", kArcMeasurementVersion}, {"pin_cap", kPinCapMeasurementVersion}}},
                 {"fit", kArcFitVersion},
                 {"grid",
                  {{"slew", {range.slew_least, range.slew_greatest}},
                   {"load", {range.load_least, range.load_greatest}},
                   {"size", kGridSize},
                   {"random", kRandomHoldoutPoints},
                   {"seed", kHoldoutSeed}}},
                 {"cell", cell_json(cell)},
                 {"netlist", netlist_hash}};
  if (cell.multi_stage) {
    inputs["multi_stage_fit"] = kMultiStageFitVersion;
    inputs["grid"]["dense_line"] = kDenseLinePoints;
  }
  bool sequences = std::any_of(cell.arcs.begin(), cell.arcs.end(),
                               [](const ArcDescription& arc) { return arc.kind != ArcKind::combinational; });
  if (sequences) {
    inputs["measurement"]["windows"] = kWindowMeasurementVersion;
    inputs["measurement"]["flip_flop"] = kFlipFlopMeasurementVersion;
    inputs["measurement"]["disable"] = kDisableMeasurementVersion;
    inputs["sequence"] = {{"setup_slew", SequenceStimulus::kSetupSlew},
                          {"setup_wait", SequenceStimulus::kSetupWait},
                          {"flip_flop_wait_per_farad", SequenceStimulus::kFlipFlopWaitPerFarad},
                          {"end_corner", SequenceStimulus::kEndCorner},
                          {"disable_fraction", kDisableFraction},
                          {"disable_least_current", kDisableLeastCurrent},
                          {"disable_wait", ArcStimulus::kWaitBase},
                          {"hold_switch", kHoldSwitch},
                          {"slew_curve", kSlewCurvePoints},
                          {"guide_lead", kGuideLead},
                          {"guide_reach", kGuideReach},
                          {"guide_steps_per_spacing", kGuideStepsPerSpacing}};
  }
  return sha256_hex(inputs.dump());
}

LogRange cell_load_range(const RunContext& run, const CellDescription& cell) {
  static std::mutex guard;
  static std::map<std::string, std::map<std::string, double>> read;
  fs::path shipped = run.kit.liberty(run.profile.header_lib);
  std::lock_guard<std::mutex> lock(guard);
  auto found = read.find(shipped.string());
  if (found == read.end() || !found->second.count(cell.name)) {
    std::vector<std::string> names = run.profile.cells;
    if (std::find(names.begin(), names.end(), cell.name) == names.end()) names.push_back(cell.name);
    found = read.insert_or_assign(shipped.string(), read_max_capacitances(shipped, names)).first;
  }
  return cell_range(found->second.at(cell.name));
}

json load_cell_model(const RunContext& run, const Corner& corner, const CellDescription& cell) {
  json device_model = load_device_model(run, corner);
  std::string stamp = arc_stamp(device_model.at("stamp").get<std::string>(), cell, sha256_hex(read_text(run.kit.cell_spice)),
                                cell_load_range(run, cell));
  fs::path fresh_path = run.build / "arcs" / corner.name / (cell.name + ".json");
  fs::path committed_path = run.root / "models" / corner.name / (cell.name + ".json");
  if (fs::exists(fresh_path)) {
    json fresh = read_stage_file(fresh_path, stamp);
    check_cell_file(fresh, fresh_path.string());
    if (fresh.value("complete", false)) return fresh;
    json committed = load_committed(committed_path, stamp);
    check_cell_file(committed, committed_path.string());
    return merge_cell_models(committed, fresh);
  }
  json committed = load_committed(committed_path, stamp);
  check_cell_file(committed, committed_path.string());
  return committed;
}

ArcsOutcome stage_arcs(const RunContext& run, bool release) {
  ArcsOutcome result;
  CellLibrary library = load_cell_library(run.root / "cells/sg13g2.toml", run.kit);
  std::string netlist_hash = sha256_hex(read_text(run.kit.cell_spice));
  CellDecks decks;
  decks.cell_spice = run.kit.cell_spice.string();
  decks.options = run.profile.simulator_options;
  const auto& corners = run.profile.corners;

  // plan; a corner's old files go first, so that a failed arc leaves none behind
  std::vector<CornerDevices> devices;
  std::vector<StateTask> states;
  std::vector<CellTask> cells;
  std::vector<spice::Job> jobs;
  for (size_t c = 0; c < corners.size(); ++c) {
    const Corner& corner = corners[c];
    devices.push_back(corner_devices(run, corner));
    std::vector<ArcState> chosen = corner_arc_states(library, run.profile.cells, corner);
    std::vector<const CellDescription*> touched;
    for (const auto& state : chosen)
      if (std::find(touched.begin(), touched.end(), state.cell) == touched.end()) touched.push_back(state.cell);
    for (const auto* cell : touched) {
      fs::remove(run.build / "arcs" / corner.name / (cell->name + ".json"));
      if (release) fs::remove(run.root / "models" / corner.name / (cell->name + ".json"));
    }
    if (!devices[c].error.empty()) {
      for (const auto& state : chosen)
        result.missing.push_back({missing_key(corner, state), "no device model: " + devices[c].error});
      continue;
    }

    CellDecks corner_decks = decks;
    corner_decks.models = ".lib " + (run.model_dir / "cornerMOSlv.lib").string() + " mos_" + corner.process;
    for (const auto* cell : touched) {
      auto planned = plan_pin_cap_jobs(corner, *cell, library, corner_decks);
      cells.push_back({c, cell, jobs.size(), planned.size()});
      jobs.insert(jobs.end(), planned.begin(), planned.end());
    }
    for (const auto& state : chosen) {
      StateTask task;
      task.corner = c;
      task.state = state;
      task.range = cell_load_range(run, *state.cell);
      task.points = state.slew_curve() ? slew_curve_points(task.range) : arc_points(task.range, state.cell->multi_stage);
      const ArcPoints& points = task.points;
      task.first_training = jobs.size();
      auto planned = plan_arc_jobs(corner, state, library, points.training, "training", corner_decks);
      jobs.insert(jobs.end(), planned.begin(), planned.end());
      task.first_holdout = jobs.size();
      planned = plan_arc_jobs(corner, state, library, points.holdout, "holdout", corner_decks);
      jobs.insert(jobs.end(), planned.begin(), planned.end());
      task.first_dense = jobs.size();
      planned = plan_arc_jobs(corner, state, library, points.dense, "dense", corner_decks);
      jobs.insert(jobs.end(), planned.begin(), planned.end());
      task.dense_end = jobs.size();
      states.push_back(task);
    }
  }

  log_line("arcs: " + std::to_string(states.size()) + " arcs and side states, " + std::to_string(jobs.size()) +
           " jobs on " + std::to_string(run.pool.workers) + " workers");
  auto outcomes = spice::run_jobs(jobs, run.pool);
  std::vector<double> corner_seconds(corners.size(), 0.0), point_seconds;
  std::map<std::string, std::vector<double>> kind_seconds;
  std::vector<int> corner_points(corners.size(), 0), corner_cached(corners.size(), 0);

  // measurements of each state; a failed point fails its arc, named with its deck and values
  for (auto& task : states) {
    std::vector<std::string> errors;
    auto collect = [&](size_t first, size_t count, std::vector<json>& values) {
      for (size_t i = first; i < first + count; ++i) {
        const auto& outcome = outcomes[i];
        corner_seconds[task.corner] += outcome.cpu_seconds;
        corner_points[task.corner] += 1;
        corner_cached[task.corner] += outcome.cached;
        if (!outcome.cached) {
          point_seconds.push_back(outcome.cpu_seconds);
          kind_seconds[to_string(task.state.arc->kind)].push_back(outcome.cpu_seconds);
        }
        if (!outcome.ok) {
          // a disable point has no load
          const json& context = jobs[i].context;
          std::string load = context.contains("load") ? ", load " + fixed(context.at("load").get<double>() * 1e15, 3) + " fF" : "";
          errors.push_back(outcome.error + " (deck " + jobs[i].deck + ", slew " +
                           fixed(context.at("slew").get<double>() * 1e12, 2) + " ps" + load + ")");
          continue;
        }
        task.cpu_seconds += outcome.cpu_seconds;
        values.push_back(outcome.values);
      }
    };
    collect(task.first_training, task.first_holdout - task.first_training, task.training);
    collect(task.first_holdout, task.first_dense - task.first_holdout, task.holdout);
    collect(task.first_dense, task.dense_end - task.first_dense, task.dense);
    if (!errors.empty()) {
      task.error = std::to_string(errors.size()) + " failed points, first " + errors.front();
      for (const auto& error : errors) std::cerr << "arcs: " << error << "\n";
    }
  }

  log_line("arcs: fitting " + std::to_string(states.size()) + " arcs on " + std::to_string(run.pool.workers) + " threads");
  fit_states(states, devices, run.pool.workers);

  // cross-corner figure: the typical corner's coefficients with another corner's devices
  std::map<std::string, const StateTask*> typical;
  for (const auto& task : states)
    if (task.error.empty() && corners[task.corner].process == "tt") typical[task.state.cell->name + " " + task.state.name()] = &task;
  std::vector<std::string> cross_lines;
  for (const auto& task : states) {
    const Corner& corner = corners[task.corner];
    if (!task.error.empty() || corner.process == "tt" || task.state.slew_curve()) continue;
    auto found = typical.find(task.state.cell->name + " " + task.state.name());
    if (found == typical.end()) continue;
    const CornerDevices& d = devices[task.corner];
    ArcModel moved = with_devices(found->second->fit.model, d.rise, d.fall);
    HoldoutSummary cross = judge_holdout(moved, task.points.holdout, task.holdout);
    cross_lines.push_back(corner.name + " " + task.state.cell->name + " " + task.state.name() + ": " +
                          cross_text(cross, Quantity::delay) + "; " + cross_text(cross, Quantity::transition));
  }

  // one file a cell and corner, with the arcs that passed
  std::ostringstream report;
  report << "# Arc model accuracy\n\nHeld-out delay and transition errors as a share of the bound (5% or 2 ps), from "
         << run.command << ".\n";
  for (size_t c = 0; c < corners.size(); ++c) {
    const Corner& corner = corners[c];
    std::vector<double> delay_shares, transition_shares;
    for (const auto& cell_task : cells) {
      if (cell_task.corner != c) continue;
      const CellDescription& cell = *cell_task.cell;
      json arcs = json::array();
      int expected = static_cast<int>(arc_states(cell).size()), written = 0;
      double arc_seconds = 0;
      for (const auto& task : states) {
        if (task.corner != c || task.state.cell != &cell) continue;
        arc_seconds += task.cpu_seconds;
        std::string key = missing_key(corner, task.state);
        if (!task.error.empty()) {
          result.missing.push_back({key, task.error});
          continue;
        }
        const HoldoutSummary& s = task.summary;
        for (const auto& point : s.points)
          (point.quantity == Quantity::delay ? delay_shares : transition_shares).push_back(point.ratio);
        auto transition_text = [](const HoldoutSummary& summary) {
          return summary.has_transition ? point_text(summary.worst_transition) : std::string("none measured");
        };
        std::string figures = "held-out delay " + point_text(s.worst_delay) + "; transition " + transition_text(s);
        if (!task.points.dense.empty())
          figures += "; dense line delay " + point_text(task.dense_summary.worst_delay) + "; transition " +
                     transition_text(task.dense_summary);
        log_line("arcs " + corner.name + " " + cell.name + " " + task.state.name() + ": training " +
                 fixed(task.fit.training_worst_ratio, 2) + ", " + figures);
        if (!s.passed) {
          result.missing.push_back({key, "model misses: " + figures});
          continue;
        }
        TimingSense sense = task.state.sense();
        json entry = arc_entry(task.state.name(), task.state.key(), task.state.arc->related, task.state.arc->output,
                               to_string(sense), task.state.side_state, task.fit, s);
        if (!task.points.dense.empty()) entry["dense_line"] = holdout_json(task.dense_summary);
        arcs.push_back(entry);
        ++written;
      }

      // pin capacitance over every side state
      json pins = json::array();
      std::string pin_error;
      std::map<std::string, std::vector<PinStateCapacitance>> by_pin;
      double pin_seconds = 0;
      for (size_t i = cell_task.first; i < cell_task.first + cell_task.count; ++i) {
        const auto& outcome = outcomes[i];
        pin_seconds += outcome.cpu_seconds;
        if (!outcome.ok) {
          pin_error += (pin_error.empty() ? "" : "; ") + outcome.error;
          continue;
        }
        PinStateCapacitance state;
        state.side_state = state_from_json(jobs[i].context.at("side_state"));
        state.sensitising = jobs[i].context.at("sensitising").get<bool>();
        state.rise = outcome.values.at("rise").get<double>();
        state.fall = outcome.values.at("fall").get<double>();
        by_pin[jobs[i].context.at("pin").get<std::string>()].push_back(state);
      }
      if (pin_error.empty()) {
        try {
          for (const auto& pin : capacitance_pins(cell)) {
            PinCapacitance summary = summarise_pin(cell, pin, by_pin[pin]);
            pins.push_back(pin_entry(summary));
            log_line("arcs " + corner.name + " " + cell.name + " pin " + pin + ": rise " +
                     fixed(summary.rise.least * 1e15, 4) + " to " + fixed(summary.rise.greatest * 1e15, 4) + " fF, fall " +
                     fixed(summary.fall.least * 1e15, 4) + " to " + fixed(summary.fall.greatest * 1e15, 4) + " fF");
          }
        } catch (const std::exception& e) {
          pin_error = e.what();
        }
      }
      if (!pin_error.empty()) {
        result.missing.push_back({"rove-bench:pins:" + corner.name + ":" + cell.name, pin_error});
        continue;
      }

      bool complete = written == expected;
      json file = {{"stamp", arc_stamp(devices[c].stamp, cell, netlist_hash, cell_load_range(run, cell))},
                   {"device_stamp", devices[c].stamp},
                   {"generated_by", run.command},
                   {"corner", corner_json(corner)},
                   {"cell", cell.name},
                   {"complete", complete},
                   {"arcs", arcs},
                   {"pins", pins},
                   {"cost", {{"arc_cpu_seconds", arc_seconds}, {"pin_cpu_seconds", pin_seconds}}}};
      write_json_atomic(run.build / "arcs" / corner.name / (cell.name + ".json"), file);

      fs::path committed = run.root / "models" / corner.name / (cell.name + ".json");
      if (release) {
        if (complete)
          write_json_atomic(committed, release_cell_model(file));
        else
          result.missing.push_back({"rove-bench:cell:" + corner.name + ":" + cell.name,
                                    std::to_string(written) + " of " + std::to_string(expected) +
                                        " arcs and side states were characterised and passed, so no release model is written"});
        continue;
      }
      try {
        json model = load_committed(committed, file["stamp"]);
        check_cell_file(model, committed.string());
        for (const auto& difference : compare_cell_models(file, model)) result.failures.push_back(corner.name + " " + difference);
      } catch (const FatalError& e) {
        result.failures.push_back(e.what());
      }
    }

    if (delay_shares.empty()) continue;
    report << "\n## " << corner.name << "\n\n" << corner_points[c] << " points (" << corner_cached[c]
           << " from the cache), " << fixed(corner_seconds[c], 1) << " s of one core.\n\n```\n"
           << text_histogram(delay_shares, 10, "held-out delay error", "of the bound") << "\n";
    // a corner that samples only disable arcs has no transition
    if (transition_shares.empty())
      report << "held-out transition error: none measured\n```\n";
    else
      report << text_histogram(transition_shares, 10, "held-out transition error", "of the bound") << "```\n";
  }
  if (!point_seconds.empty()) {
    report << "\nPoint cost: median " << fixed(median(point_seconds), 3) << " s of one core over "
           << point_seconds.size() << " simulated points.\n\n| arc kind | simulated points | median | mean |\n"
           << "| --- | --- | --- | --- |\n";
    for (const auto& [kind, seconds] : kind_seconds) {
      double total = 0;
      for (double value : seconds) total += value;
      report << "| " << kind << " | " << seconds.size() << " | " << fixed(median(seconds), 3) << " s | "
             << fixed(total / seconds.size(), 3) << " s |\n";
    }
  }
  if (!cross_lines.empty()) {
    report << "\n## Cross-corner figure\n\nCoefficients fitted at tt with the other corner's device parameters, "
              "against that corner's held-out runs. It gates nothing.\n\n";
    for (const auto& line : cross_lines) report << "- " << line << "\n";
  }

  fs::path accuracy = run.build / "reports" / "accuracy.md";
  std::string devices_part = fs::exists(accuracy) ? read_text(accuracy) : "";
  size_t cut = devices_part.find("# Arc model accuracy");
  if (cut != std::string::npos) devices_part.erase(cut);
  if (!devices_part.empty() && devices_part.back() != '\n') devices_part += "\n";
  write_text_atomic(accuracy, devices_part + (devices_part.empty() ? "" : "\n") + report.str());
  std::cout << report.str() << std::flush;
  for (const auto& failure : result.failures) std::cerr << "arcs: " << failure << "\n";
  return result;
}

}  // namespace rove
