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

// ln(1 + e^x) without overflow
double softplus(double x) { return x > 30 ? x : std::log1p(std::exp(x)); }

}  // namespace

void to_json(nlohmann::json& j, const DeviceParams& p) {
  j = nlohmann::json{{"vth", p.vth},       {"k", p.k},         {"alpha", p.alpha}, {"lambda", p.lambda},
                     {"cg", p.cg},         {"sigma", p.sigma}, {"n", p.n},         {"kv", p.kv},
                     {"m", p.m},           {"theta", p.theta}, {"theta2", p.theta2}, {"floor", p.floor},
                     {"knee", p.knee}};
}

void from_json(const nlohmann::json& j, DeviceParams& p) {
  auto read = [&](const char* key) {
    if (!j.is_object() || !j.contains(key) || !j.at(key).is_number())
      throw FatalError(std::string("device parameters: missing or non-numeric '") + key + "'");
    return j.at(key).get<double>();
  };
  p.vth = read("vth");
  p.k = read("k");
  p.alpha = read("alpha");
  p.lambda = read("lambda");
  p.cg = read("cg");
  p.sigma = read("sigma");
  p.n = read("n");
  p.kv = read("kv");
  p.m = read("m");
  p.theta = read("theta");
  p.theta2 = read("theta2");
  p.floor = read("floor");
  p.knee = read("knee");
}

double thermal_voltage(double temp) { return kBoltzmann * (temp + kZeroCelsius) / kCharge; }

double drain_current(const DeviceParams& p, double vgs, double vds, double w, double l, double temp) {
  if (!(vds >= 0)) throw std::invalid_argument("drain_current: vds must not be negative");
  const double vt = thermal_voltage(temp);

  // threshold lowering, linear at low Vds and logarithmic past the knee
  double lowering = p.sigma * p.knee * std::log1p(vds / p.knee);
  double drive = vgs - (p.vth - lowering);

  // smooth overdrive, exponential below threshold
  double slope = p.alpha * p.n * vt;
  double vov = slope * softplus(drive / slope);

  // saturation current and voltage
  double mobility = 1 + p.theta * vov + p.theta2 * vov * vov;
  if (!(mobility > 0)) return std::numeric_limits<double>::quiet_NaN();
  double isat = p.k * (w / l) * std::pow(vov, p.alpha) / mobility;
  double vdsat = p.kv * std::pow(vov, p.alpha / 2) + p.floor * vt;

  // drain factor: a smooth turn into saturation above threshold, diffusion below
  double u = vds / vdsat;
  double ueff = u / std::pow(1 + std::pow(u, p.m), 1 / p.m);
  double strong = ueff * (2 - ueff);
  double weak = -std::expm1(-vds / vt);
  double below = 1 / (1 + std::exp(drive / slope));
  return isat * (below * weak + (1 - below) * strong) * (1 + p.lambda * vds);
}

}  // namespace rove
