#include "device/sweeps.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "device/device_fit.hpp"
#include "spice/driver.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <sstream>
#include <tuple>

namespace rove {

namespace {

using nlohmann::json;
using spice::vector_of;

[[noreturn]] void fail(const spice::Job& job, const std::string& reason) { throw PointError(job.id + ": " + reason); }

// The width probes carry the point's widths in micrometres
void check_widths(const spice::Job& job, const spice::Result& result) {
  for (const auto& [probe, key] : {std::pair{"v(wnprobe)", "wn"}, std::pair{"v(wpprobe)", "wp"}}) {
    double planned = job.context.at(key).get<double>() * 1e6;
    const auto& values = vector_of(job, result, probe, 0);
    if (values.empty()) fail(job, std::string(probe) + " streamed no value");
    for (double value : values)
      if (std::fabs(value - planned) > 1e-9 * std::fabs(planned))
        fail(job, std::string(key) + " reads back " + precise_number(value * 1e-6) + " m where the job set " +
                      precise_number(planned * 1e-6) + " m");
  }
}

std::vector<double> axis_of(const spice::Job& job) {
  return sweep_axis(job.context.at("vdd").get<double>(), job.context.at("step").get<double>());
}

// Vgs and Vds of the point k of a gate-inside-drain index sweep, read back for both devices
void check_bias(const spice::Job& job, size_t k, const std::vector<double>& vgn, const std::vector<double>& vdn,
                const std::vector<double>& vgp, const std::vector<double>& vdp, double vgs, double vds) {
  bool same = std::fabs(vgn[k] - vgs) <= 1e-9 && std::fabs(vdn[k] - vds) <= 1e-9 && std::fabs(vgp[k] + vgs) <= 1e-9 &&
              std::fabs(vdp[k] + vds) <= 1e-9;
  if (!same)
    fail(job, "bias reads back Vgs " + precise_number(vgn[k]) + " / " + precise_number(vgp[k]) + " V and Vds " + precise_number(vdn[k]) +
                  " / " + precise_number(vdp[k]) + " V where the sweep planned " + precise_number(vgs) + " and " + precise_number(vds) + " V");
}

json measure_iv(const spice::Job& job, const spice::Result& result) {
  check_widths(job, result);
  std::vector<double> axis = axis_of(job);
  size_t n = axis.size();
  const auto& vgn = vector_of(job, result, "v(gn)", n * n);
  const auto& vdn = vector_of(job, result, "v(dn)", n * n);
  const auto& vgp = vector_of(job, result, "v(gp)", n * n);
  const auto& vdp = vector_of(job, result, "v(dp)", n * n);
  const auto& in = vector_of(job, result, "i(vidn)", n * n);
  const auto& ip = vector_of(job, result, "i(vidp)", n * n);

  // Gate index runs inside the drain index
  json nmos = json::array(), pmos = json::array();
  std::vector<std::vector<double>> idn(n, std::vector<double>(n)), idp(n, std::vector<double>(n));
  for (size_t k = 0; k < n * n; ++k) {
    size_t i = k % n, j = k / n;
    check_bias(job, k, vgn, vdn, vgp, vdp, axis[i], axis[j]);
    idn[i][j] = in[k];
    idp[i][j] = -ip[k];
  }

  // At full bias both devices must conduct in their own direction
  for (const auto& [name, id] : {std::pair{kNmos, &idn}, std::pair{kPmos, &idp}})
    if (!((*id)[n - 1][n - 1] > 0))
      fail(job, std::string(name) + " drain current at full bias is " + precise_number((*id)[n - 1][n - 1]) +
                    " A, not a positive magnitude");

  return {{"vgs", axis}, {"vds", axis}, {kNmos, idn}, {kPmos, idp}, {"points", n * n}};
}

// Constant-current thresholds (100 nA W/L) from the 1 mV gate sweep at every held-out Vds.
// The current must cross the critical current exactly once on the way up.
json measure_vth(const spice::Job& job, const spice::Result& result) {
  check_widths(job, result);
  std::vector<double> gate = sweep_axis(job.context.at("vdd").get<double>(), kThresholdStep);
  std::vector<double> drain = held_out_drain_voltages(axis_of(job));
  size_t n = gate.size(), total = n * drain.size();
  const auto& vgn = vector_of(job, result, "v(gn)", total);
  const auto& vdn = vector_of(job, result, "v(dn)", total);
  const auto& vgp = vector_of(job, result, "v(gp)", total);
  const auto& vdp = vector_of(job, result, "v(dp)", total);
  const auto& in = vector_of(job, result, "i(vidn)", total);
  const auto& ip = vector_of(job, result, "i(vidp)", total);

  json values = {{"vds", drain}, {"points", total}};
  for (const auto& [name, currents, sign, width] :
       {std::tuple{kNmos, &in, 1.0, job.context.at("wn").get<double>()},
        std::tuple{kPmos, &ip, -1.0, job.context.at("wp").get<double>()}}) {
    double i_crit = critical_current(width, kGateLength);
    std::vector<double> thresholds;
    for (size_t j = 0; j < drain.size(); ++j) {
      std::vector<double> id(n);
      for (size_t i = 0; i < n; ++i) {
        size_t k = j * n + i;
        check_bias(job, k, vgn, vdn, vgp, vdp, gate[i], drain[j]);
        id[i] = sign * (*currents)[k];
      }
      size_t crossings = 0;
      for (size_t i = 0; i + 1 < n; ++i) crossings += (id[i] < i_crit) != (id[i + 1] < i_crit);
      if (crossings != 1)
        fail(job, std::string(name) + " current crosses " + precise_number(i_crit) + " A " + std::to_string(crossings) +
                      " times at Vds " + precise_number(drain[j]) + " V, where the threshold needs exactly one rising crossing");
      try {
        thresholds.push_back(constant_current_threshold(gate, id, i_crit));
      } catch (const FatalError& e) {
        fail(job, std::string(name) + " at Vds " + precise_number(drain[j]) + " V: " + e.what());
      }
    }
    values[name] = thresholds;
  }
  return values;
}

// Charge on the gate, as a magnitude, at each value of the axis
std::vector<double> gate_charge(const spice::Job& job, const std::vector<double>& time,
                                const std::vector<double>& gate, const std::vector<double>& current, double sign,
                                const std::vector<double>& axis) {
  std::vector<double> charge(time.size(), 0.0), level(time.size());
  for (size_t k = 0; k < time.size(); ++k) {
    level[k] = sign * gate[k];
    if (k > 0) {
      if (!(time[k] > time[k - 1])) fail(job, "time does not increase at point " + std::to_string(k));
      if (level[k] < level[k - 1] - 1e-12) fail(job, "the gate ramp falls at " + precise_number(time[k]) + " s");
      charge[k] = charge[k - 1] - sign * 0.5 * (current[k] + current[k - 1]) * (time[k] - time[k - 1]);
    }
  }
  if (std::fabs(level.front()) > 1e-9) fail(job, "the gate ramp starts at " + precise_number(level.front()) + " V");
  if (std::fabs(level.back() - axis.back()) > 1e-9)
    fail(job, "the gate ramp ends at " + precise_number(level.back()) + " V, not at " + precise_number(axis.back()) + " V");

  std::vector<double> on_axis;
  size_t k = 1;
  for (double v : axis) {
    if (v <= level.front()) {
      on_axis.push_back(charge.front());
      continue;
    }
    while (k < level.size() - 1 && level[k] < v) ++k;
    double span = level[k] - level[k - 1];
    double share = span > 0 ? (v - level[k - 1]) / span : 1.0;
    on_axis.push_back(charge[k - 1] + share * (charge[k] - charge[k - 1]));
  }

  double greatest = *std::max_element(on_axis.begin(), on_axis.end());
  if (!(greatest > 0)) fail(job, "the gate took no charge");
  for (size_t i = 1; i < on_axis.size(); ++i)
    if (on_axis[i] < on_axis[i - 1] - 1e-6 * greatest)
      fail(job, "the gate charge falls between " + precise_number(axis[i - 1]) + " and " + precise_number(axis[i]) +
                    " V, so the capacitance would be negative");
  return on_axis;
}

json measure_cv(const spice::Job& job, const spice::Result& result) {
  check_widths(job, result);
  std::vector<double> axis = axis_of(job);
  const auto& time = vector_of(job, result, "time", 0);
  size_t n = time.size();
  if (n < 2 * axis.size()) fail(job, "the C-V run gave only " + std::to_string(n) + " time points");
  json values = {{"vgs", axis}, {"points", n}};
  values[kNmos] = gate_charge(job, time, vector_of(job, result, "v(gn)", n), vector_of(job, result, "i(vgn)", n),
                              1.0, axis);
  values[kPmos] = gate_charge(job, time, vector_of(job, result, "v(gp)", n), vector_of(job, result, "i(vgp)", n),
                              -1.0, axis);
  return values;
}

// One line of a netlist with its + continuations joined
std::vector<std::string> logical_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line[0] == '+' && !lines.empty()) lines.back() += " " + line.substr(1);
    else lines.push_back(line);
  }
  return lines;
}

}  // namespace

