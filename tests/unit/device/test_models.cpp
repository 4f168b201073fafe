#include "device/device_models.hpp"

#include "core/error.hpp"
#include "fixture.hpp"

#include <gtest/gtest.h>
#include <cmath>

using namespace rove;
using nlohmann::json;

namespace {

const Corner kTypical{"tt", "tt", 1.2, 25, "", {}};

// A model file of two devices, both the typical set, as the stage writes it
json model_file(const DeviceParams& n, const DeviceParams& p) {
  json devices = json::array();
  for (const auto& [name, params] : {std::pair{kNmos, n}, std::pair{kPmos, p}}) {
    DeviceFitResult fit;
    fit.device = name;
    fit.params = params;
    fit.derived = derive_parameters(params, 1e-6, 0.13e-6, 1.2, 25, 0.0154);
    json entry = fit;
    entry["w"] = 1e-6;
    entry["l"] = 0.13e-6;
    devices.push_back(entry);
  }
  return {{"stamp", "s"}, {"devices", devices}, {"cost", json::object()}};
}

// A sweep entry drawn from the typical set on the 25 mV grid
json sweep_entry() {
  auto p = test::typical_params();
  std::vector<double> axis = sweep_axis(1.2, kSweepStep);
  json id = json::array();
  for (double vgs : axis) {
    json row = json::array();
    for (double vds : axis) row.push_back(drain_current(p, vgs, vds, 1e-6, 0.13e-6, 25));
    id.push_back(row);
  }
  std::vector<double> qg;
  for (double v : axis) qg.push_back(0.0154 * 1e-6 * 0.13e-6 * v);
  return {{"device", kNmos}, {"size", "reference"}, {"w", 1e-6},  {"l", 0.13e-6},
          {"vgs", axis},     {"vds", axis},         {"id", id},   {"cv_vgs", axis},
          {"qg", qg},        {"thresholds", {{"vds", held_out_drain_voltages(axis)}, {"vth", std::vector<double>(24, 0.4)}}}};
}

}  // namespace

TEST(DeviceSweepFile, ReadsAnEntry) {
  DeviceSweep sweep = read_device_sweep(sweep_entry(), kTypical);
  EXPECT_EQ(sweep.iv.device, kNmos);
  EXPECT_EQ(sweep.iv.id.rows(), 49);
  EXPECT_EQ(sweep.iv.vdd, 1.2);
  EXPECT_EQ(sweep.thresholds.vds.size(), 24u);
  EXPECT_NEAR(gate_capacitance_per_area(sweep.cv, 1.2), 0.0154, 1e-9);
}

TEST(DeviceSweepFile, MissingOrGarbledFieldsAreRefused) {
  for (const char* key : {"device", "w", "vgs", "vds", "id", "cv_vgs", "qg"}) {
    json entry = sweep_entry();
    entry.erase(key);
    EXPECT_THROW(read_device_sweep(entry, kTypical), FatalError) << key;
  }
  json garbled = sweep_entry();
  garbled["id"][10][10] = "1e-5";
  EXPECT_THROW(read_device_sweep(garbled, kTypical), FatalError);
  json short_row = sweep_entry();
  short_row["id"][3].erase(0);
  EXPECT_THROW(read_device_sweep(short_row, kTypical), FatalError);
  EXPECT_THROW(read_device_sweep(json::array(), kTypical), FatalError);

  // a sweep from another supply is not this corner's
  Corner slow{"ss", "ss", 1.08, 125, "", {}};
  EXPECT_THROW(read_device_sweep(sweep_entry(), slow), FatalError);

  // a file without the reference pair or its thresholds has nothing to fit
  json file = {{"devices", json::array({sweep_entry()})}};
  EXPECT_THROW(reference_sweeps(file, kTypical), FatalError);
  json pmos = sweep_entry();
  pmos["device"] = kPmos;
  pmos.erase("thresholds");
  file["devices"].push_back(pmos);
  EXPECT_THROW(reference_sweeps(file, kTypical), FatalError);
}

TEST(DeviceModelFile, ReleaseDropsThePerPointListsAndCost) {
  json stage = model_file(test::typical_params(), test::typical_params());
  stage["devices"][0]["held_out"]["current_errors_pct"] = json::array({{0.5, 0.5, 1.0}});
  json model = release_model(stage);
  EXPECT_FALSE(model.contains("cost"));
  EXPECT_FALSE(model["devices"][0]["held_out"].contains("current_errors_pct"));
  EXPECT_TRUE(model["devices"][0]["held_out"].contains("threshold_errors_mv"));
}

TEST(DeviceModelFile, StampFollowsTheSweepsAndTheFit) {
  std::string stamp = fit_stamp("sweeps", FitOptions{});
  EXPECT_EQ(stamp, fit_stamp("sweeps", FitOptions{}));
  EXPECT_NE(stamp, fit_stamp("other sweeps", FitOptions{}));
  FitOptions more;
  more.lawson_rounds += 1;
  EXPECT_NE(stamp, fit_stamp("sweeps", more));
}

// A fresh fit whose currents move by just under 0.1% reproduces the committed one; just
// over 0.1% fails, naming the device and corner
TEST(DeviceModelFile, FreshFitJustInsideAndJustPastTheReproductionBound) {
  auto p = test::typical_params();
  json committed = model_file(p, p);
  EXPECT_TRUE(compare_device_models(committed, committed, kTypical).empty());

  for (double scale : {1.0009, 1.0011, 0.9989}) {
    auto q = p;
    q.k *= scale;  // every current and the derived k and Id,sat move by the same share
    auto differences = compare_device_models(model_file(p, q), committed, kTypical);
    if (std::fabs(scale - 1) < 1e-3) {
      EXPECT_TRUE(differences.empty()) << scale << " " << differences[0];
      continue;
    }
    ASSERT_FALSE(differences.empty()) << scale;
    for (const auto& difference : differences)
      EXPECT_EQ(difference.rfind("sg13_lv_pmos at tt", 0), 0u) << difference;
    bool current = false;
    for (const auto& difference : differences) current = current || difference.find("current differs") != std::string::npos;
    EXPECT_TRUE(current) << scale;
  }
}

TEST(DeviceModelFile, ADerivedParameterThatMovesFails) {
  auto p = test::typical_params();
  json committed = model_file(p, p);
  json fresh = committed;
  fresh["devices"][0]["derived"]["cg"] = committed["devices"][0]["derived"]["cg"].get<double>() * 1.0011;
  auto differences = compare_device_models(fresh, committed, kTypical);
  ASSERT_EQ(differences.size(), 1u);
  EXPECT_NE(differences[0].find("sg13_lv_nmos at tt: derived cg"), std::string::npos) << differences[0];
}

TEST(DeviceModelFile, GarbledOrMissingDeviceIsRefused) {
  auto p = test::typical_params();
  json committed = model_file(p, p);
  json missing = committed;
  missing["devices"].erase(1);
  EXPECT_THROW(compare_device_models(committed, missing, kTypical), FatalError);
  json garbled = committed;
  garbled["devices"][0]["params"].erase("vc");
  EXPECT_THROW(compare_device_models(garbled, committed, kTypical), FatalError);
  EXPECT_THROW(compare_device_models(json::array(), committed, kTypical), FatalError);
}
