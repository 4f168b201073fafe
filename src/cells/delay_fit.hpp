#pragma once
#include "cells/arc_model.hpp"
#include "cells/delay_form.hpp"
#include "device/device_fit.hpp"

#include <nlohmann/json.hpp>

#include <functional>
#include <limits>
#include <string>
#include <vector>

namespace rove {

// Hold-out bound of an arc model against the transistor run, and the design target
inline constexpr double kBoundFraction = 0.05;
inline constexpr double kBoundFloor = 2e-12;  // s
inline constexpr double kDesignFraction = 0.03;
inline constexpr double kDesignFloor = 1.2e-12;  // s

// max(5 % of |simulated|, 2 ps); the two meet at 40 ps
double error_bound(double simulated);

// |model - simulated| over the bound; NaN when either value is not finite
double error_ratio(double model, double simulated);

bool within_bound(double model, double simulated);

struct ArcSample {
  double slew = 0;   // s
  double load = 0;   // F
  double value = 0;  // s, simulated
};

// Id,sat per square and the threshold at Vds = Vdd of one fitted device; throws PointError
// when either is not physical
SurfaceDevice driving_device(const DerivedParams& derived, double vdd);

// One candidate stage-prior weight and the worst held-part ratio of each fold
struct WeightTrial {
  double weight = 0;
  std::vector<double> fold_ratios;
  double ratio = 0;  // the worst of the folds
};

struct SurfaceFit {
  SurfaceCoefficients coefficients;
  double base_worst_ratio = 0;  // the best base alone, before the correction
  double worst_ratio = 0;       // on the samples it was fitted to
  int start = 0;                // the start that won: base starts, then nested, then Lawson
  double stage_prior = 0;       // the weight fitted with; zero for a single-stage surface
  std::vector<WeightTrial> trials;  // every candidate weight, empty for a single-stage surface
};

// Training figures of one surface as the arc file holds them
nlohmann::json to_json(const SurfaceFit& fit);

enum class ArcForm { single_stage, multi_stage };

// Candidate weights of the multi-stage stage prior, in half-decade steps from a decade below
// to a decade above the 15 of the first release
inline constexpr double kStagePriorWeights[] = {1.5, 5, 15, 50, 150};
inline constexpr int kFolds = 4;

// Fold of each training sample, or -1 for one that every fold trains on. The indices i and j
// rank a sample's slew and load among the distinct ones, and the fold is 2 (i mod 2) + (j mod 2),
// so each fold holds out every other slew of every other load and keeps all eight neighbours
// of a held point. The four corners of the grid are trained on in every fold, because a fold
// without one would judge an extrapolation that no table needs.
std::vector<int> sample_folds(const std::vector<ArcSample>& samples);

// The model that one fold's fit gives, as a value at (slew, load)
using FoldModel = std::function<double(double slew, double load)>;
using FoldFitter = std::function<FoldModel(const std::vector<ArcSample>& part, double weight)>;

struct WeightChoice {
  std::vector<WeightTrial> trials;  // in the order of the candidates
  size_t chosen = 0;
};

// The candidate with the least ratio wins, and of equal ratios the greater weight, which holds
// the stage nearer zero. Throws PointError on an empty list or a ratio that is not finite.
size_t pick_weight(const std::vector<WeightTrial>& trials);

// Fits each fold's training part with each candidate weight and takes the worst ratio over
// its held part. Only the samples given enter. Throws PointError naming the fold and weight
// when a fold holds no point, its fit throws, or its model is not finite at a held point.
WeightChoice cross_validate(const std::vector<ArcSample>& samples, const std::vector<double>& weights,
                            const FoldFitter& fit);

// Keeps the candidate with the smallest worst training ratio; the first offered wins a tie,
// and a ratio that is not a number is never kept
class StartPicker {
 public:
  bool offer(const SurfaceCoefficients& candidate, double worst_ratio, int start);  // true when kept
  bool empty() const { return start_ < 0; }
  const SurfaceCoefficients& best() const { return best_; }
  double worst_ratio() const { return worst_ratio_; }
  int start() const { return start_; }

