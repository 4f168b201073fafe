#pragma once
#include "spice/job.hpp"
#include "../scratch_folder.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

namespace rove::spice::testing {

namespace fs = std::filesystem;

inline fs::path source_dir() { return fs::path(ROVE_SOURCE_DIR); }
inline fs::path cases_dir() { return source_dir() / "tests/cases/spice"; }

// Every Simulator in one process shares the kit's .spiceinit; a missing kit fails the test
inline fs::path kit_spiceinit() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) {
    ADD_FAILURE() << "PDK_ROOT is not set, so the kit's .spiceinit cannot be found";
    return {};
  }
  ::setenv("PDK", "ihp-sg13g2", 1);
  fs::path path = fs::path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit";
  if (!fs::is_regular_file(path)) ADD_FAILURE() << "kit .spiceinit missing: " << path;
  return path;
}

// First time the vector crosses level in the given direction after from, linearly interpolated
inline double crossing(const std::vector<double>& time, const std::vector<double>& value,
                       double level, bool rising, double from = 0) {
  for (size_t i = 1; i < time.size(); ++i) {
    if (time[i] < from) continue;
    double a = value[i - 1] - level, b = value[i] - level;
    bool crossed = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
    if (crossed) return time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
  }
  return NAN;
}

// 50% delay of an RC low-pass driven by a 0 to 1 ramp of length ramp: after the ramp the
// output is 1 - (tau/ramp)(exp(ramp/tau) - 1) exp(-t/tau), t from the ramp's start
inline double rc_delay(double tau, double ramp) {
  double reach = tau * std::log(2 * (tau / ramp) * std::expm1(ramp / tau));
  return reach - ramp / 2;
}

inline Job rc_job(const std::string& id, double capacitance) {
  Job job;
  job.id = id;
  job.measure = "rc_delay";
  job.deck = "rc.sp";
  job.deck_values = {{"tag", "a"}};
  job.parameters = {{"rval", 1000}};
  job.alters = {{"c1", "capacitance", {capacitance}}};
  job.analysis = "tran 0.1p 1.5n 0 0.1p";
  job.saves = {"v(in)", "v(out)"};
  return job;
}

}  // namespace rove::spice::testing
