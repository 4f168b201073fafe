#include "spice/pool.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "spice/cache.hpp"
#include "spice/driver.hpp"

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <condition_variable>
#include <csignal>
#include <cstring>
#include <fstream>
#include <iostream>
#include <memory>
#include <mutex>
#include <numeric>
#include <regex>
#include <spawn.h>
#include <sys/wait.h>
#include <thread>
#include <time.h>
#include <unistd.h>

extern char** environ;

namespace rove::spice {

namespace {

namespace fs = std::filesystem;

// A worker whose ngspice instance exited writes its results and this status
constexpr int kInstanceLost = 3;
// A worker that could not start a simulator writes every job failed and this status
constexpr int kCannotRun = 2;

std::string describe_status(int status) {
  if (WIFEXITED(status)) return "exited with status " + std::to_string(WEXITSTATUS(status));
  if (WIFSIGNALED(status))
    return "was killed by signal " + std::to_string(WTERMSIG(status)) + " (" +
           strsignal(WTERMSIG(status)) + ")";
  return "ended with wait status " + std::to_string(status);
}

pid_t start_worker(const PoolOptions& options, const fs::path& shard_file) {
  std::vector<std::string> environment;
  for (char** entry = environ; *entry; ++entry)
    if (std::strncmp(*entry, "PDK=", 4) != 0) environment.emplace_back(*entry);
  environment.emplace_back("PDK=ihp-sg13g2");
  std::vector<char*> env;
  for (std::string& entry : environment) env.push_back(entry.data());
  env.push_back(nullptr);

  std::string executable = options.executable.string();
  std::string mode = "worker";
  std::string shard = shard_file.string();
  char* argv[] = {executable.data(), mode.data(), shard.data(), nullptr};
  pid_t pid = 0;
  int error = posix_spawn(&pid, executable.c_str(), nullptr, nullptr, argv, env.data());
  if (error != 0)
    throw FatalError("cannot start worker " + executable + ": " + std::strerror(error));
  return pid;
}

double cpu_seconds() {
  timespec now{};
  clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now);
  return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

std::vector<JobOutcome> failed(size_t count, const std::string& message) {
  JobOutcome outcome;
  outcome.error = message;
  return std::vector<JobOutcome>(count, outcome);
}

// "40 s", "4 min 40 s", "1 h 05 min"
std::string duration_text(double seconds) {
  long whole = static_cast<long>(std::ceil(seconds));
  if (whole < 60) return std::to_string(whole) + " s";
  if (whole < 3600) return std::to_string(whole / 60) + " min " + std::to_string(whole % 60) + " s";
  long minutes = (whole + 59) / 60;
  std::string within = std::to_string(minutes % 60);
  return std::to_string(minutes / 60) + " h " + (within.size() < 2 ? "0" : "") + within + " min";
}

// Each worker writes its counts to progress.json in its run folder after every point, and a
// thread of the parent adds them to what earlier rounds settled and prints the line every
// kProgressInterval while the parent waits for the workers.
class ProgressReporter {
 public:
  explicit ProgressReporter(long total)
      : total_(total), start_(std::chrono::steady_clock::now()), terminal_(::isatty(STDERR_FILENO) == 1) {
    thread_ = std::thread([this] { loop(); });
  }

  ~ProgressReporter() {
    {
      std::lock_guard<std::mutex> lock(mutex_);
      stop_ = true;
    }
    wake_.notify_all();
    thread_.join();
    if (terminal_ && width_ > 0) std::cerr << "\n" << std::flush;
  }

  ProgressReporter(const ProgressReporter&) = delete;
  ProgressReporter& operator=(const ProgressReporter&) = delete;

  // The progress files of a round's workers, removed before the workers start
  void start_round(std::vector<fs::path> files) {
    std::lock_guard<std::mutex> lock(mutex_);
    for (const fs::path& file : files) fs::remove(file);
    files_ = std::move(files);
  }

  // Outcomes of the round, except the jobs that go to the next one
  void end_round(const std::vector<JobOutcome>& outcomes) {
    std::lock_guard<std::mutex> lock(mutex_);
    for (const JobOutcome& outcome : outcomes) {
      if (outcome.not_run) continue;
      ++settled_.done;
      settled_.cached += outcome.cached;
      settled_.failed += !outcome.ok;
    }
    files_.clear();
  }

