#pragma once
#include "spice/job.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace rove::spice {

// One libngspice instance for the whole process. The library keeps global state and
// cannot be initialised twice, so the first Simulator initialises it in its run folder
// (where the copied .spiceinit loads the OSDI models) and a later Simulator in the same
// process reuses it, provided its .spiceinit has the same content. Only one Simulator
// may exist at a time, and it keeps the process in its run folder while it lives. After ngspice asks for an exit (ControlledExit) the instance is
// lost for the rest of the process: alive() turns false and every later run throws.
class Simulator {
 public:
  // options are ngspice commands (option reltol=1e-4) issued after every reset,
  // because ngspice drops `option` settings when it reloads the circuit
  Simulator(std::filesystem::path run_folder, std::filesystem::path spiceinit,
            std::vector<std::string> options);
  ~Simulator();
  Simulator(const Simulator&) = delete;
  Simulator& operator=(const Simulator&) = delete;

  // Throws PointError naming job.id when the point fails any run check
  Result run(const Job& job, const std::string& rendered_deck);

  // Low-level access for tests and probes; returns the lines ngspice printed
  std::vector<std::string> command(const std::string& text);
  std::vector<double> read_vector(const std::string& name);  // @c1[capacitance]
  void check_alters(const Job& job);                         // throws PointError

  bool alive() const;
  const std::filesystem::path& run_folder() const { return run_folder_; }

 private:
  void load(const Job& job, const std::string& rendered_deck);
  void issue(const std::string& text);
  void run_analysis(const Job& job, Result& result);

  std::filesystem::path run_folder_;
  std::filesystem::path previous_folder_;
  std::vector<std::string> options_;
  std::string loaded_deck_;
  std::vector<std::string> altered_parameters_;  // names changed since the deck was sourced
};

// The process's libngspice banner (ngspice-45 shared library, build date); needs a Simulator
std::string ngspice_version();

// Error lines as ngspice prints them through SendChar (stderr Error: ..., timestep too small)
bool is_error_line(const std::string& line);

// 1.5, 10f, 2.5meg, 1e-12; throws std::invalid_argument on anything else
double spice_number(const std::string& text);

std::string render_deck(const std::filesystem::path& decks_dir, const Job& job);

}  // namespace rove::spice
