#include "views/liberty.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>
#include <cstdlib>
#include <string>

namespace fs = std::filesystem;

namespace {

fs::path shipped_typical() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return "PDK_ROOT-unset";
  return fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

// Two outputs of unequal limits, so that the greater must be taken in either order
std::string sample(const std::string& first_limit, const std::string& second_limit) {
  return "library (sample) {\n"
         "  delay_model : table_lookup;\n"
         "  capacitive_load_unit (1,pf);\n"
         "  current_unit : \"1uA\";\n"
         "  leakage_power_unit : \"1pW\";\n"
         "  pulling_resistance_unit : \"1kohm\";\n"
         "  time_unit : \"1ns\";\n"
         "  voltage_unit : \"1V\";\n"
         "  input_threshold_pct_fall : 50;\n"
         "  input_threshold_pct_rise : 50;\n"
         "  output_threshold_pct_fall : 50;\n"
         "  output_threshold_pct_rise : 50;\n"
         "  slew_derate_from_library : 1;\n"
         "  slew_lower_threshold_pct_fall : 20;\n"
         "  slew_lower_threshold_pct_rise : 20;\n"
         "  slew_upper_threshold_pct_fall : 80;\n"
         "  slew_upper_threshold_pct_rise : 80;\n"
         "  cell (two) {\n"
         "    pin (A) { direction : input; max_capacitance : 9; }\n"
         "    pin (Q) { direction : output; max_capacitance : " + first_limit + "; }\n"
         "    pin (QN) { direction : output; max_capacitance : " + second_limit + "; }\n"
         "  }\n"
         "  cell (other) {\n"
         "    pin (Y) { direction : output; }\n"
         "  }\n"
         "}\n";
}

void expect_refused(const std::string& text, const std::string& words) {
  try {
    rove::parse_max_capacitances(text, "sample.lib", {"two", "other"});
    ADD_FAILURE() << "accepted a library that should fail with: " << words;
  } catch (const rove::FatalError& e) {
    EXPECT_NE(std::string(e.what()).find(words), std::string::npos) << e.what();
  }
}

}  // namespace

TEST(MaxCapacitance, ShippedTypicalGivesEachCellItsOwnLimit) {
  auto limits = rove::read_max_capacitances(shipped_typical(), {"sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_xor2_1"});
  ASSERT_EQ(limits.size(), 3u);
  EXPECT_DOUBLE_EQ(limits.at("sg13g2_inv_1"), 300e-15);
  EXPECT_DOUBLE_EQ(limits.at("sg13g2_buf_8"), 2.4e-12);
  EXPECT_DOUBLE_EQ(limits.at("sg13g2_xor2_1"), 300e-15);
}

TEST(MaxCapacitance, TakesTheGreaterOutputInEitherOrder) {
  EXPECT_DOUBLE_EQ(rove::parse_max_capacitances(sample("0.3", "0.6"), "s.lib", {"two"}).at("two"), 0.6e-12);
  EXPECT_DOUBLE_EQ(rove::parse_max_capacitances(sample("0.6", "0.3"), "s.lib", {"two"}).at("two"), 0.6e-12);
}

TEST(MaxCapacitance, RefusesAMissingCellALimitlessCellOrAGarbledLimit) {
  try {
    rove::parse_max_capacitances(sample("0.3", "0.6"), "sample.lib", {"nokit_cell"});
    ADD_FAILURE() << "accepted a cell the library lacks";
  } catch (const rove::FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("holds no cell nokit_cell"), std::string::npos) << e.what();
  }
  expect_refused(sample("0.3", "0.6"), "cell other gives no max_capacitance");
  expect_refused(sample("0.3x", "0.6"), "'0.3x', not a positive number");
  expect_refused(sample("-0.3", "0.6"), "not a positive number");
  EXPECT_THROW(rove::read_max_capacitances("no/such.lib", {"two"}), rove::FatalError);
}
