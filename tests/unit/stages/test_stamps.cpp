#include "core/error.hpp"
#include "core/io.hpp"
#include "core/kit.hpp"
#include "device/device_models.hpp"
#include "stages/stages.hpp"
#include "../scratch_folder.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <unistd.h>

using namespace rove;

namespace {

RunContext small_run() {
  RunContext run;
  run.profile.simulator_options = {};
  run.profile.corners = {{"ss", "ss", 1.08, 125, "", {}}};
  run.model_hash = sha256_hex("kit models");
  run.simulator_hash = sha256_hex("kit spiceinit and ngspice-45");
  run.decks_hash = sha256_hex("decks");
  return run;
}

}  // namespace

// a drop with other models makes every earlier file stale
TEST(Stamps, DeviceStampFollowsModelsCornerAndOptions) {
  RunContext run = small_run();
  const Corner& corner = run.profile.corners[0];
  std::string kit = device_stamp(run, corner);
  EXPECT_EQ(kit, device_stamp(run, corner));

  RunContext drop = run;
  drop.model_hash = sha256_hex("dropped models");
  EXPECT_NE(kit, device_stamp(drop, corner));

  RunContext options = run;
  options.profile.simulator_options = {"reltol=1e-4"};
  EXPECT_NE(kit, device_stamp(options, corner));

  Corner hotter = corner;
  hotter.temp = 124;
  EXPECT_NE(kit, device_stamp(run, hotter));
}

// second review, case 1: an old ss file from other models is refused
TEST(Stamps, StaleFileIsRefusedAndCurrentOneRead) {
  RunContext run = small_run();
  const Corner& corner = run.profile.corners[0];
  test::ScratchFolder folder("stamps_stale");
  fs::path file = folder / "ss.json";

  RunContext old_models = run;
  old_models.model_hash = sha256_hex("last release models");
  write_json_atomic(file, json{{"stamp", device_stamp(old_models, corner)}, {"devices", json::object()}});
  EXPECT_THROW(read_stage_file(file, device_stamp(run, corner)), FatalError);

  write_json_atomic(file, json{{"stamp", device_stamp(run, corner)}, {"devices", json::object()}});
  EXPECT_NO_THROW(read_stage_file(file, device_stamp(run, corner)));
}

TEST(Stamps, MissingUnstampedOrGarbledFileIsRefused) {
  RunContext run = small_run();
  std::string stamp = device_stamp(run, run.profile.corners[0]);
  test::ScratchFolder folder("stamps_garbled");
  EXPECT_THROW(read_stage_file(folder / "absent.json", stamp), FatalError);

  write_json_atomic(folder / "unstamped.json", json{{"devices", json::object()}});
  EXPECT_THROW(read_stage_file(folder / "unstamped.json", stamp), FatalError);

  write_text_atomic(folder / "garbled.json", "{\"stamp\": ");
  EXPECT_THROW(read_stage_file(folder / "garbled.json", stamp), FatalError);
}

// a miss passes the stage only when signoff/pending holds its key
TEST(Missing, ListedKeyPassesAndUnlistedOneFails) {
  RunContext run = small_run();
  test::ScratchFolder root("stamps_pending");
  run.root = root;
  run.build = run.root / "build";
  write_text_atomic(run.root / "signoff/pending",
                    "rove:liberty:sg13g2_inv_1/ss/present   arc missed by 6%\n# a comment line\n");

  EXPECT_EQ(report_missing(run, "arcs", {}), 0);
  EXPECT_EQ(report_missing(run, "arcs", {{"rove:liberty:sg13g2_inv_1/ss/present", "6%"}}), 0);
  EXPECT_EQ(report_missing(run, "arcs", {{"rove:liberty:sg13g2_inv_1/tt/present", "6%"}}), 1);
  EXPECT_EQ(report_missing(run, "arcs",
                           {{"rove:liberty:sg13g2_inv_1/ss/present", "6%"},
                            {"rove:liberty:sg13g2_nand2_1/ss/present", "7%"}}),
            1);
  EXPECT_TRUE(fs::exists(run.build / "reports/missing-arcs.md"));
}

TEST(Missing, NoPendingFileListsNothing) {
  RunContext run = small_run();
  test::ScratchFolder root("stamps_no_pending");
  run.root = root;
  run.build = run.root / "build";
  EXPECT_EQ(report_missing(run, "devices", {{"rove:liberty:ss/present", "fit missed"}}), 1);
}

