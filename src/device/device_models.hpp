#pragma once
#include "core/profile.hpp"
#include "device/device_fit.hpp"
#include "device/sweeps.hpp"
#include "spice/job.hpp"
#include "spice/pool.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace rove {

// From a corner's sweeps to its device models: the fit of each reference device, the
// playback of the fitted model against PSP in ngspice, and the model file that downstream
// stages read. A fit version enters every stamp, so a change to the fit refuses old files.

inline constexpr int kFitVersion = 1;
inline constexpr double kPlaybackAgreement = 0.1;  // %, ngspice against the C++ model
inline constexpr double kReproduction = 0.1;       // %, a fresh fit against the committed one

struct DeviceSweep {
  IvGrid iv;
  CvCurve cv;
  ThresholdSweep thresholds;
};

// One device entry of a sweep file at its corner; a missing or garbled field is a FatalError
DeviceSweep read_device_sweep(const nlohmann::json& entry, const Corner& corner);

// The reference device entries of a sweep file, nMOS first
std::vector<DeviceSweep> reference_sweeps(const nlohmann::json& sweep_file, const Corner& corner);

std::string fit_stamp(const std::string& sweep_stamp, const FitOptions& options);

// One playback job per fitted device on decks/device_playback.sp
std::vector<spice::Job> plan_playback_jobs(const Corner& corner, const std::vector<DeviceFitResult>& fits,
                                           const std::vector<DeviceSweep>& sweeps, const SweepDecks& decks);

// Measurement device_playback: the fitted model's and PSP's currents on the 25 mV grid
void add_playback_measurements(spice::Measurements& registry);

struct PlaybackFigures {
  CurrentError worst;          // playback model against playback PSP at held-out points above 1 uA
  double model_agreement_pct;  // largest difference of the ngspice model from the C++ one there
};

// Throws FatalError when the ngspice model and the C++ model differ by more than 0.1%
PlaybackFigures playback_figures(const DeviceFitResult& fit, const IvGrid& iv, const nlohmann::json& values);

// The devices entry of a model file: the fit with its playback figures
nlohmann::json device_entry(const DeviceFitResult& fit, const DeviceSweep& sweep, const PlaybackFigures& playback);

// The model file of the release: the stage file without its per-point error lists and cost
nlohmann::json release_model(const nlohmann::json& stage_file);

// Differences between a fresh model file and the committed one, each naming the device and
// corner: the derived parameters, and the model's currents at the held-out grid points where
// the committed model gives more than 1 uA, each within kReproduction. The raw parameters
// are not unique, so they are not compared. Empty when the two agree.
std::vector<std::string> compare_device_models(const nlohmann::json& fresh, const nlohmann::json& committed,
                                               const Corner& corner);

}  // namespace rove
