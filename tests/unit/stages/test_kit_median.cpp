#include "core/error.hpp"
#include "core/io.hpp"
#include "stages/kit_median.hpp"
#include "../scratch_folder.hpp"

#include <gtest/gtest.h>

using namespace rove;

namespace {

Profile two_corners() {
  Profile profile;
  profile.corners = {{"tt", "tt", 1.2, 25, "sg13g2_stdcell_typ_1p20V_25C", {}}, {"sf", "sf", 1.2, 25, "", {}}};
  return profile;
}

// signoff's files as it writes them, lines ended by CR LF
void write_signoff(const fs::path& folder, const std::string& figures, const std::string& rows) {
  write_text_atomic(folder / "report.json", "{\"verdict\": \"PASS\", \"figures\": {" + figures + "}}");
  write_text_atomic(folder / "models/reference.tt.csv", "cell,arc,timing_type,table,index,own_ps,kit_ps\r\n" + rows);
}

const std::string kRows =
    "sg13g2_inv_1,A-Y,combinational,cell_fall,0 0,10.5,10\r\n"
    "sg13g2_inv_1,A-Y,combinational,cell_fall,0 1,18,20\r\n"
    "sg13g2_inv_1,A-Y,combinational,cell_rise,0 0,33,30\r\n";

}  // namespace

TEST(KitMedian, TakesSignoffsFigureAndHistogramsTheErrors) {
  test::ScratchFolder folder("kit_median_good");
  write_signoff(folder, "\"kit_median_error_tt_plain_pct\": 4.785", kRows);
  std::string section = kit_median_section(two_corners(), folder);
  EXPECT_NE(section.find("Median 4.79% (bound 25% from plain netlists), 3 values"), std::string::npos) << section;
  EXPECT_NE(section.find("count 3, median 5 %, worst absolute 10 %"), std::string::npos) << section;
  EXPECT_NE(section.find("## sf\n\nNo kit tables"), std::string::npos) << section;
}

TEST(KitMedian, ReplacesAnEarlierSectionAndKeepsTheRest) {
  test::ScratchFolder folder("kit_median_replace");
  write_signoff(folder, "\"kit_median_error_tt_plain_pct\": 4.785", kRows);
  fs::path accuracy = folder / "accuracy.md";
  write_text_atomic(accuracy, "# Device model accuracy\n\nkept\n\n" + std::string(kKitMedianTitle) +
                                  "\n\nold\n\n# Arc model accuracy\n\nkept too\n");
  write_kit_median(two_corners(), folder, accuracy);
  std::string text = read_text(accuracy);
  EXPECT_EQ(text.find("old"), std::string::npos) << text;
  EXPECT_NE(text.find("kept too"), std::string::npos) << text;
  EXPECT_NE(text.find("Median 4.79%"), std::string::npos) << text;
}

TEST(KitMedian, MissingReportFigureOrFileFails) {
  test::ScratchFolder folder("kit_median_missing");
  EXPECT_THROW(kit_median_section(two_corners(), folder), FatalError);
  write_signoff(folder, "\"kit_median_error_ss_plain_pct\": 3.6", kRows);
  EXPECT_THROW(kit_median_section(two_corners(), folder), FatalError);
  write_signoff(folder, "\"kit_median_error_tt_plain_pct\": 4.785", kRows);
  fs::remove(folder / "models/reference.tt.csv");
  EXPECT_THROW(kit_median_section(two_corners(), folder), FatalError);
  write_text_atomic(folder / "report.json", "{\"verdict\": ");
  EXPECT_THROW(kit_median_section(two_corners(), folder), std::exception);
}

TEST(KitMedian, GarbledReferenceRowFails) {
  test::ScratchFolder folder("kit_median_garbled");
  const char* const bad[] = {"sg13g2_inv_1,A-Y,combinational,cell_fall,0 0,ten,10\r\n",
                             "sg13g2_inv_1,A-Y,combinational,cell_fall,0 0,10\r\n",
                             "sg13g2_inv_1,A-Y,combinational,cell_fall,0 0,10,0\r\n"};
  for (const char* row : bad) {
    write_signoff(folder, "\"kit_median_error_tt_plain_pct\": 4.785", kRows + row);
    EXPECT_THROW(kit_median_section(two_corners(), folder), FatalError) << row;
  }
  write_signoff(folder, "\"kit_median_error_tt_plain_pct\": 4.785", "");
  EXPECT_THROW(kit_median_section(two_corners(), folder), FatalError);
  write_text_atomic(folder / "models/reference.tt.csv", "cell,arc,own_ps,kit_ps\r\n" + kRows);
  EXPECT_THROW(kit_median_section(two_corners(), folder), FatalError);
}
