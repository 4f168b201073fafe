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

// Simulated constant-current thresholds from the 1 mV gate sweep, one per held-out Vds
struct ThresholdSweep {
  std::vector<double> vds;  // volts
  std::vector<double> vth;  // volts
};

inline constexpr double kCurrentBoundPct = 5.0;
inline constexpr double kThresholdBoundMv = 10.0;
inline constexpr double kGatedCurrent = 1e-6;                // A, hold-out points below are not gated
inline constexpr double kResidualFloor = 1e-6;               // A, relative residuals use at least this
inline constexpr double kTrainingFloor = 1e-9;               // A, training points below are left out
inline constexpr double kCriticalCurrentPerSquare = 100e-9;  // A, constant-current threshold
inline constexpr double kLowDrainVoltage = 0.05;             // V, the linear-region threshold's Vds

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

// The parameters that we report, carry into the arc models and compare in the drift report.
// They come from the fitted model, because its 13 raw values are not unique.
struct DerivedParams {
  double vth_low = 0;  // V, constant-current threshold at Vds = 50 mV
  double vth_vdd = 0;  // V, the same at Vds = Vdd
  double k = 0;        // A/V^alpha per square, k (W/L) (Vgs - vth_vdd)^alpha over Vdd/2 to Vdd
  double alpha = 0;
  double lambda = 0;   // 1/V, (1/Id) dId/dVds at Vgs = Vds = Vdd
  double idsat = 0;    // A per square, Id(Vdd, Vdd) L / W
  double cg = 0;       // F/m^2, dQg/dVgs at Vgs = Vdd over W L, from the C-V sweep
};

DerivedParams derive_parameters(const DeviceParams& p, double w, double l, double vdd, double temp, double cg);

void to_json(nlohmann::json& j, const DerivedParams& d);
void from_json(const nlohmann::json& j, DerivedParams& d);

struct FitOptions {
  int starts = 8;                     // the classical extraction and the perturbed ones
  int evaluations_per_start = 4000;   // counts, never times
  int lawson_rounds = 12;
  int evaluations_per_round = 800;
  double perturbation = 0.05;         // share of each parameter's range
  unsigned seed = 1497;
};

struct DeviceFitResult {
  std::string device;
  DeviceParams params;
  DerivedParams derived;
  CurrentError worst_current;
  ThresholdError worst_threshold;
  std::vector<CurrentError> current_errors;      // every hold-out point above 1 uA
  std::vector<ThresholdError> threshold_errors;  // one per hold-out Vds
  CurrentError worst_training;                   // over training points above 1 uA
  double training_rms_pct = 0;
  int training_points = 0;
  std::vector<double> start_worst_pct;  // worst training error of each start before reweighting
  int start_index = 0;  // which start the kept fit grew from
  int lawson_round = 0;  // 0 when no reweighting round beat the start
  int evaluations = 0;  // residual evaluations, each over every training point, of all starts and rounds
  bool passed = false;
};

void to_json(nlohmann::json& j, const DeviceFitResult& r);

// Every other Vgs and Vds value trains (even indices) and the rest are held out
DeviceFitResult fit_device(const IvGrid& iv, const CvCurve& cv, const ThresholdSweep& thresholds,
                           const FitOptions& options = {});

// The gates on a given parameter set, as fit_device applies them to its result
void judge_fit(const IvGrid& iv, const ThresholdSweep& thresholds, DeviceFitResult& result);

}  // namespace rove