 private:
  void loop() {
    std::unique_lock<std::mutex> lock(mutex_);
    while (!wake_.wait_for(lock, std::chrono::seconds(kProgressInterval), [this] { return stop_; })) print();
  }

  void print() {
    Progress progress = settled_;
    progress.total = total_;
    progress.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();
    // a worker that has finished no point yet has no file
    for (const fs::path& file : files_) {
      std::ifstream in(file);
      nlohmann::json counts = nlohmann::json::parse(in, nullptr, false);
      if (!in || counts.is_discarded() || !counts.is_object()) continue;
      progress.done += counts.value("done", 0L);
      progress.cached += counts.value("cached", 0L);
      progress.failed += counts.value("failed", 0L);
    }
    std::string line = progress_line(progress);
    if (terminal_) {
      std::cerr << "\r" << line << std::string(width_ > line.size() ? width_ - line.size() : 0, ' ') << std::flush;
      width_ = line.size();
    } else {
      std::cerr << line << std::endl;
    }
  }

  const long total_;
  const std::chrono::steady_clock::time_point start_;
  const bool terminal_;
  std::mutex mutex_;
  std::condition_variable wake_;
  bool stop_ = false;
  Progress settled_;
  std::vector<fs::path> files_;
  size_t width_ = 0;
  std::thread thread_;
};

}  // namespace

std::string progress_line(const Progress& progress) {
  if (progress.total <= 0) return "pool: no points";
  std::string line = "pool: " + std::to_string(progress.done) + " of " + std::to_string(progress.total) +
                     " points done, " + std::to_string(progress.cached) + " from the cache, " +
                     std::to_string(progress.failed) + " failed, ";
  long left = progress.total - progress.done;
  long simulated = progress.done - progress.cached;
  if (left <= 0) return line + "none left";
  if (simulated <= 0) return line + "time left not known yet";
  return line + "about " + duration_text(progress.seconds / static_cast<double>(simulated) * static_cast<double>(left)) +
         " left";
}

void to_json(nlohmann::json& j, const PoolOptions& options) {
  j = {{"executable", options.executable.string()}, {"run_root", options.run_root.string()},
       {"cache_dir", options.cache_dir.string()},   {"decks_dir", options.decks_dir.string()},
       {"spiceinit", options.spiceinit.string()},   {"model_dir", options.model_dir.string()},
       {"options", options.options},                {"workers", options.workers}};
}

void from_json(const nlohmann::json& j, PoolOptions& options) {
  options.executable = j.at("executable").get<std::string>();
  options.run_root = j.at("run_root").get<std::string>();
  options.cache_dir = j.at("cache_dir").get<std::string>();
  options.decks_dir = j.at("decks_dir").get<std::string>();
  options.spiceinit = j.at("spiceinit").get<std::string>();
  options.model_dir = j.at("model_dir").get<std::string>();
  j.at("options").get_to(options.options);
  j.at("workers").get_to(options.workers);
}

void to_json(nlohmann::json& j, const JobOutcome& outcome) {
  j = {{"ok", outcome.ok}, {"values", outcome.values}, {"error", outcome.error}, {"cached", outcome.cached}, {"cpu_seconds", outcome.cpu_seconds}, {"not_run", outcome.not_run}};
}

void from_json(const nlohmann::json& j, JobOutcome& outcome) {
  j.at("ok").get_to(outcome.ok);
  outcome.values = j.at("values");
  j.at("error").get_to(outcome.error);
  j.at("cached").get_to(outcome.cached);
  j.at("cpu_seconds").get_to(outcome.cpu_seconds);
  j.at("not_run").get_to(outcome.not_run);
}

namespace {

// One round: every job of the list through at most options.workers worker processes
std::vector<JobOutcome> run_round(const std::vector<Job>& jobs, const PoolOptions& options,
                                  ProgressReporter& reporter) {
  std::vector<size_t> order(jobs.size());
  std::iota(order.begin(), order.end(), 0);
  std::vector<std::string> deck_keys;
  for (const Job& job : jobs) deck_keys.push_back(job.deck + "\n" + job.deck_values.dump());
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
    return std::tie(deck_keys[a], jobs[a].id) < std::tie(deck_keys[b], jobs[b].id);
  });
  // Dealt in turn, so that the slow points of one deck (a flip-flop's, a large load's) are
  // shared out; each worker still takes its jobs in deck order and loads each deck once
  size_t workers = std::min<size_t>(options.workers, jobs.size());
  std::vector<std::vector<size_t>> shards(workers);
  for (size_t k = 0; k < order.size(); ++k) shards[k % workers].push_back(order[k]);

