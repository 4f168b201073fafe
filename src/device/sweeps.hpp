#pragma once
#include "core/profile.hpp"
#include "spice/job.hpp"
#include "spice/pool.hpp"

#include <nlohmann/json.hpp>

#include <filesystem>
#include <string>
#include <vector>

namespace rove {

// I-V and C-V sweeps of the lv nMOS and pMOS. Both devices sit in one deck per corner and
// each size pair is a point that sets the widths with alterparam, so the corner's models are
// loaded once per worker. Currents, voltages and charges are kept as magnitudes.

inline constexpr double kSweepStep = 0.025;         // V
inline constexpr double kThresholdStep = 0.001;     // V, gate step of the threshold sweep
inline constexpr double kGateLength = 0.13e-6;      // m
inline constexpr double kReferenceWidth = 1e-6;     // m
inline constexpr double kChargeRamp = 10e-9;        // s, gate ramp of the C-V run
inline constexpr int kChargeStepsPerRamp = 2000;    // fixed time step of the C-V run
inline constexpr int kSweepMeasurementVersion = 2;  // raised whenever the measurements change

inline constexpr const char* kNmos = "sg13_lv_nmos";
inline constexpr const char* kPmos = "sg13_lv_pmos";

// One width for each device; every sweep point runs both
struct SizePair {
  std::string name;  // reference, inv_1
  double wn = 0, wp = 0;  // m
};

// 0, step, 2 step, ... up to vdd, the last step clipped to vdd
std::vector<double> sweep_axis(double vdd, double step);

// Every other value of the axis, from the second on: the drain voltages the fit never sees
std::vector<double> held_out_drain_voltages(const std::vector<double>& axis);

// The reference pair (1 um each) and the sizes the netlist gives sg13g2_inv_1. A missing
// cell, a device other than the lv pair or a length other than 0.13 um is a FatalError.
std::vector<SizePair> sweep_sizes(const std::string& cell_netlist_text);

struct SweepDecks {
  std::string models;                // .lib line, or the include that signoff supplies
  std::vector<std::string> options;  // .option lines of the profile
};

std::vector<spice::Job> plan_sweep_jobs(const Corner& corner, const std::vector<SizePair>& sizes,
                                        const SweepDecks& decks);

// Measurements device_iv, device_cv and device_vth. device_iv gives, for each device, the
// Vgs and Vds axes and id[i_vgs][i_vds]; device_cv gives the Vgs axis and the gate charge on
// it; device_vth gives the constant-current threshold at each held-out Vds from a 1 mV gate
// sweep. Each reads the swept voltages and the widths back and throws PointError on any
// difference.
void add_sweep_measurements(spice::Measurements& registry);

// Joins the outcomes of one corner's jobs into the sweep file's device list, one entry per
// device and size; the reference entries carry the thresholds
nlohmann::json assemble_sweeps(const std::vector<spice::Job>& jobs, const std::vector<nlohmann::json>& values);

}  // namespace rove
