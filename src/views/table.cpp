#include "views/table.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace rove {

namespace {

std::string format(const char* pattern, double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, pattern, value);
  return buffer;
}

std::string ps_text(double seconds) { return format("%.4g", seconds * 1e12) + " ps"; }
std::string ff_text(double farads) { return format("%.4g", farads * 1e15) + " fF"; }

void check_axis(const std::vector<double>& axis, const char* name) {
  if (axis.empty()) throw FatalError(std::string("table ") + name + " is empty");
  for (size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i])) throw FatalError(std::string("table ") + name + " holds a value that is not finite");
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw FatalError(std::string("table ") + name + " is not strictly increasing at point " + std::to_string(i));
  }
}

void check_shape(const LibertyTable& table) {
  check_axis(table.index_1, "index_1");
  if (!table.index_2.empty()) check_axis(table.index_2, "index_2");
  size_t columns = table.index_2.empty() ? 1 : table.index_2.size();
  if (table.values.size() != table.index_1.size())
    throw FatalError("table has " + std::to_string(table.values.size()) + " rows for " +
                     std::to_string(table.index_1.size()) + " index_1 points");
  for (const auto& row : table.values) {
    if (row.size() != columns)
      throw FatalError("table row has " + std::to_string(row.size()) + " values for " + std::to_string(columns) +
                       " index_2 points");
    for (double value : row)
      if (!std::isfinite(value)) throw FatalError("table holds a value that is not finite");
  }
}

// Lower index of the cell used for x; the end cells serve outside the axis
size_t cell_index(const std::vector<double>& axis, double x) {
  if (axis.size() < 2 || x <= axis.front()) return 0;
  if (x >= axis.back()) return axis.size() - 2;
  return static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin()) - 1;
}

double fraction(const std::vector<double>& axis, size_t i, double x) {
  if (axis.size() < 2) return 0.0;
  return (x - axis[i]) / (axis[i + 1] - axis[i]);
}

// Interpolation of a table already checked
double bilinear(const LibertyTable& table, double x1, double x2) {
  size_t i = cell_index(table.index_1, x1);
  double d1 = fraction(table.index_1, i, x1);
  size_t i_upper = table.index_1.size() < 2 ? i : i + 1;
  if (table.index_2.empty()) return (1 - d1) * table.values[i][0] + d1 * table.values[i_upper][0];
  size_t j = cell_index(table.index_2, x2);
  double d2 = fraction(table.index_2, j, x2);
  size_t j_upper = table.index_2.size() < 2 ? j : j + 1;
  return (1 - d1) * (1 - d2) * table.values[i][j] + d1 * (1 - d2) * table.values[i_upper][j] +
         d1 * d2 * table.values[i_upper][j_upper] + (1 - d1) * d2 * table.values[i][j_upper];
}

double limit(double model, const Tolerance& tolerance) {
  return std::max(tolerance.pct / 100.0 * std::fabs(model), tolerance.ps * 1e-12);
}

bool usable(const Tolerance& tolerance) { return tolerance.pct > 0 && tolerance.ps > 0; }

double evaluate(const Surface& surface, double x1, double x2, const std::string& what) {
  if (!surface) throw FatalError(what + " has no model");
  double value = surface(x1, x2);
  if (!std::isfinite(value))
    throw FatalError(what + " is not finite at slew " + ps_text(x1) + " and load " + ff_text(x2));
  return value;
}

// Error over limit at the midpoint of cell (i, j), bounded by the given grid values
struct Miss {
  double ratio = 0, error = 0, limit = 0, table = 0, model = 0, slew = 0, load = 0;
  size_t surface = 0, i = 0, j = 0;
};

