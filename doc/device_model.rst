Device model
============

The ``devices`` stage fits one compact model to each of ``sg13_lv_nmos`` and ``sg13_lv_pmos``
at every corner, from the reference device's I-V sweep (W = 1 um, L = 0.13 um, 25 mV steps)
and its gate charge. The model is a charge-based EKV core with velocity saturation, mobility
reduction, series resistance, a BSIM4-style moderate-inversion overdrive and a threshold
lowering that saturates with Vds. It is evaluated on magnitudes, so the pMOS is fitted on
\|Vgs\|, \|Vds\| and \|Id\| with the same equations, and Vt = kT/q.

Model form
----------

::

    u      = (Vgs - vth + sigma Vds / (1 + Vds / vdibl)) / (2 n Vt)
    F(u)   = 2 n Vt ln(1 + exp(mstar u)) / (mstar + weak exp(-(1 - mstar) u))
    Vovs   = F(u)
    mu     = 1 + theta Vovs
    Vcrit  = vc mu
    Vdsat  = Vcrit (sqrt(1 + 2 Vovs / (n Vcrit)) - 1) + wsat Vt
    A      = Vdsat - Vds - delta
    Vdse   = Vdsat - (A + sqrt(A^2 + 4 delta Vdsat)) / 2
    Vovd   = F(u - Vdse / (2 Vt))
    I0     = k (W/L) (Vovs^2 - Vovd^2) / (2 n) / mu / (1 + Vdse / Vcrit)
    Id     = I0 / (1 + (rds / W) I0 / Vdse) (1 + lambda Vds)

The series resistance ``rds`` is given as resistance times width, so the current scales with
W/L exactly. The 13 parameters are fitted inside a box of physical ranges.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - scale
   * - ``vth`` (V)
     - -0.2 to 1.2
     - linear
   * - ``sigma``
     - 0 to 0.6
     - linear
   * - ``vdibl`` (V)
     - 0.02 to 20
     - log
   * - ``n``
     - 1 to 3
     - linear
   * - ``mstar``
     - 0.05 to 0.95
     - linear
   * - ``weak``
     - 0.01 to 20
     - log
   * - ``k`` (A/V^2)
     - 1e-6 to 2e-3
     - log
   * - ``theta`` (1/V)
     - 0 to 5
     - linear
   * - ``vc`` (V)
     - 0.05 to 20
     - log
   * - ``delta`` (V)
     - 1e-4 to 0.3
     - log
   * - ``wsat`` (Vt)
     - 0 to 10
     - linear
   * - ``rds`` (ohm um)
     - 0 to 3000
     - linear
   * - ``lambda`` (1/V)
     - 0 to 1
     - linear

Fit
---

The training points are the even indices of both axes, and the odd ones are held out. The
residual of a training point above 1 nA is (Imodel - Isim) / max(Isim, 1 uA). Each parameter
is mapped into [0, 1] on its range (logarithmically where the range spans decades), and a
Levenberg-Marquardt on Eigen clips every trial step back into that box. Eigen's own solver
has no bounds, and a free log transform lets ``theta`` and ``rds`` run off to values where
their gradient vanishes.

Each device and corner gets eight starts. The first comes from classical extractions on the
training points: the maximum-transconductance threshold and ``k`` at 50 mV, ``n`` from the
steepest subthreshold step, ``sigma`` from the constant-current threshold shift between
50 mV and Vdd, and ``lambda`` from the output slope at full gate drive. The other seven are
that start moved by up to 0.05 of each range, drawn from ``mt19937`` with a fixed seed. Each
start has 4000 residual evaluations. The start with the smallest worst training error above
1 uA is then reweighted for 12 Lawson rounds of 800 evaluations each, in which every point's
weight grows with its last error, and the round with the smallest worst training error is
kept. Every limit is a count, so a fit gives the same result on every run.

Gates
-----

A device and corner passes when every held-out point above 1 uA is within 5% and the model's
constant-current threshold (100 nA times W/L, found by bisection on the model) lies within
10 mV of the simulated one at every held-out Vds. The simulated threshold comes from a
second sweep on the same loaded deck with 1 mV gate steps at the held-out drain voltages,
where the current must cross 100 nA W/L exactly once. A corner whose device misses is not
written, and the stage lists it by device and corner with its measured error.

Reported parameters
-------------------

