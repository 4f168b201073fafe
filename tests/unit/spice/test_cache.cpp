#include "spice/cache.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "fixture.hpp"

#include <gtest/gtest.h>

namespace rove::spice {
namespace {

using namespace testing;

// A copy of the small include tree, so files can be changed freely
struct CacheKeyTest : ::testing::Test {
  test::ScratchFolder tree{"spice_tree"};
  Job job = rc_job("tree/point", 10e-15);

  void SetUp() override {
    fs::copy(cases_dir() / "tree", tree, fs::copy_options::recursive | fs::copy_options::overwrite_existing);
    ::setenv("ROVE_TREE", tree.path().c_str(), 1);
  }

  std::string key() {
    return cache_key(read_text(tree / "top.sp"), tree, tree / "spiceinit", {"option reltol=1e-4"},
                     "ngspice-45", job, 1);
  }
  void append(const fs::path& file, const std::string& text) {
    write_text_atomic(tree / file, read_text(tree / file) + text);
  }
};

TEST_F(CacheKeyTest, StableForSameInputs) { EXPECT_EQ(key(), key()); }

TEST_F(CacheKeyTest, NestedIncludeContentChangesKey) {
  std::string before = key();
  append("search/nested.inc", "* one more line\n");
  EXPECT_NE(key(), before);
}

TEST_F(CacheKeyTest, SelectedSectionIncludeChangesKey) {
  std::string before = key();
  append("lib/typical.inc", ".param extra=1\n");
  EXPECT_NE(key(), before);
}

TEST_F(CacheKeyTest, OtherSectionIncludeLeavesKey) {
  std::string before = key();
  append("lib/slow.inc", ".param extra=1\n");
  EXPECT_EQ(key(), before);
}

TEST_F(CacheKeyTest, SpiceinitAndOsdiChangeKey) {
  std::string before = key();
  append("spiceinit", "set ngbehavior=hsa\n");
  std::string after_spiceinit = key();
  EXPECT_NE(after_spiceinit, before);
  append("fake.osdi", "rebuilt\n");
  EXPECT_NE(key(), after_spiceinit);
}

TEST_F(CacheKeyTest, PointAndVersionsChangeKey) {
  std::string before = key();
  std::string deck = read_text(tree / "top.sp");
  EXPECT_NE(cache_key(deck, tree, tree / "spiceinit", {}, "ngspice-45", job, 1), before);
  EXPECT_NE(cache_key(deck, tree, tree / "spiceinit", {"option reltol=1e-4"}, "ngspice-44", job, 1), before);
  EXPECT_NE(cache_key(deck, tree, tree / "spiceinit", {"option reltol=1e-4"}, "ngspice-45", job, 2), before);
  job.alters[0].values[0] = 11e-15;
  EXPECT_NE(key(), before);
  job.alters[0].values[0] = 10e-15;
  EXPECT_EQ(key(), before);
  job.id = "another/name";
  EXPECT_EQ(key(), before);
  job.context = {{"edge", "rise"}};
  EXPECT_NE(key(), before);
}

// ngspice looks on the sourcepath before the including file's folder
TEST_F(CacheKeyTest, SourcepathComesBeforeIncludingFolder) {
  write_text_atomic(tree / "search/typical.inc", ".param rtyp=5k\n");
  std::string before = key();
  append("lib/typical.inc", ".param unused=1\n");
  EXPECT_EQ(key(), before);
  append("search/typical.inc", ".param used=1\n");
  EXPECT_NE(key(), before);
}

TEST_F(CacheKeyTest, MissingFilesAreFatal) {
  fs::remove(tree / "search/nested.inc");
  EXPECT_THROW(key(), FatalError);
}

TEST_F(CacheKeyTest, MissingSectionIsFatal) {
  write_text_atomic(tree / "top.sp", "include tree\n.lib lib/corners.lib nokit\n.end\n");
  EXPECT_THROW(key(), FatalError);
}

TEST_F(CacheKeyTest, MissingOsdiIsFatal) {
  fs::remove(tree / "fake.osdi");
  EXPECT_THROW(key(), FatalError);
}

TEST_F(CacheKeyTest, UnsetVariableIsFatal) {
  ::unsetenv("ROVE_TREE");
  EXPECT_THROW(key(), FatalError);
}

TEST_F(CacheKeyTest, AbsoluteIncludeIsUsedAsItIs) {
  write_text_atomic(tree / "top.sp", "include tree\n.include " + (tree / "lib/slow.inc").string() + "\n.end\n");
  std::string before = key();
  append("lib/slow.inc", "* changed\n");
  EXPECT_NE(key(), before);
  write_text_atomic(tree / "top.sp", "include tree\n.include " + (tree / "lib/none.inc").string() + "\n.end\n");
  EXPECT_THROW(key(), FatalError);
}

TEST(CacheKitTest, KitInverterDeckHashes) {
  fs::path spiceinit = kit_spiceinit();
  ASSERT_FALSE(spiceinit.empty());
  fs::path models = spiceinit.parent_path() / "models";
  Job job = rc_job("tt/inv", 10e-15);
  job.deck = "inv_tt.sp";
  std::string deck = render_template(read_text(cases_dir() / "inv_tt.sp"), {{"tag", "key"}});
  std::string key = cache_key(deck, models, spiceinit, {}, "ngspice-45", job, 1);
  EXPECT_EQ(key.size(), 64u);
  EXPECT_EQ(osdi_files(spiceinit).size(), 4u);

  std::string nokit = deck;
  nokit.replace(nokit.find("mos_tt"), 6, "mos_nokit");
  EXPECT_THROW(cache_key(nokit, models, spiceinit, {}, "ngspice-45", job, 1), FatalError);
}

// store
struct CacheStoreTest : ::testing::Test {
  test::ScratchFolder dir{"spice_cache"};
  std::string key = sha256_hex("point");
};

TEST_F(CacheStoreTest, PutThenGet) {
  Cache cache(dir);
  EXPECT_FALSE(cache.get(key));
  cache.put(key, {{"delay", 1.5e-11}});
  ASSERT_TRUE(cache.get(key));
  EXPECT_EQ((*cache.get(key))["delay"], 1.5e-11);
  EXPECT_TRUE(fs::is_regular_file(dir / key.substr(0, 2) / (key + ".json")));
}

TEST_F(CacheStoreTest, GarbledFileIsAMissAndIsRewritten) {
  Cache cache(dir);
  fs::path file = dir / key.substr(0, 2) / (key + ".json");
  write_text_atomic(file, "{\"key\": \"" + key + "\", \"values\": {\"delay\": 1.5e-");
  EXPECT_FALSE(cache.get(key));
  cache.put(key, {{"delay", 2e-11}});
  ASSERT_TRUE(cache.get(key));
  EXPECT_EQ((*cache.get(key))["delay"], 2e-11);
}

TEST_F(CacheStoreTest, FileHoldingAnotherKeyIsAMiss) {
  Cache cache(dir);
  std::string other = sha256_hex("other point");
  write_json_atomic(dir / key.substr(0, 2) / (key + ".json"), {{"key", other}, {"values", 1}});
  EXPECT_FALSE(cache.get(key));
  write_json_atomic(dir / key.substr(0, 2) / (key + ".json"), {{"key", key}});
  EXPECT_FALSE(cache.get(key));
}

TEST_F(CacheStoreTest, KeyThatIsNoHashIsRefused) {
  Cache cache(dir);
  EXPECT_THROW(cache.get("../escape"), FatalError);
  EXPECT_THROW(cache.put(key.substr(1), 1), FatalError);
}

}  // namespace
}  // namespace rove::spice