 private:
  SurfaceCoefficients best_;
  double worst_ratio_ = std::numeric_limits<double>::infinity();
  int start_ = -1;
};

// A fit whose base denominator comes nearer zero than this anywhere in the range is not
// kept. Without it the fit put a pole and a zero on the training corner of sf a21oi A1
// (2507.4 ps, 1 fF), which met the corner and missed 1.006 fF by 5.4 ps.
inline constexpr double kLeastDenominator = 0.1;

// From each of a few fixed base starts: the base by LM weighted by 1 / error_bound, then
// the correction by weighted linear least squares on ln(simulated / base), then both
// together by LM. A multi-stage surface takes each base start once for each input-stage
// knee (30 ps, 300 ps, 1 ns), fits its stage term with the base and takes it out of the
// simulated value before the log. One more start refits the best of those with the (ln s)^4
// term held at zero and then free, and eight Lawson rounds reweight the joint fit toward the
// smallest worst case. Of the candidates whose denominator stays at kLeastDenominator or
// above over the range, the one with the smallest worst training ratio wins. A multi-stage
// surface runs all of this for each fold and each of kStagePriorWeights, and then once on
// every sample with the weight that cross_validate picks.
// Throws PointError on fewer samples than coefficients, a sample that is not finite and
// positive in slew and load, or a fold that cannot be fitted.
SurfaceFit fit_surface(const std::vector<ArcSample>& samples, const SurfaceDevice& device,
                       const LogRange& range, ArcForm form = ArcForm::single_stage);

// An empty list is a surface the arc does not have: an edge it never gives, or a disable's
// transition
struct ArcTraining {
  std::vector<ArcSample> delay_rise, delay_fall, transition_rise, transition_fall;
};

struct ArcFit {
  ArcModel model;
  double training_worst_ratio = 0;
  std::vector<std::pair<std::string, SurfaceFit>> surfaces;  // delay_rise, ... as fitted
};

// nMOS drives the falling output and pMOS the rising one. Throws PointError on training
// with no delay, or with a transition but not its delay.
ArcFit fit_arc(const ArcTraining& training, const SurfaceDevice& rise_driver,
               const SurfaceDevice& fall_driver, const LogRange& range, ArcForm form = ArcForm::single_stage);

// The measured slew curve of an arc that is flat in load: each delay's samples, one per slew,
// become its knots. Throws PointError on transitions, and on knots that ArcModel::from_curves
// refuses (two samples of one slew, a value that is not finite, ends off the range).
ArcFit fit_slew_curve(const ArcTraining& training, const LogRange& range, double vdd);

// A null surface is one the arc does not have
nlohmann::json model_json(const SurfaceDevice& rise_driver, const SurfaceDevice& fall_driver,
                          const LogRange& range, const SurfaceCoefficients* delay_rise,
                          const SurfaceCoefficients* delay_fall, const SurfaceCoefficients* transition_rise,
                          const SurfaceCoefficients* transition_fall);

// The same coefficients on another corner's supply and devices, for the cross-corner figure;
// a measured slew curve depends on no device and comes back as it is
ArcModel with_devices(const ArcModel& model, const SurfaceDevice& rise_driver,
                      const SurfaceDevice& fall_driver);

enum class Quantity { delay, transition };
std::string to_string(Quantity quantity);

struct HoldoutPoint {
  double slew = 0, load = 0;
  Edge edge = Edge::rise;
  Quantity quantity = Quantity::delay;
  double simulated = 0, model = 0;
  double error_pct = 0;  // signed, (model - simulated) / |simulated|
  double error_ps = 0;   // signed
  double ratio = 0;      // |error| over its bound
};

HoldoutPoint compare_point(const ArcModel& model, double slew, double load, Edge edge,
                           Quantity quantity, double simulated);

// The largest ratio wins and a NaN beats every finite ratio; an empty list throws PointError
const HoldoutPoint& worst_point(const std::vector<HoldoutPoint>& points);

nlohmann::json to_json(const HoldoutPoint& point);

}  // namespace rove
