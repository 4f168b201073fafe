#include "views/liberty.hpp"
#include "core/error.hpp"
#include "core/io.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <cstdlib>
#include <string>
#include <vector>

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

namespace {

std::vector<fs::path> shipped_libraries() {
  std::vector<fs::path> files;
  fs::path folder = shipped_typical().parent_path();
  if (fs::is_directory(folder))
    for (const auto& entry : fs::directory_iterator(folder))
      if (entry.path().extension() == ".lib") files.push_back(entry.path());
  std::sort(files.begin(), files.end());
  return files;
}

}  // namespace

// Our libraries repeat the typical header, so it must equal every shipped one
TEST(HeaderFacts, WrittenHeaderEqualsEveryShippedHeader) {
  std::vector<fs::path> files = shipped_libraries();
  ASSERT_EQ(files.size(), 6u) << "the kit ships six sg13g2_stdcell Liberty files";
  rove::HeaderFacts ours = rove::read_header_facts(shipped_typical());
  for (const fs::path& file : files) {
    std::vector<std::string> differences = rove::header_differences(ours, rove::read_header_facts(file));
    EXPECT_TRUE(differences.empty()) << file << ": " << differences.front();
  }
}

TEST(HeaderFacts, EachDifferingFieldIsNamed) {
  rove::HeaderFacts facts = rove::parse_header_facts(kHeader, "sample.lib");
  EXPECT_TRUE(rove::header_differences(facts, facts).empty());

  rove::HeaderFacts other = rove::parse_header_facts(
      replaced("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 70;"), "other.lib");
  std::vector<std::string> differences = rove::header_differences(facts, other);
  ASSERT_EQ(differences.size(), 1u);
  EXPECT_EQ(differences.front(), "slew_upper_threshold_pct_rise: 80 against 70");

  other = rove::parse_header_facts(replaced("time_unit : \"1ns\";", "time_unit : \"1ps\";"), "other.lib");
  differences = rove::header_differences(facts, other);
  ASSERT_EQ(differences.size(), 1u);
  EXPECT_EQ(differences.front(), "time_unit: 1ns against 1ps");

  other = rove::parse_header_facts(replaced("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"), "o.lib");
  EXPECT_EQ(rove::header_differences(facts, other).size(), 1u);
}

TEST(DelayIndex, ShippedTypicalTemplate) {
  rove::DelayIndex index = rove::read_delay_index(shipped_typical());
  ASSERT_EQ(index.slews.size(), 7u);
  ASSERT_EQ(index.loads.size(), 7u);
  EXPECT_DOUBLE_EQ(index.slews.front(), 18.6e-12);
  EXPECT_DOUBLE_EQ(index.slews[3], 329.4e-12);
  EXPECT_DOUBLE_EQ(index.slews.back(), 2507.4e-12);
  EXPECT_DOUBLE_EQ(index.loads.front(), 1e-15);
  EXPECT_DOUBLE_EQ(index.loads[1], 23.4e-15);
  EXPECT_DOUBLE_EQ(index.loads.back(), 300e-15);
}

namespace {

const std::string kTemplate =
    "  lu_table_template (delay) {\n"
    "    variable_1 : input_net_transition;\n"
    "    variable_2 : total_output_net_capacitance;\n"
    "    index_1 (\"0.0186, 0.1, 2.5074\");\n"
    "    index_2 (\"0.001, 0.01, 0.3\");\n"
    "  }\n";

std::string with_template(const std::string& block) { return replaced("  cell (c) {\n", block + "  cell (c) {\n"); }

void expect_index_refused(const std::string& text, const std::string& words) {
  try {
    rove::parse_delay_index(text, "sample.lib");
    ADD_FAILURE() << "accepted an index that should fail with: " << words;
  } catch (const rove::FatalError& e) {
    EXPECT_NE(std::string(e.what()).find(words), std::string::npos) << e.what();
  }
}

}  // namespace