Miss midpoint_miss(const Surface& surface, const LibertyTable& table, size_t i, size_t j,
                   const Tolerance& tolerance, const std::string& what) {
  Miss miss;
  miss.i = i;
  miss.j = j;
  miss.slew = std::sqrt(table.index_1[i] * table.index_1[i + 1]);
  miss.load = std::sqrt(table.index_2[j] * table.index_2[j + 1]);
  miss.model = evaluate(surface, miss.slew, miss.load, what);
  miss.table = bilinear(table, miss.slew, miss.load);
  miss.error = std::fabs(miss.table - miss.model);
  miss.limit = limit(miss.model, tolerance);
  miss.ratio = miss.error / miss.limit;
  return miss;
}

std::string label_of(const std::vector<GridSurface>& surfaces, size_t k) {
  return surfaces[k].label.empty() ? "surface " + std::to_string(k) : surfaces[k].label;
}

void check_grid_axis(const std::vector<double>& axis, const char* name, int max_points) {
  if (axis.size() < 2) throw FatalError(std::string("grid ") + name + " axis needs at least two points");
  if (static_cast<int>(axis.size()) > max_points)
    throw FatalError(std::string("grid ") + name + " axis starts with more than " + std::to_string(max_points) +
                     " points");
  check_axis(axis, name);
  if (!(axis.front() > 0)) throw FatalError(std::string("grid ") + name + " axis must be positive");
}

LibertyTable tabulate_as(const Surface& surface, const std::vector<double>& index_1,
                         const std::vector<double>& index_2, const std::string& what) {
  LibertyTable table;
  table.index_1 = index_1;
  table.index_2 = index_2;
  for (double x1 : index_1) {
    std::vector<double> row;
    if (index_2.empty())
      row.push_back(evaluate(surface, x1, 0.0, what));
    else
      for (double x2 : index_2) row.push_back(evaluate(surface, x1, x2, what));
    table.values.push_back(std::move(row));
  }
  check_shape(table);
  return table;
}

}  // namespace

double interpolate(const LibertyTable& table, double x1, double x2) {
  check_shape(table);
  return bilinear(table, x1, x2);
}

LibertyTable without_load_offset(const LibertyTable& written, double offset_f) {
  check_shape(written);
  if (written.index_2.empty()) throw FatalError("a one-axis table has no load index to shift");
  if (!std::isfinite(offset_f) || offset_f < 0)
    throw FatalError("load offset " + ff_text(offset_f) + " must be finite and not negative");
  LibertyTable shifted = written;
  for (size_t j = 0; j < written.index_2.size(); ++j) {
    shifted.index_2[j] = written.index_2[j] - offset_f;
    if (!(shifted.index_2[j] > 0))
      throw FatalError("load index " + ff_text(written.index_2[j]) + " less the offset " + ff_text(offset_f) +
                       " is not positive");
  }
  return shifted;
}

LibertyTable tabulate(const Surface& surface, const std::vector<double>& index_1,
                      const std::vector<double>& index_2) {
  return tabulate_as(surface, index_1, index_2, "model");
}

