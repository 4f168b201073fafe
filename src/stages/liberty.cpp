#include "stages/liberty.hpp"
#include "stages/stage_common.hpp"

#include "cells/arc_disable.hpp"
#include "cells/arc_files.hpp"
#include "cells/arc_jobs.hpp"
#include "cells/arc_measure.hpp"
#include "cells/arc_model.hpp"
#include "cells/arc_windows.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "device/device_models.hpp"
#include "device/sweeps.hpp"
#include "verify/tools.hpp"
#include "views/liberty_reader.hpp"
#include "views/table.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <tuple>

namespace rove {

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace {

const json& member(const json& j, const std::string& key, const std::string& where) {
  if (!j.is_object() || !j.contains(key)) throw FatalError(where + " has no " + key);
  return j.at(key);
}

std::string present_key(const std::string& cell, const std::string& corner) {
  return "rove:liberty:" + cell + "/" + corner + "/present";
}

std::string ratio_text(const json& arc, const char* quantity) {
  std::string text;
  for (const char* set : {"held_out", "dense_line"}) {
    if (!arc.contains(set)) continue;
    const json& figures = arc.at(set);
    std::string name = std::string(set) == "held_out" ? quantity : std::string("dense line ") + quantity;
    text += text.empty() ? "" : ", ";
    if (!figures.contains(quantity) || !figures.at(quantity).contains("ratio") ||
        !figures.at(quantity).at("ratio").is_number()) {
      text += name + " not given";
      continue;
    }
    const json& worst = figures.at(quantity);
    std::ostringstream out;
    out << name << " " << fixed(worst.at("ratio").get<double>(), 2) << " of the bound";
    if (worst.contains("error_pct")) out << " (" << fixed(worst.at("error_pct").get<double>(), 2) << "%)";
    text += out.str();
  }
  return text;
}

// The worst ratio of one quantity over the held-out points and, where the file has it, the
// dense line of a multi-stage arc
double worst_ratio(const json& arc, const char* quantity, const std::string& where) {
  double worst = 0;
  for (const char* set : {"held_out", "dense_line"}) {
    if (std::string(set) == "dense_line" && !arc.contains(set)) continue;
    const std::string at = where + " " + set + " " + quantity;
    const json& ratio = member(member(member(arc, set, where), quantity, where + " " + set), "ratio", at);
    if (!ratio.is_number() || !std::isfinite(ratio.get<double>()))
      throw FatalError(at + " ratio is not a finite number");
    worst = std::max(worst, ratio.get<double>());
  }
  return worst;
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

const char* const kStampHead = "rove-bench stamps: ";

bool is_hash(const std::string& text) {
  return text.size() == 64 && text.find_first_not_of("0123456789abcdef") == std::string::npos;
}

std::vector<std::string> split_at(const std::string& text, const std::string& separator) {
  std::vector<std::string> parts;
  size_t start = 0;
  for (size_t at; (at = text.find(separator, start)) != std::string::npos; start = at + separator.size())
    parts.push_back(text.substr(start, at - start));
  parts.push_back(text.substr(start));
  return parts;
}

// "NAME VALUE" with one blank, the value without blanks
std::pair<std::string, std::string> name_and_value(const std::string& text, const std::string& where) {
  size_t blank = text.find(' ');
  if (blank == 0 || blank == std::string::npos || text.find(' ', blank + 1) != std::string::npos ||
      blank + 1 == text.size())
    throw FatalError(where + ": '" + text + "' is not a name and a value");
  return {text.substr(0, blank), text.substr(blank + 1)};
}

}  // namespace

bool LibraryStamps::operator==(const LibraryStamps& other) const {
  return std::tie(kit, devices, arcs, profile, measurements, ngspice) ==
         std::tie(other.kit, other.devices, other.arcs, other.profile, other.measurements, other.ngspice);
}

std::string profile_stamp(const RunContext& run, const Corner& corner) {
  json inputs = {{"process", corner.process},
                 {"vdd", corner.vdd},
                 {"temp", corner.temp},
                 {"options", run.profile.simulator_options}};
  return sha256_hex(inputs.dump());
}

LibraryStamps library_stamps(const RunContext& run, const Corner& corner, const std::string& kit,
                             const std::vector<std::pair<std::string, std::string>>& arcs) {
  LibraryStamps stamps;
  stamps.kit = kit;
  stamps.devices = fit_stamp(device_stamp(run, corner), FitOptions{});
  stamps.arcs = arcs;
  stamps.profile = profile_stamp(run, corner);
  stamps.measurements = {{"sweep", kSweepMeasurementVersion},
                         {"arc", kArcMeasurementVersion},
                         {"pin_cap", kPinCapMeasurementVersion},
                         {"windows", kWindowMeasurementVersion},
                         {"flip_flop", kFlipFlopMeasurementVersion},
                         {"disable", kDisableMeasurementVersion}};
  stamps.ngspice = run.ngspice_version;
  return stamps;
}

std::string stamp_comment(const LibraryStamps& stamps) {
  std::string arcs, measurements;
  for (const auto& [cell, stamp] : stamps.arcs) arcs += (arcs.empty() ? "" : ", ") + cell + " " + stamp;
  for (const auto& [name, version] : stamps.measurements)
    measurements += (measurements.empty() ? "" : ", ") + name + " " + std::to_string(version);
  return kStampHead + std::string("kit ") + stamps.kit + "; devices " + stamps.devices + "; arcs " + arcs +
         "; profile " + stamps.profile + "; measurements " + measurements + "; ngspice " + stamps.ngspice;
}

LibraryStamps parse_stamp_comment(const std::string& comment, const std::string& where) {
  if (comment.empty()) throw FatalError(where + " has no stamp comment");
  if (comment.rfind(kStampHead, 0) != 0)
    throw FatalError(where + ": the comment does not start with '" + kStampHead + "'");

  // five parts, then the ngspice banner, which may hold "; " itself
  std::vector<std::string> parts = split_at(comment.substr(std::string(kStampHead).size()), "; ");
  const char* const names[] = {"kit", "devices", "arcs", "profile", "measurements", "ngspice"};
  if (parts.size() < 6) throw FatalError(where + ": the stamp comment has " + std::to_string(parts.size()) + " parts, not 6");
  std::vector<std::string> values;
  for (size_t k = 0; k < 6; ++k) {
    std::string head = std::string(names[k]) + " ";
    if (parts[k].rfind(head, 0) != 0 || parts[k].size() == head.size())
      throw FatalError(where + ": part " + std::to_string(k + 1) + " of the stamp comment is not '" + names[k] +
                       " VALUE'");
    values.push_back(parts[k].substr(head.size()));
  }
  for (size_t k = 6; k < parts.size(); ++k) values[5] += "; " + parts[k];

  LibraryStamps stamps;
  auto hash = [&](const std::string& value, const std::string& name) {
    if (!is_hash(value)) throw FatalError(where + ": the " + name + " stamp '" + value + "' is not 64 hex digits");
    return value;
  };
  stamps.kit = hash(values[0], "kit");
  stamps.devices = hash(values[1], "devices");
  for (const std::string& entry : split_at(values[2], ", ")) {
    auto [cell, stamp] = name_and_value(entry, where + " arcs");
    stamps.arcs.emplace_back(cell, hash(stamp, "arcs " + cell));
  }
  stamps.profile = hash(values[3], "profile");
  for (const std::string& entry : split_at(values[4], ", ")) {
    auto [name, version] = name_and_value(entry, where + " measurements");
    if (version.find_first_not_of("0123456789") != std::string::npos || version.size() > 9 || std::stoi(version) < 1)
      throw FatalError(where + ": measurement version " + name + " '" + version + "' is not a positive whole number");
    stamps.measurements.emplace_back(name, std::stoi(version));
  }
  stamps.ngspice = values[5];
  return stamps;
}

std::vector<std::string> stamp_comment_differences(const fs::path& written, const LibraryStamps& expected) {
  LibraryStamps found = parse_stamp_comment(read_written_liberty(written).comment, written.string());
  std::vector<std::string> differences;
  auto compare = [&](const std::string& part, const std::string& value, const std::string& run_value) {
    if (value != run_value) differences.push_back(part + " is '" + value + "', the run's is '" + run_value + "'");
  };
  compare("kit", found.kit, expected.kit);
  compare("devices", found.devices, expected.devices);
  size_t arcs = std::max(found.arcs.size(), expected.arcs.size());
  for (size_t k = 0; k < arcs; ++k) {
    std::string value = k < found.arcs.size() ? found.arcs[k].first + " " + found.arcs[k].second : "nothing";
    std::string run_value = k < expected.arcs.size() ? expected.arcs[k].first + " " + expected.arcs[k].second : "nothing";
    compare("arcs entry " + std::to_string(k + 1), value, run_value);
  }
  compare("profile", found.profile, expected.profile);
  size_t measurements = std::max(found.measurements.size(), expected.measurements.size());
  for (size_t k = 0; k < measurements; ++k) {
    auto text = [](const std::vector<std::pair<std::string, int>>& list, size_t k) {
      return k < list.size() ? list[k].first + " " + std::to_string(list[k].second) : std::string("nothing");
    };
    compare("measurements entry " + std::to_string(k + 1), text(found.measurements, k), text(expected.measurements, k));
  }
  compare("ngspice", found.ngspice, expected.ngspice);
  return differences;
}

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
  if (cell.ff) {
    FlipFlop ff;
    ff.state = cell.ff->state;
    ff.inverted_state = cell.ff->state_inverted;
    ff.next_state = cell.ff->next_state;
    ff.clocked_on = cell.ff->clocked_on;
    ff.clear = cell.ff->clear;
    ff.preset = cell.ff->preset;
    view.ff = ff;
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

  // every described arc and side state, with its hold-out passed and a margin left
  std::vector<std::string> problems;
  std::map<std::string, std::pair<double, double>> ratios;
  for (const ArcState& state : arc_states(cell)) {
    auto found = by_key.find(state.key());
    if (found == by_key.end()) {
      problems.push_back("arc " + state.name() + " has no model");
      continue;
    }
    const json& entry = *found->second;
    const std::string at = where + " arc " + state.key();
    const json& passed = member(member(entry, "held_out", at), "passed", at + " held_out");
    if (!passed.is_boolean()) throw FatalError(at + " held_out passed is not true or false");
    if (!passed.get<bool>()) {
      problems.push_back("arc " + state.name() + " misses its hold-out gate: " + ratio_text(entry, "worst_delay") +
                         ", " + ratio_text(entry, "worst_transition"));
      continue;
    }
    // a disable has no transition of its own
    double delay = worst_ratio(entry, "worst_delay", at);
    double transition = state.has_transition() ? worst_ratio(entry, "worst_transition", at) : 0.0;
    if (!(tolerance_scale(delay) > 0) || !(tolerance_scale(transition) > 0))
      problems.push_back("arc " + state.name() + " leaves no interpolation margin: " + ratio_text(entry, "worst_delay") +
                         ", " + ratio_text(entry, "worst_transition"));
    ratios[state.key()] = {delay, transition};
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
  for (const std::string& pin : capacitance_pins(cell))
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
    if (model->multi_stage() && !entry.contains("dense_line"))
      throw FatalError(at + " is a multi-stage arc without its dense line figures");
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

    // the data states of a three-state arc make one Liberty arc, each giving its own edge
    bool joined = state.arc->kind == ArcKind::three_state_enable || state.arc->kind == ArcKind::three_state_disable;
    auto existing = std::find_if(timing.arcs.begin(), timing.arcs.end(), [&](const ArcTiming& arc) {
      return joined && arc.related == state.arc->related && arc.output == state.arc->output &&
             arc.kind == to_string(state.arc->kind);
    });
    if (existing == timing.arcs.end()) {
      ArcTiming arc;
      arc.related = state.arc->related;
      arc.output = state.arc->output;
      arc.sense = to_string(state.sense());
      arc.kind = to_string(state.arc->kind);
      if (!joined)
        for (const auto& [pin, high] : state.side_state) arc.side_state[pin] = high ? 1 : 0;
      timing.arcs.push_back(std::move(arc));
      existing = timing.arcs.end() - 1;
    }
    ArcTiming& arc = *existing;
    if (entry.contains("sense") && entry.at("sense") != to_string(state.sense()))
      throw FatalError(at + " gives sense " + entry.at("sense").dump() + ", and its side state makes it " +
                       to_string(state.sense()));
    for (Edge edge : state.edges()) {
      if (!model->has_delay(edge) || model->has_transition(edge) != state.has_transition())
        throw FatalError(at + " has no model of its " + to_string(edge) + " edge, or a transition it should not have");
      bool rise = edge == Edge::rise;
      Surface& delay = rise ? arc.delay_rise : arc.delay_fall;
      Surface& transition = rise ? arc.transition_rise : arc.transition_fall;
      if (delay) throw FatalError(at + " gives the " + to_string(edge) + " edge of its arc a second time");
      delay = surface_of(model, false, edge);
      if (state.has_transition()) transition = surface_of(model, true, edge);
    }
    auto [delay_ratio, transition_ratio] = ratios.at(state.key());
    arc.delay_ratio = std::max(arc.delay_ratio, delay_ratio);
    if (state.has_transition()) arc.transition_ratio = std::max(arc.transition_ratio, transition_ratio);
  }
  if (timing.arcs.empty()) throw FatalError(where + ": the cell has no arc");

  // A disable has no slew of its own, and OpenSTA gives Z the greatest slew over its arcs, so
  // the disable's transition tables repeat the enable's of the same edge and add none
  for (ArcTiming& disable : timing.arcs) {
    if (disable.kind != to_string(ArcKind::three_state_disable)) continue;
    auto enable = std::find_if(timing.arcs.begin(), timing.arcs.end(), [&](const ArcTiming& arc) {
      return arc.kind == to_string(ArcKind::three_state_enable) && arc.related == disable.related &&
             arc.output == disable.output;
    });
    if (enable == timing.arcs.end())
      throw FatalError(where + ": the disable arc " + disable.related + " to " + disable.output + " has no enable arc");
    if ((disable.delay_rise && !enable->transition_rise) || (disable.delay_fall && !enable->transition_fall))
      throw FatalError(where + ": the enable arc " + disable.related + " to " + disable.output +
                       " lacks an edge of the disable's");
    if (disable.delay_rise) disable.transition_rise = enable->transition_rise;
    if (disable.delay_fall) disable.transition_fall = enable->transition_fall;
    disable.transition_ratio = enable->transition_ratio;
  }
  return timing;
}

LibraryInterpolation check_library_interpolation(const Library& built, const fs::path& written_path) {
  WrittenLibrary written = read_written_liberty(written_path);
  LibraryInterpolation result;
  static const char* const kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

  for (const Cell& cell : built.cells) {
    const WrittenCell& written_cell = written.cell(cell.name);
    CellInterpolation own;
    own.cell = cell.name;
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
          if (!*surfaces[k]) {
            if (table != match->tables.end())
              throw FatalError(written_path.string() + ": " + label + " has a " + kTables[k] + " that no model gives");
            continue;
          }
          if (table == match->tables.end()) throw FatalError(written_path.string() + ": " + label + " has no " + kTables[k]);
          const Tolerance& tolerance = k < 2 ? arc.delay_tolerance : arc.transition_tolerance;
          double offset = k % 2 == 0 ? pin.rise_load_offset : pin.fall_load_offset;
          InterpolationCheck check =
              check_interpolation(without_load_offset(table->second, offset), *surfaces[k], tolerance);
          if (own.tables == 0 || check.worst_ratio > own.worst.worst_ratio) {
            own.worst = check;
            own.where = label + " " + kTables[k];
          }
          if (own.tables == 0 || tolerance.pct < own.tightest.pct) own.tightest = tolerance;
          ++own.tables;
        }
      }
    }
    if (own.tables == 0) continue;
    if (result.tables == 0 || own.worst.worst_ratio > result.worst.worst_ratio) {
      result.worst = own.worst;
      result.where = own.where;
    }
    result.tables += own.tables;
    result.cells.push_back(std::move(own));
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

