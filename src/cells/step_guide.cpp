#include "cells/step_guide.hpp"
#include "cells/arc_plan.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cmath>

namespace rove {

std::string guide_element(int index) { return "vguide" + std::to_string(index + 1); }

std::vector<double> guide_pulse(const StepGuide& guide, double stop) {
  if (!guide.on()) return {0.0, 0.0, 2 * stop, stop / 4, stop / 4, stop / 4, stop, 1.0};
  if (!(guide.end > guide.start) || guide.start < 0)
    throw FatalError("step guide from " + message_number(guide.start) + " to " + message_number(guide.end) + " s");
  double period = 4 * guide.spacing;
  double pulses = std::ceil((guide.end - guide.start) / period);
  double last = stop - ArcStimulus::kLongestStep;
  if (guide.start + pulses * period > last) pulses = std::floor((last - guide.start) / period);
  if (pulses < 1) return guide_pulse(StepGuide{}, stop);
  return {0.0, 0.0, guide.start, guide.spacing, guide.spacing, guide.spacing, period, pulses};
}

StepGuide guide_of(const std::vector<double>& pulse, double stop) {
  auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); };
  if (pulse.size() != 8 || pulse[0] != 0 || pulse[1] != 0)
    throw PointError("step guide: a pulse of " + std::to_string(pulse.size()) + " values that is not one of no amplitude");
  StepGuide guide;
  if (pulse[2] > stop) return guide;
  double spacing = pulse[3];
  if (!(spacing > 0) || !near(pulse[4], spacing) || !near(pulse[5], spacing) || !near(pulse[6], 4 * spacing) ||
      !(pulse[7] >= 1) || pulse[7] != std::floor(pulse[7]))
    throw PointError("step guide: the pulse is not a train of corners one spacing apart");
  guide.start = pulse[2];
  guide.spacing = spacing;
  guide.end = guide.start + pulse[7] * pulse[6];
  return guide;
}

std::vector<StepGuide> job_guides(const spice::Job& job, double stop) {
  std::vector<StepGuide> guides;
  for (int k = 0; k < kStepGuides; ++k) {
    auto found = std::find_if(job.alters.begin(), job.alters.end(), [&](const spice::Alter& alter) {
      return alter.element == guide_element(k) && alter.parameter == "pulse";
    });
    if (found == job.alters.end()) throw PointError(job.id + ": the job sets no " + guide_element(k) + " pulse");
    guides.push_back(guide_of(found->values, stop));
  }
  return guides;
}

Stretch edge_stretch(const EdgeMeasurement& edge) {
  double margin = kGuideLead * edge.transition + ArcStimulus::kLongestStep;
  return {std::max(0.0, edge.output_from - margin), edge.output_to + margin,
          edge.transition / ArcStimulus::kStepsPerOutputEdge};
}

Stretch lead_stretch(const EdgeMeasurement& edge, const MeasuredWindow& window, double ramp) {
  ArcStimulus stimulus;
  stimulus.slew = 0.6 * ramp;
  return {window.related_start, edge_stretch(edge).start, stimulus.step()};
}

StepGuide guide_for(const Stretch& stretch, const StepGuide& had, double measured) {
  double target = stretch.step * ArcStimulus::kStepsPerOutputEdge / ArcStimulus::kStepsPerOutputRerun;
  double spacing = had.on() ? had.spacing * target / measured : kGuideStepsPerSpacing * target;
  return {std::max(0.0, stretch.start - kGuideReach), stretch.end + kGuideReach, spacing};
}

double longest_step(const std::vector<double>& time, double from, double to) {
  double longest = 0;
  for (size_t i = 1; i < time.size(); ++i)
    if (time[i] > from && time[i - 1] < to) longest = std::max(longest, time[i] - time[i - 1]);
  if (!(longest > 0))
    throw PointError("step check: no sample interval between " + message_number(from) + " and " +
                     message_number(to) + " s");
  return longest;
}

long guided_points(double stop, const std::vector<StepGuide>& guides) {
  long points = transient_points(stop, ArcStimulus::kLongestStep);
  for (const StepGuide& guide : guides)
    if (guide.on()) points += 10 * static_cast<long>(std::ceil((guide.end - guide.start) / guide.spacing));
  return points;
}

}  // namespace rove
