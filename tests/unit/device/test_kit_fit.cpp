#include "core/error.hpp"
#include "core/io.hpp"
#include "core/kit.hpp"
#include "device/device_models.hpp"
#include "kit_session.hpp"
#include "spice/driver.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <unistd.h>

using namespace rove;

namespace {

const Corner kTypical{"tt", "tt", 1.2, 25, "", {}};


// The reference sweeps at tt run through libngspice as the stage runs them, and both fits
struct KitFit : ::testing::Test {
  static inline Kit kit;
  static inline SweepDecks decks;
  static inline std::vector<DeviceSweep> sweeps;
  static inline std::vector<DeviceFitResult> fits;

  static void SetUpTestSuite() {
    kit = test::kit();
    decks = {".lib " + (kit.models / "cornerMOSlv.lib").string() + " mos_tt", {}};
    spice::Measurements measurements;
    add_sweep_measurements(measurements);
    std::vector<spice::Job> jobs = plan_sweep_jobs(kTypical, sweep_sizes(read_text(kit.cell_spice)), decks);
    jobs.resize(3);  // the reference I-V, C-V and threshold sweeps

    std::vector<nlohmann::json> values;
    test::ScratchFolder folder("device_sweeps");
    {
      spice::Simulator simulator(folder, kit.spiceinit, {});
      for (const auto& job : jobs)
        values.push_back(measurements.at(job.measure).measure(
            job, simulator.run(job, spice::render_deck(fs::path(ROVE_SOURCE_DIR) / "decks", job))));
    }
    sweeps = reference_sweeps({{"devices", assemble_sweeps(jobs, values)}}, kTypical);
    for (const auto& sweep : sweeps) fits.push_back(fit_device(sweep.iv, sweep.cv, sweep.thresholds));
  }

  // (1/Id) dId/dVds at Vgs = Vds = Vdd by the one-sided three-point formula on the grid
  static double sweep_output_slope(const IvGrid& iv) {
    int n = static_cast<int>(iv.vds.size()) - 1;
    double h = iv.vds[n] - iv.vds[n - 1];
    double f0 = iv.id(n, n - 2), f1 = iv.id(n, n - 1), f2 = iv.id(n, n);
    return (3 * f2 - 4 * f1 + f0) / (2 * h) / f2;
  }

  static std::vector<double> column(const IvGrid& iv, int j) {
    std::vector<double> out;
    for (int i = 0; i < iv.id.rows(); ++i) out.push_back(iv.id(i, j));
    return out;
  }
};

}  // namespace

TEST_F(KitFit, BothDevicesPassTheirGates) {
  ASSERT_EQ(fits.size(), 2u);
  for (const auto& fit : fits) {
    EXPECT_TRUE(fit.passed) << fit.device << " " << fit.worst_current.error_pct << "% " << fit.worst_threshold.error_mv
                            << " mV";
    EXPECT_EQ(fit.threshold_errors.size(), 24u);
  }
  EXPECT_EQ(fits[0].device, kNmos);
  EXPECT_EQ(fits[1].device, kPmos);
}

// The reported thresholds against the simulated constant-current threshold read from the
// sweep, and Id,sat against the simulated Id(Vdd, Vdd); a pMOS sign slip or a factor of 2 in
// W/L cannot pass
TEST_F(KitFit, ReportedThresholdAndSaturationCurrentAgreeWithTheSweep) {
  for (size_t k = 0; k < fits.size(); ++k) {
    const IvGrid& iv = sweeps[k].iv;
    const DerivedParams& d = fits[k].derived;
    double i_crit = critical_current(iv.w, iv.l);
    int last = static_cast<int>(iv.vds.size()) - 1;
    ASSERT_NEAR(iv.vds[2], 0.05, 1e-12);
    EXPECT_NEAR(d.vth_low, constant_current_threshold(iv.vgs, column(iv, 2), i_crit), 0.010) << fits[k].device;
    EXPECT_NEAR(d.vth_vdd, constant_current_threshold(iv.vgs, column(iv, last), i_crit), 0.010) << fits[k].device;
    double simulated = iv.id(last, last) * iv.l / iv.w;
    EXPECT_NEAR(d.idsat / simulated, 1, 0.05) << fits[k].device;
    EXPECT_GT(d.vth_low, 0.3);
    EXPECT_LT(d.vth_low, 0.6);
  }
  // the alpha-power pair against the simulated current at Vgs = Vds = Vdd, and lambda against
  // the sweep's output slope at full bias closely enough to catch a factor of 2 or a sign
  for (size_t k = 0; k < fits.size(); ++k) {
    const IvGrid& iv = sweeps[k].iv;
    const DerivedParams& d = fits[k].derived;
    int last = static_cast<int>(iv.vds.size()) - 1;
    double alpha_power = d.k * (iv.w / iv.l) * std::pow(iv.vdd - d.vth_vdd, d.alpha);
    EXPECT_NEAR(alpha_power / iv.id(last, last), 1, 0.06) << fits[k].device;
    double ratio = d.lambda / sweep_output_slope(iv);
    EXPECT_LT(std::fabs(std::log(ratio)), std::log(1.5)) << fits[k].device << " " << ratio;
  }

  // the nMOS carries about twice the pMOS current per square at tt
  EXPECT_GT(fits[0].derived.idsat / fits[1].derived.idsat, 1.5);
}

