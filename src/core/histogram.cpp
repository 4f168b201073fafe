#include "core/histogram.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace rove {

namespace {

constexpr int kBarWidth = 40;

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", value);
  return text;
}

std::string padded(const std::string& text, size_t width) {
  return std::string(width > text.size() ? width - text.size() : 0, ' ') + text;
}

}  // namespace

std::string text_histogram(const std::vector<double>& values, int bins, const std::string& title,
                           const std::string& unit) {
  if (values.empty()) throw FatalError("histogram '" + title + "' has no values");
  if (bins < 1) throw FatalError("histogram '" + title + "' needs at least one bin");
  for (double value : values) {
    if (!std::isfinite(value))
      throw FatalError("histogram '" + title + "' holds a value that is not finite");
  }

  std::vector<double> sorted = values;
  std::sort(sorted.begin(), sorted.end());
  double low = sorted.front();
  double high = sorted.back();
  size_t middle = sorted.size() / 2;
  double median = sorted.size() % 2 ? sorted[middle] : 0.5 * (sorted[middle - 1] + sorted[middle]);
  double worst = std::max(std::fabs(low), std::fabs(high));

  // equal values make one bin
  if (high == low) bins = 1;
  double width = (high - low) / bins;
  std::vector<int> counts(bins, 0);
  for (double value : sorted) {
    int bin = width > 0 ? static_cast<int>((value - low) / width) : 0;
    ++counts[std::min(std::max(bin, 0), bins - 1)];
  }
  int most = *std::max_element(counts.begin(), counts.end());

  std::vector<std::string> starts, ends;
  size_t edge_width = 0;
  for (int i = 0; i < bins; ++i) {
    starts.push_back(number(low + i * width));
    ends.push_back(number(i == bins - 1 ? high : low + (i + 1) * width));
    edge_width = std::max({edge_width, starts.back().size(), ends.back().size()});
  }
  size_t count_width = std::to_string(most).size();

  std::string out = title + " (" + unit + ")\n";
  for (int i = 0; i < bins; ++i) {
    int bar = counts[i] == 0 ? 0
                             : std::max(1, static_cast<int>(std::lround(
                                               double(kBarWidth) * counts[i] / most)));
    out += "  [" + padded(starts[i], edge_width) + ", " + padded(ends[i], edge_width) +
           (i == bins - 1 ? "] " : ") ") + padded(std::to_string(counts[i]), count_width) +
           (bar > 0 ? " " + std::string(bar, '#') : "") + "\n";
  }
  out += "  count " + std::to_string(values.size()) + ", median " + number(median) + " " + unit +
         ", worst absolute " + number(worst) + " " + unit + "\n";
  return out;
}

}  // namespace rove
