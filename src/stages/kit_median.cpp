#include "stages/kit_median.hpp"
#include "stages/stage_common.hpp"

#include "core/error.hpp"
#include "core/histogram.hpp"
#include "core/io.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <vector>

namespace rove {

namespace fs = std::filesystem;

namespace {

constexpr const char* kReferenceHeader = "cell,arc,timing_type,table,index,own_ps,kit_ps";

double number_field(const std::string& text, const std::string& where) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
    throw FatalError(where + ": '" + text + "' is not a number");
  return value;
}

// Signed error of each own value against the kit's, in percent
std::vector<double> reference_errors(const fs::path& csv) {
  if (!fs::exists(csv)) throw FatalError(csv.string() + " is missing");
  std::istringstream lines(read_text(csv));
  // the file ends its lines with CR LF
  auto next_line = [&](std::string& line) {
    if (!std::getline(lines, line)) return false;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    return true;
  };
  std::string line;
  if (!next_line(line) || line != kReferenceHeader)
    throw FatalError(csv.string() + ": the first line is not '" + kReferenceHeader + "'");
  std::vector<double> errors;
  int number = 1;
  while (next_line(line)) {
    ++number;
    if (line.empty()) continue;
    std::vector<std::string> fields;
    std::istringstream cells(line);
    for (std::string field; std::getline(cells, field, ',');) fields.push_back(field);
    const std::string where = csv.string() + " line " + std::to_string(number);
    if (fields.size() != 7) throw FatalError(where + " has " + std::to_string(fields.size()) + " fields, not 7");
    double own = number_field(fields[5], where), kit = number_field(fields[6], where);
    if (!(kit > 0)) throw FatalError(where + ": the kit's value " + fields[6] + " is not positive");
    errors.push_back(100 * (own - kit) / kit);
  }
  if (errors.empty()) throw FatalError(csv.string() + " holds no compared value");
  return errors;
}

}  // namespace

std::string kit_median_section(const Profile& profile, const fs::path& signoff_dir) {
  fs::path report_path = signoff_dir / "report.json";
  if (!fs::exists(report_path)) throw FatalError(report_path.string() + " is missing; run signoff first");
  nlohmann::json report = read_json(report_path);
  if (!report.is_object() || !report.contains("figures") || !report.at("figures").is_object())
    throw FatalError(report_path.string() + " has no figures");
  const nlohmann::json& figures = report.at("figures");

  std::ostringstream section;
  section << kKitMedianTitle << "\n\nMedian error of our delay and slew tables against the kit's tables of the "
          << "same corner, from signoff's reference group (" << report_path.string()
          << "), with the signed error of every compared value.\n";
  for (const Corner& corner : profile.corners) {
    section << "\n## " << corner.name << "\n\n";
    if (corner.kit_lib.empty()) {
      section << "No kit tables: the kit ships no sg13g2_stdcell Liberty for mos_" << corner.process << " at "
              << fixed(corner.vdd, 2) << " V and " << fixed(corner.temp, 0) << " C.\n";
      continue;
    }
    std::string key = "kit_median_error_" + corner.name + "_plain_pct";
    if (!figures.contains(key) || !figures.at(key).is_number() || !std::isfinite(figures.at(key).get<double>()))
      throw FatalError(report_path.string() + " has no figure " + key);
    std::vector<double> errors = reference_errors(signoff_dir / "models" / ("reference." + corner.name + ".csv"));
    section << "Median " << fixed(figures.at(key).get<double>(), 2) << "% (bound 25% from plain netlists), "
            << errors.size() << " values against " << corner.kit_lib << ".\n\n```\n"
            << text_histogram(errors, 10, "own against kit", "%") << "```\n";
  }
  return section.str();
}

void write_kit_median(const Profile& profile, const fs::path& signoff_dir, const fs::path& accuracy) {
  std::string section = kit_median_section(profile, signoff_dir);
  std::string text = fs::exists(accuracy) ? read_text(accuracy) : "";
  size_t cut = text.find(kKitMedianTitle);
  if (cut != std::string::npos) {
    size_t next = text.find("\n# ", cut + 1);
    text.erase(cut, next == std::string::npos ? std::string::npos : next + 1 - cut);
  }
  if (!text.empty() && text.back() != '\n') text += "\n";
  write_text_atomic(accuracy, text + (text.empty() ? "" : "\n") + section);
  std::cout << section << std::flush;
}

}  // namespace rove
