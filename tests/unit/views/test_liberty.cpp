#include "sample_library.hpp"
#include "views/liberty_reader.hpp"
#include "views/table.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <cstdlib>
#include <string>
#include <tuple>

namespace fs = std::filesystem;
using sample::fF;
using sample::ps;

namespace {

fs::path shipped_typical() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return "PDK_ROOT-unset";
  return fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

rove::WrittenLibrary round_trip(const rove::Library& library) {
  return rove::parse_written_liberty(rove::write_liberty(library), "written.lib");
}

const rove::WrittenArc& find_arc(const rove::WrittenPin& pin, const std::string& related, const std::string& when,
                                 const std::string& type = "combinational") {
  for (const rove::WrittenArc& arc : pin.arcs)
    if (arc.related_pin == related && arc.when == when && arc.timing_type == type) return arc;
  throw rove::FatalError("no arc " + related + " when " + when);
}

void expect_table_is_model(const rove::LibertyTable& table, const rove::Surface& model) {
  for (size_t i = 0; i < table.index_1.size(); ++i)
    for (size_t j = 0; j < table.index_2.size(); ++j) {
      double expected = model(table.index_1[i], table.index_2[j]);
      EXPECT_NEAR(table.values[i][j], expected, 1e-6 * std::fabs(expected) + 1e-6 * ps) << i << "," << j;
    }
}

int line_of(const std::string& text, const std::string& needle) {
  size_t at = text.find(needle);
  EXPECT_NE(at, std::string::npos) << needle;
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

void expect_refused_at(const std::string& text, int line, const std::string& words) {
  try {
    rove::parse_written_liberty(text, "written.lib");
    ADD_FAILURE() << "read a broken library (" << words << ")";
  } catch (const rove::FatalError& e) {
    std::string message = e.what();
    EXPECT_NE(message.find("written.lib:" + std::to_string(line) + ":"), std::string::npos) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  }
}

std::string replace_once(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return text.replace(at, from.size(), to);
}

}  // namespace

TEST(WriteLiberty, HeaderRepeatsTheShippedHeader) {
  ASSERT_TRUE(fs::exists(shipped_typical())) << "PDK_ROOT must hold ihp-sg13g2: " << shipped_typical();
  rove::Library library = sample::library();
  library.header = rove::read_header_facts(shipped_typical());
  std::string text = rove::write_liberty(library);
  rove::HeaderFacts shipped = library.header;
  rove::HeaderFacts ours = rove::parse_header_facts(text, "written.lib");
  EXPECT_EQ(ours.time_unit, shipped.time_unit);
  EXPECT_EQ(ours.voltage_unit, shipped.voltage_unit);
  EXPECT_EQ(ours.current_unit, shipped.current_unit);
  EXPECT_EQ(ours.pulling_resistance_unit, shipped.pulling_resistance_unit);
  EXPECT_EQ(ours.leakage_power_unit, shipped.leakage_power_unit);
  EXPECT_EQ(ours.capacitive_load_unit_value, shipped.capacitive_load_unit_value);
  EXPECT_EQ(ours.capacitive_load_unit_name, shipped.capacitive_load_unit_name);
  EXPECT_EQ(ours.input_threshold_pct_rise, shipped.input_threshold_pct_rise);
  EXPECT_EQ(ours.input_threshold_pct_fall, shipped.input_threshold_pct_fall);
  EXPECT_EQ(ours.output_threshold_pct_rise, shipped.output_threshold_pct_rise);
  EXPECT_EQ(ours.output_threshold_pct_fall, shipped.output_threshold_pct_fall);
  EXPECT_EQ(ours.slew_lower_threshold_pct_rise, shipped.slew_lower_threshold_pct_rise);
  EXPECT_EQ(ours.slew_lower_threshold_pct_fall, shipped.slew_lower_threshold_pct_fall);
  EXPECT_EQ(ours.slew_upper_threshold_pct_rise, shipped.slew_upper_threshold_pct_rise);
  EXPECT_EQ(ours.slew_upper_threshold_pct_fall, shipped.slew_upper_threshold_pct_fall);
  EXPECT_EQ(ours.slew_derate_from_library, shipped.slew_derate_from_library);
}

TEST(WriteLiberty, LibraryAttributes) {
  rove::WrittenLibrary written = round_trip(sample::library());
  EXPECT_EQ(written.name, "rove_sg13g2_tt");
  EXPECT_EQ(written.delay_model, "table_lookup");
  EXPECT_EQ(written.operating_conditions, "tt");
  EXPECT_DOUBLE_EQ(written.nom_process, 1.0);
  EXPECT_DOUBLE_EQ(written.nom_voltage, 1.2);
  EXPECT_DOUBLE_EQ(written.nom_temperature, 25.0);
  EXPECT_EQ(written.cells.size(), 7u);
  EXPECT_DOUBLE_EQ(written.cell("sg13g2_a21oi_1").area, 7.2);
}

TEST(WriteLiberty, TemplateCarriesTheGrid) {
  rove::Library library = sample::library();
  std::string text = rove::write_liberty(library);
  EXPECT_NE(text.find("lu_table_template (rove_delay_7x7) {\n"
                      "    variable_1 : input_net_transition;\n"
                      "    variable_2 : total_output_net_capacitance;\n"),
            std::string::npos);
  rove::WrittenLibrary written = round_trip(library);
  const rove::LibertyTable& table = written.cell("sg13g2_inv_1").pin("Y").arcs[0].tables.at("cell_rise");
  const rove::Cell& inverter = library.cells[0];
  ASSERT_EQ(table.index_1.size(), inverter.slew_grid.size());
  ASSERT_EQ(table.index_2.size(), inverter.load_grid.size());
  for (size_t i = 0; i < table.index_1.size(); ++i)
    EXPECT_NEAR(table.index_1[i], inverter.slew_grid[i], 1e-6 * inverter.slew_grid[i]);
  for (size_t j = 0; j < table.index_2.size(); ++j)
    EXPECT_NEAR(table.index_2[j], inverter.load_grid[j], 1e-6 * inverter.load_grid[j]);
}

TEST(WriteLiberty, OneTemplatePerGridSizeAndEachTableOnItsCellsGrid) {
  rove::Library library = sample::library();
  rove::Cell& buffer = library.cells[2];
  buffer.load_grid = sample::log_axis(1 * fF, 2400 * fF, 8);
  buffer.pins[0].max_capacitance = 2400 * fF;
  std::string text = rove::write_liberty(library);
  for (const char* name : {"lu_table_template (rove_delay_7x7)", "lu_table_template (rove_delay_7x8)"}) {
    size_t at = text.find(name);
    EXPECT_NE(at, std::string::npos) << name;
    EXPECT_EQ(text.find(name, at + 1), std::string::npos) << name;
  }
  EXPECT_NE(text.find("cell_rise (rove_delay_7x8)"), std::string::npos);

  rove::WrittenLibrary written = round_trip(library);
  const rove::LibertyTable& wide = written.cell("sg13g2_buf_8").pin("X").arcs[0].tables.at("cell_rise");
  const rove::LibertyTable& narrow = written.cell("sg13g2_inv_1").pin("Y").arcs[0].tables.at("cell_rise");
  ASSERT_EQ(wide.index_2.size(), 8u);
  EXPECT_NEAR(wide.index_2.back(), 2400 * fF, 1e-6 * 2400 * fF);
  EXPECT_NEAR(narrow.index_2.back(), 300 * fF, 1e-6 * 300 * fF);
  expect_table_is_model(wide, buffer.pins[0].arcs[0].tables.cell_rise);
}

TEST(WriteLiberty, TablesAreTheModelOnTheGrid) {
  rove::Library library = sample::library();
  rove::WrittenLibrary written = round_trip(library);
  const rove::TimingTables& model = library.cells[0].pins[0].arcs[0].tables;
  const rove::WrittenArc& arc = written.cell("sg13g2_inv_1").pin("Y").arcs.at(0);
  EXPECT_EQ(arc.related_pin, "A");
  EXPECT_EQ(arc.timing_sense, "negative_unate");
  expect_table_is_model(arc.tables.at("cell_rise"), model.cell_rise);
  expect_table_is_model(arc.tables.at("cell_fall"), model.cell_fall);
  expect_table_is_model(arc.tables.at("rise_transition"), model.rise_transition);
  expect_table_is_model(arc.tables.at("fall_transition"), model.fall_transition);
}

TEST(WriteLiberty, ValuesKeepAtLeastFiveSignificantDigits) {
  rove::Library library = sample::library();
  library.cells = {library.cells[0]};
  library.cells[0].pins[0].arcs[0].tables.cell_rise = [](double, double) { return 0.0123456789e-9; };
  std::string text = rove::write_liberty(library);
  EXPECT_NE(text.find("\"0.01234568, 0.01234568,"), std::string::npos);
}

TEST(WriteLiberty, SideStatesGetWhenAndTheSlowestAsDefault) {
  rove::Library library = sample::library();
  rove::WrittenLibrary written = round_trip(library);
  const rove::WrittenPin& y = written.cell("sg13g2_a21oi_1").pin("Y");
  const std::vector<rove::TimingArc>& states = library.cells[3].pins[0].arcs;
  ASSERT_EQ(states[2].when, "A1&!A2");
  ASSERT_EQ(states[3].when, "!A1&A2");
  int b1_arcs = static_cast<int>(std::count_if(y.arcs.begin(), y.arcs.end(), [](const auto& a) { return a.related_pin == "B1"; }));
  EXPECT_EQ(b1_arcs, 4);

  const rove::WrittenArc& fallback = find_arc(y, "B1", "");
  EXPECT_EQ(fallback.timing_sense, "negative_unate");
  expect_table_is_model(find_arc(y, "B1", "!A1&A2").tables.at("cell_rise"), states[3].tables.cell_rise);

  // the first state is slower at small slews and the second at large ones
  const rove::LibertyTable& rise = fallback.tables.at("cell_rise");
  bool first_wins = false, second_wins = false;
  for (size_t i = 0; i < rise.index_1.size(); ++i)
    for (size_t j = 0; j < rise.index_2.size(); ++j) {
      double s = rise.index_1[i], l = rise.index_2[j];
      double a = states[2].tables.cell_rise(s, l), b = states[3].tables.cell_rise(s, l), c = states[4].tables.cell_rise(s, l);
      double greatest = std::max({a, b, c});
      EXPECT_NEAR(rise.values[i][j], greatest, 1e-6 * greatest);
      first_wins = first_wins || a > b + 1 * ps;
      second_wins = second_wins || b > a + 1 * ps;
    }
  EXPECT_TRUE(first_wins);
  EXPECT_TRUE(second_wins);
}

TEST(WriteLiberty, DefaultSenseIsNonUnateWhenTheStatesDisagree) {
  rove::WrittenLibrary written = round_trip(sample::library());
  const rove::WrittenPin& x = written.cell("sg13g2_xor2_1").pin("X");
  EXPECT_EQ(find_arc(x, "A", "!B").timing_sense, "positive_unate");
  EXPECT_EQ(find_arc(x, "A", "B").timing_sense, "negative_unate");
  EXPECT_EQ(find_arc(x, "A", "").timing_sense, "non_unate");
  EXPECT_EQ(find_arc(x, "B", "").timing_sense, "non_unate");
}

TEST(WriteLiberty, CapacitanceIsTheLargerOfRiseAndFall) {
  rove::WrittenLibrary written = round_trip(sample::library());
  const rove::WrittenPin& fall_larger = written.cell("sg13g2_inv_1").pin("A");
  EXPECT_NEAR(fall_larger.capacitance, 2.3 * fF, 1e-6 * fF);
  EXPECT_NEAR(fall_larger.rise_capacitance, 2.1 * fF, 1e-6 * fF);
  EXPECT_NEAR(fall_larger.fall_capacitance, 2.3 * fF, 1e-6 * fF);
  const rove::WrittenPin& rise_larger = written.cell("sg13g2_nand2_1").pin("B");
  EXPECT_NEAR(rise_larger.capacitance, 2.3 * fF, 1e-6 * fF);
  EXPECT_NEAR(rise_larger.fall_capacitance, 2.2 * fF, 1e-6 * fF);
  EXPECT_NEAR(rise_larger.rise_capacitance_range.first, 0.9 * 2.3 * fF, 1e-6 * fF);
  EXPECT_NEAR(rise_larger.rise_capacitance_range.second, 1.1 * 2.3 * fF, 1e-6 * fF);
  EXPECT_NEAR(rise_larger.fall_capacitance_range.second, 1.1 * 2.2 * fF, 1e-6 * fF);
}

TEST(WriteLiberty, OutputsCarryFunctionAndLimits) {
  rove::WrittenLibrary written = round_trip(sample::library());
  const rove::WrittenPin& y = written.cell("sg13g2_a21oi_1").pin("Y");
  EXPECT_EQ(y.direction, "output");
  EXPECT_EQ(y.function, "!((A1*A2)+B1)");
  EXPECT_NEAR(y.max_capacitance, 300 * fF, 1e-6 * fF);
  EXPECT_NEAR(y.max_transition, 2507.4 * ps, 1e-6 * ps);
  EXPECT_EQ(y.capacitance, 0.0);
}

TEST(WriteLiberty, ThreeStateOutput) {
  rove::WrittenLibrary written = round_trip(sample::library());
  const rove::WrittenPin& z = written.cell("sg13g2_ebufn_2").pin("Z");
  EXPECT_EQ(z.three_state, "TE_B");
  EXPECT_NEAR(z.capacitance, 7.4 * fF, 1e-6 * fF);
  EXPECT_NEAR(z.max_capacitance, 600 * fF, 1e-6 * fF);
  EXPECT_EQ(find_arc(z, "TE_B", "", "three_state_enable").timing_sense, "negative_unate");
  EXPECT_EQ(find_arc(z, "TE_B", "", "three_state_disable").timing_sense, "positive_unate");
}

TEST(WriteLiberty, DisableArcCarriesTransitionTables) {
  rove::WrittenLibrary written = round_trip(sample::library());
  const rove::WrittenArc& disable = find_arc(written.cell("sg13g2_ebufn_2").pin("Z"), "TE_B", "", "three_state_disable");
  ASSERT_EQ(disable.tables.size(), 4u);
  for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    EXPECT_TRUE(disable.tables.count(name)) << name;

  rove::Library fall_only = sample::library();
  fall_only.cells[5].pins[0].arcs[2].tables.cell_rise = {};
  fall_only.cells[5].pins[0].arcs[2].tables.rise_transition = {};
  rove::WrittenLibrary fall_written = round_trip(fall_only);
  const rove::WrittenArc& one = find_arc(fall_written.cell("sg13g2_ebufn_2").pin("Z"), "TE_B", "", "three_state_disable");
  ASSERT_EQ(one.tables.size(), 2u);
  EXPECT_TRUE(one.tables.count("cell_fall") && one.tables.count("fall_transition"));

  rove::Library bare = sample::library();
  bare.cells[5].pins[0].arcs[2].tables.rise_transition = {};
  EXPECT_THROW(rove::write_liberty(bare), rove::FatalError);
}

// Z's rise capacitance is 4.5 fF and its fall capacitance 7.4 fF
TEST(WriteLiberty, ThreeStateTablesAreIndexedByTheirEdgesTotalLoad) {
  rove::Library library = sample::library();
  const rove::Cell& cell = library.cells[5];
  rove::WrittenLibrary written = round_trip(library);
  const rove::WrittenPin& z = written.cell("sg13g2_ebufn_2").pin("Z");
  const rove::TimingTables& model = cell.pins[0].arcs[0].tables;
  const rove::WrittenArc& arc = find_arc(z, "A", "");
  for (const auto& [name, offset, surface] :
       {std::tuple<std::string, double, const rove::Surface*>{"cell_rise", 4.5 * fF, &model.cell_rise},
        {"rise_transition", 4.5 * fF, &model.rise_transition},
        {"cell_fall", 7.4 * fF, &model.cell_fall},
        {"fall_transition", 7.4 * fF, &model.fall_transition}}) {
    const rove::LibertyTable& table = arc.tables.at(name);
    ASSERT_EQ(table.index_2.size(), cell.load_grid.size());
    for (size_t j = 0; j < table.index_2.size(); ++j)
      EXPECT_NEAR(table.index_2[j], cell.load_grid[j] + offset, 1e-6 * (cell.load_grid[j] + offset)) << name;
    for (size_t i = 0; i < table.index_1.size(); ++i)
      for (size_t j = 0; j < table.index_2.size(); ++j) {
        double expected = (*surface)(table.index_1[i], table.index_2[j] - offset);
        EXPECT_NEAR(table.values[i][j], expected, 1e-6 * expected) << name << " " << i << "," << j;
      }
  }
  EXPECT_NEAR(find_arc(z, "TE_B", "", "three_state_disable").tables.at("cell_fall").index_2[0], 1 * fF + 7.4 * fF,
              1e-6 * fF);

  // without offsets the tables lie on the cell's grid
  rove::Library plain = library;
  plain.cells[5].pins[0].rise_load_offset = plain.cells[5].pins[0].fall_load_offset = 0;
  rove::WrittenLibrary plain_written = round_trip(plain);
  const rove::LibertyTable& table = find_arc(plain_written.cell("sg13g2_ebufn_2").pin("Z"), "A", "").tables.at("cell_rise");
  EXPECT_NEAR(table.index_2[0], 1 * fF, 1e-6 * fF);
  expect_table_is_model(table, model.cell_rise);
}

TEST(WriteLiberty, FlipFlopGroupArcsAndChecks) {
  rove::Library library = sample::library();
  rove::WrittenLibrary written = round_trip(library);
  const rove::WrittenCell& cell = written.cell("sg13g2_dfrbp_1");
  ASSERT_TRUE(cell.ff.has_value());
  EXPECT_EQ(cell.ff->state, "IQ");
  EXPECT_EQ(cell.ff->inverted_state, "IQN");
  EXPECT_EQ(cell.ff->next_state, "D");
  EXPECT_EQ(cell.ff->clocked_on, "CLK");
  EXPECT_EQ(cell.ff->clear, "!RESET_B");
  EXPECT_TRUE(cell.pin("CLK").clock);
  EXPECT_FALSE(cell.pin("D").clock);

  const rove::WrittenArc& clear = find_arc(cell.pin("Q"), "RESET_B", "", "clear");
  EXPECT_EQ(clear.tables.size(), 2u);
  EXPECT_TRUE(clear.tables.count("cell_fall"));
  EXPECT_TRUE(clear.tables.count("fall_transition"));
  EXPECT_EQ(find_arc(cell.pin("Q_N"), "RESET_B", "", "preset").tables.count("cell_rise"), 1u);

  // a hold below zero stays below zero
  const rove::WrittenArc& hold = find_arc(cell.pin("D"), "CLK", "", "hold_rising");
  EXPECT_TRUE(hold.timing_sense.empty());
  const rove::LibertyTable& hold_rise = hold.tables.at("rise_constraint");
  ASSERT_EQ(hold_rise.index_2.size(), library.constraint_grid.size());
  expect_table_is_model(hold_rise, library.cells[6].pins[3].arcs[1].tables.rise_constraint);
  EXPECT_LT(hold_rise.values[0][0], 0.0);

  const rove::LibertyTable& width = find_arc(cell.pin("CLK"), "CLK", "", "min_pulse_width").tables.at("fall_constraint");
  EXPECT_TRUE(width.index_2.empty());
  ASSERT_EQ(width.values.size(), library.constraint_grid.size());
  EXPECT_NEAR(width.values[1][0], 95 * ps + 0.25 * width.index_1[1], 1e-6 * width.values[1][0]);
}

TEST(WriteLiberty, TablesOnARefinedGridPassTheInterpolationCheck) {
  rove::Library library = sample::library();
  size_t surfaces = 0;
  for (rove::Cell& cell : library.cells) {
    std::vector<rove::GridSurface> own = rove::delay_surfaces(cell);
    ASSERT_FALSE(own.empty()) << cell.name;
    rove::Grid grid = rove::refine_grid(own, cell.slew_grid, cell.load_grid);
    cell.slew_grid = grid.slews;
    cell.load_grid = grid.loads;
    surfaces += own.size();
  }
  rove::WrittenLibrary written = round_trip(library);

  int checked = 0;
  for (const rove::Cell& cell : library.cells)
    for (const rove::Pin& pin : cell.pins) {
      std::vector<rove::TimingArc> arcs = rove::arcs_with_defaults(pin);
      const rove::WrittenPin& read = written.cell(cell.name).pin(pin.name);
      ASSERT_EQ(arcs.size(), read.arcs.size());
      for (size_t k = 0; k < arcs.size(); ++k) {
        if (!read.arcs[k].tables.count("cell_rise") && !read.arcs[k].tables.count("cell_fall")) continue;
        const rove::TimingTables& model = arcs[k].tables;
        for (const auto& [name, surface] : {std::pair<std::string, const rove::Surface*>{"cell_rise", &model.cell_rise},
                                            {"cell_fall", &model.cell_fall},
                                            {"rise_transition", &model.rise_transition},
                                            {"fall_transition", &model.fall_transition}}) {
          if (!*surface) continue;
          double offset = name.find("rise") != std::string::npos ? pin.rise_load_offset : pin.fall_load_offset;
          rove::LibertyTable external = rove::without_load_offset(read.arcs[k].tables.at(name), offset);
          rove::InterpolationCheck check = rove::check_interpolation(external, *surface);
          EXPECT_TRUE(check.pass) << cell.name << " " << pin.name << " " << name << " " << check.worst_ratio;
          ++checked;
        }
      }
    }
  EXPECT_EQ(checked, static_cast<int>(surfaces));
}

TEST(WriteLiberty, RefusesBadModels) {
  auto refused = [](const std::function<void(rove::Library&)>& spoil) {
    rove::Library library = sample::library();
    spoil(library);
    EXPECT_THROW(rove::write_liberty(library), rove::FatalError);
  };
  refused([](rove::Library& l) { l.cells[0].pins[0].max_capacitance = 0; });
  refused([](rove::Library& l) { l.cells[0].pins[0].max_transition = 0; });
  refused([](rove::Library& l) { l.cells[0].pins[0].function = "!Q"; });
  refused([](rove::Library& l) { l.cells[0].pins[0].function = "A B"; });
  refused([](rove::Library& l) { l.cells[0].pins[0].function.clear(); });
  refused([](rove::Library& l) { l.cells[0].pins[1].rise_capacitance = 0; });
  refused([](rove::Library& l) { l.cells[0].pins[1].fall_capacitance_range = {3 * fF, 4 * fF}; });
  refused([](rove::Library& l) { l.cells[0].pins[1].direction = "inout"; });
  refused([](rove::Library& l) { l.cells[0].pins[0].arcs[0].timing_type = "combinatorial"; });
  refused([](rove::Library& l) { l.cells[0].pins[0].arcs[0].timing_sense = "positive"; });
  refused([](rove::Library& l) { l.cells[0].pins[0].arcs[0].related_pin = "B"; });
  refused([](rove::Library& l) { l.cells[0].pins[0].arcs[0].tables.rise_transition = {}; });
  refused([](rove::Library& l) { l.cells[0].pins[0].arcs[0].tables.cell_fall = {}; });
  // a disable arc without its transition, load offsets that are negative, not finite or on a pin that never floats
  refused([](rove::Library& l) { l.cells[5].pins[0].arcs[2].tables.fall_transition = {}; });
  refused([](rove::Library& l) { l.cells[5].pins[0].arcs[2].tables = {}; });
  refused([](rove::Library& l) { l.cells[5].pins[0].rise_load_offset = -0.1 * fF; });
  refused([](rove::Library& l) { l.cells[5].pins[0].fall_load_offset = std::nan(""); });
  refused([](rove::Library& l) { l.cells[0].pins[0].rise_load_offset = 0.1 * fF; });
  refused([](rove::Library& l) { l.cells[0].pins[0].arcs[0].tables = {}; });
  refused([](rove::Library& l) { l.cells[0].pins[0].arcs[0].tables.rise_constraint = sample::constraint(0, 0, 0); });
  refused([](rove::Library& l) { l.cells[0].pins[0].arcs.push_back(l.cells[0].pins[0].arcs[0]); });
  refused([](rove::Library& l) { l.cells[0].area = 0; });
  refused([](rove::Library& l) { l.cells.push_back(l.cells[0]); });
  refused([](rove::Library& l) { l.cells[0].slew_grid.resize(1); });
  refused([](rove::Library& l) { l.cells[2].load_grid = {2 * fF, 1 * fF}; });
  refused([](rove::Library& l) { l.constraint_grid.clear(); });
  refused([](rove::Library& l) { l.header.time_unit = "1 nanosecond"; });
  refused([](rove::Library& l) { l.header.capacitive_load_unit_name = "farad"; });
  refused([](rove::Library& l) { l.voltage = 0; });
  refused([](rove::Library& l) { l.cells.clear(); });
  // side states with a default given as well, a when on an unknown pin, a table in some states only
  refused([](rove::Library& l) {
    rove::TimingArc fallback = l.cells[3].pins[0].arcs[2];
    fallback.when.clear();
    l.cells[3].pins[0].arcs.push_back(fallback);
  });
  refused([](rove::Library& l) { l.cells[3].pins[0].arcs[2].when = "C1&!A2"; });
  refused([](rove::Library& l) { l.cells[3].pins[0].arcs[3].tables.cell_rise = {}; l.cells[3].pins[0].arcs[3].tables.rise_transition = {}; });
  refused([](rove::Library& l) { l.cells[3].pins[0].arcs[2].tables.cell_fall = [](double, double) { return std::nan(""); }; });
  // a delay arc on an input and a constraint with a sense
  refused([](rove::Library& l) { l.cells[6].pins[3].arcs[0].timing_sense = "positive_unate"; });
  refused([](rove::Library& l) { l.cells[6].pins[2].arcs[0].timing_type = "combinational"; });
  refused([](rove::Library& l) { l.cells[6].ff->clocked_on = "CK"; });
}

TEST(ReadWrittenLiberty, RefusesWithTheLineNumber) {
  const std::string text = rove::write_liberty(sample::library());

  std::string no_semicolon = replace_once(text, "area : 3.6;", "area : 3.6");
  expect_refused_at(no_semicolon, line_of(text, "area : 3.6;") + 1, "expected ';'");

  std::string unknown = replace_once(text, "      direction : input;\n", "      direction : input;\n      fanout_load : 1;\n");
  expect_refused_at(unknown, line_of(text, "      direction : input;\n") + 1, "fanout_load");

  // the first row of the first table, up to its second value
  size_t row_start = text.find("\"", text.find("values ( \\\n"));
  size_t second = text.find(", ", row_start) + 2;
  const std::string first_row = text.substr(row_start, text.find(",", second) + 1 - row_start);
  const std::string second_value = text.substr(second, text.find(",", second) + 1 - second);
  std::string short_row = replace_once(text, first_row, "\"" + second_value);
  expect_refused_at(short_row, line_of(text, first_row) - 1, "a row has 6 values for 7");

  std::string garbled = replace_once(text, first_row, "\"0.01x9, " + second_value);
  expect_refused_at(garbled, line_of(text, first_row) - 1, "0.01x9");

  std::string undefined = replace_once(text, "cell_rise (rove_delay_7x7)", "cell_rise (delay_template)");
  expect_refused_at(undefined, line_of(text, "cell_rise (rove_delay_7x7)"), "delay_template");

  std::string twice = replace_once(text, "area : 3.6;", "area : 3.6;\n    area : 3.6;");
  expect_refused_at(twice, line_of(text, "area : 3.6;") + 1, "given twice");

  std::string truncated = text.substr(0, text.find("cell (sg13g2_xor2_1)"));
  try {
    rove::parse_written_liberty(truncated, "written.lib");
    ADD_FAILURE() << "read a truncated library";
  } catch (const rove::FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("not closed"), std::string::npos) << e.what();
  }

  EXPECT_THROW(rove::read_written_liberty("/nonexistent/rove_sg13g2_tt.lib"), rove::FatalError);
}
