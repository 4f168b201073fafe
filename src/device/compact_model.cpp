#include "device/compact_model.hpp"

#include "core/error.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace rove {

namespace {

constexpr double kBoltzmann = 1.380649e-23;
constexpr double kCharge = 1.602176634e-19;
constexpr double kZeroCelsius = 273.15;
constexpr double kNan = std::numeric_limits<double>::quiet_NaN();

// ln(1 + e^x) without overflow
double softplus(double x) { return x > 30 ? x : std::log1p(std::exp(x)); }

// Overdrive in volts of the normalised gate drive u, weak-inversion exponential below zero
double overdrive(const DeviceParams& p, double u, double vt) {
  return 2 * p.n * vt * softplus(p.mstar * u) / (p.mstar + p.weak * std::exp(-(1 - p.mstar) * u));
}

}  // namespace

const std::array<ParameterRange, kModelParameterCount>& parameter_ranges() {
  static const std::array<ParameterRange, kModelParameterCount> ranges{{
      {"vth", -0.2, 1.2, false},
      {"sigma", 0.0, 0.6, false},
      {"vdibl", 0.02, 20.0, true},
      {"n", 1.0, 3.0, false},
      {"mstar", 0.05, 0.95, false},
      {"weak", 0.01, 20.0, true},
      {"k", 1e-6, 2e-3, true},
      {"theta", 0.0, 5.0, false},
      {"vc", 0.05, 20.0, true},
      {"delta", 1e-4, 0.3, true},
      {"wsat", 0.0, 10.0, false},
      {"rds", 0.0, 3000.0, false},
      {"lambda", 0.0, 1.0, false},
  }};
  return ranges;
}

std::array<double, kModelParameterCount> to_array(const DeviceParams& p) {
  return {p.vth, p.sigma, p.vdibl, p.n, p.mstar, p.weak, p.k, p.theta, p.vc, p.delta, p.wsat, p.rds, p.lambda};
}

DeviceParams from_array(const std::array<double, kModelParameterCount>& v) {
  DeviceParams p;
  p.vth = v[0];
  p.sigma = v[1];
  p.vdibl = v[2];
  p.n = v[3];
  p.mstar = v[4];
  p.weak = v[5];
  p.k = v[6];
  p.theta = v[7];
  p.vc = v[8];
  p.delta = v[9];
  p.wsat = v[10];
  p.rds = v[11];
  p.lambda = v[12];
  return p;
}

void to_json(nlohmann::json& j, const DeviceParams& p) {
  j = nlohmann::json::object();
  auto values = to_array(p);
  for (int i = 0; i < kModelParameterCount; ++i) j[parameter_ranges()[i].name] = values[i];
}

void from_json(const nlohmann::json& j, DeviceParams& p) {
  std::array<double, kModelParameterCount> values{};
  for (int i = 0; i < kModelParameterCount; ++i) {
    const char* key = parameter_ranges()[i].name;
    if (!j.is_object() || !j.contains(key) || !j.at(key).is_number())
      throw FatalError(std::string("device parameters: missing or non-numeric '") + key + "'");
    values[i] = j.at(key).get<double>();
  }
  p = from_array(values);
}

double thermal_voltage(double temp) { return kBoltzmann * (temp + kZeroCelsius) / kCharge; }

double drain_current(const DeviceParams& p, double vgs, double vds, double w, double l, double temp) {
  if (!(vds >= 0)) throw std::invalid_argument("drain_current: vds must not be negative");
  const double vt = thermal_voltage(temp);

  // source-side overdrive with the saturating threshold lowering
  double u = (vgs - p.vth + p.sigma * vds / (1 + vds / p.vdibl)) / (2 * p.n * vt);
  double vovs = overdrive(p, u, vt);
  double mobility = 1 + p.theta * vovs;
  double vcrit = p.vc * mobility;

  // effective drain voltage, smoothly limited to the saturation voltage
  double vdsat = vcrit * (std::sqrt(1 + 2 * vovs / (p.n * vcrit)) - 1) + p.wsat * vt;
  double a = vdsat - vds - p.delta;
  double vdse = vdsat - (a + std::sqrt(a * a + 4 * p.delta * vdsat)) / 2;

  // drain-side overdrive and the channel current
  double vovd = overdrive(p, u - vdse / (2 * vt), vt);
  double i0 = p.k * (w / l) * (vovs * vovs - vovd * vovd) / (2 * p.n) / mobility / (1 + vdse / vcrit);

  // series resistance, then length modulation
  double resistance = p.rds * 1e-6 / w;
  double denominator = vdse + resistance * i0;
  if (denominator == 0) return 0;
  double id = i0 * vdse / denominator * (1 + p.lambda * vds);
  return std::isfinite(id) ? id : kNan;
}

double model_threshold(const DeviceParams& p, double vds, double w, double l, double temp, double i_crit,
                       double vgs_limit) {
  auto current = [&](double vgs) { return drain_current(p, vgs, vds, w, l, temp); };
  double low = 0, high = vgs_limit;
  double at_low = current(low), at_high = current(high);
  if (!(at_low < i_crit) || !(at_high >= i_crit))
    throw FatalError("the model's current does not rise through " + std::to_string(i_crit) + " A between 0 and " +
                     std::to_string(vgs_limit) + " V at Vds " + std::to_string(vds) + " V");
  for (int step = 0; step < 60; ++step) {
    double middle = (low + high) / 2;
    double at_middle = current(middle);
    if (!std::isfinite(at_middle)) throw FatalError("the model's current is not finite at Vgs " + std::to_string(middle));
    (at_middle < i_crit ? low : high) = middle;
  }
  return (low + high) / 2;
}

}  // namespace rove