The 13 fitted values are not unique, so the figures that we report and carry downstream are
derived from the fitted model. They are ``vth_low`` and ``vth_vdd`` (the constant-current
threshold at Vds = 50 mV and at Vdd), ``k`` and ``alpha`` (k (W/L) (Vgs - vth_vdd)^alpha
fitted by least squares in the logarithms to Id(Vgs, Vdd) from Vdd/2 to Vdd), ``lambda``
((1/Id) dId/dVds at Vgs = Vds = Vdd), ``idsat`` (Id(Vdd, Vdd) per W/L), and ``cg`` (the
slope of the swept gate charge at Vgs = Vdd per area, from a parabola through the last three
points).

Playback
--------

``decks/device_playback.sp`` writes the fitted model as a chain of ngspice behavioural
sources, one node for each step of the equations, beside the PSP device, and sweeps both on
the 25 mV grid. The stage reports the playback's worst held-out error against PSP beside the
C++ figure and fails a device whose played-back current differs from the C++ model by more
than 0.1%. The playback deck sets ``reltol=1e-6``. At ngspice's default the agreement came out
between 0.090% and 0.0999% at every corner, because each node of the chain is converged only
to 0.1%. At the tighter setting it is 1e-4%.

Results
-------

These figures come from ``rove-bench run profiles/sg13g2.toml --release`` at commit
``fca9ec9`` (the committed ``models/CORNER/devices.json``). Currents are held-out errors with
their bias point (Vgs, Vds), thresholds are at the held-out Vds given, and the playback
figure is the same worst case measured in ngspice.

.. list-table::
   :header-rows: 1

   * - corner
     - device
     - worst current (Vgs, Vds)
     - worst threshold (Vds)
     - playback
     - evaluations
   * - tt
     - nMOS
     - -3.07% (0.600, 0.025)
     - -1.86 mV (1.175)
     - -3.07%
     - 41460
   * - tt
     - pMOS
     - -1.93% (0.725, 0.025)
     - 1.56 mV (0.025)
     - -1.93%
     - 41463
   * - ss
     - nMOS
     - -2.51% (0.625, 0.025)
     - -1.53 mV (1.075)
     - -2.51%
     - 41466
   * - ss
     - pMOS
     - -1.32% (0.475, 1.080)
     - 1.40 mV (0.025)
     - -1.32%
     - 41472
   * - ff
     - nMOS
     - 4.31% (0.475, 0.025)
     - -2.44 mV (0.025)
     - 4.31%
     - 41459
   * - ff
     - pMOS
     - 2.58% (0.950, 0.025)
     - 1.80 mV (0.025)
     - 2.64%
     - 41468
   * - sf
     - nMOS
     - -3.34% (0.575, 0.025)
     - 1.35 mV (0.025)
     - -3.34%
     - 41458
   * - sf
     - pMOS
     - -1.89% (0.700, 0.025)
     - 1.49 mV (0.025)
     - -1.89%
     - 41456
   * - fs
     - nMOS
     - -3.16% (0.575, 0.025)
     - -1.08 mV (1.175)
     - -3.16%
     - 39028
   * - fs
     - pMOS
     - 1.80% (0.600, 0.125)
     - 1.36 mV (0.025)
     - 1.80%
     - 41469

Most worst cases sit at Vds = 25 mV, the first held-out drain voltage. Vds = 0 carries no
current and trains nothing, so the model is least constrained there. The ff nMOS at 4.31% has
the least margin.

The derived parameters of the same run:

.. list-table::
   :header-rows: 1

   * - corner
     - device
     - vth_low (V)
     - vth_vdd (V)
     - k (uA/V^alpha)
     - alpha
     - lambda (1/V)
     - idsat (uA)
     - cg (fF/um^2)
   * - tt
     - nMOS
     - 0.4538
     - 0.3773
     - 81.60
     - 2.150
     - 0.148
     - 51.47
     - 15.41
   * - tt
     - pMOS
     - 0.4519
     - 0.3825
     - 42.25
     - 1.942
     - 0.260
     - 27.90
     - 12.63
   * - ss
     - nMOS
     - 0.4462
     - 0.3640
     - 58.09
     - 2.096
     - 0.190
     - 28.20
     - 14.63
   * - ss
     - pMOS
     - 0.4486
     - 0.3767
     - 31.50
     - 1.933
     - 0.283
     - 15.89
     - 12.07
   * - ff
     - nMOS
     - 0.4336
     - 0.3655
     - 99.36
     - 2.143
     - 0.146
     - 84.80
     - 16.14
   * - ff
     - pMOS
     - 0.4282
     - 0.3579
     - 53.72
     - 1.931
     - 0.240
     - 47.95
     - 13.15
   * - sf
     - nMOS
     - 0.4851
     - 0.4118
     - 79.58
     - 2.110
     - 0.152
     - 46.15
     - 15.18
   * - sf
     - pMOS
     - 0.4164
     - 0.3469
     - 44.26
     - 1.973
     - 0.255
     - 31.51
     - 12.82
   * - fs
     - nMOS
     - 0.4235
     - 0.3478
     - 83.78
     - 2.156
     - 0.151
     - 56.89
     - 15.66
   * - fs
     - pMOS
     - 0.4899
     - 0.4208
     - 40.88
     - 1.911
     - 0.260
     - 24.73
     - 12.45

