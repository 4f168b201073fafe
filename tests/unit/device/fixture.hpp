#pragma once
#include "device/device_fit.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace rove::test {

// tests/cases/device/nmos_tt_50mv.txt: a header line, then rows "vgs ...", "vds ...",
// one "id ..." row per Vgs and "qg ..." on the Vgs axis
struct Fixture {
  IvGrid iv;
  CvCurve cv;
};

inline Fixture load_fixture() {
  std::ifstream in(std::string(ROVE_SOURCE_DIR) + "/tests/cases/device/nmos_tt_50mv.txt");
  if (!in) throw std::runtime_error("fixture missing");
  std::string line;
  std::getline(in, line);

  std::vector<double> vgs, vds, qg;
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
  return f;
}

// A typical lv nMOS parameter set, close to the tt fit
inline DeviceParams typical_params() {
  DeviceParams p;
  p.vth = 0.41;
  p.k = 6.2e-5;
  p.alpha = 2.47;
  p.lambda = 0.067;
  p.cg = 0.0154;
  p.sigma = 0.16;
  p.n = 1.03;
  p.kv = 0.53;
  p.m = 2.08;
  p.theta = -0.89;
  p.theta2 = 0.90;
  p.floor = 1.6;
  p.knee = 0.28;
  return p;
}

}  // namespace rove::test
