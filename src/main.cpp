#include "core/error.hpp"
#include "device/bench.hpp"
#include "spice/pool.hpp"
#include "stages/kit_median.hpp"
#include "stages/liberty.hpp"
#include "stages/stages.hpp"

#include <CLI/CLI.hpp>

#include <filesystem>
#include <iostream>

namespace fs = std::filesystem;

namespace {

fs::path own_executable() { return fs::read_symlink("/proc/self/exe"); }

int run_stages(const std::string& profile, const std::vector<std::string>& stages, bool release,
               const std::string& command) {
  rove::RunContext run = rove::open_run(profile, own_executable());
  run.command = command;
  int status = 0;
  for (const auto& stage : stages) {
    if (stage == "devices") {
      rove::DevicesOutcome outcome = rove::stage_devices(run, release);
      status |= rove::report_missing(run, stage, outcome.missing);
      if (!outcome.failures.empty()) status |= 1;
    } else if (stage == "arcs") {
      rove::ArcsOutcome outcome = rove::stage_arcs(run, release);
      status |= rove::report_missing(run, stage, outcome.missing);
      if (!outcome.failures.empty()) status |= 1;
    } else if (stage == "liberty") {
      rove::LibertyOutcome outcome = rove::stage_liberty(run, release);
      status |= rove::report_missing(run, stage, outcome.missing);
      if (!outcome.failures.empty()) status |= 1;
    } else {
      throw rove::FatalError("unknown stage " + stage);
    }
  }
  return status;
}

// The command as it was typed, for the generated_by field of model files
std::string command_line(int argc, char** argv) {
  std::string line = "rove-bench";
  for (int i = 1; i < argc; ++i) line += std::string(" ") + argv[i];
  return line;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"rove-bench: SG13G2 cell and device characterisation"};
  app.set_version_flag("--version", ROVE_VERSION);
  app.require_subcommand(1);

  std::string profile;
  std::string shard;
  bool bench = false;
  bool release = false;

  auto* run = app.add_subcommand("run", "every stage built so far, in order (devices, arcs, liberty)");
  run->add_option("profile", profile, "run profile (TOML)")->required();
  run->add_flag("--release", release, "write the release models under models/ in place of comparing with them");
  auto* devices = app.add_subcommand("devices", "the devices stage alone, or signoff's command bench");
  devices->add_option("profile", profile, "run profile (TOML)");
  devices->add_flag("--bench", bench, "run under signoff: models and netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST");
  auto* arcs = app.add_subcommand("arcs", "the arcs stage alone, on the device models the loader serves");
  arcs->add_option("profile", profile, "run profile (TOML)")->required();
  arcs->add_flag("--release", release, "write the release arc models under models/ in place of comparing with them");
  auto* liberty = app.add_subcommand("liberty", "the Liberty and Verilog views from the arc models the loader serves");
  liberty->add_option("profile", profile, "run profile (TOML)")->required();
  liberty->add_flag("--release", release, "also write the committed Liberty sample under models/liberty/");
  std::string signoff_dir = "build/signoff/rove";
  auto* kit_median = app.add_subcommand("kit-median", "signoff's median against the kit's tables into the accuracy report");
  kit_median->add_option("profile", profile, "run profile (TOML)")->required();
  kit_median->add_option("--signoff", signoff_dir, "signoff's output folder, holding report.json");
  auto* worker = app.add_subcommand("worker", "runs one shard of simulation jobs (started by the pool)");
  worker->add_option("shard", shard, "shard file")->required();

  CLI11_PARSE(app, argc, argv);

  try {
    if (worker->parsed()) return rove::spice::run_worker(shard, rove::project_measurements());
    if (run->parsed()) return run_stages(profile, {"devices", "arcs", "liberty"}, release, command_line(argc, argv));
    if (kit_median->parsed()) {
      rove::write_kit_median(rove::load_profile(profile), signoff_dir, "build/reports/accuracy.md");
      return 0;
    }
    if (liberty->parsed()) return run_stages(profile, {"liberty"}, release, command_line(argc, argv));
    if (arcs->parsed()) return run_stages(profile, {"arcs"}, release, command_line(argc, argv));
    if (devices->parsed()) {
      if (bench) return rove::run_device_bench(std::cout);
      if (profile.empty()) throw rove::FatalError("devices needs a profile, or --bench under signoff");
      return run_stages(profile, {"devices"}, false, command_line(argc, argv));
    }
  } catch (const rove::FatalError& e) {
    std::cerr << "rove-bench: " << e.what() << "\n";
    return 2;
  }
  return 2;
}
