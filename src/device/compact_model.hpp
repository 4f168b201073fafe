#pragma once
#include <nlohmann/json.hpp>

#include <array>
#include <string>

namespace rove {

// Charge-based EKV core with velocity saturation, mobility reduction, series resistance, a
// BSIM4-style moderate-inversion overdrive and a drain-induced threshold lowering that
// saturates with Vds. Voltages and currents are magnitudes, so one set of equations serves
// the nMOS and the mirrored pMOS.
struct DeviceParams {
  double vth = 0;     // V, pinch-off threshold
  double sigma = 0;   // threshold lowering per volt of Vds at low Vds
  double vdibl = 0;   // V, Vds at which the lowering has halved its slope
  double n = 0;       // slope factor
  double mstar = 0;   // moderate-inversion blend, between 0 and 1
  double weak = 0;    // weight of the weak-inversion term in the overdrive
  double k = 0;       // A/V^2, mobility times oxide capacitance
  double theta = 0;   // 1/V, mobility reduction
  double vc = 0;      // V, critical (velocity saturation) voltage at low field
  double delta = 0;   // V, smoothing of the linear-to-saturation turn
  double wsat = 0;    // saturation voltage offset in thermal voltages
  double rds = 0;     // ohm um, source and drain series resistance times width
  double lambda = 0;  // 1/V, channel-length modulation
};

inline constexpr int kModelParameterCount = 13;

// The fitted box of each parameter; a log scale where the range spans decades
struct ParameterRange {
  const char* name;
  double lower, upper;
  bool logarithmic;
};

const std::array<ParameterRange, kModelParameterCount>& parameter_ranges();

std::array<double, kModelParameterCount> to_array(const DeviceParams& p);
DeviceParams from_array(const std::array<double, kModelParameterCount>& values);

void to_json(nlohmann::json& j, const DeviceParams& p);

// Throws FatalError naming the key on a missing or non-numeric entry
void from_json(const nlohmann::json& j, DeviceParams& p);

// kT/q in volts at temp in degrees Celsius
double thermal_voltage(double temp);

// Drain current magnitude in amps for vds >= 0, w and l in metres, temp in degrees Celsius.
// NaN where the parameters define no current.
double drain_current(const DeviceParams& p, double vgs, double vds, double w, double l, double temp);

// Constant-current threshold of the model: the Vgs at which the current reaches i_crit at
// this Vds, by bisection between 0 and vgs_limit. Throws FatalError when it is not reached.
double model_threshold(const DeviceParams& p, double vds, double w, double l, double temp, double i_crit,
                       double vgs_limit);

}  // namespace rove