  auto share_text = [](const InterpolationCheck& check) {
    return fixed(check.worst_ratio, 3) + " of the tolerance (" + fixed(check.worst_error_s * 1e12, 3) + " ps, table " +
           fixed(check.table_s * 1e12, 2) + " ps against model " + fixed(check.model_s * 1e12, 2) + " ps)";
  };
  auto where_text = [](const std::string& where, const InterpolationCheck& check) {
    return where + " at " + fixed(check.slew_s * 1e12, 1) + " ps, " + fixed(check.load_f * 1e15, 2) + " fF";
  };
  auto grid_text = [](const Cell& cell) {
    return std::to_string(cell.slew_grid.size()) + " by " + std::to_string(cell.load_grid.size());
  };

  const std::string kit = kit_hash(run);
  const Tolerance full;
  std::ostringstream corner_rows, cell_rows;
  corner_rows << "| corner | cells | left out | tables | worst interpolation | where | Yosys |\n"
                 "| --- | --- | --- | --- | --- | --- | --- |\n";
  cell_rows << "| corner | cell | grid | tightest tolerance | worst interpolation | where |\n"
               "| --- | --- | --- | --- | --- | --- |\n";

  for (const Corner& corner : run.profile.corners) {
    fs::path folder = run.build / "lib" / corner.name;
    fs::remove_all(folder);

    std::vector<CellView> views;
    std::vector<CellTiming> timings;
    std::map<std::string, std::string> arc_stamps;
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
      arc_stamps[name] = string_member(model, "stamp", "arc model of " + name + " at " + corner.name);
    }

