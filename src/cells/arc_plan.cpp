#include "cells/arc_plan.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <random>
#include <sstream>

namespace rove {

std::vector<double> log_spaced(double least, double greatest, int count) {
  if (count < 2 || !(least > 0) || !(greatest > least))
    throw FatalError("log spacing needs two or more points over a positive rising range");
  std::vector<double> values;
  double ratio = std::log(greatest / least) / (count - 1);
  for (int i = 0; i < count; ++i) values.push_back(least * std::exp(ratio * i));
  values.back() = greatest;
  return values;
}

double log_uniform(std::uint32_t raw, double least, double greatest) {
  double fraction = static_cast<double>(raw) / 4294967296.0;
  return least * std::pow(greatest / least, fraction);
}

LogRange cell_range(double load_greatest) {
  if (!(load_greatest > kLoadLeast) || !std::isfinite(load_greatest))
    throw FatalError("a cell's greatest load of " + precise_number(load_greatest) + " F does not lie above " +
                     precise_number(kLoadLeast) + " F");
  return {kSlewLeast, kSlewGreatest, kLoadLeast, load_greatest};
}

std::vector<SlewLoad> training_points(const LogRange& range) {
  std::vector<SlewLoad> points;
  for (double slew : log_spaced(range.slew_least, range.slew_greatest, kGridSize))
    for (double load : log_spaced(range.load_least, range.load_greatest, kGridSize))
      points.emplace_back(slew, load);
  return points;
}

std::vector<SlewLoad> dense_line(const LogRange& range) {
  std::vector<SlewLoad> points;
  for (double slew : log_spaced(range.slew_least, range.slew_greatest, kDenseLinePoints))
    points.emplace_back(slew, range.load_least);
  return points;
}

std::vector<SlewLoad> holdout_points(const LogRange& range) {
  std::vector<double> slews = log_spaced(range.slew_least, range.slew_greatest, kGridSize);
  std::vector<double> loads = log_spaced(range.load_least, range.load_greatest, kGridSize);
  std::vector<SlewLoad> points;
  for (int i = 0; i + 1 < kGridSize; ++i)
    for (int j = 0; j + 1 < kGridSize; ++j)
      points.emplace_back(std::sqrt(slews[i] * slews[i + 1]), std::sqrt(loads[j] * loads[j + 1]));

  std::mt19937 generator(kHoldoutSeed);
  for (int i = 0; i < kRandomHoldoutPoints; ++i) {
    double slew = log_uniform(static_cast<std::uint32_t>(generator()), range.slew_least, range.slew_greatest);
    double load = log_uniform(static_cast<std::uint32_t>(generator()), range.load_least, range.load_greatest);
    points.emplace_back(slew, load);
  }
  return points;
}

ArcPoints slew_curve_points(const LogRange& range) {
  ArcPoints points;
  std::vector<double> slews = log_spaced(range.slew_least, range.slew_greatest, kSlewCurvePoints);
  for (double slew : slews) points.training.emplace_back(slew, range.load_least);
  for (size_t i = 0; i + 1 < slews.size(); ++i)
    points.holdout.emplace_back(std::sqrt(slews[i] * slews[i + 1]), range.load_least);
  std::mt19937 generator(kHoldoutSeed);
  for (int i = 0; i < kRandomHoldoutPoints; ++i)
    points.holdout.emplace_back(log_uniform(static_cast<std::uint32_t>(generator()), range.slew_least, range.slew_greatest),
                                range.load_least);
  return points;
}

ArcPoints arc_points(const LogRange& range, bool multi_stage) {
  ArcPoints points{training_points(range), holdout_points(range), {}};
  if (multi_stage) points.dense = dense_line(range);
  return points;
}

double ArcStimulus::step() const { return std::min(ramp() / kStepsPerRamp, kLongestStep); }

std::vector<double> ArcStimulus::pulse() const {
  double width = wait();
  return {0.0, vdd, kLead, ramp(), ramp(), width, 2 * stop()};
}

long ArcStimulus::max_points() const { return max_points(step()); }

long ArcStimulus::max_points(double run_step) const { return transient_points(stop(), run_step); }

std::string ArcStimulus::analysis(double run_step) const { return transient_analysis(stop(), run_step); }

std::string transient_analysis(double stop, double step) {
  return "tran " + precise_number(step) + " " + precise_number(stop) + " 0 " + precise_number(step);
}

long transient_points(double stop, double step) { return 2 * static_cast<long>(std::ceil(stop / step)) + 20000; }

double max_step_of(const std::string& analysis) {
  std::istringstream in(analysis);
  std::string kind;
  std::vector<double> values;
  in >> kind;
  for (std::string word; in >> word;) {
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
      throw PointError("analysis '" + analysis + "' holds '" + word + "', not a number");
    values.push_back(value);
  }
  if (lower(kind) != "tran" || values.size() != 4 || !(values[3] > 0))
    throw PointError("analysis '" + analysis + "' is not tran tstep tstop tstart tmax");
  return values[3];
}

}  // namespace rove
