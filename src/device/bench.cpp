#include "device/bench.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "core/kit.hpp"
#include "device/sweeps.hpp"
#include "spice/driver.hpp"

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
  nlohmann::json devices = assemble_sweeps(jobs, values);
  write_json_atomic(folder / "sweeps.json", devices);

  out << "sweeps = " << jobs.size() << "\n";
  std::cerr << "rove-bench devices --bench: " << jobs.size() << " sweeps at " << corner.name
            << " passed their point checks; the device fit is not built yet, so no error figure is printed\n";
  return 1;
}

}  // namespace rove
