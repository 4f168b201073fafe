#pragma once
#include <nlohmann/json.hpp>

namespace rove {

// Fitted lv MOS parameters for one device and corner, nMOS convention, magnitudes
struct DeviceParams {
  double vth = 0;     // V, threshold at Vds = 0
  double k = 0;       // A / V^alpha per square
  double alpha = 0;   // velocity-saturation index
  double lambda = 0;  // 1/V, channel-length modulation
  double cg = 0;      // F/m^2, gate capacitance per area at Vgs = Vdd
  double sigma = 0;   // threshold lowering per volt of Vds at low Vds
  double n = 0;       // turn-on slope factor
  double kv = 0;      // V^(1 - alpha/2), saturation voltage factor
  double m = 0;       // sharpness of the linear-to-saturation turn
  double theta = 0;   // 1/V, mobility reduction
  double theta2 = 0;  // 1/V^2, second-order mobility reduction
  double floor = 0;   // saturation voltage floor in thermal voltages
  double knee = 0;    // V, Vds above which the threshold lowering flattens
};

void to_json(nlohmann::json& j, const DeviceParams& p);

// Throws FatalError naming the key on a missing or non-numeric entry
void from_json(const nlohmann::json& j, DeviceParams& p);

// kT/q in volts at temp in degrees Celsius
double thermal_voltage(double temp);

// Drain current magnitude in amps for vds >= 0, w and l in metres, temp in degrees Celsius.
// NaN where the parameters define no current (a mobility denominator at or below zero).
double drain_current(const DeviceParams& p, double vgs, double vds, double w, double l, double temp);

}  // namespace rove