std::vector<double> sweep_axis(double vdd, double step) {
  if (!(vdd > 0) || !(step > 0) || !std::isfinite(vdd) || vdd / step > 10000)
    throw FatalError("no sweep from 0 to " + precise_number(vdd) + " V in steps of " + precise_number(step) + " V");
  std::vector<double> axis;
  for (int k = 0;; ++k) {
    double v = k * step;
    if (v >= vdd - 1e-9) {
      axis.push_back(vdd);
      break;
    }
    axis.push_back(v);
  }
  return axis;
}

std::vector<double> held_out_drain_voltages(const std::vector<double>& axis) {
  std::vector<double> held_out;
  for (size_t j = 1; j < axis.size(); j += 2) held_out.push_back(axis[j]);
  return held_out;
}

std::vector<SizePair> sweep_sizes(const std::string& cell_netlist_text) {
  const std::string cell = "sg13g2_inv_1";
  bool inside = false, found = false;
  double wn = 0, wp = 0;
  for (const std::string& line : logical_lines(cell_netlist_text)) {
    std::istringstream words(lower(line));
    std::vector<std::string> tokens;
    std::string word;
    while (words >> word) tokens.push_back(word);
    if (tokens.empty()) continue;
    if (tokens[0] == ".subckt") {
      inside = tokens.size() > 1 && tokens[1] == cell;
      found = found || inside;
      continue;
    }
    if (tokens[0] == ".ends") inside = false;
    if (!inside || tokens[0][0] != 'x') continue;

    std::string model;
    double w = 0, l = 0;
    for (const std::string& token : tokens) {
      if (token == kNmos || token == kPmos) model = token;
      try {
        if (token.rfind("w=", 0) == 0) w = spice::spice_number(token.substr(2));
        if (token.rfind("l=", 0) == 0) l = spice::spice_number(token.substr(2));
      } catch (const std::invalid_argument&) {
        throw FatalError(cell + " in the cell netlist has a garbled size: " + line);
      }
    }
    if (model.empty()) throw FatalError(cell + " in the cell netlist holds a device other than the lv pair: " + line);
    if (!(w > 0) || std::fabs(l - kGateLength) > 1e-12)
      throw FatalError(cell + " in the cell netlist has a size other than W > 0 and L = 0.13 um: " + line);
    (model == kNmos ? wn : wp) = w;
  }
  if (!found) throw FatalError("the cell netlist holds no " + cell);
  if (!(wn > 0) || !(wp > 0)) throw FatalError(cell + " in the cell netlist lacks an lv nMOS or pMOS");
  return {{"reference", kReferenceWidth, kReferenceWidth}, {"inv_1", wn, wp}};
}

