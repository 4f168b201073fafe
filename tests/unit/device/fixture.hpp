#pragma once
#include "device/device_fit.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace rove::test {

// tests/cases/device/nmos_tt_50mv.txt: a header line, then rows "vgs ...", "vds ...",
// one "id ..." row per Vgs, one "vth VDS VTH" row per held-out Vds from a 1 mV gate sweep,
// and "qg ..." on the Vgs axis
struct Fixture {
  IvGrid iv;
  CvCurve cv;
  ThresholdSweep thresholds;
};

inline Fixture load_fixture() {
  std::ifstream in(std::string(ROVE_SOURCE_DIR) + "/tests/cases/device/nmos_tt_50mv.txt");
  if (!in) throw std::runtime_error("fixture missing");
  std::string line;
  std::getline(in, line);

  std::vector<double> vgs, vds, qg;
  ThresholdSweep thresholds;
  std::vector<std::vector<double>> rows;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string key;
    words >> key;
    std::vector<double> values;
    double value;
    while (words >> value) values.push_back(value);
    if (key == "vgs") vgs = values;
    if (key == "vds") vds = values;
    if (key == "id") rows.push_back(values);
    if (key == "qg") qg = values;
    if (key == "vth" && values.size() == 2) {
      thresholds.vds.push_back(values[0]);
      thresholds.vth.push_back(values[1]);
    }
  }

  Fixture f;
  f.iv.device = "sg13_lv_nmos";
  f.iv.w = 1e-6;
  f.iv.l = 0.13e-6;
  f.iv.vdd = 1.2;
  f.iv.temp = 25;
  f.iv.vgs = vgs;
  f.iv.vds = vds;
  f.iv.id.resize(static_cast<int>(rows.size()), static_cast<int>(vds.size()));
  for (size_t i = 0; i < rows.size(); ++i)
    for (size_t j = 0; j < vds.size(); ++j) f.iv.id(static_cast<int>(i), static_cast<int>(j)) = rows[i].at(j);
  f.cv.vgs = vgs;
  f.cv.qg = qg;
  f.cv.w = 1e-6;
  f.cv.l = 0.13e-6;
  f.thresholds = thresholds;
  return f;
}

// A typical lv nMOS parameter set, near the tt fit, with every value inside its range
inline DeviceParams typical_params() {
  DeviceParams p;
  p.vth = 0.39;
  p.sigma = 0.11;
  p.vdibl = 1.2;
  p.n = 1.19;
  p.mstar = 0.82;
  p.weak = 1.25;
  p.k = 3.7e-4;
  p.theta = 0.2;
  p.vc = 0.8;
  p.delta = 0.015;
  p.wsat = 0.5;
  p.rds = 240;
  p.lambda = 0.095;
  return p;
}

// The 1 mV thresholds that the model itself gives at the held-out drain voltages of a grid
inline ThresholdSweep model_thresholds(const DeviceParams& p, const IvGrid& iv) {
  ThresholdSweep t;
  for (size_t j = 1; j < iv.vds.size(); j += 2) {
    t.vds.push_back(iv.vds[j]);
    t.vth.push_back(model_threshold(p, iv.vds[j], iv.w, iv.l, iv.temp, critical_current(iv.w, iv.l), iv.vdd));
  }
  return t;
}

}  // namespace rove::test