TEST_F(KitFit, OutputConductanceWithinThirtyPercentOfTheSweep) {
  for (size_t k = 0; k < fits.size(); ++k)
    EXPECT_NEAR(fits[k].derived.lambda / sweep_output_slope(sweeps[k].iv), 1, 0.3) << fits[k].device;
}

// The playback deck's model in ngspice at one bias point against the C++ model
TEST_F(KitFit, PlaybackAgreesWithTheModelAtOneBiasPoint) {
  spice::Measurements measurements;
  add_playback_measurements(measurements);
  auto jobs = plan_playback_jobs(kTypical, fits, sweeps, decks);
  ASSERT_EQ(jobs.size(), 2u);
  test::ScratchFolder folder("device_playback");
  {
    spice::Simulator simulator(folder, kit.spiceinit, {});
    for (size_t k = 0; k < jobs.size(); ++k) {
      auto values = measurements.at("device_playback")
                        .measure(jobs[k], simulator.run(jobs[k], spice::render_deck(fs::path(ROVE_SOURCE_DIR) / "decks", jobs[k])));
      const IvGrid& iv = sweeps[k].iv;
      // Vgs 0.9 V, Vds 0.625 V
      double played = values["model"][36][25];
      double own = drain_current(fits[k].params, 0.9, 0.625, iv.w, iv.l, iv.temp);
      EXPECT_NEAR(played, own, 1e-3 * own) << fits[k].device;
      // the playback PSP is the sweep's device
      EXPECT_NEAR(values["psp"][36][25].get<double>(), iv.id(36, 25), 2e-3 * iv.id(36, 25)) << fits[k].device;
      PlaybackFigures figures = playback_figures(fits[k], iv, values);
      EXPECT_LE(figures.model_agreement_pct, kPlaybackAgreement);
      EXPECT_LE(std::fabs(figures.worst.error_pct), kCurrentBoundPct);
    }
  }
}

// Second simulation of Cg: the gate current of an AC run at Vgs = Vdd
TEST_F(KitFit, GateCapacitanceAgreesWithAnAcRun) {
  spice::Job job;
  job.id = "tt/devices/gate_ac";
  job.measure = "none";
  job.deck = "gate_ac.sp";
  job.deck_values = {{"corner", "tt"}, {"models", decks.models}, {"temp", 25}, {"vdd", 1.2}};
  job.analysis = "ac lin 1 1meg 1meg";
  job.saves = {"i(vgn)", "i(vgp)"};
  test::ScratchFolder folder("device_ac");
  spice::Result result;
  {
    spice::Simulator simulator(folder, kit.spiceinit, {});
    result = simulator.run(job, spice::render_deck(fs::path(ROVE_SOURCE_DIR) / "tests/cases/device", job));
  }
  for (const auto& [vector, k] : {std::pair{"i(vgn)#imag", 0}, std::pair{"i(vgp)#imag", 1}}) {
    ASSERT_EQ(result.vectors.count(vector), 1u) << vector;
    double ac = -result.vectors.at(vector).at(0) / (2 * M_PI * 1e6);
    double swept = fits[k].derived.cg * sweeps[k].iv.w * sweeps[k].iv.l;
    EXPECT_GT(ac, 1e-15);
    EXPECT_NEAR(swept / ac, 1, 0.02) << vector << " " << swept << " " << ac;
  }
}
