#pragma once
#include "device/compact_model.hpp"

#include <Eigen/Dense>
#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace rove {

// Magnitudes; for pMOS |Vgs|, |Vds| and |Id|
struct IvGrid {
  std::string device;  // sg13_lv_nmos or sg13_lv_pmos
  double w = 0, l = 0;  // metres
  double vdd = 0, temp = 0;  // volts, degrees Celsius
  std::vector<double> vgs, vds;  // volts, ascending
  Eigen::MatrixXd id;  // amps, id(i_vgs, j_vds)
};

// Gate charge against Vgs at Vds = 0, magnitudes
struct CvCurve {
  std::vector<double> vgs;  // volts, ascending
  std::vector<double> qg;   // coulombs
  double w = 0, l = 0;      // metres
};

inline constexpr double kCurrentBoundPct = 5.0;
inline constexpr double kThresholdBoundMv = 10.0;
inline constexpr double kGatedCurrent = 1e-6;               // A, hold-out points below are not gated
inline constexpr double kCriticalCurrentPerSquare = 100e-9;  // A, constant-current threshold

double critical_current(double w, double l);

// Vgs at which the current first rises through i_crit, log-interpolated between samples.
// Throws FatalError on garbled samples or when i_crit is never crossed.
double constant_current_threshold(const std::vector<double>& vgs, const std::vector<double>& id,
                                  double i_crit);

// dQg/dVgs at Vgs = Vdd over W L, in F/m^2; the curve must end at Vdd
double gate_capacitance_per_area(const CvCurve& cv, double vdd);

// Throws FatalError on an empty, non-finite or non-ascending grid
void check_grid(const IvGrid& iv);

struct CurrentError {
  double vgs = 0, vds = 0;
  double error_pct = 0;  // signed, (model - simulated) / simulated
};

struct ThresholdError {
  double vds = 0;
  double error_mv = 0;  // signed, model - simulated
};

// Largest magnitude wins and a non-finite error beats every finite one; an empty list throws
CurrentError worst_current_error(const std::vector<CurrentError>& errors);
ThresholdError worst_threshold_error(const std::vector<ThresholdError>& errors);

bool current_gate_met(double error_pct);
bool threshold_gate_met(double error_mv);

struct DeviceFitResult {
  DeviceParams params;
  double worst_current_error_pct = 0;
  double worst_vgs = 0, worst_vds = 0;
  double worst_threshold_error_mv = 0;
  double worst_threshold_vds = 0;
  std::vector<double> current_errors_pct;  // every hold-out point above 1 uA, signed
  std::vector<ThresholdError> threshold_errors;  // one per hold-out Vds
  double training_rms_pct = 0;
  int training_points = 0;
  int start_index = 0;  // which fixed start gave the kept fit
  bool passed = false;
};

void to_json(nlohmann::json& j, const DeviceFitResult& r);

// Training points have even indices in both axes, every other point is held out
DeviceFitResult fit_device(const IvGrid& iv, const CvCurve& cv);

}  // namespace rove