  // Results of an earlier run must never be read as this run's
  std::regex worker_folder("w[0-9]+");
  if (fs::is_directory(options.run_root))
    for (const auto& entry : fs::directory_iterator(options.run_root))
      if (entry.is_directory() && std::regex_match(entry.path().filename().string(), worker_folder))
        fs::remove(entry.path() / "results.json");
  std::vector<fs::path> progress_files;
  for (size_t w = 0; w < workers; ++w) progress_files.push_back(options.run_root / ("w" + std::to_string(w)) / "progress.json");
  reporter.start_round(progress_files);

  std::vector<pid_t> pids;
  for (size_t w = 0; w < workers; ++w) {
    fs::path shard_file = options.run_root / ("w" + std::to_string(w)) / "shard.json";
    nlohmann::json shard_jobs = nlohmann::json::array();
    for (size_t index : shards[w]) shard_jobs.push_back(jobs[index]);
    write_json_atomic(shard_file, {{"worker", "w" + std::to_string(w)}, {"options", options}, {"jobs", shard_jobs}});
    pids.push_back(start_worker(options, shard_file));
  }

  std::vector<JobOutcome> outcomes(jobs.size());
  for (size_t w = 0; w < workers; ++w) {
    int status = 0;
    while (waitpid(pids[w], &status, 0) < 0)
      if (errno != EINTR) throw FatalError("lost worker w" + std::to_string(w));
    std::string worker = "worker w" + std::to_string(w);
    fs::path results_file = options.run_root / ("w" + std::to_string(w)) / "results.json";

    std::vector<JobOutcome> results;
    bool expected_status = WIFEXITED(status) && (WEXITSTATUS(status) == 0 ||
                                                 WEXITSTATUS(status) == kCannotRun ||
                                                 WEXITSTATUS(status) == kInstanceLost);
    if (!expected_status) {
      results = failed(shards[w].size(), worker + " " + describe_status(status) + "; its jobs have no result");
    } else if (!fs::is_regular_file(results_file)) {
      results = failed(shards[w].size(), worker + " " + describe_status(status) + " and wrote no results");
    } else {
      nlohmann::json stored = nlohmann::json::parse(read_text(results_file), nullptr, false);
      try {
        if (stored.is_discarded()) throw std::runtime_error("does not parse");
        results = stored.at("results").get<std::vector<JobOutcome>>();
      } catch (const std::exception& e) {
        results = failed(shards[w].size(), worker + " wrote unreadable results: " + e.what());
      }
      if (results.size() != shards[w].size())
        results = failed(shards[w].size(), worker + " wrote " + std::to_string(results.size()) +
                                               " results for " + std::to_string(shards[w].size()) + " jobs");
    }
    for (size_t k = 0; k < shards[w].size(); ++k) outcomes[shards[w][k]] = results[k];
  }
  return outcomes;
}

}  // namespace

std::vector<JobOutcome> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options) {
  if (jobs.empty()) return {};
  if (options.workers < 1) throw FatalError("the pool needs at least one worker");

  // A worker whose ngspice exits has run at least the job that ended it, so every round
  // leaves fewer jobs and the loop ends
  std::vector<JobOutcome> outcomes(jobs.size());
  std::vector<size_t> left(jobs.size());
  std::iota(left.begin(), left.end(), 0);
  ProgressReporter reporter(static_cast<long>(jobs.size()));
  while (!left.empty()) {
    std::vector<Job> round;
    for (size_t index : left) round.push_back(jobs[index]);
    std::vector<JobOutcome> results = run_round(round, options, reporter);
    reporter.end_round(results);
    std::vector<size_t> again;
    for (size_t k = 0; k < left.size(); ++k) {
      if (results[k].not_run) again.push_back(left[k]);
      else outcomes[left[k]] = results[k];
    }
    if (again.size() == left.size()) throw FatalError("no worker could run any of " + std::to_string(left.size()) + " jobs");
    left = again;
  }
  return outcomes;
}

