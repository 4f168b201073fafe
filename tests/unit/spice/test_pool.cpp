#include "spice/pool.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "fixture.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <iostream>

namespace rove::spice {
namespace {

using namespace testing;

Measurements test_measurements() {
  Measurements measurements;
  measurements["rc_delay"] = {1, [](const Job& job, const Result& result) {
                                const auto& time = result.vectors.at("time");
                                double in = crossing(time, result.vectors.at("v(in)"), 0.5, true);
                                double out = crossing(time, result.vectors.at("v(out)"), 0.5, true);
                                if (!std::isfinite(in) || !std::isfinite(out))
                                  throw PointError(job.id + ": no 50% crossing");
                                return nlohmann::json{{"delay", out - in}};
                              }};
  measurements["abort"] = {1, [](const Job&, const Result&) -> nlohmann::json { std::abort(); }};
  return measurements;
}

// The pool starts workers as EXECUTABLE worker SHARD, and these tests name this test
// binary as EXECUTABLE. Started that way, the binary serves the shard with the test
// measurements from this global initialiser and exits before GoogleTest runs.
const int worker_hook = [] {
  std::ifstream in("/proc/self/cmdline", std::ios::binary);
  std::vector<std::string> arguments;
  std::string argument;
  while (std::getline(in, argument, '\0')) arguments.push_back(argument);
  if (arguments.size() == 3 && arguments[1] == "worker") {
    int status = run_worker(arguments[2], test_measurements());
    std::cout.flush();
    std::_Exit(status);
  }
  return 0;
}();

struct PoolTest : ::testing::Test {
  test::ScratchFolder root{"spice_pool"};
  PoolOptions options;

