#include "stages/liberty.hpp"
#include "stages/stage_common.hpp"

#include "cells/arc_files.hpp"
#include "cells/arc_jobs.hpp"
#include "cells/arc_model.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "verify/tools.hpp"
#include "views/liberty_reader.hpp"
#include "views/table.hpp"

#include <cmath>
#include <map>
#include <memory>
#include <set>
#include <sstream>

namespace rove {

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace {

constexpr double kInterpolationPct = 1.5;
constexpr double kInterpolationPs = 0.5;

const json& member(const json& j, const std::string& key, const std::string& where) {
  if (!j.is_object() || !j.contains(key)) throw FatalError(where + " has no " + key);
  return j.at(key);
}

std::string present_key(const std::string& cell, const std::string& corner) {
  return "rove:liberty:" + cell + "/" + corner + "/present";
}

std::string ratio_text(const json& arc, const char* quantity) {
  const json& held_out = arc.at("held_out");
  if (!held_out.contains(quantity) || !held_out.at(quantity).contains("ratio")) return std::string(quantity) + " not given";
  const json& worst = held_out.at(quantity);
  std::ostringstream out;
  out << quantity << " " << fixed(worst.at("ratio").get<double>(), 2) << " of the bound";
  if (worst.contains("error_pct")) out << " (" << fixed(worst.at("error_pct").get<double>(), 2) << "%)";
  return out.str();
}

PinCap pin_cap_of(const json& pin, const std::string& where) {
  PinCap cap;
  const json& rise = member(pin, "rise", where);
  const json& fall = member(pin, "fall", where);
  cap.rise = positive_member(rise, "value", where + " rise");
  cap.fall = positive_member(fall, "value", where + " fall");
  cap.rise_range = {positive_member(rise, "least", where + " rise"), positive_member(rise, "greatest", where + " rise")};
  cap.fall_range = {positive_member(fall, "least", where + " fall"), positive_member(fall, "greatest", where + " fall")};
  return cap;
}

Surface surface_of(const std::shared_ptr<const ArcModel>& model, bool transition, Edge edge) {
  if (transition) return [model, edge](double slew, double load) { return model->transition(edge, slew, load); };
  return [model, edge](double slew, double load) { return model->delay(edge, slew, load); };
}

bool same_value(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

std::string arc_label(const std::string& cell, const std::string& pin, const std::string& related,
                      const std::string& type, const std::string& when) {
  return cell + " " + related + " to " + pin + " (" + type + (when.empty() ? "" : " when " + when) + ")";
}

}  // namespace

CellView cell_view(const CellDescription& cell, const CellLibrary& library) {
  CellView view;
  view.name = cell.name;
  view.area = cell.area;
  for (const std::string& port : cell.spice_ports) {
    if (port == library.power_pin || port == library.ground_pin) continue;
    const PinDescription& pin = cell.pin(port);
    view.pins.emplace_back(pin.name, to_string(pin.direction));
    if (pin.direction != PinDirection::input) {
      view.functions[pin.name] = pin.function;
      if (!pin.three_state.empty()) view.three_state[pin.name] = pin.three_state;
    }
  }
  return view;
}

std::optional<CellTiming> cell_timing(const CellDescription& cell, const json& model_file, const std::string& corner,
                                      std::vector<Missing>& missing) {
  const std::string where = "arc model of " + cell.name + " at " + corner;
  if (string_member(model_file, "cell", where) != cell.name)
    throw FatalError(where + " is the file of cell " + string_member(model_file, "cell", where));

  const json& arcs = array_member(model_file, "arcs", where);
  std::map<std::string, const json*> by_key;
  for (const json& arc : arcs) by_key[string_member(arc, "key", where + " arc")] = &arc;

  // every described arc and side state, with its hold-out passed
  std::vector<std::string> problems;
  for (const ArcState& state : arc_states(cell)) {
    auto found = by_key.find(state.key());
    if (found == by_key.end()) {
      problems.push_back("arc " + state.name() + " has no model");
      continue;
    }
    const json& passed = member(member(*found->second, "held_out", where + " arc " + state.key()), "passed",
                                where + " arc " + state.key() + " held_out");
    if (!passed.is_boolean()) throw FatalError(where + " arc " + state.key() + " held_out passed is not true or false");
    if (!passed.get<bool>())
      problems.push_back("arc " + state.name() + " misses its hold-out gate: " + ratio_text(*found->second, "worst_delay") +
                         ", " + ratio_text(*found->second, "worst_transition"));
  }
  if (!problems.empty()) {
    std::string reason;
    for (const auto& problem : problems) reason += (reason.empty() ? "" : "; ") + problem;
    missing.push_back({present_key(cell.name, corner), reason});
    return std::nullopt;
  }

  CellTiming timing;
  timing.name = cell.name;
  const json& pins = array_member(model_file, "pins", where);
  for (const json& pin : pins) {
    std::string name = string_member(pin, "pin", where + " pin");
    if (!timing.pins.emplace(name, pin_cap_of(pin, where + " pin " + name)).second)
      throw FatalError(where + " holds pin " + name + " twice");
  }
  for (const std::string& pin : cell.input_pins())
    if (!timing.pins.count(pin)) throw FatalError(where + " has no capacitance of pin " + pin);

  bool first = true;
  for (const ArcState& state : arc_states(cell)) {
    const json& entry = *by_key.at(state.key());
    const std::string at = where + " arc " + state.key();
    std::shared_ptr<const ArcModel> model;
    try {
      model = std::make_shared<const ArcModel>(ArcModel::from_json(member(entry, "model", at)));
    } catch (const FatalError& e) {
      throw FatalError(at + ": " + e.what());
    }
    const LogRange& range = model->range();
    if (first) {
      timing.slew_min = range.slew_least;
      timing.slew_max = range.slew_greatest;
      timing.load_min = range.load_least;
      timing.load_max = range.load_greatest;
      first = false;
    } else if (!same_value(timing.slew_min, range.slew_least) || !same_value(timing.slew_max, range.slew_greatest) ||
               !same_value(timing.load_min, range.load_least) || !same_value(timing.load_max, range.load_greatest)) {
      throw FatalError(at + " was characterised over another range than the cell's other arcs");
    }

    ArcTiming arc;
    arc.related = state.arc->related;
    arc.output = state.arc->output;
    arc.sense = to_string(state.arc->sense);
    arc.kind = to_string(state.arc->kind);
    for (const auto& [pin, high] : state.side_state) arc.side_state[pin] = high ? 1 : 0;
    arc.delay_rise = surface_of(model, false, Edge::rise);
    arc.delay_fall = surface_of(model, false, Edge::fall);
    arc.transition_rise = surface_of(model, true, Edge::rise);
    arc.transition_fall = surface_of(model, true, Edge::fall);
    timing.arcs.push_back(std::move(arc));
  }
  if (timing.arcs.empty()) throw FatalError(where + ": the cell has no arc");
  return timing;
}

LibraryInterpolation check_library_interpolation(const Library& built, const fs::path& written_path) {
  WrittenLibrary written = read_written_liberty(written_path);
  LibraryInterpolation result;
  bool first = true;
  static const char* const kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

  for (const Cell& cell : built.cells) {
    const WrittenCell& written_cell = written.cell(cell.name);
    for (const Pin& pin : cell.pins) {
      if (pin.direction == "input") continue;
      const WrittenPin& written_pin = written_cell.pin(pin.name);
      std::vector<TimingArc> arcs = arcs_with_defaults(pin);
      if (arcs.size() != written_pin.arcs.size())
        throw FatalError(written_path.string() + ": " + cell.name + " pin " + pin.name + " holds " +
                         std::to_string(written_pin.arcs.size()) + " timing arcs, the models give " +
                         std::to_string(arcs.size()));
      for (const TimingArc& arc : arcs) {
        const WrittenArc* match = nullptr;
        for (const WrittenArc& candidate : written_pin.arcs)
          if (candidate.related_pin == arc.related_pin && candidate.timing_type == arc.timing_type &&
              candidate.when == arc.when)
            match = &candidate;
        std::string label = arc_label(cell.name, pin.name, arc.related_pin, arc.timing_type, arc.when);
        if (!match) throw FatalError(written_path.string() + ": no written arc " + label);
        const Surface* surfaces[] = {&arc.tables.cell_rise, &arc.tables.cell_fall, &arc.tables.rise_transition,
                                     &arc.tables.fall_transition};
        for (int k = 0; k < 4; ++k) {
          auto table = match->tables.find(kTables[k]);
          if (table == match->tables.end()) throw FatalError(written_path.string() + ": " + label + " has no " + kTables[k]);
          InterpolationCheck check =
              check_interpolation(table->second, *surfaces[k], kInterpolationPct, kInterpolationPs);
          ++result.tables;
          if (first || check.worst_ratio > result.worst.worst_ratio) {
            result.worst = check;
            result.where = label + " " + kTables[k];
            first = false;
          }
        }
      }
    }
  }
  if (result.tables == 0) throw FatalError(written_path.string() + " holds no delay table to check");
  return result;
}

LibertyOutcome stage_liberty(const RunContext& run, bool release) {
  LibertyOutcome result;
  CellLibrary library = load_cell_library(run.root / "cells/sg13g2.toml", run.kit);
  fs::path header_file = run.kit.liberty(run.profile.header_lib);
  HeaderFacts header = read_header_facts(header_file);
  DelayIndex index = read_delay_index(header_file);
  for (const Corner& corner : run.profile.corners) {
    if (corner.kit_lib.empty()) continue;
    std::vector<std::string> differences = header_differences(header, read_header_facts(run.kit.liberty(corner.kit_lib)));
    if (!differences.empty())
      throw FatalError("the header of " + run.profile.header_lib + " differs from " + corner.kit_lib + " in " +
                       differences.front() + ", and every corner repeats one header");
  }

  // the Verilog views and the committed sample come from the typical corner
  const Corner* view_corner = &run.profile.corners.front();
  for (const Corner& corner : run.profile.corners)
    if (corner.name == "tt") view_corner = &corner;
  fs::remove_all(run.build / "verilog");

  std::ostringstream report;
  report << "# Liberty views\n\nWritten by " << run.command << ". Tables start from the delay index of "
         << run.profile.header_lib << " (" << index.slews.size() << " by " << index.loads.size()
         << ") and gain points until interpolation lies within " << kInterpolationPct << "% or " << kInterpolationPs
         << " ps of the model at every cell midpoint. The Verilog views carry the " << view_corner->name
         << " tables.\n\n| corner | cells | grid | tables | worst interpolation | where | Yosys |\n"
            "| --- | --- | --- | --- | --- | --- | --- |\n";

  for (const Corner& corner : run.profile.corners) {
    fs::path folder = run.build / "lib" / corner.name;
    fs::remove_all(folder);

    std::vector<CellView> views;
    std::vector<CellTiming> timings;
    for (const std::string& name : run.profile.cells) {
      const CellDescription& cell = library.cell(name);
      json model;
      try {
        model = load_cell_model(run, corner, cell);
      } catch (const FatalError& e) {
        result.missing.push_back({present_key(name, corner.name), std::string("no arc model: ") + e.what()});
        continue;
      }
      std::optional<CellTiming> timing = cell_timing(cell, model, corner.name, result.missing);
      if (!timing) continue;
      views.push_back(cell_view(cell, library));
      timings.push_back(std::move(*timing));
    }
    if (views.empty()) {
      result.missing.push_back({"rove:liberty:" + corner.name + "/present", "no cell has a model that passed"});
      report << "| " << corner.name << " | none | | | | | |\n";
      continue;
    }

    Library built = build_library(corner.name, corner.vdd, corner.temp, header, index, views, timings);
    built.comment = "Generated by rove-bench (liberty stage) from its own device and arc models of corner " +
                    corner.name + " (mos_" + corner.process + ", " + fixed(corner.vdd, 2) + " V, " +
                    fixed(corner.temp, 0) + " C). Every table is the fitted arc model on the grid. Do not edit.";
    fs::path written = folder / (built.name + ".lib");
    write_text_atomic(written, write_liberty(built));

    LibraryInterpolation interpolation = check_library_interpolation(built, written);
    const InterpolationCheck& worst = interpolation.worst;
    std::string worst_text = fixed(worst.worst_ratio, 3) + " of the bound (" + fixed(worst.worst_error_s * 1e12, 3) +
                             " ps, table " + fixed(worst.table_s * 1e12, 2) + " ps against model " +
                             fixed(worst.model_s * 1e12, 2) + " ps)";
    std::string where = interpolation.where + " at " + fixed(worst.slew_s * 1e12, 1) + " ps, " +
                        fixed(worst.load_f * 1e15, 2) + " fF";
    if (!worst.pass) result.failures.push_back(corner.name + " interpolation: " + worst_text + " at " + where);

    fs::path map_folder = run.build / "run" / "yosys" / corner.name;
    fs::remove_all(map_folder);
    fs::create_directories(map_folder);
    CheckResult mapped = run_yosys_map(written, run.root / kMappedDesign, map_folder);
    if (!mapped.pass) result.failures.push_back(corner.name + " Yosys mapping: " + mapped.summary);

    std::string cells;
    for (const Cell& cell : built.cells) cells += (cells.empty() ? "" : ", ") + cell.name;
    report << "| " << corner.name << " | " << cells << " | " << built.slew_grid.size() << " by "
           << built.load_grid.size() << " | " << interpolation.tables << " | " << worst_text << " | " << where
           << " | " << (mapped.pass ? "maps" : "FAILS") << " |\n";
    log_line("liberty " + corner.name + ": " + std::to_string(built.cells.size()) + " cells, grid " +
             std::to_string(built.slew_grid.size()) + " by " + std::to_string(built.load_grid.size()) +
             ", worst interpolation " + worst_text + " at " + where + "; " + mapped.summary);

    if (&corner == view_corner) {
      for (const Cell& cell : built.cells)
        write_text_atomic(run.build / "verilog" / (cell.name + ".v"), write_verilog_cell(built, cell.name));
      if (release) write_text_atomic(run.root / "models" / "liberty" / written.filename(), read_text(written));
    }
  }

  fs::path report_path = run.build / "reports" / "liberty.md";
  write_text_atomic(report_path, report.str());
  for (const auto& failure : result.failures) std::cerr << "liberty: " << failure << "\n";
  return result;
}

}  // namespace rove