nlohmann::json run_and_measure(Simulator& simulator, const Job& job, const std::string& deck,
                               const Measurement& measurement) {
  Job run = job;
  for (int rerun = 0;; ++rerun) {
    Result result = simulator.run(run, deck);
    try {
      return measurement.measure(run, result);
    } catch (const FinerStep& finer) {
      if (rerun == kMostFinerSteps)
        throw PointError(job.id + ": still too coarse after " + std::to_string(rerun) + " finer runs: " +
                         finer.what());
      run.analysis = finer.analysis;
      run.max_points = finer.max_points;
      for (const Alter& replacement : finer.alters) {
        auto same = [&](const Alter& alter) {
          return alter.element == replacement.element && alter.parameter == replacement.parameter;
        };
        auto found = std::find_if(run.alters.begin(), run.alters.end(), same);
        if (found == run.alters.end())
          throw PointError(job.id + ": a finer run alters " + replacement.element + " " + replacement.parameter +
                           ", which the job does not set");
        *found = replacement;
      }
    }
  }
}

int run_worker(const fs::path& shard_file, const Measurements& measurements) {
  nlohmann::json shard;
  PoolOptions options;
  std::vector<Job> jobs;
  try {
    shard = read_json(shard_file);
    options = shard.at("options").get<PoolOptions>();
    jobs = shard.at("jobs").get<std::vector<Job>>();
  } catch (const std::exception& e) {
    std::cerr << "worker cannot read " << shard_file << ": " << e.what() << "\n";
    return 1;
  }
  std::string worker = shard.value("worker", shard_file.parent_path().filename().string());
  fs::path results_file = shard_file.parent_path() / "results.json";
  fs::path progress_file = shard_file.parent_path() / "progress.json";
  long cached = 0, failed_points = 0;

  std::vector<JobOutcome> outcomes;
  auto finish = [&](int status) {
    write_json_atomic(results_file, {{"worker", worker}, {"results", outcomes}});
    return status;
  };

  std::unique_ptr<Simulator> simulator;
  std::string version;
  try {
    simulator = std::make_unique<Simulator>(shard_file.parent_path(), options.spiceinit, options.options);
    version = ngspice_version();
  } catch (const std::exception& e) {
    outcomes = failed(jobs.size(), worker + " cannot start ngspice: " + e.what());
    return finish(kCannotRun);
  }
  Cache cache(options.cache_dir);

  for (const Job& job : jobs) {
    JobOutcome outcome;
    try {
      auto measurement = measurements.find(job.measure);
      if (measurement == measurements.end())
        throw PointError(job.id + ": unknown measurement kind '" + job.measure + "'");
      std::string deck = render_deck(options.decks_dir, job);
      std::string key = cache_key(deck, options.model_dir, options.spiceinit, options.options, version,
                                  job, measurement->second.version);
      if (std::optional<nlohmann::json> values = cache.get(key)) {
        outcome.values = *values;
        outcome.cached = true;
      } else {
        double start = cpu_seconds();
        outcome.values = run_and_measure(*simulator, job, deck, measurement->second);
        outcome.cpu_seconds = cpu_seconds() - start;
        cache.put(key, outcome.values);
      }
      outcome.ok = true;
    } catch (const std::exception& e) {
      outcome.values = nullptr;
      outcome.error = e.what();
      if (outcome.error.find(job.id) == std::string::npos) outcome.error = job.id + ": " + outcome.error;
    }
    outcomes.push_back(outcome);
    cached += outcome.cached;
    failed_points += !outcome.ok;
    write_json_atomic(progress_file, {{"done", outcomes.size()}, {"cached", cached}, {"failed", failed_points}});

    if (!simulator->alive()) {
      JobOutcome lost;
      while (outcomes.size() < jobs.size()) {
        lost.error = jobs[outcomes.size()].id + ": " + worker + "'s ngspice instance exited before this job ran";
        lost.not_run = true;
        outcomes.push_back(lost);
      }
      return finish(kInstanceLost);
    }
  }
  return finish(0);
}

}  // namespace rove::spice