``k`` and ``idsat`` are per square (W/L = 1). The ss corner runs at 125 C, so its threshold
lies below tt's although the section is slow, and ff at -40 C the same way round.

Evidence for the form
---------------------

The 1 mV threshold sweep at tt (same run) shows why the threshold lowering must saturate.
The nMOS threshold falls by 82.5 mV/V of Vds between 0.275 V and 0.325 V, by 55.5 mV/V
between 0.525 V and 0.575 V and by 28.0 mV/V between 1.075 V and 1.175 V. A linear lowering
cannot hold 10 mV over that range. The fitted ``vdibl`` of the nMOS is 1.10 V to 1.24 V at
every corner. The pMOS falls by 50.1, 43.3 and 39.4 mV/V over the same intervals, nearly
linear, and its ``vdibl`` ends between 9.5 V and the 20 V bound.

Several fitted values end on a bound, which is why the raw values are not reported. In the
same run ``theta`` sits at 0 for the nMOS at tt, ss, sf and fs, ``wsat`` at 0 for the nMOS at
tt, ss, ff and fs, ``vc`` at 20 V for the pMOS at tt, ss, ff and sf and for the ff nMOS, and
``rds`` at 0 for the ff nMOS and the fs pMOS.

The starts are needed. The classical start alone reached a worst training error of 6.83%
(tt nMOS), 7.76% (fs nMOS) and 35.8% (ff nMOS), where the best of the eight starts reached
3.53%, 3.22% and 3.25%. The Lawson rounds then brought the worst training error of every
device and corner to 2.61% or less (ff pMOS from 6.06% to 2.33%).

We have not fitted simpler forms in this project. The plan's prototype reports that eleven
of them missed the 5% bound.

Second simulations and known weakness
-------------------------------------

The unit tests compare each reported figure with an independent value at one point.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - test
   * - model current
     - the equations written out in the test, at Vgs = 0.9 V and Vds = 0.6 V
     - ``CompactModel.OneBiasPointByHand``
   * - played-back current
     - the C++ model at Vgs = 0.9 V and Vds = 0.625 V, within 0.1%
     - ``KitFit.PlaybackAgreesWithTheModelAtOneBiasPoint``
   * - ``vth_low``, ``vth_vdd``, ``idsat``
     - the tt sweep's own constant-current thresholds at 50 mV and Vdd (within 10 mV) and its
       Id(Vdd, Vdd) (within 5%), both devices
     - ``KitFit.ReportedThresholdAndSaturationCurrentAgreeWithTheSweep``
   * - ``k``, ``alpha``
     - the tt sweep's Id(Vdd, Vdd), within 6%
     - the same test
   * - ``cg``
     - the gate current of an AC run at Vgs = Vdd, 1 MHz, within 2%
     - ``KitFit.GateCapacitanceAgreesWithAnAcRun``

The derived ``lambda`` is the weakest figure. At tt the pMOS model gives 0.260 /V where the
sweep's own slope at Vgs = Vds = Vdd (one-sided three-point formula) is 0.194 /V, and the
nMOS gives 0.148 /V against 0.135 /V. The fit weighs currents, not their slope, and a current
within 2% can carry an output conductance 34% high. The test that holds ``lambda`` within
30% of the sweep is listed in ``tests/known_misses``, and the gating test holds it only
within a factor of 1.5.

Release models
--------------

``rove-bench run profiles/sg13g2.toml --release`` writes ``models/CORNER/devices.json``, the
stage file without its per-point error list. One loader serves downstream stages the fresh
``build/devices/CORNER.json`` where the run made one and the committed model otherwise, and
refuses either when its stamp differs from the current kit models, ``.spiceinit``, OSDI
files, ngspice version, profile entry, decks and fit settings. A run without ``--release``
compares every fresh fit with the committed model: the derived parameters, and the model's
currents at the held-out grid points where the committed model gives more than 1 uA, must
agree within 0.1%. A difference fails the run naming the device and corner.
