#include "device/device_models.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "device/playback.hpp"

#include <cmath>
#include <cstdio>

namespace rove {

namespace {

using nlohmann::json;

std::string text(double value) {
  char out[32];
  std::snprintf(out, sizeof out, "%.6g", value);
  return out;
}

std::vector<double> numbers(const json& entry, const char* key, const std::string& where) {
  if (!entry.contains(key) || !entry.at(key).is_array()) throw FatalError(where + ": no list '" + key + "'");
  std::vector<double> values;
  for (const auto& value : entry.at(key)) {
    if (!value.is_number()) throw FatalError(where + ": '" + key + "' holds a value that is not a number");
    values.push_back(value.get<double>());
  }
  return values;
}

double number(const json& entry, const char* key, const std::string& where) {
  if (!entry.is_object() || !entry.contains(key) || !entry.at(key).is_number())
    throw FatalError(where + ": missing or non-numeric '" + key + "'");
  return entry.at(key).get<double>();
}

// The larger of the two, where a NaN is larger than every number and stays
bool raises(double current, double value) { return !std::isnan(current) && (std::isnan(value) || value > current); }

const json& device_of(const json& file, const std::string& device, const std::string& where) {
  if (!file.is_object() || !file.contains("devices") || !file.at("devices").is_array())
    throw FatalError(where + ": no device list");
  for (const auto& entry : file.at("devices"))
    if (entry.is_object() && entry.value("device", "") == device) return entry;
  throw FatalError(where + ": no " + device);
}

json measure_playback(const spice::Job& job, const spice::Result& result) {
  std::vector<double> axis = sweep_axis(job.context.at("vdd").get<double>(), kSweepStep);
  size_t n = axis.size();
  auto vector = [&](const std::string& name) -> const std::vector<double>& {
    return spice::vector_of(job, result, name, n * n);
  };
  const auto& gate = vector("v(g)");
  const auto& drain = vector("v(d)");
  const auto& model = vector("i(vmodel)");
  const auto& psp = vector("i(vpsp)");
  double polarity = job.context.at("polarity").get<double>();

  std::vector<std::vector<double>> model_id(n, std::vector<double>(n)), psp_id(n, std::vector<double>(n));
  for (size_t k = 0; k < n * n; ++k) {
    size_t i = k % n, j = k / n;
    if (std::fabs(gate[k] - axis[i]) > 1e-9 || std::fabs(drain[k] - axis[j]) > 1e-9)
      throw PointError(job.id + ": bias reads back Vgs " + text(gate[k]) + " V and Vds " + text(drain[k]) +
                       " V where the sweep planned " + text(axis[i]) + " and " + text(axis[j]) + " V");
    model_id[i][j] = model[k];
    psp_id[i][j] = polarity * psp[k];
  }
  return {{"vgs", axis}, {"model", model_id}, {"psp", psp_id}, {"points", n * n}};
}

}  // namespace

DeviceSweep read_device_sweep(const json& entry, const Corner& corner) {
  if (!entry.is_object()) throw FatalError("sweep file: a device entry is not an object");
  std::string where = "sweep of " + entry.value("device", std::string("an unnamed device")) + " at " + corner.name;
  DeviceSweep sweep;
  IvGrid& iv = sweep.iv;
  if (!entry.contains("device") || !entry.at("device").is_string()) throw FatalError(where + ": no device name");
  iv.device = entry.at("device").get<std::string>();
  iv.w = number(entry, "w", where);
  iv.l = number(entry, "l", where);
  iv.vdd = corner.vdd;
  iv.temp = corner.temp;
  iv.vgs = numbers(entry, "vgs", where);
  iv.vds = numbers(entry, "vds", where);
  if (!entry.contains("id") || !entry.at("id").is_array() || entry.at("id").size() != iv.vgs.size())
    throw FatalError(where + ": the current matrix does not have one row per Vgs");
  iv.id.resize(static_cast<int>(iv.vgs.size()), static_cast<int>(iv.vds.size()));
  for (size_t i = 0; i < iv.vgs.size(); ++i) {
    std::vector<double> row = numbers(json{{"row", entry.at("id")[i]}}, "row", where);
    if (row.size() != iv.vds.size()) throw FatalError(where + ": current row " + std::to_string(i) + " has the wrong length");
    for (size_t j = 0; j < row.size(); ++j) iv.id(static_cast<int>(i), static_cast<int>(j)) = row[j];
  }
  check_grid(iv);
  if (std::fabs(iv.vgs.back() - corner.vdd) > 1e-9 || std::fabs(iv.vds.back() - corner.vdd) > 1e-9)
    throw FatalError(where + ": the sweep does not end at the corner's supply " + text(corner.vdd) + " V");

  sweep.cv.vgs = numbers(entry, "cv_vgs", where);
  sweep.cv.qg = numbers(entry, "qg", where);
  sweep.cv.w = iv.w;
  sweep.cv.l = iv.l;

  if (entry.contains("thresholds")) {
    sweep.thresholds.vds = numbers(entry.at("thresholds"), "vds", where + " thresholds");
    sweep.thresholds.vth = numbers(entry.at("thresholds"), "vth", where + " thresholds");
  }
  return sweep;
}

std::vector<DeviceSweep> reference_sweeps(const json& sweep_file, const Corner& corner) {
  std::vector<DeviceSweep> sweeps;
  for (const char* device : {kNmos, kPmos}) {
    bool found = false;
    for (const auto& entry : sweep_file.at("devices"))
      if (entry.value("device", "") == device && entry.value("size", "") == "reference") {
        sweeps.push_back(read_device_sweep(entry, corner));
        found = true;
      }
    if (!found) throw FatalError("sweep file at " + corner.name + " has no reference " + device);
    if (sweeps.back().thresholds.vds.empty())
      throw FatalError("sweep file at " + corner.name + " has no threshold sweep of the reference " + device);
  }
  return sweeps;
}

std::string fit_stamp(const std::string& sweep_stamp, const FitOptions& options) {
  json inputs = {{"stage", "device-fit"},
                 {"fit", kFitVersion},
                 {"sweeps", sweep_stamp},
                 {"starts", options.starts},
                 {"evaluations_per_start", options.evaluations_per_start},
                 {"lawson_rounds", options.lawson_rounds},
                 {"evaluations_per_round", options.evaluations_per_round},
                 {"perturbation", options.perturbation},
                 {"seed", options.seed}};
  return sha256_hex(inputs.dump());
}

std::vector<spice::Job> plan_playback_jobs(const Corner& corner, const std::vector<DeviceFitResult>& fits,
                                           const std::vector<DeviceSweep>& sweeps, const SweepDecks& decks) {
  if (fits.size() != sweeps.size()) throw FatalError("playback: fits and sweeps do not pair");
  std::string options;
  for (const auto& option : decks.options) options += ".option " + option + "\n";
  size_t n = sweep_axis(corner.vdd, kSweepStep).size();

  std::vector<spice::Job> jobs;
  for (size_t k = 0; k < fits.size(); ++k) {
    const IvGrid& iv = sweeps[k].iv;
    double polarity = iv.device == kPmos ? -1.0 : 1.0;
    spice::Job job;
    job.id = corner.name + "/devices/playback/" + iv.device;
    job.measure = "device_playback";
    job.deck = "device_playback.sp";
    job.deck_values = {{"corner", corner.name}, {"models", decks.models},
                       {"temp", corner.temp},   {"options", options},
                       {"vdd", corner.vdd},     {"step", kSweepStep},
                       {"device", iv.device},   {"polarity", polarity},
                       {"w", iv.w},             {"l", iv.l},
                       {"sources", playback_sources(fits[k].params, iv.w, iv.l, iv.temp)}};
    job.analysis = "dc vgi 0 " + std::to_string(n - 1) + " 1 vdi 0 " + std::to_string(n - 1) + " 1";
    job.saves = {"v(g)", "v(d)", "i(vmodel)", "i(vpsp)"};
    job.max_points = static_cast<long>(n * n);
    job.context = {{"corner", corner.name}, {"device", iv.device}, {"vdd", corner.vdd}, {"polarity", polarity}};
    jobs.push_back(job);
  }
  return jobs;
}

void add_playback_measurements(spice::Measurements& registry) {
  registry["device_playback"] = {kFitVersion, measure_playback};
}

PlaybackFigures playback_figures(const DeviceFitResult& fit, const IvGrid& iv, const json& values) {
  const auto& model = values.at("model");
  const auto& psp = values.at("psp");
  if (model.size() != iv.vgs.size() || psp.size() != iv.vgs.size())
    throw FatalError("playback of " + iv.device + ": its grid is not the sweep's");

  std::vector<CurrentError> errors;
  PlaybackFigures figures{};
  for (size_t i = 0; i < iv.vgs.size(); ++i)
    for (size_t j = 0; j < iv.vds.size(); ++j) {
      if (i % 2 == 0 && j % 2 == 0) continue;
      double reference = psp[i][j].get<double>();
      if (!(reference > kGatedCurrent)) continue;
      double played = model[i][j].get<double>();
      double own = drain_current(fit.params, iv.vgs[i], iv.vds[j], iv.w, iv.l, iv.temp);
      double agreement = 100 * std::fabs(played / own - 1);
      if (raises(figures.model_agreement_pct, agreement)) figures.model_agreement_pct = agreement;
      errors.push_back({iv.vgs[i], iv.vds[j], 100 * (played / reference - 1)});
    }
  figures.worst = worst_current_error(errors);
  if (!(figures.model_agreement_pct <= kPlaybackAgreement))
    throw FatalError("playback of " + iv.device + ": the ngspice model differs from the C++ model by " +
                     text(figures.model_agreement_pct) + "% at a held-out point");
  return figures;
}

json device_entry(const DeviceFitResult& fit, const DeviceSweep& sweep, const PlaybackFigures& playback) {
  json entry = fit;
  entry["w"] = sweep.iv.w;
  entry["l"] = sweep.iv.l;
  entry["playback"] = {{"worst_current_error_pct", playback.worst.error_pct},
                       {"worst_current_bias", {{"vgs", playback.worst.vgs}, {"vds", playback.worst.vds}}},
                       {"model_agreement_pct", playback.model_agreement_pct}};
  return entry;
}

json release_model(const json& stage_file) {
  json model = stage_file;
  model.erase("cost");
  for (auto& device : model.at("devices")) device.at("held_out").erase("current_errors_pct");
  return model;
}

std::vector<std::string> compare_device_models(const json& fresh, const json& committed, const Corner& corner) {
  std::vector<std::string> differences;
  for (const char* device : {kNmos, kPmos}) {
    std::string name = std::string(device) + " at " + corner.name;
    const json& a = device_of(fresh, device, "fresh model of " + name);
    const json& b = device_of(committed, device, "committed model of " + name);

    DerivedParams da = a.at("derived").get<DerivedParams>(), db = b.at("derived").get<DerivedParams>();
    json ja = da, jb = db;
    for (const auto& [key, value] : jb.items()) {
      double x = ja.at(key).get<double>(), y = value.get<double>();
      double change = 100 * std::fabs(x / y - 1);
      if (!(change <= kReproduction))
        differences.push_back(name + ": derived " + key + " is " + text(x) + " where the committed model has " +
                              text(y) + " (" + text(change) + "%)");
    }

    DeviceParams pa = a.at("params").get<DeviceParams>(), pb = b.at("params").get<DeviceParams>();
    double w = number(b, "w", name), l = number(b, "l", name);
    std::vector<double> axis = sweep_axis(corner.vdd, kSweepStep);
    double worst = 0, worst_vgs = 0, worst_vds = 0;
    for (size_t i = 0; i < axis.size(); ++i)
      for (size_t j = 0; j < axis.size(); ++j) {
        if (i % 2 == 0 && j % 2 == 0) continue;
        double reference = drain_current(pb, axis[i], axis[j], w, l, corner.temp);
        if (!(reference > kGatedCurrent)) continue;
        double change = 100 * std::fabs(drain_current(pa, axis[i], axis[j], w, l, corner.temp) / reference - 1);
        if (raises(worst, change)) {
          worst = change;
          worst_vgs = axis[i];
          worst_vds = axis[j];
        }
      }
    if (!(worst <= kReproduction))
      differences.push_back(name + ": the model's current differs from the committed model's by " + text(worst) +
                            "% at Vgs " + text(worst_vgs) + " V, Vds " + text(worst_vds) + " V");
  }
  return differences;
}

}  // namespace rove
