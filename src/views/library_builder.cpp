#include "views/library_builder.hpp"
#include "views/table.hpp"
#include "views/verilog.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cmath>
#include <set>

namespace rove {

namespace {

std::string arc_label(const std::string& cell, const ArcTiming& arc) {
  std::string when = when_of(arc);
  return "cell " + cell + " arc " + arc.related + " to " + arc.output + " (" + arc.kind +
         (when.empty() ? "" : " when " + when) + ")";
}

bool same_range(double a, double b) { return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b)); }

void check_range(const CellTiming& timing) {
  const std::string where = "cell " + timing.name;
  if (!(timing.slew_min > 0) || !(timing.slew_max > timing.slew_min))
    throw FatalError(where + ": the characterised slew range must be positive and increasing");
  if (!(timing.load_min > 0) || !(timing.load_max > timing.load_min))
    throw FatalError(where + ": the characterised load range must be positive and increasing");
}

}  // namespace

std::string when_of(const ArcTiming& arc) {
  if (!arc.when.empty()) return arc.when;
  std::string text;
  for (const auto& [pin, level] : arc.side_state) {
    if (level != 0 && level != 1)
      throw FatalError("arc " + arc.related + " to " + arc.output + ": side pin " + pin + " is held at " +
                       std::to_string(level) + ", not 0 or 1");
    text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
  }
  return text;
}

std::vector<TimingArc> timing_arcs(const CellTiming& timing, const std::string& output) {
  std::map<std::pair<std::string, std::string>, int> states;
  for (const ArcTiming& arc : timing.arcs)
    if (arc.output == output) ++states[{arc.related, arc.kind}];

  std::vector<TimingArc> arcs;
  std::set<std::string> seen;
  for (const ArcTiming& arc : timing.arcs) {
    if (arc.output != output) continue;
    const std::string label = arc_label(timing.name, arc);
    if (!arc.delay_rise || !arc.delay_fall || !arc.transition_rise || !arc.transition_fall)
      throw FatalError(label + " lacks a delay or transition model");

    TimingArc written;
    written.related_pin = arc.related;
    written.timing_sense = arc.sense;
    written.timing_type = arc.kind;
    if (states.at({arc.related, arc.kind}) > 1) {
      written.when = when_of(arc);
      if (written.when.empty()) throw FatalError(label + " is one of several side states but names none");
    }
    if (!seen.insert(arc.related + "/" + arc.kind + "/" + written.when).second)
      throw FatalError(label + " is given twice");
    written.tables.cell_rise = arc.delay_rise;
    written.tables.cell_fall = arc.delay_fall;
    written.tables.rise_transition = arc.transition_rise;
    written.tables.fall_transition = arc.transition_fall;
    arcs.push_back(std::move(written));
  }
  return arcs;
}

Cell build_cell(const CellView& view, const CellTiming& timing) {
  const std::string where = "cell " + view.name;
  if (view.name != timing.name) throw FatalError(where + " is given the timing of cell " + timing.name);
  check_range(timing);

  Cell cell;
  cell.name = view.name;
  cell.area = view.area;
  cell.ff = view.ff;
  std::set<std::string> outputs;
  for (const auto& [name, direction] : view.pins) {
    Pin pin;
    pin.name = name;
    pin.direction = direction;
    pin.max_transition = timing.slew_max;
    bool output = direction == "output";
    if (output) {
      outputs.insert(name);
      auto function = view.functions.find(name);
      if (function == view.functions.end()) throw FatalError(where + ": output " + name + " has no function");
      pin.function = function->second;
      auto three_state = view.three_state.find(name);
      if (three_state != view.three_state.end()) pin.three_state = three_state->second;
      pin.max_capacitance = timing.load_max;
      pin.arcs = timing_arcs(timing, name);
    }

    // inputs, and three-state outputs measured with the driver off
    if (!output || !pin.three_state.empty()) {
      auto measured = timing.pins.find(name);
      if (measured == timing.pins.end()) throw FatalError(where + ": pin " + name + " has no measured capacitance");
      const PinCap& cap = measured->second;
      pin.rise_capacitance = cap.rise;
      pin.fall_capacitance = cap.fall;
      pin.rise_capacitance_range = cap.rise_range;
      pin.fall_capacitance_range = cap.fall_range;
    }
    cell.pins.push_back(std::move(pin));
  }

  for (const ArcTiming& arc : timing.arcs)
    if (!outputs.count(arc.output)) throw FatalError(arc_label(timing.name, arc) + " ends at no output of the cell");
  return cell;
}

Library build_library(const std::string& corner, double vdd, double temp, const HeaderFacts& header,
                      const DelayIndex& start, const std::vector<CellView>& cells,
                      const std::vector<CellTiming>& timing) {
  if (cells.empty()) throw FatalError("library " + corner + " has no cells");
  std::map<std::string, const CellTiming*> by_name;
  for (const CellTiming& t : timing)
    if (!by_name.emplace(t.name, &t).second) throw FatalError("cell " + t.name + " has its timing given twice");
  if (timing.size() != cells.size())
    throw FatalError("library " + corner + " has timing for " + std::to_string(timing.size()) + " cells and " +
                     std::to_string(cells.size()) + " cell views");

  Library library;
  library.name = "rove_sg13g2_" + corner;
  library.corner = corner;
  library.voltage = vdd;
  library.temperature = temp;
  library.header = header;

  const CellTiming* first = nullptr;
  for (const CellView& view : cells) {
    auto found = by_name.find(view.name);
    if (found == by_name.end()) throw FatalError("cell " + view.name + " has no timing");
    const CellTiming& t = *found->second;
    check_range(t);
    if (!first) first = &t;
    if (!same_range(t.slew_min, first->slew_min) || !same_range(t.slew_max, first->slew_max) ||
        !same_range(t.load_min, first->load_min) || !same_range(t.load_max, first->load_max))
      throw FatalError("cell " + t.name + " was characterised over another slew or load range than cell " +
                       first->name + ", and a library has one grid");
    library.cells.push_back(build_cell(view, t));
  }

  std::vector<std::string> labels;
  std::vector<Surface> surfaces = delay_surfaces(library, &labels);
  if (surfaces.empty()) throw FatalError("library " + library.name + " has no delay arcs");

  // the kit's index inside the characterised range, ends within a part in a million
  auto inside = [](const std::vector<double>& axis, double least, double greatest, const char* name) {
    if (axis.size() < 2) throw FatalError(std::string("the kit's delay index has fewer than two ") + name + " points");
    if (axis.front() < least * (1 - 1e-6) || axis.back() > greatest * (1 + 1e-6))
      throw FatalError(std::string("the kit's delay index runs outside the characterised ") + name + " range");
  };
  inside(start.slews, first->slew_min, first->slew_max, "slew");
  inside(start.loads, first->load_min, first->load_max, "load");
  Grid grid = refine_grid(surfaces, start.slews, start.loads, 1.5, 0.5, 20, labels);
  library.slew_grid = grid.slews;
  library.load_grid = grid.loads;
  return library;
}

std::string write_verilog_cell(const Library& library, const std::string& cell) {
  for (const Cell& candidate : library.cells)
    if (candidate.name == cell) return write_verilog(candidate, library.slew_grid, library.load_grid);
  throw FatalError("library " + library.name + " has no cell " + cell);
}

}  // namespace rove