std::vector<spice::Job> plan_sweep_jobs(const Corner& corner, const std::vector<SizePair>& sizes,
                                        const SweepDecks& decks) {
  std::string options;
  for (const auto& option : decks.options) options += ".option " + option + "\n";
  json common = {{"corner", corner.name}, {"models", decks.models}, {"temp", corner.temp},
                 {"options", options},    {"vdd", corner.vdd}};
  std::vector<double> axis = sweep_axis(corner.vdd, kSweepStep);
  size_t n = axis.size();
  size_t gate_last = sweep_axis(corner.vdd, kThresholdStep).size() - 1;
  size_t drain_held_out = held_out_drain_voltages(axis).size();
  double tstep = kChargeRamp / kChargeStepsPerRamp;

  std::vector<spice::Job> jobs;
  for (const auto& size : sizes) {
    json context = {{"corner", corner.name}, {"size", size.name}, {"wn", size.wn},
                    {"wp", size.wp},         {"vdd", corner.vdd}, {"step", kSweepStep}};

    spice::Job iv;
    iv.id = corner.name + "/devices/iv/" + size.name;
    iv.measure = "device_iv";
    iv.deck = "device_iv.sp";
    iv.deck_values = common;
    iv.parameters = {{"wn", size.wn}, {"wp", size.wp}, {"gstep", kSweepStep}, {"dstep", kSweepStep}};
    iv.analysis = "dc vgi 0 " + std::to_string(n - 1) + " 1 vdi 0 " + std::to_string(n - 1) + " 1";
    iv.saves = {"v(gn)", "v(dn)", "v(gp)", "v(dp)", "i(vidn)", "i(vidp)", "v(wnprobe)", "v(wpprobe)"};
    iv.max_points = static_cast<long>(n * n);
    iv.context = context;
    jobs.push_back(iv);

    spice::Job cv;
    cv.id = corner.name + "/devices/cv/" + size.name;
    cv.measure = "device_cv";
    cv.deck = "device_cv.sp";
    cv.deck_values = common;
    cv.deck_values["tramp"] = kChargeRamp;
    cv.parameters = {{"wn", size.wn}, {"wp", size.wp}};
    cv.analysis = "tran " + precise_number(tstep) + " " + precise_number(kChargeRamp) + " 0 " + precise_number(tstep);
    cv.saves = {"v(gn)", "v(gp)", "i(vgn)", "i(vgp)", "v(wnprobe)", "v(wpprobe)"};
    cv.max_points = 4L * kChargeStepsPerRamp;
    cv.context = context;
    jobs.push_back(cv);

    // The fit's threshold gate is judged on the reference devices only
    if (size.name != "reference") continue;
    spice::Job vth = iv;
    vth.id = corner.name + "/devices/vth/" + size.name;
    vth.measure = "device_vth";
    vth.parameters = {{"wn", size.wn}, {"wp", size.wp}, {"gstep", kThresholdStep}, {"dstep", kSweepStep}};
    vth.analysis = "dc vgi 0 " + std::to_string(gate_last) + " 1 vdi 1 " + std::to_string(2 * drain_held_out - 1) + " 2";
    vth.max_points = static_cast<long>((gate_last + 1) * drain_held_out);
    jobs.push_back(vth);
  }
  return jobs;
}

