#include "views/liberty.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <gtest/gtest.h>
#include <cstdlib>
#include <string>

namespace fs = std::filesystem;

namespace {

// The lead's CI always sets PDK_ROOT, so a missing kit is a failure here
fs::path shipped_typical() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return "PDK_ROOT-unset";
  return fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

const std::string kHeader =
    "library (sample) {\n"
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
    "  cell (c) {\n"
    "    area : 1;\n"
    "  }\n"
    "}\n";

std::string replaced(const std::string& from, const std::string& to) {
  std::string text = kHeader;
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return text.replace(at, from.size(), to);
}

void expect_refused(const std::string& text, const std::string& attribute) {
  try {
    rove::parse_header_facts(text, "sample.lib");
    ADD_FAILURE() << "accepted a header without a good " << attribute;
  } catch (const rove::FatalError& e) {
    EXPECT_NE(std::string(e.what()).find(attribute), std::string::npos) << e.what();
  }
}

}  // namespace

TEST(HeaderFacts, ShippedTypicalHeader) {
  ASSERT_TRUE(fs::exists(shipped_typical())) << "PDK_ROOT must hold ihp-sg13g2: " << shipped_typical();
  rove::HeaderFacts facts = rove::read_header_facts(shipped_typical());
  EXPECT_EQ(facts.time_unit, "1ns");
  EXPECT_EQ(facts.voltage_unit, "1V");
  EXPECT_EQ(facts.current_unit, "1uA");
  EXPECT_EQ(facts.pulling_resistance_unit, "1kohm");
  EXPECT_EQ(facts.leakage_power_unit, "1pW");
  EXPECT_EQ(facts.capacitive_load_unit_value, 1.0);
  EXPECT_EQ(facts.capacitive_load_unit_name, "pf");
  EXPECT_EQ(facts.input_threshold_pct_rise, 50.0);
  EXPECT_EQ(facts.input_threshold_pct_fall, 50.0);
  EXPECT_EQ(facts.output_threshold_pct_rise, 50.0);
  EXPECT_EQ(facts.output_threshold_pct_fall, 50.0);
  EXPECT_EQ(facts.slew_lower_threshold_pct_rise, 20.0);
  EXPECT_EQ(facts.slew_lower_threshold_pct_fall, 20.0);
  EXPECT_EQ(facts.slew_upper_threshold_pct_rise, 80.0);
  EXPECT_EQ(facts.slew_upper_threshold_pct_fall, 80.0);
  EXPECT_EQ(facts.slew_derate_from_library, 1.0);
  EXPECT_DOUBLE_EQ(rove::time_scale(facts), 1e-9);
  EXPECT_DOUBLE_EQ(rove::capacitance_scale(facts), 1e-12);
  EXPECT_DOUBLE_EQ(rove::voltage_scale(facts), 1.0);
}

TEST(HeaderFacts, SampleHeaderReads) {
  rove::HeaderFacts facts = rove::parse_header_facts(kHeader, "sample.lib");
  EXPECT_EQ(facts.time_unit, "1ns");
  EXPECT_EQ(facts.slew_upper_threshold_pct_rise, 80.0);
}

TEST(HeaderFacts, MissingAttributeIsNamed) {
  expect_refused(replaced("  slew_derate_from_library : 1;\n", ""), "slew_derate_from_library");
  expect_refused(replaced("  capacitive_load_unit (1,pf);\n", ""), "capacitive_load_unit");
  expect_refused(replaced("  time_unit : \"1ns\";\n", ""), "time_unit");
}

TEST(HeaderFacts, GarbledAttributeIsNamed) {
  expect_refused(replaced("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : fifty;"),
                 "input_threshold_pct_rise");
  expect_refused(replaced("slew_derate_from_library : 1;", "slew_derate_from_library 1;"),
                 "slew_derate_from_library");
  expect_refused(replaced("time_unit : \"1ns\";", "time_unit : \"1 nanosecond\";"), "time_unit");
  expect_refused(replaced("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,farad);"),
                 "capacitive_load_unit");
  expect_refused(replaced("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 150;"),
                 "output_threshold_pct_fall");
  expect_refused(replaced("voltage_unit : \"1V\";", "voltage_unit : \"1V\";\n  voltage_unit : \"1mV\";"),
                 "voltage_unit");
}

TEST(HeaderFacts, TruncatedHeaderNamesTheAttribute) {
  // cut after the time unit: the first attribute it never reached is named
  std::string text = kHeader.substr(0, kHeader.find("  voltage_unit"));
  expect_refused(text, "voltage_unit");

  // cut inside an attribute
  std::string inside = kHeader.substr(0, kHeader.find("input_threshold_pct_rise") + 27);
  expect_refused(inside, "input_threshold_pct_rise");
}

TEST(HeaderFacts, MissingFileFails) {
  EXPECT_THROW(rove::read_header_facts("/nonexistent/sg13g2_stdcell_typ_1p20V_25C.lib"), rove::FatalError);
}