namespace {

// The rove-bench executable that ROVE_BENCH names (ctest sets it), else the one next to this
// test binary in the build folder; empty, with the reason, when neither is there
fs::path rove_bench(std::string& why) {
  auto runnable = [](const fs::path& path) { return fs::is_regular_file(path) && ::access(path.c_str(), X_OK) == 0; };
  if (const char* named = std::getenv("ROVE_BENCH"); named && *named) {
    if (runnable(named)) return named;
    why = std::string("ROVE_BENCH names ") + named + ", which is no executable file";
    return {};
  }
  fs::path beside = fs::read_symlink("/proc/self/exe").parent_path() / "rove-bench";
  if (runnable(beside)) return beside;
  why = "ROVE_BENCH is not set and there is no executable rove-bench next to the test binary (" + beside.string() +
        "); build rove-bench there or set ROVE_BENCH to it";
  return {};
}

fs::path copy_of(const fs::path& file, const fs::path& folder) {
  fs::create_directories(folder);
  fs::copy_file(file, folder / file.filename(), fs::copy_options::overwrite_existing);
  return folder / file.filename();
}

}  // namespace

// A changed model file, a changed .spiceinit and a changed option each give another stamp
TEST(Stamps, ChangedModelFileSpiceinitOrOptionChangesTheStamp) {
  ::setenv("PDK", "ihp-sg13g2", 1);
  Kit kit = open_kit();
  test::ScratchFolder folder("stamps_changed");
  fs::path models = folder / "models";
  copy_of(kit.models / "cornerMOSlv.lib", models);
  copy_of(kit.models / "sg13g2_moslv_parm.lib", models);
  fs::path spiceinit = copy_of(kit.spiceinit, folder / "init");

  RunContext run = small_run();
  run.model_hash = hash_folder(models);
  run.simulator_hash = simulator_hash(spiceinit, "ngspice-45");
  const Corner& corner = run.profile.corners[0];
  std::string stamp = device_stamp(run, corner);

  // the same files under another folder give the same stamp
  fs::path moved = folder / "moved";
  fs::create_directories(moved / "models");
  fs::copy(models, moved / "models", fs::copy_options::recursive);
  RunContext elsewhere = run;
  elsewhere.model_hash = hash_folder(moved / "models");
  EXPECT_EQ(stamp, device_stamp(elsewhere, corner));

  write_text_atomic(models / "sg13g2_moslv_parm.lib", read_text(models / "sg13g2_moslv_parm.lib") + "\n* edited\n");
  RunContext model = run;
  model.model_hash = hash_folder(models);
  EXPECT_NE(stamp, device_stamp(model, corner));

  write_text_atomic(spiceinit, read_text(spiceinit) + "\noption klu\n");
  RunContext init = run;
  init.simulator_hash = simulator_hash(spiceinit, "ngspice-45");
  EXPECT_NE(stamp, device_stamp(init, corner));

  RunContext version = run;
  version.simulator_hash = simulator_hash(copy_of(kit.spiceinit, folder / "init2"), "ngspice-46");
  EXPECT_NE(stamp, device_stamp(version, corner));

  RunContext option = run;
  option.profile.simulator_options = {"reltol=1e-4"};
  EXPECT_NE(stamp, device_stamp(option, corner));

  EXPECT_THROW(hash_folder(folder / "absent"), FatalError);
}

// The kit hash reads the files by name and content wherever they lie, and changes with the
// model folder, the netlist and the header Liberty
TEST(Stamps, KitHashFollowsTheKitFilesNotTheirFolder) {
  ::setenv("PDK", "ihp-sg13g2", 1);
  RunContext run = small_run();
  run.kit = open_kit();
  run.profile.header_lib = "sg13g2_stdcell_typ_1p20V_25C";
  std::string kit = kit_hash(run);
  EXPECT_EQ(kit.size(), 64u);

  test::ScratchFolder folder("stamps_kit");
  RunContext moved = run;
  moved.kit.cell_spice = copy_of(run.kit.cell_spice, folder / "spice");
  moved.kit.cell_cdl = copy_of(run.kit.cell_cdl, folder / "cdl");
  moved.kit.cell_lef = copy_of(run.kit.cell_lef, folder / "lef");
  moved.kit.liberty_dir = folder / "lib";
  copy_of(run.kit.liberty(run.profile.header_lib), moved.kit.liberty_dir);
  EXPECT_EQ(kit_hash(moved), kit);

  RunContext models = run;
  models.model_hash = sha256_hex("dropped models");
  EXPECT_NE(kit_hash(models), kit);

  write_text_atomic(moved.kit.cell_spice, read_text(moved.kit.cell_spice) + "\n* edited\n");
  EXPECT_NE(kit_hash(moved), kit);

  RunContext header = run;
  header.kit.liberty_dir = moved.kit.liberty_dir;
  fs::path copied = header.kit.liberty(header.profile.header_lib);
  write_text_atomic(copied, read_text(copied) + "\n/* edited */\n");
  EXPECT_NE(kit_hash(header), kit);

  RunContext absent = run;
  absent.kit.cell_lef = folder / "absent.lef";
  EXPECT_THROW(kit_hash(absent), FatalError);
}

