#pragma once
#include "core/profile.hpp"

#include <filesystem>
#include <string>

namespace rove {

// The median error of our tables against the kit's, per corner, as signoff's reference group
// reported it in report.json (kit_median_error_CORNER_plain_pct), with a text histogram of the
// signed error of every compared table value from its models/reference.CORNER.csv. Corners
// without a shipped library (no kit_lib) are listed as having no kit tables. A missing figure,
// file or column, or a row that does not parse, throws FatalError.
std::string kit_median_section(const Profile& profile, const std::filesystem::path& signoff_dir);

// Puts the section into build/reports/accuracy.md in place of an earlier one, and prints it
void write_kit_median(const Profile& profile, const std::filesystem::path& signoff_dir,
                      const std::filesystem::path& accuracy);

inline constexpr const char* kKitMedianTitle = "# Median against the kit's tables";

}  // namespace rove
