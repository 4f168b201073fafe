#pragma once
#include "cells/cell_library.hpp"
#include "cells/logic.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace rove {

// Input pin capacitance as charge over swing. The pin is ramped up and then down with the
// output free to switch into no load, and each edge's charge from the source, integrated
// until the cell has settled, gives C = |Q| / Vdd. Every side state is run, sensitising or
// not, and the Liberty value of an edge is the greatest over them.

struct PinCharge {
  double charge = 0;       // C, integral of the source current as ngspice reports it
  double capacitance = 0;  // F, |charge| / vdd
};

// Trapezoidal integral of the source current over [t_start, t_end], interpolated at both
// ends. Throws PointError on mismatched or non-finite samples, a time axis that does not
// increase, fewer than kMinimumWindowSamples samples inside the window, or a window outside
// the data.
PinCharge measure_pin_charge(const std::vector<double>& time,
                             const std::vector<double>& source_current, double t_start,
                             double t_end, double vdd);

inline constexpr int kMinimumWindowSamples = 8;

// The ramps of decks/pin_cap.sp: rest, rise, rest, fall, rest. Each edge is measured from
// its start to the start of the next edge, or for the fall one rest later, and the run goes
// on for one more rest so that the window never ends on the last sample.
struct PinCapStimulus {
  double slew = 100e-12;  // 20 to 80 %; the ramp runs rail to rail in slew / 0.6
  double settle = 2e-9;   // rest before, between and after the edges

  double ramp() const { return slew / 0.6; }
  double rise_start() const { return settle; }
  double fall_start() const { return 2 * settle + ramp(); }
  double fall_end() const { return 3 * settle + 2 * ramp(); }
  double stop() const { return 4 * settle + 2 * ramp(); }

  // Deck parameters for alterparam
  nlohmann::json parameters() const;
};

struct PinCapJob {
  std::string cell;
  std::string pin;
  LogicState side_state;  // every other input
  bool sensitising = false;
  std::string ports;  // instance nodes in SPICE port order
};

// Node names of decks/pin_cap.sp
inline constexpr const char* kRampedNode = "in";
std::string output_node(const std::string& pin);  // out_y

// Pins with a Liberty capacitance: every input, and every three-state output, which is
// measured with its driver off
std::vector<std::string> capacitance_pins(const CellDescription& cell);

// The states a pin's capacitance is taken over: every state of an input's other inputs, and
// every input state that turns a three-state output off. Throws PointError for any other pin.
std::vector<LogicState> capacitance_states(const CellDescription& cell, const std::string& pin);

// One job per pin of capacitance_pins and state of capacitance_states
std::vector<PinCapJob> plan_pin_capacitance(const CellDescription& cell,
                                            const std::string& power_pin,
                                            const std::string& ground_pin);

struct PinStateCapacitance {
  LogicState side_state;
  bool sensitising = false;
  double rise = 0;  // F
  double fall = 0;  // F
};

// Both edges of one run. The source delivers charge on the rising edge and takes it back on
// the falling one (ngspice counts source current from its + node through the source), so a
// charge of the wrong sign is a failed point.
PinStateCapacitance measure_pin_state(const std::vector<double>& time,
                                      const std::vector<double>& source_current,
                                      const PinCapStimulus& stimulus, double vdd,
                                      const PinCapJob& job);

struct CapacitanceRange {
  double value = 0;  // the Liberty value, the greatest
  double least = 0;
  double greatest = 0;
};

// Throws PointError on an empty list or a value that is not finite and positive
CapacitanceRange capacitance_range(const std::vector<double>& values);

struct PinCapacitance {
  std::string pin;
  CapacitanceRange rise;
  CapacitanceRange fall;
  std::vector<PinStateCapacitance> states;
};

// Throws PointError when the states are not exactly the pin's capacitance_states
PinCapacitance summarise_pin(const CellDescription& cell, const std::string& pin,
                             const std::vector<PinStateCapacitance>& states);

// Small-signal capacitance from decks/pin_cap_ac.sp, -Im(i(vin)) / (2 pi f Vac). A capacitive
// pin draws a negative imaginary source current in ngspice's sign, so a positive one fails.
double ac_pin_capacitance(double source_current_imaginary, double frequency, double vac);

// Mean of the small-signal capacitance over the bias, which is the charge over swing of an
// input moved slowly from the first bias to the last. A single bias gives no such figure,
// because the gain of the switching output multiplies the gate-drain capacitance mid-swing.
double bias_average(const std::vector<double>& bias, const std::vector<double>& capacitance);

}  // namespace rove