TEST(DelayIndex, ReadsTheTemplateInTheHeaderUnits) {
  rove::DelayIndex index = rove::parse_delay_index(with_template(kTemplate), "sample.lib");
  const std::vector<double> slews{0.0186e-9, 0.1e-9, 2.5074e-9}, loads{0.001e-12, 0.01e-12, 0.3e-12};
  ASSERT_EQ(index.slews.size(), 3u);
  ASSERT_EQ(index.loads.size(), 3u);
  for (size_t i = 0; i < 3; ++i) {
    EXPECT_DOUBLE_EQ(index.slews[i], slews[i]);
    EXPECT_DOUBLE_EQ(index.loads[i], loads[i]);
  }
  std::string in_ff = replaced("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);");
  size_t at = in_ff.find("  cell (c) {\n");
  rove::DelayIndex ff = rove::parse_delay_index(in_ff.insert(at, kTemplate), "sample.lib");
  EXPECT_DOUBLE_EQ(ff.loads.back(), 0.3e-15);
}

TEST(DelayIndex, RefusesAMissingDoubledOrGarbledTemplate) {
  expect_index_refused(kHeader, "holds 0 delay templates");
  expect_index_refused(with_template(kTemplate + kTemplate), "holds 2 delay templates");
  std::string garbled = kTemplate;
  garbled.replace(garbled.find("0.1,"), 4, "0.x,");
  expect_index_refused(with_template(garbled), "'0.x'");
  std::string falling = kTemplate;
  falling.replace(falling.find("0.01,"), 5, "0.5,");
  expect_index_refused(with_template(falling), "does not rise");
  std::string lone = kTemplate;
  lone.replace(lone.find("\"0.001, 0.01, 0.3\""), 18, "\"0.001\"");
  expect_index_refused(with_template(lone), "fewer than two points");
  std::string no_index = kTemplate;
  no_index.erase(no_index.find("    index_2"), no_index.find("  }\n") - no_index.find("    index_2"));
  expect_index_refused(with_template(no_index), "0 index_2 lines");
}

namespace {

// Two outputs of unequal limits, so that the greater must be taken in either order
std::string with_limits(const std::string& first_limit, const std::string& second_limit) {
  return replaced("  cell (c) {\n    area : 1;\n  }\n",
                  "  cell (two) {\n"
                  "    pin (A) { direction : input; max_capacitance : 9; }\n"
                  "    pin (Q) { direction : output; max_capacitance : " + first_limit + "; }\n"
                  "    pin (QN) { direction : output; max_capacitance : " + second_limit + "; }\n"
                  "  }\n"
                  "  cell (other) {\n"
                  "    pin (Y) { direction : output; }\n"
                  "  }\n");
}

void expect_limits_refused(const std::string& text, const std::string& words) {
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
  EXPECT_DOUBLE_EQ(rove::parse_max_capacitances(with_limits("0.3", "0.6"), "s.lib", {"two"}).at("two"), 0.6e-12);
  EXPECT_DOUBLE_EQ(rove::parse_max_capacitances(with_limits("0.6", "0.3"), "s.lib", {"two"}).at("two"), 0.6e-12);
}

TEST(MaxCapacitance, RefusesAMissingCellALimitlessCellOrAGarbledLimit) {
  try {
    rove::parse_max_capacitances(with_limits("0.3", "0.6"), "sample.lib", {"nokit_cell"});
    ADD_FAILURE() << "accepted a cell the library lacks";
  } catch (const rove::FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("holds no cell nokit_cell"), std::string::npos) << e.what();
  }
  expect_limits_refused(with_limits("0.3", "0.6"), "cell other gives no max_capacitance");
  expect_limits_refused(with_limits("0.3x", "0.6"), "'0.3x', not a positive number");
  expect_limits_refused(with_limits("-0.3", "0.6"), "not a positive number");
  EXPECT_THROW(rove::read_max_capacitances("no/such.lib", {"two"}), rove::FatalError);
}
