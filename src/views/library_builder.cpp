#include "views/library_builder.hpp"
#include "views/function.hpp"
#include "views/table.hpp"
#include "views/verilog.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <algorithm>
#include <cstdio>
#include <set>
#include <tuple>

namespace rove {

namespace {

// A written table holds model error plus interpolation error, and both must fit in the
// held-out bound. Scaling to zero at 0.9 keeps a tenth of the bound for model error
// between the held-out points.
constexpr double kNoMarginRatio = 0.9;
constexpr double kFullToleranceSpan = 0.3;

std::string arc_label(const std::string& cell, const ArcTiming& arc) {
  std::string when = when_of(arc);
  return "cell " + cell + " arc " + arc.related + " to " + arc.output + " (" + arc.kind +
         (when.empty() ? "" : " when " + when) + ")";
}

void check_range(const CellTiming& timing) {
  const std::string where = "cell " + timing.name;
  if (!(timing.slew_min > 0) || !(timing.slew_max > timing.slew_min))
    throw FatalError(where + ": the characterised slew range must be positive and increasing");
  if (!(timing.load_min > 0) || !(timing.load_max > timing.load_min))
    throw FatalError(where + ": the characterised load range must be positive and increasing");
}

// Within a part in a million at the ends. Refinement only adds midpoints, so the start
// grid's ends are the written ends.
void check_inside(const Grid& grid, const CellTiming& timing) {
  auto inside = [&](const std::vector<double>& axis, double least, double greatest, const char* name) {
    for (double x : axis)
      if (x < least * (1 - 1e-6) || x > greatest * (1 + 1e-6))
        throw FatalError("cell " + timing.name + ": grid point " + precise_number(x) + " lies outside the characterised " +
                         name + " range " + precise_number(least) + " to " + precise_number(greatest));
  };
  inside(grid.slews, timing.slew_min, timing.slew_max, "slew");
  inside(grid.loads, timing.load_min, timing.load_max, "load");
}

// Each edge an arc has comes with its delay and transition. A disable arc is no exception,
// because OpenSTA warns about one without transition tables.
void check_edges(const ArcTiming& arc, const std::string& label) {
  if (!arc.delay_rise && !arc.delay_fall && !arc.transition_rise && !arc.transition_fall)
    throw FatalError(label + " has no edge");
  for (const auto& [edge, delay, transition] :
       {std::tuple<const char*, const Surface&, const Surface&>{"rise", arc.delay_rise, arc.transition_rise},
        {"fall", arc.delay_fall, arc.transition_fall}}) {
    if (delay && !transition) throw FatalError(label + " has a " + edge + " delay without its transition model");
    if (!delay && transition) throw FatalError(label + " has a " + edge + " transition without its delay model");
  }
}

// The one input that clocks the flip-flop
void mark_clock(const FlipFlop& ff, std::vector<Pin>& pins, const std::string& where) {
  if (ff.clocked_on.empty()) throw FatalError(where + ": ff clocked_on is empty");
  std::set<std::string> names = names_in(parse_function(ff.clocked_on));
  auto clock = std::find_if(pins.begin(), pins.end(), [&](const Pin& pin) {
    return names.size() == 1 && pin.name == *names.begin() && pin.direction == "input";
  });
  if (clock == pins.end())
    throw FatalError(where + ": ff clocked_on \"" + ff.clocked_on + "\" must name one input of the cell");
  clock->clock = true;
}

}  // namespace

double tolerance_scale(double held_out_ratio) {
  return std::min(1.0, (kNoMarginRatio - held_out_ratio) / kFullToleranceSpan);
}

Tolerance arc_tolerance(double held_out_ratio) {
  double scale = tolerance_scale(held_out_ratio);
  if (!(scale > 0)) {
    char ratio[32];
    std::snprintf(ratio, sizeof ratio, "%.2f", held_out_ratio);
    throw FatalError("a held-out ratio of " + std::string(ratio) + " of the bound leaves no interpolation margin");
  }
  Tolerance full;
  return {full.pct * scale, full.ps * scale};
}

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
    check_edges(arc, label);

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
    try {
      written.delay_tolerance = arc_tolerance(arc.delay_ratio);
      if (arc.transition_rise || arc.transition_fall) written.transition_tolerance = arc_tolerance(arc.transition_ratio);
    } catch (const FatalError& e) {
      throw FatalError(label + ": " + e.what());
    }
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
      if (output) {
        pin.rise_load_offset = cap.rise;
        pin.fall_load_offset = cap.fall;
      }
    }
    cell.pins.push_back(std::move(pin));
  }
  if (cell.ff) mark_clock(*cell.ff, cell.pins, where);

  for (const ArcTiming& arc : timing.arcs)
    if (!outputs.count(arc.output)) throw FatalError(arc_label(timing.name, arc) + " ends at no output of the cell");
  return cell;
}

Grid start_grid(const DelayIndex& index, const CellTiming& timing) {
  if (index.slews.size() < 2 || index.loads.size() < 2)
    throw FatalError("the kit's delay index has fewer than two points on an axis");
  Grid grid{index.slews, {}};
  double scale = timing.load_max / index.loads.back();
  for (double load : index.loads) grid.loads.push_back(load * scale);
  grid.loads.front() = timing.load_min;
  grid.loads.back() = timing.load_max;
  return grid;
}

Library build_library(const std::string& corner, double vdd, double temp, const HeaderFacts& header,
                      const DelayIndex& start, const std::vector<CellView>& cells,
                      const std::vector<CellTiming>& timing, std::vector<LeftOut>& left_out) {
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

  for (const CellView& view : cells) {
    auto found = by_name.find(view.name);
    if (found == by_name.end()) throw FatalError("cell " + view.name + " has no timing");
    const CellTiming& t = *found->second;
    Cell cell = build_cell(view, t);
    std::vector<GridSurface> surfaces = delay_surfaces(cell);
    if (surfaces.empty()) throw FatalError("cell " + cell.name + " has no delay arcs");

    Grid grid = start_grid(start, t);
    check_inside(grid, t);
    try {
      grid = refine_grid(surfaces, grid.slews, grid.loads);
    } catch (const GridLimitError& e) {
      left_out.push_back({cell.name, e.what()});
      continue;
    }
    cell.slew_grid = grid.slews;
    cell.load_grid = grid.loads;
    library.cells.push_back(std::move(cell));
  }
  return library;
}

std::string write_verilog_cell(const Library& library, const std::string& cell) {
  for (const Cell& candidate : library.cells)
    if (candidate.name == cell) return write_verilog(candidate);
  throw FatalError("library " + library.name + " has no cell " + cell);
}

}  // namespace rove
