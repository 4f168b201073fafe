Device sweeps
=============

The ``devices`` stage sweeps the lv nMOS and pMOS at every corner of the profile, and
``doc/device_model.rst`` describes the fit that uses the sweeps. Both devices sit in one deck
(``decks/device_iv.sp`` for I-V and the threshold sweep, ``decks/device_cv.sp`` for gate
charge), and their widths and sweep steps are ``.param`` values set with ``alterparam`` and
``reset``. So each corner's model cards are read once per worker, and the second size or the
finer step is a new point on the loaded circuit rather than a new deck.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - size
     - nMOS W
     - pMOS W
     - L
   * - ``reference``
     - 1 um
     - 1 um
     - 0.13 um
   * - ``inv_1``
     - 0.74 um
     - 1.12 um
     - 0.13 um

The ``inv_1`` widths are read from the cell netlist each run (the kit's netlist in the stage,
``$SIGNOFF_NETLIST`` in the sign-off bench), and a netlist whose ``sg13g2_inv_1`` holds another
device or another length stops the run.

I-V
---

Vgs and Vds each run from 0 to Vdd in 25 mV steps, with the last step clipped to Vdd, because
1.08 V and 1.32 V are not multiples of 25 mV. ngspice's DC sweep cannot clip its last step, so
the deck sweeps two 0 V index sources over 0, 1, ..., N and drives gate and drain through
controlled sources of value ``min(index * 25 mV, Vdd)``. The pMOS gets the same bias mirrored
below ground with source and bulk at ground. Currents are read from 0 V sources in series
with each drain and kept as magnitudes.

Threshold sweep
---------------

The fit's threshold gate needs the simulated constant-current threshold (100 nA times W/L) at
every held-out drain voltage, the odd points of the 25 mV axis (25 mV, 75 mV, and so on). The
I-V deck runs again at the reference size with a 1 mV gate step and the drain index stepping
by two from 1, which is 1201 by 24 points at 1.2 V. The measurement finds where each column
crosses the critical current, log-interpolated between the 1 mV points, and requires exactly
one crossing.

C-V
---

The gate is ramped from 0 to Vdd in 10 ns with drain, source and bulk at ground, with a fixed
time step of 5 ps, and the gate charge is the integral of the gate source's current. The
channel transit time is a few picoseconds, so the ramp is quasi-static. The charge is then
interpolated onto the 25 mV axis.

Point checks
------------

Every sweep point passes the driver's checks (no error line, the run reached the last sweep
value or the stop time, no value that is not finite) and these of the measurement.

- The streamed Vgs and Vds equal the planned axis at every point, within 1 nV.
- Two probe sources carry the point's widths, so the widths that reached the circuit after
  ``reset`` are read back and compared with the job's.
- Both devices conduct in their own direction at full bias.
- In the threshold sweep the current crosses 100 nA W/L exactly once at each drain voltage.
- The gate ramp starts at 0 and ends at Vdd, and the gate charge never falls, which would mean a
  negative capacitance.

A point that fails names its corner, kind and size (``tt/devices/iv/inv_1``), fails its corner,
and no sweep file is written for that corner. The old file was already deleted when the stage
started.

Second simulation
-----------------

The tests ``TypicalSweeps.IvPointAgrees`` and ``TypicalSweeps.CvPointAgrees``
render the stage's tt deck, run it through libngspice as the stage does, and run the same deck
with a control block through the ``ngspice`` command line. They compare the nMOS and pMOS
drain currents at Vgs = 0.75 V and Vds = 0.5 V, and the nMOS gate charge at 0.75 V, within
0.1%. ``TypicalSweeps.GateChargeOfIdealCapacitorsIsCTimesV`` checks the charge integration
against the hand result Q = C V on two ideal capacitors, and
``TypicalSweeps.ThresholdOfAnExponentialIsExact`` the threshold against the hand result on an
exponential current.

Cost
----

A run of ``rove-bench run`` on ``profiles/sg13g2.toml`` with one worker and an empty cache
(2026-12-22, commit ``a21abe6``, this project's machine) gave these figures per corner. Each
corner has five jobs (I-V and C-V at two sizes, and the threshold sweep), and the time
includes reading the deck and model cards. The fits of the same run are given beside them.

.. list-table::
   :header-rows: 1

   * - corner
     - points
     - sweeps, seconds of one core
     - both fits, seconds of one core
   * - tt (1.2 V, 25 C)
     - 37642
     - 1.12
     - 5.58
   * - ss (1.08 V, 125 C)
     - 31848
     - 1.09
     - 4.93
   * - ff (1.32 V, -40 C)
     - 45515
     - 1.38
     - 6.58
   * - sf (1.2 V, 25 C)
     - 37642
     - 1.34
     - 5.64
   * - fs (1.2 V, 25 C)
     - 37642
     - 1.18
     - 5.35

The whole run, with the playback of every fit, took 37 s of wall time and 32 MB of memory.
