#pragma once
#include "views/liberty.hpp"
#include "core/error.hpp"

#include <string>
#include <vector>

namespace rove {

// A written table in SI units: index_1 is the input (or constrained pin) slew, index_2 the
// load (or related pin slew) and empty for a one-axis table
struct LibertyTable {
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;  // values[i][j] at index_1[i], index_2[j]
};

// Bilinear in the enclosing cell as OpenSTA does it; outside the table the end cell is
// extended linearly. Throws FatalError on a table whose shape or axes are broken.
double interpolate(const LibertyTable& table, double x1, double x2);

// A read-back table of a three-state output with the pin's own capacitance for its edge taken off
// index_2, so that it is indexed by the external load again. Throws FatalError on a table without
// a load axis, an offset that is negative or not finite, or a shifted index that is not positive.
LibertyTable without_load_offset(const LibertyTable& written, double offset_f);

// The surface on the grid; a value that is not finite throws FatalError naming the point
LibertyTable tabulate(const Surface& surface, const std::vector<double>& index_1,
                      const std::vector<double>& index_2);

struct Grid {
  std::vector<double> slews, loads;
};

inline constexpr int kMostGridPoints = 32;  // on either axis

// An axis of the grid would pass its point count; the message names the worst midpoint
struct GridLimitError : FatalError {
  using FatalError::FatalError;
};

// Inserts geometric midpoints until the bilinear interpolation of every surface lies within
// its own tolerance of the surface at every cell midpoint. Throws GridLimitError when an
// axis would pass max_points_per_axis, and FatalError on unusable input.
Grid refine_grid(const std::vector<GridSurface>& surfaces, std::vector<double> slews, std::vector<double> loads,
                 int max_points_per_axis = kMostGridPoints);

struct InterpolationCheck {
  bool pass = false;
  int midpoints = 0;
  double worst_ratio = 0;  // error over its limit at the worst midpoint
  double worst_error_s = 0, limit_s = 0;
  double slew_s = 0, load_f = 0;
  double table_s = 0, model_s = 0;
};

// The written table against its model at every cell midpoint. A table the check cannot
// use (fewer than two points on an axis, a non-positive index, a model value that is not
// finite) throws FatalError rather than passing.
InterpolationCheck check_interpolation(const LibertyTable& written, const Surface& model,
                                       const Tolerance& tolerance = {});

}  // namespace rove