    Library built;
    std::vector<LeftOut> left_out;
    if (!views.empty()) built = build_library(corner.name, corner.vdd, corner.temp, header, index, views, timings, left_out);
    std::string left_out_text;
    for (const LeftOut& cell : left_out) {
      result.missing.push_back({present_key(cell.cell, corner.name), cell.reason});
      left_out_text += (left_out_text.empty() ? "" : ", ") + cell.cell;
    }
    if (built.cells.empty()) {
      result.missing.push_back({"rove:liberty:" + corner.name + "/present",
                                views.empty() ? "no cell has a model that passed" : "every cell was left out"});
      corner_rows << "| " << corner.name << " | none | " << left_out_text << " | | | | |\n";
      continue;
    }

    built.banner = "Generated by rove-bench (liberty stage) from its own device and arc models of corner " +
                   corner.name + " (mos_" + corner.process + ", " + fixed(corner.vdd, 2) + " V, " +
                   fixed(corner.temp, 0) + " C). Every table is the fitted arc model on its cell's grid. Do not edit.";
    std::vector<std::pair<std::string, std::string>> cell_stamps;
    for (const Cell& cell : built.cells) cell_stamps.emplace_back(cell.name, arc_stamps.at(cell.name));
    LibraryStamps stamps = library_stamps(run, corner, kit, cell_stamps);
    built.comment = stamp_comment(stamps);
    fs::path written = folder / (built.name + ".lib");
    write_text_atomic(written, write_liberty(built));
    for (const std::string& difference : stamp_comment_differences(written, stamps))
      result.failures.push_back(corner.name + " stamp comment: " + difference);

