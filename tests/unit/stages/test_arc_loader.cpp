#include "cells/arc_files.hpp"
#include "core/error.hpp"
#include "core/io.hpp"
#include "device/device_models.hpp"
#include "stages/stages.hpp"
#include "../scratch_folder.hpp"

#include <gtest/gtest.h>

using namespace rove;

namespace {

CellDescription inverter() {
  CellLibrary library = parse_cell_descriptions(read_text(fs::path(ROVE_SOURCE_DIR) / "cells/sg13g2.toml"), "sg13g2.toml");
  return library.cell("sg13g2_inv_1");
}

// A run under root whose committed device model for ss is in place
RunContext small_run(const fs::path& root) {
  RunContext run;
  run.root = root;
  run.build = run.root / "build";
  run.profile.corners = {{"ss", "ss", 1.08, 125, "", {}}};
  run.model_hash = sha256_hex("kit models");
  run.simulator_hash = sha256_hex("kit spiceinit and ngspice-45");
  run.decks_hash = sha256_hex("decks");
  run.kit.cell_spice = run.root / "kit/sg13g2_stdcell.spice";
  write_text_atomic(run.kit.cell_spice, ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n");

  // the cell's load range comes from the max_capacitance of the profile's header library
  run.kit.liberty_dir = run.root / "kit";
  run.profile.header_lib = "header";
  write_text_atomic(run.kit.liberty_dir / "header.lib",
                    "library (header) {\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
                    "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n"
                    "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  input_threshold_pct_fall : 50;\n"
                    "  input_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n"
                    "  output_threshold_pct_rise : 50;\n  slew_derate_from_library : 1;\n"
                    "  slew_lower_threshold_pct_fall : 20;\n  slew_lower_threshold_pct_rise : 20;\n"
                    "  slew_upper_threshold_pct_fall : 80;\n  slew_upper_threshold_pct_rise : 80;\n"
                    "  cell (sg13g2_inv_1) {\n    pin (Y) { direction : output; max_capacitance : 0.3; }\n  }\n}\n");
  std::string stamp = fit_stamp(device_stamp(run, run.profile.corners[0]), FitOptions{});
  write_json_atomic(run.root / "models/ss/devices.json", json{{"stamp", stamp}, {"devices", json::array()}});
  return run;
}

std::string expected_stamp(const RunContext& run, const CellDescription& cell) {
  std::string devices = fit_stamp(device_stamp(run, run.profile.corners[0]), FitOptions{});
  return arc_stamp(devices, cell, sha256_hex(read_text(run.kit.cell_spice)), cell_range(kLoadGreatest));
}

json arc_model(double a0) {
  SurfaceCoefficients surface;
  surface.base = {a0, 1.0, 0, 0.5, 0, 0, 0, 0, 0};
  SurfaceDevice device{1.08, 30e-6, 0.38};
  LogRange range{kSlewLeast, kSlewGreatest, kLoadLeast, kLoadGreatest};
  return model_json(device, device, range, &surface, &surface, &surface, &surface);
}

json cell_file(const std::string& stamp, bool complete, double a0, double capacitance) {
  json range = {{"value", capacitance}, {"least", capacitance}, {"greatest", capacitance}};
  return {{"stamp", stamp},
          {"cell", "sg13g2_inv_1"},
          {"complete", complete},
          {"arcs", json::array({{{"key", "A->Y"}, {"name", "A->Y"}, {"model", arc_model(a0)}}})},
          {"pins", json::array({{{"pin", "A"}, {"rise", range}, {"fall", range}}})}};
}

}  // namespace

TEST(ArcStamp, FollowsTheDeviceFitTheCellAndTheNetlist) {
  CellDescription cell = inverter();
  const LogRange range = cell_range(kLoadGreatest);
  std::string stamp = arc_stamp("devices", cell, "netlist", range);
  EXPECT_EQ(stamp, arc_stamp("devices", cell, "netlist", range));
  EXPECT_NE(stamp, arc_stamp("other devices", cell, "netlist", range));
  EXPECT_NE(stamp, arc_stamp("devices", cell, "other netlist", range));
  CellDescription changed = cell;
  changed.pins[0].function = "A";
  EXPECT_NE(stamp, arc_stamp("devices", changed, "netlist", range));
}

TEST(ArcStamp, FollowsTheLoadRangeAndTheMultiStageForm) {
  CellDescription cell = inverter();
  std::string stamp = arc_stamp("devices", cell, "netlist", cell_range(kLoadGreatest));
  EXPECT_NE(stamp, arc_stamp("devices", cell, "netlist", cell_range(2.4e-12)));
  CellDescription multi = cell;
  multi.multi_stage = true;
  EXPECT_NE(stamp, arc_stamp("devices", multi, "netlist", cell_range(kLoadGreatest)));
}

// The CI sample names arcs per corner; the sample must not enter the stamp, or the fresh
// sample could never be compared with the committed model
TEST(ArcStamp, DoesNotDependOnTheCornerSample) {
  test::ScratchFolder root("arc_loader");
  RunContext run = small_run(root);
  RunContext sampled = run;
  sampled.profile.corners[0].arcs = {"sg13g2_inv_1 A->Y"};
  EXPECT_EQ(device_stamp(run, run.profile.corners[0]), device_stamp(sampled, sampled.profile.corners[0]));
}

TEST(CellModelLoader, ServesTheCommittedModelWhereNoFreshOneIs) {
  test::ScratchFolder root("arc_loader");
  RunContext run = small_run(root);
  CellDescription cell = inverter();
  const Corner& corner = run.profile.corners[0];
  EXPECT_THROW(load_cell_model(run, corner, cell), FatalError);

  write_json_atomic(run.root / "models/ss/sg13g2_inv_1.json", cell_file(expected_stamp(run, cell), true, 5e-12, 2e-15));
  EXPECT_EQ(load_cell_model(run, corner, cell)["pins"][0]["rise"]["value"], 2e-15);
}

TEST(CellModelLoader, PutsAFreshSampleInPlaceOfItsCommittedArcs) {
  test::ScratchFolder root("arc_loader");
  RunContext run = small_run(root);
  CellDescription cell = inverter();
  const Corner& corner = run.profile.corners[0];
  std::string stamp = expected_stamp(run, cell);
  write_json_atomic(run.root / "models/ss/sg13g2_inv_1.json", cell_file(stamp, true, 5e-12, 2e-15));

  json part = cell_file(stamp, false, 6e-12, 3e-15);
  write_json_atomic(run.build / "arcs/ss/sg13g2_inv_1.json", part);
  json merged = load_cell_model(run, corner, cell);
  EXPECT_EQ(merged["arcs"].size(), 1u);
  EXPECT_EQ(merged["arcs"][0]["model"]["delay"]["rise"]["base"][0], 6e-12);
  EXPECT_EQ(merged["pins"][0]["rise"]["value"], 3e-15);

  json whole = cell_file(stamp, true, 7e-12, 4e-15);
  write_json_atomic(run.build / "arcs/ss/sg13g2_inv_1.json", whole);
  EXPECT_EQ(load_cell_model(run, corner, cell)["pins"][0]["rise"]["value"], 4e-15);
}

// An arc file made from other device fits is refused, fresh or committed, never passed over
TEST(CellModelLoader, RefusesAnArcFileFromOtherDeviceFits) {
  test::ScratchFolder root("arc_loader");
  RunContext run = small_run(root);
  CellDescription cell = inverter();
  const Corner& corner = run.profile.corners[0];
  std::string other = arc_stamp("device fits of another model card", cell, sha256_hex(read_text(run.kit.cell_spice)),
                                cell_range(kLoadGreatest));

  write_json_atomic(run.root / "models/ss/sg13g2_inv_1.json", cell_file(other, true, 5e-12, 2e-15));
  try {
    load_cell_model(run, corner, cell);
    ADD_FAILURE() << "a committed arc file from other device fits was served";
  } catch (const FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("rove-bench run profiles/sg13g2.toml --release"), std::string::npos) << e.what();
  }

