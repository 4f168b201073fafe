#pragma once
#include <array>
#include <vector>

namespace rove {

// One surface of an arc model (delay or transition of one output edge): a physical base
// built on the driving device, times exp(P(ln s, ln C)) with P of total degree 3 plus a
// (ln s)^4 term.
//   tau  = a0 + a1 Vdd (C + a2) / I
//   z    = s / tau
//   base = tau (1 + b1 z + b2 z^2 + b3 z^3) / (1 + b4 z + b5 z^2) + b6 s Vth / Vdd
// I is the driving device's current per square at Vgs = Vds = Vdd and Vth its threshold at
// Vds = Vdd, both from the fitted device model. P takes ln s and ln C
// mapped onto [-1, 1] over the characterised range, which keeps its normal equations sane.
//
// A multi-stage cell's input stage adds a time that depends on the input slew alone, outside
// the correction, so that its knee stays at one slew for every load:
//   value = base exp(P) + t0 + k1 s + k2 s^2 / (s + knee)

inline constexpr int kBaseCoefficients = 9;        // a0 a1 a2 b1 b2 b3 b4 b5 b6
inline constexpr int kCorrectionCoefficients = 11;  // 1 u v u2 uv v2 u3 u2v uv2 v3 u4
inline constexpr int kStageCoefficients = 4;        // t0 k1 k2 knee

struct SurfaceDevice {
  double vdd = 0;    // V
  double drive = 0;  // A per square
  double vth = 0;    // V
};

struct LogRange {
  double slew_least = 0, slew_greatest = 0;  // s
  double load_least = 0, load_greatest = 0;  // F
};

struct SurfaceCoefficients {
  std::vector<double> base = std::vector<double>(kBaseCoefficients, 0.0);
  std::vector<double> correction = std::vector<double>(kCorrectionCoefficients, 0.0);
  std::vector<double> stage;  // empty for a single-stage arc, else t0 k1 k2 knee
};

// NaN where the form is undefined (tau or the denominator at or below zero)
double base_value(const std::vector<double>& base, const SurfaceDevice& device, double slew,
                  double load);

// The least of the base's denominator over the characterised range, NaN where tau is not
// positive there. tau is linear in the load, so z = s / tau spans one interval between the
// range's corners, and the quadratic denominator's least value lies at an end or its vertex.
double least_denominator(const std::vector<double>& base, const SurfaceDevice& device, const LogRange& range);

std::array<double, kCorrectionCoefficients> correction_terms(const LogRange& range, double slew,
                                                             double load);
double correction_value(const std::vector<double>& correction, const LogRange& range, double slew,
                        double load);

// The input-stage term, zero for an empty list; NaN where the knee is not positive
double stage_value(const std::vector<double>& stage, double slew);

double surface_value(const SurfaceCoefficients& surface, const SurfaceDevice& device,
                     const LogRange& range, double slew, double load);

// The same value from the point's correction terms, which a fit computes once per sample
double surface_value(const SurfaceCoefficients& surface, const SurfaceDevice& device,
                     const std::array<double, kCorrectionCoefficients>& terms, double slew, double load);

}  // namespace rove
