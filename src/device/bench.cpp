#include "device/bench.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "core/kit.hpp"
#include "device/device_models.hpp"
#include "device/sweeps.hpp"
#include "spice/driver.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <ostream>

namespace rove {

namespace {

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw FatalError(std::string(name) + " is not set; --bench runs only under signoff");
  return value;
}

double number(const char* name) {
  std::string text = environment(name);
  try {
    size_t used = 0;
    double value = std::stod(text, &used);
    if (used != text.size()) throw std::invalid_argument(text);
    return value;
  } catch (const std::exception&) {
    throw FatalError(std::string(name) + " is '" + text + "', not a number");
  }
}

}  // namespace

int run_device_bench(std::ostream& out) {
  fs::path header = environment("SIGNOFF_HEADER");
  fs::path netlist = environment("SIGNOFF_NETLIST");
  fs::path folder = environment("SIGNOFF_DIR");
  Corner corner;
  corner.name = environment("SIGNOFF_CORNER");
  corner.process = environment("SIGNOFF_PROCESS");
  corner.vdd = number("SIGNOFF_VDD");
  corner.temp = number("SIGNOFF_TEMP");
  Kit kit = open_kit();

  std::vector<SizePair> sizes = sweep_sizes(read_text(netlist));
  SweepDecks decks;
  decks.models = ".include " + header.string() + "\n.include " + netlist.string();
  std::vector<spice::Job> jobs = plan_sweep_jobs(corner, sizes, decks);

  spice::Measurements measurements;
  add_sweep_measurements(measurements);
  fs::path decks_dir = fs::current_path() / "decks";
  std::vector<nlohmann::json> values;
  {
    spice::Simulator simulator(folder / "run", kit.spiceinit, {});
    for (const auto& job : jobs) {
      std::string deck = spice::render_deck(decks_dir, job);
      try {
        values.push_back(measurements.at(job.measure).measure(job, simulator.run(job, deck)));
      } catch (const PointError& e) {
        std::cerr << "rove-bench devices --bench: " << e.what() << "\n";
        return 1;
      }
    }
  }
  nlohmann::json sweeps = {{"devices", assemble_sweeps(jobs, values)}};
  write_json_atomic(folder / "sweeps.json", sweeps);

  // Both reference fits; the figures are the worse device's, as magnitudes
  double worst_current = 0, worst_threshold = 0;
  for (const DeviceSweep& sweep : reference_sweeps(sweeps, corner)) {
    DeviceFitResult fit = fit_device(sweep.iv, sweep.cv, sweep.thresholds);
    std::cerr << "rove-bench devices --bench: " << corner.name << " " << fit.device << " held-out current "
              << fit.worst_current.error_pct << "% at Vgs " << fit.worst_current.vgs << " V Vds "
              << fit.worst_current.vds << " V, threshold " << fit.worst_threshold.error_mv << " mV at Vds "
              << fit.worst_threshold.vds << " V, " << fit.evaluations << " evaluations\n";
    double current = std::fabs(fit.worst_current.error_pct), threshold = std::fabs(fit.worst_threshold.error_mv);
    if (!std::isfinite(current) || !std::isfinite(threshold)) {
      std::cerr << "rove-bench devices --bench: the " << fit.device << " fit gives no finite error\n";
      return 1;
    }
    worst_current = std::max(worst_current, current);
    worst_threshold = std::max(worst_threshold, threshold);
  }
  out << "worst_current_error_pct = " << worst_current << "\n";
  out << "worst_threshold_error_mv = " << worst_threshold << "\n";
  return 0;
}

}  // namespace rove
