#pragma once
// A library of analytic models shaped like the reference cells, for the views tests
#include "views/liberty.hpp"

#include <cmath>
#include <cstdlib>
#include <string>
#include <vector>

namespace sample {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

inline std::vector<double> log_axis(double low, double high, int count) {
  std::vector<double> axis;
  for (int i = 0; i < count; ++i) axis.push_back(low * std::pow(high / low, double(i) / (count - 1)));
  return axis;
}

// Intrinsic delay, drive resistance and a slew share that fades as the output slows
inline rove::Surface gate(double intrinsic, double drive_ohm, double slew_share = 0.25) {
  return [=](double s, double l) {
    double output = drive_ohm * (l + 0.5 * fF);
    return intrinsic + output + slew_share * s * s / (s + 2 * output);
  };
}

inline rove::Surface transition(double floor, double drive_ohm) {
  return [=](double s, double l) {
    double output = 2.2 * drive_ohm * (l + 0.5 * fF);
    return floor + output + 0.1 * s * s / (s + output);
  };
}

inline rove::Surface constraint(double base, double per_constrained, double per_related) {
  return [=](double constrained, double related) { return base + per_constrained * constrained - per_related * related; };
}

inline rove::TimingTables delay_tables(double rise_ps, double fall_ps, double rise_ohm, double fall_ohm) {
  rove::TimingTables t;
  t.cell_rise = gate(rise_ps * ps, rise_ohm);
  t.cell_fall = gate(fall_ps * ps, fall_ohm);
  t.rise_transition = transition(3 * ps, rise_ohm);
  t.fall_transition = transition(2 * ps, fall_ohm);
  return t;
}

inline rove::Pin input(const std::string& name, double rise_fF, double fall_fF) {
  rove::Pin pin;
  pin.name = name;
  pin.direction = "input";
  pin.rise_capacitance = rise_fF * fF;
  pin.fall_capacitance = fall_fF * fF;
  pin.rise_capacitance_range = {0.9 * rise_fF * fF, 1.1 * rise_fF * fF};
  pin.fall_capacitance_range = {0.9 * fall_fF * fF, 1.1 * fall_fF * fF};
  pin.max_transition = 2507.4 * ps;
  return pin;
}

inline rove::Pin output(const std::string& name, const std::string& function) {
  rove::Pin pin;
  pin.name = name;
  pin.direction = "output";
  pin.function = function;
  pin.max_capacitance = 300 * fF;
  pin.max_transition = 2507.4 * ps;
  return pin;
}

inline rove::TimingArc arc(const std::string& related, const std::string& sense, rove::TimingTables tables,
                           const std::string& when = "", const std::string& type = "combinational") {
  rove::TimingArc a;
  a.related_pin = related;
  a.timing_sense = sense;
  a.timing_type = type;
  a.when = when;
  a.tables = std::move(tables);
  return a;
}

inline rove::Cell inverter() {
  rove::Cell cell{"sg13g2_inv_1", 3.6, {output("Y", "!A"), input("A", 2.1, 2.3)}, {}, {}, {}};
  cell.pins[0].arcs.push_back(arc("A", "negative_unate", delay_tables(9, 7, 5.5e3, 4.1e3)));
  return cell;
}

// B1 has three side states; the first is slower at small slews and the second at large ones
inline rove::Cell nand2() {
  rove::Cell cell{"sg13g2_nand2_1", 5.4, {output("Y", "!(A*B)"), input("A", 2.2, 2.4), input("B", 2.3, 2.2)}, {}, {}, {}};
  cell.pins[0].arcs.push_back(arc("A", "negative_unate", delay_tables(12, 10, 6.0e3, 5.1e3)));
  cell.pins[0].arcs.push_back(arc("B", "negative_unate", delay_tables(13, 11, 6.1e3, 5.2e3)));
  return cell;
}

inline rove::Cell buffer() {
  rove::Cell cell{"sg13g2_buf_8", 19.8, {output("X", "A"), input("A", 3.1, 3.0)}, {}, {}, {}};
  cell.pins[0].arcs.push_back(arc("A", "positive_unate", delay_tables(35, 38, 0.9e3, 0.7e3)));
  return cell;
}

inline rove::Cell aoi() {
  rove::Cell cell{"sg13g2_a21oi_1", 7.2,
                  {output("Y", "!((A1*A2)+B1)"), input("A1", 2.9, 3.1), input("A2", 3.0, 2.8), input("B1", 2.7, 2.6)},
                  {}, {}, {}};
  rove::Pin& y = cell.pins[0];
  y.arcs.push_back(arc("A1", "negative_unate", delay_tables(14, 11, 8.9e3, 5.3e3)));
  y.arcs.push_back(arc("A2", "negative_unate", delay_tables(15, 12, 8.9e3, 5.6e3)));
  rove::TimingTables first = delay_tables(22, 10, 8.1e3, 4.2e3);
  rove::TimingTables second = delay_tables(12, 9, 8.1e3, 4.2e3);
  second.cell_rise = gate(12 * ps, 8.1e3, 0.45);
  second.cell_fall = gate(9 * ps, 4.2e3, 0.45);
  rove::TimingTables third = delay_tables(11, 8, 7.9e3, 4.0e3);
  y.arcs.push_back(arc("B1", "negative_unate", first, "A1&!A2"));
  y.arcs.push_back(arc("B1", "negative_unate", second, "!A1&A2"));
  y.arcs.push_back(arc("B1", "negative_unate", third, "!A1&!A2"));
  return cell;
}

inline rove::Cell xor2() {
  rove::Cell cell{"sg13g2_xor2_1", 10.8, {output("X", "(A^B)"), input("A", 4.4, 4.9), input("B", 4.6, 4.5)}, {}, {}, {}};
  rove::Pin& x = cell.pins[0];
  x.arcs.push_back(arc("A", "positive_unate", delay_tables(40, 35, 6.1e3, 3.9e3), "!B"));
  x.arcs.push_back(arc("A", "negative_unate", delay_tables(42, 30, 6.3e3, 3.7e3), "B"));
  x.arcs.push_back(arc("B", "positive_unate", delay_tables(38, 33, 6.0e3, 3.8e3), "!A"));
  x.arcs.push_back(arc("B", "negative_unate", delay_tables(41, 31, 6.2e3, 3.6e3), "A"));
  return cell;
}

inline rove::Cell three_state_buffer() {
  rove::Cell cell{"sg13g2_ebufn_2", 14.4, {output("Z", "A"), input("A", 2.6, 2.5), input("TE_B", 6.5, 6.2)}, {}, {}, {}};
  rove::Pin& z = cell.pins[0];
  z.three_state = "TE_B";
  z.max_capacitance = 600 * fF;
  z.rise_capacitance = 4.5 * fF;
  z.fall_capacitance = 7.4 * fF;
  z.rise_capacitance_range = {4.5 * fF, 4.5 * fF};
  z.fall_capacitance_range = {7.4 * fF, 7.4 * fF};
  z.rise_load_offset = z.rise_capacitance;
  z.fall_load_offset = z.fall_capacitance;
  z.arcs.push_back(arc("A", "positive_unate", delay_tables(30, 28, 2.8e3, 2.1e3)));
  z.arcs.push_back(arc("TE_B", "negative_unate", delay_tables(25, 27, 2.9e3, 2.2e3), "", "three_state_enable"));
  rove::TimingTables disable;
  disable.cell_rise = disable.rise_transition = gate(35 * ps, 2.9e3);
  disable.cell_fall = disable.fall_transition = gate(33 * ps, 2.2e3);
  z.arcs.push_back(arc("TE_B", "positive_unate", disable, "", "three_state_disable"));
  return cell;
}

inline rove::Cell flip_flop() {
  rove::Cell cell{"sg13g2_dfrbp_1", 43.2,
                  {output("Q", "IQ"), output("Q_N", "IQN"), input("CLK", 2.9, 2.5), input("D", 1.4, 1.7),
                   input("RESET_B", 5.2, 5.1)},
                  rove::FlipFlop{"IQ", "IQN", "D", "CLK", "!RESET_B", ""}, {}, {}};
  cell.pins[2].clock = true;
  rove::Pin& q = cell.pins[0];
  q.arcs.push_back(arc("CLK", "non_unate", delay_tables(120, 115, 5.0e3, 3.5e3), "", "rising_edge"));
  rove::TimingTables clear;
  clear.cell_fall = gate(140 * ps, 3.6e3);
  clear.fall_transition = transition(2 * ps, 3.6e3);
  q.arcs.push_back(arc("RESET_B", "positive_unate", clear, "", "clear"));
  rove::Pin& q_n = cell.pins[1];
  q_n.arcs.push_back(arc("CLK", "non_unate", delay_tables(150, 145, 5.1e3, 3.6e3), "", "rising_edge"));
  rove::TimingTables preset;
  preset.cell_rise = gate(170 * ps, 5.2e3);
  preset.rise_transition = transition(3 * ps, 5.2e3);
  q_n.arcs.push_back(arc("RESET_B", "negative_unate", preset, "", "preset"));

  rove::TimingTables setup, hold, recovery, removal, clock_width, reset_width;
  setup.rise_constraint = constraint(60 * ps, 0.3, 0.1);
  setup.fall_constraint = constraint(80 * ps, 0.35, 0.12);
  hold.rise_constraint = constraint(-20 * ps, 0.05, -0.2);
  hold.fall_constraint = constraint(-35 * ps, 0.04, -0.25);
  recovery.rise_constraint = constraint(45 * ps, 0.2, 0.1);
  removal.rise_constraint = constraint(-15 * ps, 0.1, -0.15);
  clock_width.rise_constraint = [](double s, double) { return 90 * ps + 0.2 * s; };
  clock_width.fall_constraint = [](double s, double) { return 95 * ps + 0.25 * s; };
  reset_width.fall_constraint = [](double s, double) { return 110 * ps + 0.3 * s; };
  cell.pins[2].arcs.push_back(arc("CLK", "", clock_width, "", "min_pulse_width"));
  cell.pins[3].arcs.push_back(arc("CLK", "", setup, "", "setup_rising"));
  cell.pins[3].arcs.push_back(arc("CLK", "", hold, "", "hold_rising"));
  cell.pins[4].arcs.push_back(arc("CLK", "", recovery, "", "recovery_rising"));
  cell.pins[4].arcs.push_back(arc("CLK", "", removal, "", "removal_rising"));
  cell.pins[4].arcs.push_back(arc("RESET_B", "", reset_width, "", "min_pulse_width"));
  return cell;
}

inline rove::HeaderFacts header() {
  rove::HeaderFacts h;
  h.time_unit = "1ns";
  h.voltage_unit = "1V";
  h.current_unit = "1uA";
  h.pulling_resistance_unit = "1kohm";
  h.leakage_power_unit = "1pW";
  h.capacitive_load_unit_value = 1;
  h.capacitive_load_unit_name = "pf";
  h.input_threshold_pct_rise = h.input_threshold_pct_fall = 50;
  h.output_threshold_pct_rise = h.output_threshold_pct_fall = 50;
  h.slew_lower_threshold_pct_rise = h.slew_lower_threshold_pct_fall = 20;
  h.slew_upper_threshold_pct_rise = h.slew_upper_threshold_pct_fall = 80;
  h.slew_derate_from_library = 1;
  return h;
}

inline rove::Library library() {
  rove::Library lib;
  lib.name = "rove_sg13g2_tt";
  lib.corner = "tt";
  lib.voltage = 1.2;
  lib.temperature = 25;
  lib.header = header();
  lib.cells = {inverter(), nand2(), buffer(), aoi(), xor2(), three_state_buffer(), flip_flop()};
  for (rove::Cell& cell : lib.cells) {
    cell.slew_grid = log_axis(18.6 * ps, 2507.4 * ps, 7);
    cell.load_grid = log_axis(1 * fF, 300 * fF, 7);
  }
  lib.constraint_grid = log_axis(18.6 * ps, 2507.4 * ps, 4);
  return lib;
}

}  // namespace sample