Grid refine_grid(const std::vector<GridSurface>& surfaces, std::vector<double> slews, std::vector<double> loads,
                 int max_points_per_axis) {
  if (surfaces.empty()) throw FatalError("grid refinement has no surfaces");
  for (size_t k = 0; k < surfaces.size(); ++k)
    if (!usable(surfaces[k].tolerance))
      throw FatalError("grid refinement needs a positive tolerance for " + label_of(surfaces, k));
  check_grid_axis(slews, "slew", max_points_per_axis);
  check_grid_axis(loads, "load", max_points_per_axis);

  while (true) {
    // every surface on the grid, then its worst midpoint
    std::vector<LibertyTable> tables;
    tables.reserve(surfaces.size());
    for (size_t k = 0; k < surfaces.size(); ++k)
      tables.push_back(tabulate_as(surfaces[k].model, slews, loads, label_of(surfaces, k)));
    Miss worst;
    for (size_t k = 0; k < surfaces.size(); ++k)
      for (size_t i = 0; i + 1 < slews.size(); ++i)
        for (size_t j = 0; j + 1 < loads.size(); ++j) {
          Miss miss = midpoint_miss(surfaces[k].model, tables[k], i, j, surfaces[k].tolerance, label_of(surfaces, k));
          if (miss.ratio > worst.ratio) {
            worst = miss;
            worst.surface = k;
          }
        }
    if (worst.ratio <= 1.0) return {slews, loads};

    // split the axis that leaves the smaller miss in the worst cell, over every surface
    auto miss_after_split = [&](bool split_slew) {
      std::vector<double> sub_slews = {slews[worst.i], slews[worst.i + 1]};
      std::vector<double> sub_loads = {loads[worst.j], loads[worst.j + 1]};
      auto& split = split_slew ? sub_slews : sub_loads;
      split.insert(split.begin() + 1, std::sqrt(split[0] * split[1]));
      double ratio = 0;
      for (size_t k = 0; k < surfaces.size(); ++k) {
        const GridSurface& surface = surfaces[k];
        LibertyTable sub = tabulate_as(surface.model, sub_slews, sub_loads, label_of(surfaces, k));
        for (size_t i = 0; i + 1 < sub_slews.size(); ++i)
          for (size_t j = 0; j + 1 < sub_loads.size(); ++j)
            ratio = std::max(ratio,
                             midpoint_miss(surface.model, sub, i, j, surface.tolerance, label_of(surfaces, k)).ratio);
      }
      return ratio;
    };
    // A split that leaves the worst cell's miss exactly as it was makes no progress (a disable
    // is flat in load), so the other axis is taken even where its split leaves a larger miss
    // at the new midpoints for a while.
    double by_slew = miss_after_split(true), by_load = miss_after_split(false);
    auto unchanged = [&](double ratio) { return std::fabs(ratio - worst.ratio) <= 1e-12 * worst.ratio; };
    bool split_slew = by_slew <= by_load;
    if (unchanged(by_load) && !unchanged(by_slew)) split_slew = true;
    if (unchanged(by_slew) && !unchanged(by_load)) split_slew = false;
    std::vector<double>& axis = split_slew ? slews : loads;
    if (static_cast<int>(axis.size()) >= max_points_per_axis)
      throw GridLimitError("table grid: the " + std::string(split_slew ? "slew" : "load") + " axis would pass " +
                           std::to_string(max_points_per_axis) + " points; worst midpoint at slew " +
                           ps_text(worst.slew) + " and load " + ff_text(worst.load) + " (" +
                           label_of(surfaces, worst.surface) + "): table " + ps_text(worst.table) +
                           " against model " + ps_text(worst.model) + ", error " + ps_text(worst.error) +
                           " over a limit of " + ps_text(worst.limit));
    size_t at = split_slew ? worst.i : worst.j;
    axis.insert(axis.begin() + at + 1, std::sqrt(axis[at] * axis[at + 1]));
  }
}

InterpolationCheck check_interpolation(const LibertyTable& written, const Surface& model,
                                       const Tolerance& tolerance) {
  check_shape(written);
  if (written.index_1.size() < 2 || written.index_2.size() < 2)
    throw FatalError("interpolation check needs a table with two points or more on each axis");
  if (!(written.index_1.front() > 0) || !(written.index_2.front() > 0))
    throw FatalError("interpolation check needs positive table indices");
  if (!usable(tolerance)) throw FatalError("interpolation check needs positive limits");

  InterpolationCheck check;
  Miss worst;
  bool first = true;
  for (size_t i = 0; i + 1 < written.index_1.size(); ++i)
    for (size_t j = 0; j + 1 < written.index_2.size(); ++j) {
      Miss miss = midpoint_miss(model, written, i, j, tolerance, "model");
      ++check.midpoints;
      if (first || miss.ratio > worst.ratio) worst = miss;
      first = false;
    }
  check.worst_ratio = worst.ratio;
  check.worst_error_s = worst.error;
  check.limit_s = worst.limit;
  check.slew_s = worst.slew;
  check.load_f = worst.load;
  check.table_s = worst.table;
  check.model_s = worst.model;
  check.pass = worst.ratio <= 1.0;
  return check;
}

}  // namespace rove