  write_json_atomic(run.root / "models/ss/sg13g2_inv_1.json", cell_file(expected_stamp(run, cell), true, 5e-12, 2e-15));
  write_json_atomic(run.build / "arcs/ss/sg13g2_inv_1.json", cell_file(other, true, 5e-12, 2e-15));
  EXPECT_THROW(load_cell_model(run, corner, cell), FatalError);
}

TEST(CellModelLoader, RefusesAGarbledArcFile) {
  test::ScratchFolder root("arc_loader");
  RunContext run = small_run(root);
  CellDescription cell = inverter();
  const Corner& corner = run.profile.corners[0];
  fs::path committed = run.root / "models/ss/sg13g2_inv_1.json";

  write_text_atomic(committed, "{\"stamp\": ");
  EXPECT_THROW(load_cell_model(run, corner, cell), FatalError);

  json garbled = cell_file(expected_stamp(run, cell), true, 5e-12, 2e-15);
  garbled["arcs"][0]["model"]["delay"]["rise"]["correction"] = json::array({1, 2});
  write_json_atomic(committed, garbled);
  EXPECT_THROW(load_cell_model(run, corner, cell), FatalError);

  json no_pins = cell_file(expected_stamp(run, cell), true, 5e-12, 2e-15);
  no_pins.erase("pins");
  write_json_atomic(committed, no_pins);
  EXPECT_THROW(load_cell_model(run, corner, cell), FatalError);
}
