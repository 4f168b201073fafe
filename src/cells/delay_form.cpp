#include "cells/delay_form.hpp"

#include <cmath>
#include <limits>

namespace rove {

namespace {

constexpr double kNotDefined = std::numeric_limits<double>::quiet_NaN();

// Denominators below this are treated as a pole
constexpr double kSmallestDenominator = 1e-3;

double unit_position(double value, double least, double greatest) {
  return 2 * std::log(value / least) / std::log(greatest / least) - 1;
}

}  // namespace

double base_value(const std::vector<double>& base, const SurfaceDevice& device, double slew,
                  double load) {
  const double* b = base.data();
  double tau = b[0] + b[1] * device.vdd * (load + b[2]) / device.drive;
  if (!(tau > 0)) return kNotDefined;
  double z = slew / tau;
  double numerator = 1 + z * (b[3] + z * (b[4] + z * b[5]));
  double denominator = 1 + z * (b[6] + z * b[7]);
  if (!(denominator > kSmallestDenominator)) return kNotDefined;
  return tau * numerator / denominator + b[8] * slew * device.vth / device.vdd;
}

double least_denominator(const std::vector<double>& base, const SurfaceDevice& device, const LogRange& range) {
  const double* b = base.data();
  auto tau = [&](double load) { return b[0] + b[1] * device.vdd * (load + b[2]) / device.drive; };
  double tau_least = tau(range.load_least), tau_greatest = tau(range.load_greatest);
  if (!(tau_least > 0) || !(tau_greatest > 0)) return kNotDefined;
  double z_low = range.slew_least / std::max(tau_least, tau_greatest);
  double z_high = range.slew_greatest / std::min(tau_least, tau_greatest);
  auto denominator = [&](double z) { return 1 + z * (b[6] + z * b[7]); };
  double least = std::min(denominator(z_low), denominator(z_high));
  if (b[7] > 0) {
    double vertex = -b[6] / (2 * b[7]);
    if (vertex > z_low && vertex < z_high) least = std::min(least, denominator(vertex));
  }
  return least;
}

std::array<double, kCorrectionCoefficients> correction_terms(const LogRange& range, double slew,
                                                             double load) {
  double u = unit_position(slew, range.slew_least, range.slew_greatest);
  double v = unit_position(load, range.load_least, range.load_greatest);
  return {1, u, v, u * u, u * v, v * v, u * u * u, u * u * v, u * v * v, v * v * v, u * u * u * u};
}

namespace {

double correction_sum(const std::vector<double>& correction, const std::array<double, kCorrectionCoefficients>& terms) {
  double sum = 0;
  for (int i = 0; i < kCorrectionCoefficients; ++i) sum += correction[i] * terms[i];
  return sum;
}

}  // namespace

double correction_value(const std::vector<double>& correction, const LogRange& range, double slew,
                        double load) {
  return correction_sum(correction, correction_terms(range, slew, load));
}

double stage_value(const std::vector<double>& stage, double slew) {
  if (stage.empty()) return 0;
  if (stage.size() != static_cast<size_t>(kStageCoefficients) || !(stage[3] > 0)) return kNotDefined;
  return stage[0] + stage[1] * slew + stage[2] * slew * slew / (slew + stage[3]);
}

double surface_value(const SurfaceCoefficients& surface, const SurfaceDevice& device,
                     const LogRange& range, double slew, double load) {
  return surface_value(surface, device, correction_terms(range, slew, load), slew, load);
}

double surface_value(const SurfaceCoefficients& surface, const SurfaceDevice& device,
                     const std::array<double, kCorrectionCoefficients>& terms, double slew, double load) {
  return base_value(surface.base, device, slew, load) * std::exp(correction_sum(surface.correction, terms)) +
         stage_value(surface.stage, slew);
}

}  // namespace rove
