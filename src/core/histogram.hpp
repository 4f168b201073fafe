#pragma once
#include <string>
#include <vector>

namespace rove {

// Rows of bin range, count and bar, then the count, median and worst absolute value.
// An empty input, a bin count below one or a value that is not finite throws FatalError.
std::string text_histogram(const std::vector<double>& values, int bins, const std::string& title,
                           const std::string& unit);

}  // namespace rove
