#include "cells/pin_capacitance.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

namespace rove {

namespace {

constexpr double kPi = 3.14159265358979323846;

std::string number(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, size_t i,
                   double t) {
  double fraction = (t - time[i]) / (time[i + 1] - time[i]);
  return value[i] + fraction * (value[i + 1] - value[i]);
}

}  // namespace

PinCharge measure_pin_charge(const std::vector<double>& time,
                             const std::vector<double>& source_current, double t_start,
                             double t_end, double vdd) {
  if (time.size() != source_current.size())
    throw PointError("pin charge: " + std::to_string(time.size()) + " times but " +
                     std::to_string(source_current.size()) + " current samples");
  if (time.size() < 2) throw PointError("pin charge: fewer than two samples");
  if (!std::isfinite(vdd) || vdd <= 0) throw PointError("pin charge: supply " + number(vdd) + " V");
  if (!std::isfinite(t_start) || !std::isfinite(t_end) || t_start >= t_end)
    throw PointError("pin charge: window " + number(t_start) + " to " + number(t_end) + " s");
  for (size_t i = 0; i < time.size(); ++i) {
    if (!std::isfinite(time[i]) || !std::isfinite(source_current[i]))
      throw PointError("pin charge: sample " + std::to_string(i) + " is not finite");
    if (i > 0 && !(time[i] > time[i - 1]))
      throw PointError("pin charge: time does not increase at sample " + std::to_string(i));
  }
  if (t_start < time.front() || t_end > time.back())
    throw PointError("pin charge: window " + number(t_start) + " to " + number(t_end) +
                     " s lies outside the data, " + number(time.front()) + " to " +
                     number(time.back()) + " s");

  size_t first = std::upper_bound(time.begin(), time.end(), t_start) - time.begin();
  size_t last = std::lower_bound(time.begin(), time.end(), t_end) - time.begin();
  // first: the first sample after t_start; last: the first sample at or after t_end
  int inside = static_cast<int>(last) - static_cast<int>(first);
  if (inside < kMinimumWindowSamples)
    throw PointError("pin charge: " + std::to_string(std::max(inside, 0)) +
                     " samples inside the window, fewer than " +
                     std::to_string(kMinimumWindowSamples));

  double start_current = interpolate(time, source_current, first - 1, t_start);
  double end_current = interpolate(time, source_current, last - 1, t_end);
  double charge = 0.5 * (start_current + source_current[first]) * (time[first] - t_start);
  for (size_t i = first; i + 1 < last; ++i)
    charge += 0.5 * (source_current[i] + source_current[i + 1]) * (time[i + 1] - time[i]);
  charge += 0.5 * (source_current[last - 1] + end_current) * (t_end - time[last - 1]);

  return {charge, std::abs(charge) / vdd};
}

nlohmann::json PinCapStimulus::parameters() const {
  return {{"slew", slew}, {"tsettle", settle}};
}

std::string output_node(const std::string& pin) {
  std::string node = "out_";
  for (char c : pin) node += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return node;
}

std::vector<std::string> capacitance_pins(const CellDescription& cell) {
  std::vector<std::string> pins = cell.input_pins();
  for (const auto& output : cell.output_pins())
    if (!cell.pin(output).three_state.empty()) pins.push_back(output);
  return pins;
}

std::vector<LogicState> capacitance_states(const CellDescription& cell, const std::string& pin) {
  if (!cell.has_pin(pin)) throw PointError("cell " + cell.name + " has no pin " + pin);
  const PinDescription& described = cell.pin(pin);
  if (described.direction == PinDirection::input) {
    std::vector<std::string> side_pins;
    for (const auto& input : cell.input_pins())
      if (input != pin) side_pins.push_back(input);
    return all_states(side_pins);
  }
  if (described.three_state.empty())
    throw PointError("cell " + cell.name + " pin " + pin + " is an output that never floats, so it has no capacitance");
  LogicFunction off = LogicFunction::parse(described.three_state);
  std::vector<LogicState> states;
  for (const auto& state : all_states(cell.input_pins()))
    if (off.evaluate(state)) states.push_back(state);
  return states;
}

std::vector<PinCapJob> plan_pin_capacitance(const CellDescription& cell,
                                            const std::string& power_pin,
                                            const std::string& ground_pin) {
  std::vector<PinCapJob> jobs;
  for (const auto& pin : capacitance_pins(cell)) {
    bool input = cell.pin(pin).direction == PinDirection::input;
    for (const auto& state : capacitance_states(cell, pin)) {
      std::map<std::string, std::string> nodes = {{power_pin, "vdd"}, {ground_pin, "vss"}};
      for (const auto& [side, high] : state) nodes[side] = high ? "vdd" : "vss";
      for (const auto& output : cell.output_pins()) nodes[output] = output_node(output);
      nodes[pin] = kRampedNode;

      PinCapJob job;
      job.cell = cell.name;
      job.pin = pin;
      job.side_state = state;
      job.sensitising = input && sensitises_an_output(cell, pin, state);
      job.ports = instance_nodes(cell, nodes);
      jobs.push_back(job);
    }
  }
  return jobs;
}

PinStateCapacitance measure_pin_state(const std::vector<double>& time,
                                      const std::vector<double>& source_current,
                                      const PinCapStimulus& stimulus, double vdd,
                                      const PinCapJob& job) {
  std::string where = job.cell + " " + job.pin + " (" + describe_state(job.side_state) + ")";
  PinCharge rise, fall;
  try {
    rise = measure_pin_charge(time, source_current, stimulus.rise_start(),
                              stimulus.fall_start(), vdd);
    fall = measure_pin_charge(time, source_current, stimulus.fall_start(), stimulus.fall_end(),
                              vdd);
  } catch (const PointError& e) {
    throw PointError(where + ": " + e.what());
  }
  if (rise.charge >= 0)
    throw PointError(where + ": the rising edge drew " + number(rise.charge) +
                     " C, so the source did not charge the pin");
  if (fall.charge <= 0)
    throw PointError(where + ": the falling edge drew " + number(fall.charge) +
                     " C, so the source did not discharge the pin");
  return {job.side_state, job.sensitising, rise.capacitance, fall.capacitance};
}

CapacitanceRange capacitance_range(const std::vector<double>& values) {
  if (values.empty()) throw PointError("pin capacitance: no side state was measured");
  for (double value : values)
    if (!std::isfinite(value) || value <= 0)
      throw PointError("pin capacitance: " + number(value) + " F is not a capacitance");
  auto [least, greatest] = std::minmax_element(values.begin(), values.end());
  return {*greatest, *least, *greatest};
}

PinCapacitance summarise_pin(const CellDescription& cell, const std::string& pin,
                             const std::vector<PinStateCapacitance>& states) {
  std::vector<LogicState> expected = capacitance_states(cell, pin);
  std::set<LogicState> seen;
  for (const auto& state : states) {
    if (std::find(expected.begin(), expected.end(), state.side_state) == expected.end())
      throw PointError(cell.name + " " + pin + ": side state " +
                       describe_state(state.side_state) + " is not one of the pin's");
    if (!seen.insert(state.side_state).second)
      throw PointError(cell.name + " " + pin + ": side state " +
                       describe_state(state.side_state) + " was measured twice");
  }
  for (const auto& state : expected)
    if (!seen.count(state))
      throw PointError(cell.name + " " + pin + ": side state " + describe_state(state) +
                       " was not measured");

  std::vector<double> rises, falls;
  for (const auto& state : states) {
    rises.push_back(state.rise);
    falls.push_back(state.fall);
  }
  PinCapacitance out;
  out.pin = pin;
  out.rise = capacitance_range(rises);
  out.fall = capacitance_range(falls);
  out.states = states;
  return out;
}

double ac_pin_capacitance(double source_current_imaginary, double frequency, double vac) {
  if (!std::isfinite(source_current_imaginary) || !std::isfinite(frequency) || frequency <= 0 ||
      !std::isfinite(vac) || vac <= 0)
    throw PointError("AC pin capacitance: current " + number(source_current_imaginary) +
                     " A, frequency " + number(frequency) + " Hz, amplitude " + number(vac) + " V");
  double capacitance = -source_current_imaginary / (2 * kPi * frequency * vac);
  if (capacitance <= 0)
    throw PointError("AC pin capacitance: the source current " +
                     number(source_current_imaginary) + " A is not capacitive");
  return capacitance;
}

double bias_average(const std::vector<double>& bias, const std::vector<double>& capacitance) {
  if (bias.size() != capacitance.size())
    throw PointError("bias average: " + std::to_string(bias.size()) + " biases but " +
                     std::to_string(capacitance.size()) + " capacitances");
  if (bias.size() < 2) throw PointError("bias average: fewer than two biases");
  double integral = 0;
  for (size_t i = 0; i < bias.size(); ++i) {
    if (!std::isfinite(bias[i]) || !std::isfinite(capacitance[i]))
      throw PointError("bias average: point " + std::to_string(i) + " is not finite");
    if (i == 0) continue;
    if (!(bias[i] > bias[i - 1]))
      throw PointError("bias average: bias does not increase at point " + std::to_string(i));
    integral += 0.5 * (capacitance[i] + capacitance[i - 1]) * (bias[i] - bias[i - 1]);
  }
  return integral / (bias.back() - bias.front());
}

}  // namespace rove
