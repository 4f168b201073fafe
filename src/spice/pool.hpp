#pragma once
#include "core/error.hpp"
#include "spice/job.hpp"

#include <nlohmann/json.hpp>

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace rove::spice {

// A measurement kind turns one run's vectors into numbers and throws PointError when a
// point check fails. Its version enters the cache key, so it must change with the code.
// A measurement that finds the run's time step too coarse for what it measured throws
// FinerStep, and the worker runs the point again with the analysis and element values it names.
struct Measurement {
  int version;
  std::function<nlohmann::json(const Job&, const Result&)> measure;
};
using Measurements = std::map<std::string, Measurement>;

struct FinerStep : PointError {
  FinerStep(const std::string& why, std::string analysis, long max_points, std::vector<Alter> alters = {})
      : PointError(why), analysis(std::move(analysis)), max_points(max_points), alters(std::move(alters)) {}
  std::string analysis;
  long max_points;
  std::vector<Alter> alters;  // replace the job's alters of the same element and parameter
};

// Reruns of one point on a finer step before it fails
inline constexpr int kMostFinerSteps = 2;

struct PoolOptions {
  std::filesystem::path executable;  // started as EXECUTABLE worker SHARD_FILE
  std::filesystem::path run_root;    // holds one run folder wN per worker
  std::filesystem::path cache_dir;
  std::filesystem::path decks_dir;
  std::filesystem::path spiceinit;   // the kit's .spiceinit, copied into each run folder
  std::filesystem::path model_dir;   // the kit model folder on the .spiceinit sourcepath
  std::vector<std::string> options;  // ngspice commands issued once per instance
  int workers = 1;
};

struct JobOutcome {
  bool ok = false;
  nlohmann::json values;
  std::string error;
  bool cached = false;
  double cpu_seconds = 0;  // of the worker process, for the cost report only
  bool not_run = false;    // the worker's ngspice exited before this job; the pool runs it again
};

// Outcomes come back in the order of jobs, whatever the sharding. Jobs that a worker could
// not run because its ngspice exited go to a fresh worker process, so one point that makes
// ngspice exit fails alone. While the workers run, a progress line goes to standard error
// every kProgressInterval, rewritten in place on a terminal and one line each otherwise.
std::vector<JobOutcome> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options);

inline constexpr int kProgressInterval = 10;  // s between progress lines, a print interval only

struct Progress {
  long total = 0;      // points of the run_jobs call
  long done = 0;       // points finished, failed ones and cache hits included
  long cached = 0;     // of done, served from the cache
  long failed = 0;     // of done
  double seconds = 0;  // since the pool started
};

// "pool: 120 of 400 points done, 30 from the cache, 2 failed, about 4 min 40 s left". The
// time left is the time per simulated point so far times the points left, because a cache
// hit costs next to nothing; it is not known before the first simulated point.
std::string progress_line(const Progress& progress);

class Simulator;

// One point through the simulator and its measurement, run again on the analysis that a
// FinerStep names, at most kMostFinerSteps times
nlohmann::json run_and_measure(Simulator& simulator, const Job& job, const std::string& deck,
                               const Measurement& measurement);

// Body of `rove-bench worker SHARD_FILE`; returns the process exit status
int run_worker(const std::filesystem::path& shard_file, const Measurements& measurements);

void to_json(nlohmann::json& j, const PoolOptions& options);
void from_json(const nlohmann::json& j, PoolOptions& options);
void to_json(nlohmann::json& j, const JobOutcome& outcome);
void from_json(const nlohmann::json& j, JobOutcome& outcome);

}  // namespace rove::spice