void add_sweep_measurements(spice::Measurements& registry) {
  registry["device_iv"] = {kSweepMeasurementVersion, measure_iv};
  registry["device_cv"] = {kSweepMeasurementVersion, measure_cv};
  registry["device_vth"] = {kSweepMeasurementVersion, measure_vth};
}

json assemble_sweeps(const std::vector<spice::Job>& jobs, const std::vector<json>& values) {
  if (jobs.size() != values.size()) throw FatalError("sweep results do not pair with their jobs");

  // each size's I-V and C-V, and the thresholds where the size has them, in planned order
  std::vector<std::string> order;
  std::map<std::string, std::map<std::string, size_t>> by_size;
  for (size_t k = 0; k < jobs.size(); ++k) {
    std::string size = jobs[k].context.at("size");
    if (!by_size.count(size)) order.push_back(size);
    if (!by_size[size].emplace(jobs[k].measure, k).second)
      throw FatalError("sweep job " + jobs[k].id + " is planned twice");
  }

  json devices = json::array();
  for (const std::string& size : order) {
    const auto& kinds = by_size[size];
    if (!kinds.count("device_iv") || !kinds.count("device_cv"))
      throw FatalError("the " + size + " sweeps lack their I-V or C-V job");
    const spice::Job& iv = jobs[kinds.at("device_iv")];
    const json& iv_values = values[kinds.at("device_iv")];
    const json& cv_values = values[kinds.at("device_cv")];
    for (const char* device : {kNmos, kPmos}) {
      bool is_n = std::string(device) == kNmos;
      json entry = {{"device", device},
                    {"size", size},
                    {"w", iv.context.at(is_n ? "wn" : "wp")},
                    {"l", kGateLength},
                    {"vgs", iv_values.at("vgs")},
                    {"vds", iv_values.at("vds")},
                    {"id", iv_values.at(device)},
                    {"cv_vgs", cv_values.at("vgs")},
                    {"qg", cv_values.at(device)}};
      if (kinds.count("device_vth")) {
        const json& vth_values = values[kinds.at("device_vth")];
        entry["thresholds"] = {{"vds", vth_values.at("vds")}, {"vth", vth_values.at(device)}};
      }
      devices.push_back(entry);
    }
  }
  return devices;
}

}  // namespace rove