  void SetUp() override {
    options.executable = fs::read_symlink("/proc/self/exe");
    options.run_root = root / "run";
    options.cache_dir = root / "cache";
    options.decks_dir = cases_dir();
    options.spiceinit = kit_spiceinit();
    options.model_dir = options.spiceinit.parent_path() / "models";
    options.workers = 2;
  }
};

TEST_F(PoolTest, OutcomesComeBackInJobOrder) {
  std::vector<double> loads = {60e-15, 10e-15, 40e-15, 20e-15, 50e-15, 30e-15};
  std::vector<std::string> tags = {"b", "a", "b", "a", "b", "a"};
  std::vector<Job> jobs;
  for (size_t i = 0; i < loads.size(); ++i) {
    jobs.push_back(rc_job("rc/" + std::to_string(5 - i), loads[i]));
    jobs.back().deck_values = {{"tag", tags[i]}};
  }

  std::vector<JobOutcome> outcomes = run_jobs(jobs, options);
  ASSERT_EQ(outcomes.size(), jobs.size());
  for (size_t i = 0; i < jobs.size(); ++i) {
    ASSERT_TRUE(outcomes[i].ok) << outcomes[i].error;
    EXPECT_FALSE(outcomes[i].cached);
    double expected = rc_delay(1000 * loads[i], 1e-12);
    EXPECT_NEAR(outcomes[i].values["delay"].get<double>(), expected, 0.005 * expected) << jobs[i].id;
  }
  EXPECT_TRUE(fs::is_regular_file(options.run_root / "w0/results.json"));
  EXPECT_TRUE(fs::is_regular_file(options.run_root / "w1/results.json"));

  std::vector<JobOutcome> again = run_jobs(jobs, options);
  for (size_t i = 0; i < jobs.size(); ++i) {
    EXPECT_TRUE(again[i].cached) << jobs[i].id;
    EXPECT_EQ(again[i].values, outcomes[i].values) << jobs[i].id;
  }
}

TEST_F(PoolTest, CrashedWorkerFailsItsJobsWithoutValues) {
  std::vector<Job> jobs = {rc_job("rc/crash-1", 10e-15), rc_job("rc/ok-1", 10e-15),
                           rc_job("rc/crash-2", 20e-15), rc_job("rc/ok-2", 20e-15)};
  // jobs are dealt in deck order, so tags a to d put both crashing jobs on worker w0
  const char* tags[] = {"a", "b", "c", "d"};
  for (size_t i = 0; i < jobs.size(); ++i) {
    bool crash = jobs[i].id.find("crash") != std::string::npos;
    jobs[i].deck_values = {{"tag", tags[i]}};
    if (crash) jobs[i].measure = "abort";
  }

  std::vector<JobOutcome> outcomes = run_jobs(jobs, options);
  ASSERT_EQ(outcomes.size(), 4u);
  for (size_t i : {0, 2}) {
    EXPECT_FALSE(outcomes[i].ok);
    EXPECT_TRUE(outcomes[i].values.is_null());
    EXPECT_NE(outcomes[i].error.find("worker w0 was killed by signal 6"), std::string::npos) << outcomes[i].error;
  }
  for (size_t i : {1, 3}) EXPECT_TRUE(outcomes[i].ok) << outcomes[i].error;
}

// A point that ends ngspice fails alone; the worker's later jobs run in a fresh worker
TEST_F(PoolTest, LostInstanceIsRestartedForTheJobsLeft) {
  options.workers = 1;
  Job quits = rc_job("rc/quits", 10e-15);
  quits.deck = "quits.sp";
  quits.deck_values = {{"tag", "a"}};
  // quits.sp sorts before rc.sp, so the quitting job runs first in the one shard
  std::vector<Job> jobs = {quits, rc_job("rc/after-1", 10e-15), rc_job("rc/after-2", 20e-15)};

  std::vector<JobOutcome> outcomes = run_jobs(jobs, options);
  ASSERT_EQ(outcomes.size(), 3u);
  EXPECT_FALSE(outcomes[0].ok);
  EXPECT_FALSE(outcomes[0].not_run);
  EXPECT_NE(outcomes[0].error.find("rc/quits"), std::string::npos) << outcomes[0].error;
  for (size_t i : {1, 2}) EXPECT_TRUE(outcomes[i].ok) << outcomes[i].error;
}

TEST_F(PoolTest, FailedPointsNameTheJobAndAreNotCached) {
  Job unknown = rc_job("rc/unknown-kind", 10e-15);
  unknown.measure = "nosuch";
  Job garbled = rc_job("rc/garbled", 10e-15);
  garbled.analysis = "tran 1p";
  Job good = rc_job("rc/good", 10e-15);
  std::vector<Job> jobs = {unknown, garbled, good};

  for (int round = 0; round < 2; ++round) {
    std::vector<JobOutcome> outcomes = run_jobs(jobs, options);
    EXPECT_FALSE(outcomes[0].ok);
    EXPECT_NE(outcomes[0].error.find("rc/unknown-kind: unknown measurement kind 'nosuch'"), std::string::npos)
        << outcomes[0].error;
    EXPECT_FALSE(outcomes[1].ok);
    EXPECT_FALSE(outcomes[1].cached);
    EXPECT_NE(outcomes[1].error.find("rc/garbled"), std::string::npos) << outcomes[1].error;
    EXPECT_TRUE(outcomes[2].ok) << outcomes[2].error;
    EXPECT_EQ(outcomes[2].cached, round == 1);
  }
}

// The counts the progress line adds up: each worker's points, cache hits and failures
TEST_F(PoolTest, WorkersCountTheirPointsCacheHitsAndFailures) {
  Job unknown = rc_job("rc/count-unknown", 10e-15);
  unknown.measure = "nosuch";
  std::vector<Job> jobs = {unknown, rc_job("rc/count-a", 10e-15), rc_job("rc/count-b", 20e-15),
                           rc_job("rc/count-c", 30e-15)};
  for (int round = 0; round < 2; ++round) {
    run_jobs(jobs, options);
    long done = 0, cached = 0, failed = 0;
    for (const char* worker : {"w0", "w1"}) {
      nlohmann::json counts = read_json(options.run_root / worker / "progress.json");
      done += counts.at("done").get<long>();
      cached += counts.at("cached").get<long>();
      failed += counts.at("failed").get<long>();
    }
    EXPECT_EQ(done, 4);
    EXPECT_EQ(cached, round == 0 ? 0 : 3);
    EXPECT_EQ(failed, 1);
  }
}

TEST_F(PoolTest, StaleProgressIsRemovedBeforeTheWorkersStart) {
  write_json_atomic(options.run_root / "w0/progress.json", {{"done", 99}, {"cached", 0}, {"failed", 0}});
  options.executable = "/bin/false";
  run_jobs({rc_job("rc/stale-progress", 10e-15)}, options);
  EXPECT_FALSE(fs::exists(options.run_root / "w0/progress.json"));
}

TEST(ProgressLine, NoEstimateBeforeTheFirstSimulatedPoint) {
  EXPECT_EQ(progress_line({400, 0, 0, 0, 30}),
            "pool: 0 of 400 points done, 0 from the cache, 0 failed, time left not known yet");
  EXPECT_EQ(progress_line({400, 50, 50, 0, 30}),
            "pool: 50 of 400 points done, 50 from the cache, 0 failed, time left not known yet");
}

TEST(ProgressLine, NoPointsAndNoneLeft) {
  EXPECT_EQ(progress_line({0, 0, 0, 0, 0}), "pool: no points");
  EXPECT_EQ(progress_line({3, 3, 1, 1, 12}), "pool: 3 of 3 points done, 1 from the cache, 1 failed, none left");
}

// 50 points done in 100 s, of which 40 from the cache: 10 s a simulated point for the 50 left
TEST(ProgressLine, CacheHitsAreCountedApart) {
  EXPECT_EQ(progress_line({100, 50, 40, 1, 100}),
            "pool: 50 of 100 points done, 40 from the cache, 1 failed, about 8 min 20 s left");
  EXPECT_EQ(progress_line({100, 50, 0, 1, 100}),
            "pool: 50 of 100 points done, 0 from the cache, 1 failed, about 1 min 40 s left");
}

// one point left, so the time left is the time per point
TEST(ProgressLine, TimeLeftInSecondsMinutesAndHours) {
  auto left = [](double seconds) {
    std::string line = progress_line({2, 1, 0, 0, seconds});
    return line.substr(line.find("about "));
  };
  EXPECT_EQ(left(59), "about 59 s left");
  EXPECT_EQ(left(59.2), "about 1 min 0 s left");
  EXPECT_EQ(left(3599), "about 59 min 59 s left");
  EXPECT_EQ(left(3600), "about 1 h 00 min left");
  EXPECT_EQ(left(3601), "about 1 h 01 min left");
  EXPECT_EQ(left(5 * 3600 + 39 * 60), "about 5 h 39 min left");
}

TEST_F(PoolTest, StaleResultsAreNeverRead) {
  std::vector<Job> jobs = {rc_job("rc/stale", 10e-15)};
  write_json_atomic(options.run_root / "w0/results.json",
                    {{"worker", "w0"}, {"results", {{{"ok", true}, {"values", {{"delay", 1}}}, {"error", ""}, {"cached", false}}}}});
  options.executable = "/bin/false";
  std::vector<JobOutcome> outcomes = run_jobs(jobs, options);
  ASSERT_EQ(outcomes.size(), 1u);
  EXPECT_FALSE(outcomes[0].ok);
  EXPECT_NE(outcomes[0].error.find("worker w0 exited with status 1"), std::string::npos) << outcomes[0].error;
}

TEST_F(PoolTest, WorkerWithoutKitFailsEveryJob) {
  options.spiceinit = root / "missing.spiceinit";
  std::vector<JobOutcome> outcomes = run_jobs({rc_job("rc/nokit", 10e-15)}, options);
  ASSERT_EQ(outcomes.size(), 1u);
  EXPECT_FALSE(outcomes[0].ok);
  EXPECT_NE(outcomes[0].error.find("cannot start ngspice"), std::string::npos) << outcomes[0].error;
}

TEST_F(PoolTest, EmptyJobListStartsNoWorker) {
  options.executable = root / "no-such-program";
  EXPECT_TRUE(run_jobs({}, options).empty());
  EXPECT_FALSE(fs::exists(options.run_root));
}

TEST_F(PoolTest, ShardFileRoundTrips) {
  Job job = rc_job("rc/json", 10e-15);
  job.alters.push_back({"vin", "pulse", {0, 1, 1e-10}});
  job.context = {{"edge", "rise"}};
  Job back = nlohmann::json(job).get<Job>();
  EXPECT_EQ(nlohmann::json(back), nlohmann::json(job));
  PoolOptions copy = nlohmann::json(options).get<PoolOptions>();
  EXPECT_EQ(nlohmann::json(copy), nlohmann::json(options));
  EXPECT_THROW(nlohmann::json({{"id", "x"}}).get<Job>(), nlohmann::json::exception);
}

}  // namespace
}  // namespace rove::spice