    LibraryInterpolation interpolation = check_library_interpolation(built, written);
    const InterpolationCheck& worst = interpolation.worst;
    std::string worst_text = share_text(worst);
    std::string where = where_text(interpolation.where, worst);
    if (!worst.pass) result.failures.push_back(corner.name + " interpolation: " + worst_text + " at " + where);

    fs::path map_folder = run.build / "run" / "yosys" / corner.name;
    fs::remove_all(map_folder);
    fs::create_directories(map_folder);
    CheckResult mapped = run_yosys_map(written, run.root / kMappedDesign, map_folder);
    if (!mapped.pass) result.failures.push_back(corner.name + " Yosys mapping: " + mapped.summary);

    std::string cells, grids;
    for (const Cell& cell : built.cells) {
      cells += (cells.empty() ? "" : ", ") + cell.name;
      grids += (grids.empty() ? "" : ", ") + cell.name + " " + grid_text(cell);
    }
    corner_rows << "| " << corner.name << " | " << cells << " | " << left_out_text << " | " << interpolation.tables
                << " | " << worst_text << " | " << where << " | " << (mapped.pass ? "maps" : "FAILS") << " |\n";
    for (const CellInterpolation& own : interpolation.cells) {
      const Cell& cell = *std::find_if(built.cells.begin(), built.cells.end(),
                                       [&](const Cell& candidate) { return candidate.name == own.cell; });
      cell_rows << "| " << corner.name << " | " << own.cell << " | " << grid_text(cell) << " | "
                << fixed(own.tightest.pct, 2) << "% or " << fixed(own.tightest.ps, 2) << " ps | "
                << share_text(own.worst) << " | " << where_text(own.where, own.worst) << " |\n";
    }
    log_line("liberty " + corner.name + ": " + std::to_string(built.cells.size()) + " cells (grids " + grids +
             "), worst interpolation " + worst_text + " at " + where + "; " + mapped.summary);

