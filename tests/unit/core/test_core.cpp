#include "core/error.hpp"
#include "core/io.hpp"
#include "core/kit.hpp"
#include "core/parallel.hpp"
#include "core/profile.hpp"
#include "../scratch_folder.hpp"

#include <gtest/gtest.h>

#include <atomic>
#include <cstdlib>
#include <stdexcept>
#include <vector>

using namespace rove;

namespace {

std::string profile_with(const std::string& corner_lines, const std::string& top = "") {
  return "name = \"test\"\nheader_lib = \"sg13g2_stdcell_typ_1p20V_25C\"\ncells = [\"sg13g2_inv_1\"]\n" + top +
         "[[corner]]\nname = \"c\"\nprocess = \"tt\"\n" + corner_lines;
}

std::string refusal(const std::string& text) {
  try {
    parse_profile(text, "test.toml");
  } catch (const FatalError& e) {
    return e.what();
  }
  return "";
}

}  // namespace

// temperature limits
TEST(Profile, TemperatureAtBothLimitsIsAccepted) {
  EXPECT_EQ(parse_profile(profile_with("vdd = 1.2\ntemp = 125\n"), "t").corners[0].temp, 125);
  EXPECT_EQ(parse_profile(profile_with("vdd = 1.2\ntemp = -40\n"), "t").corners[0].temp, -40);
}

TEST(Profile, TemperatureOf126IsRefusedWithTheRange) {
  std::string message = refusal(profile_with("vdd = 1.2\ntemp = 126\n"));
  EXPECT_NE(message.find("-40 to 125 C"), std::string::npos) << message;
}

TEST(Profile, TemperatureOfMinus41IsRefused) {
  EXPECT_NE(refusal(profile_with("vdd = 1.2\ntemp = -41\n")), "");
}

// keys and values
TEST(Profile, UnknownKeyIsRefusedByName) {
  std::string message = refusal(profile_with("vdd = 1.2\ntemp = 25\nslope = 3\n"));
  EXPECT_NE(message.find("'slope'"), std::string::npos) << message;
  EXPECT_NE(refusal(profile_with("vdd = 1.2\ntemp = 25\n", "colour = \"red\"\n")).find("'colour'"),
            std::string::npos);
}

TEST(Profile, UnknownProcessIsRefusedWithTheAllowedOnes) {
  std::string text = profile_with("vdd = 1.2\ntemp = 25\n");
  text.replace(text.find("\"tt\""), 4, "\"xx\"");
  std::string message = refusal(text);
  EXPECT_NE(message.find("tt, ss, ff, sf, fs"), std::string::npos) << message;
}

TEST(Profile, MissingTemperatureAndGarbledTomlAreRefused) {
  EXPECT_NE(refusal(profile_with("vdd = 1.2\n")), "");
  EXPECT_NE(refusal("name = \n"), "");
}

TEST(Profile, KitLibraryIsOptionalPerCorner) {
  Profile profile = parse_profile(profile_with("vdd = 1.2\ntemp = 85\n"), "t");
  EXPECT_EQ(profile.corners[0].kit_lib, "");
  EXPECT_EQ(profile.header_lib, "sg13g2_stdcell_typ_1p20V_25C");
}

TEST(Profile, CornerSampleNamesArcsOrIsLeftOut) {
  Profile every = parse_profile(profile_with("vdd = 1.2\ntemp = 25\n"), "t");
  EXPECT_TRUE(every.corners[0].arcs.empty());
  Profile sampled = parse_profile(profile_with("vdd = 1.2\ntemp = 25\narcs = [\"sg13g2_inv_1 A->Y\"]\n"), "t");
  EXPECT_EQ(sampled.corners[0].arcs, std::vector<std::string>{"sg13g2_inv_1 A->Y"});
  EXPECT_NE(refusal(profile_with("vdd = 1.2\ntemp = 25\narcs = []\n")).find("'arcs' names no arc"), std::string::npos);
  EXPECT_NE(refusal(profile_with("vdd = 1.2\ntemp = 25\narcs = [1]\n")).find("'arcs'"), std::string::npos);
}

TEST(Profile, ShippedProfilesLoad) {
  for (const char* name : {"profiles/sg13g2.toml", "profiles/ci.toml"})
    EXPECT_NO_THROW(load_profile(fs::path(ROVE_SOURCE_DIR) / name)) << name;
}

// kit
TEST(Kit, MadeUpKitNameIsRefused) {
  try {
    open_kit("/opt/pdk", "nokit");
    FAIL() << "nokit was accepted";
  } catch (const FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("nokit"), std::string::npos);
  }
}

TEST(Kit, KitUnderAFolderWithoutItIsRefused) {
  test::ScratchFolder empty("core_kit");
  EXPECT_THROW(open_kit(empty, kKitName), FatalError);
}

TEST(Kit, InstalledKitOpens) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT must name the kit folder";
  Kit kit = open_kit(root, kKitName);
  EXPECT_TRUE(fs::exists(kit.models / "cornerMOSlv.lib"));
  EXPECT_THROW(kit.liberty("sg13g2_stdcell_nokit"), FatalError);
}

// files
TEST(Io, GarbledJsonFailsNamingTheFile) {
  test::ScratchFolder folder("core_io");
  write_text_atomic(folder / "bad.json", "{\"a\": ");
  try {
    read_json(folder / "bad.json");
    FAIL() << "garbled json was read";
  } catch (const FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("bad.json"), std::string::npos);
  }
  EXPECT_THROW(read_json(folder / "absent.json"), FatalError);
}

TEST(Io, AtomicWriteLeavesNoTemporaryFile) {
  test::ScratchFolder folder("core_atomic");
  write_json_atomic(folder / "a.json", json{{"x", 1}});
  int files = 0;
  for (const auto& entry : fs::directory_iterator(folder)) files += entry.is_regular_file();
  EXPECT_EQ(files, 1);
  EXPECT_EQ(read_json(folder / "a.json")["x"], 1);
}

TEST(Io, TemplateReplacesOnlyGivenNames) {
  std::string deck = render_template("v1 a 0 {vdd}\n.param t={tramp/2}\n", json{{"vdd", "1.2"}});
  EXPECT_EQ(deck, "v1 a 0 1.2\n.param t={tramp/2}\n");
}

TEST(Io, Sha256OfKnownText) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

// parallel work
TEST(ForEachIndex, RunsEveryIndexOnceOnMoreIndicesThanThreads) {
  std::vector<std::atomic<int>> calls(37);
  for_each_index(calls.size(), 4, [&](size_t k) { ++calls[k]; });
  for (size_t k = 0; k < calls.size(); ++k) EXPECT_EQ(calls[k].load(), 1) << k;
  for_each_index(0, 4, [&](size_t) { FAIL() << "no index to run"; });
}

TEST(ForEachIndex, ThrowsAgainAfterEveryIndexRan) {
  std::atomic<int> done{0};
  EXPECT_THROW(for_each_index(10, 3,
                              [&](size_t k) {
                                ++done;
                                if (k == 4) throw std::runtime_error("index 4");
                              }),
               std::runtime_error);
  EXPECT_EQ(done.load(), 10);
}