// second review, case 1: a corner whose sweeps fail keeps no file from an earlier run,
// while a corner that runs is written with its stamp
TEST(DevicesStage, FailedCornerLeavesNoOldFile) {
  std::string why;
  fs::path executable = rove_bench(why);
  ASSERT_FALSE(executable.empty()) << why;
  ::setenv("PDK", "ihp-sg13g2", 1);

  RunContext run;
  test::ScratchFolder root("stamps_devices");
  run.root = root;
  run.build = run.root / "build";
  run.kit = open_kit();
  run.profile.corners = {{"tt", "tt", 1.2, 25, "", {}}, {"ss", "ss", 1.08, 125, "", {}}};

  // tt's section defines no device, so its decks do not load; ss loads the kit's section
  run.model_dir = run.root / "models";
  write_text_atomic(run.model_dir / "cornerMOSlv.lib",
                    ".LIB mos_tt\n.param nothing=0\n.ENDL mos_tt\n\n"
                    ".LIB mos_ss\n.lib " + (run.kit.models / "cornerMOSlv.lib").string() + " mos_ss\n.ENDL mos_ss\n");
  run.model_hash = hash_folder(run.model_dir);
  run.simulator_hash = simulator_hash(run.kit.spiceinit, "ngspice-45");
  run.decks_hash = hash_folder(fs::path(ROVE_SOURCE_DIR) / "decks");
  run.pool.executable = executable;
  run.pool.run_root = run.build / "run";
  run.pool.cache_dir = run.build / "cache";
  run.pool.decks_dir = fs::path(ROVE_SOURCE_DIR) / "decks";
  run.pool.spiceinit = run.kit.spiceinit;
  run.pool.model_dir = run.model_dir;
  run.pool.workers = 2;

  fs::path old_tt = run.build / "devices/tt.sweeps.json";
  write_json_atomic(old_tt, json{{"stamp", device_stamp(run, run.profile.corners[0])}, {"devices", json::array()}});

  run.command = "rove-bench run test --release";
  DevicesOutcome first = stage_devices(run, true);
  ASSERT_EQ(first.missing.size(), 1u) << first.missing[0].reason;
  EXPECT_EQ(first.missing[0].key, "rove-bench:devices:tt");
  EXPECT_NE(first.missing[0].reason.find("tt/devices/"), std::string::npos) << first.missing[0].reason;
  EXPECT_TRUE(first.failures.empty());
  EXPECT_FALSE(fs::exists(old_tt));

  json ss = read_stage_file(run.build / "devices/ss.sweeps.json", device_stamp(run, run.profile.corners[1]));
  EXPECT_EQ(ss["devices"].size(), 4u);
  EXPECT_EQ(ss["devices"][0]["vgs"].size(), 45u);

  // the release run wrote the committed model, and a second run reproduces it
  json model = load_committed(run.root / "models/ss/devices.json",
                              fit_stamp(device_stamp(run, run.profile.corners[1]), FitOptions{}));
  EXPECT_EQ(model["generated_by"], "rove-bench run test --release");
  EXPECT_EQ(model["devices"].size(), 2u);
  run.command = "rove-bench run test";
  DevicesOutcome second = stage_devices(run, false);
  EXPECT_TRUE(second.failures.empty()) << second.failures[0];
  EXPECT_EQ(load_device_model(run, run.profile.corners[1])["generated_by"], "rove-bench run test");
}

// A committed model from other inputs is refused with the run that makes it again, and the
// loader serves the committed model where the run made no fresh one
TEST(DeviceModels, LoaderRefusesAStaleCommittedModel) {
  RunContext run = small_run();
  test::ScratchFolder root("stamps_loader");
  run.root = root;
  run.build = run.root / "build";
  const Corner& corner = run.profile.corners[0];
  std::string stamp = fit_stamp(device_stamp(run, corner), FitOptions{});

  EXPECT_THROW(load_device_model(run, corner), FatalError);
  write_json_atomic(run.root / "models/ss/devices.json", json{{"stamp", stamp}, {"devices", json::array()}});
  EXPECT_EQ(load_device_model(run, corner)["stamp"], stamp);

  RunContext newer = run;
  newer.simulator_hash = sha256_hex("kit spiceinit and ngspice-46");
  try {
    load_device_model(newer, corner);
    ADD_FAILURE() << "a stale committed model was served";
  } catch (const FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("rove-bench run profiles/sg13g2.toml --release"), std::string::npos) << e.what();
  }

  // a stale fresh file is refused too, never passed over for the committed one
  write_json_atomic(run.build / "devices/ss.json", json{{"stamp", "other"}, {"devices", json::array()}});
  EXPECT_THROW(load_device_model(run, corner), FatalError);
}