    if (&corner == view_corner) {
      for (const Cell& cell : built.cells)
        write_text_atomic(run.build / "verilog" / (cell.name + ".v"), write_verilog_cell(built, cell.name));
      if (release) write_text_atomic(run.root / "models" / "liberty" / written.filename(), read_text(written));
    }
  }

  std::ostringstream report;
  report << "# Liberty views\n\nWritten by " << run.command << ". Each cell's tables start from the delay index of "
         << run.profile.header_lib << " (" << index.slews.size() << " by " << index.loads.size()
         << ") with its loads scaled to the cell's max_capacitance, and gain points until interpolation lies within "
            "each arc's tolerance of the model at every cell midpoint, up to "
         << kMostGridPoints << " points an axis. The tolerance is " << fixed(full.pct, 1) << "% or " << fixed(full.ps, 1)
         << " ps, scaled down for an arc whose held-out error leaves less margin, and interpolation is given as a "
            "share of it. The Verilog views carry the "
         << view_corner->name << " tables.\n\n" << corner_rows.str() << "\n" << cell_rows.str();

  fs::path report_path = run.build / "reports" / "liberty.md";
  write_text_atomic(report_path, report.str());
  for (const auto& failure : result.failures) std::cerr << "liberty: " << failure << "\n";
  return result;
}

}  // namespace rove
