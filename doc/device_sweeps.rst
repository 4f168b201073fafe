Device sweeps
=============

The ``devices`` stage sweeps the lv nMOS and pMOS at every corner of the profile. Both devices
sit in one deck (``decks/device_iv.sp`` for I-V, ``decks/device_cv.sp`` for gate charge), and
their widths are ``.param`` values set with ``alterparam`` and ``reset``. So each corner's model
cards are read once per worker, and the second size is a new point on the loaded circuit
rather than a new deck.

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
- The gate ramp starts at 0 and ends at Vdd, and the gate charge never falls, which would mean a
  negative capacitance.

A point that fails names its corner, kind and size (``tt/devices/iv/inv_1``), fails its corner,
and no sweep file is written for that corner. The old file was already deleted when the stage
started.

Second simulation
-----------------

The tests ``SweepAgainstCommandLine.IvPointAgrees`` and ``SweepAgainstCommandLine.CvPointAgrees``
render the stage's tt deck, run it through libngspice as the stage does, and run the same deck
with a control block through the ``ngspice`` command line. They compare the nMOS and pMOS
drain currents at Vgs = 0.75 V and Vds = 0.5 V, and the nMOS gate charge at 0.75 V, within
0.1%. ``SweepMeasure.GateChargeOfIdealCapacitorsIsCTimesV`` checks the charge integration
against the hand result Q = C V on two ideal capacitors.

Cost
----

A run of ``rove-bench run`` on ``profiles/sg13g2.toml`` with one worker and an empty cache
(2026-12-22, this project's machine) gave these figures per corner. Each corner has four jobs
(I-V and C-V at two sizes), and the time includes reading the deck and model cards.

.. list-table::
   :header-rows: 1

   * - corner
     - points
     - seconds of one core
   * - tt (1.2 V, 25 C)
     - 8818
     - 0.80
   * - ss (1.08 V, 125 C)
     - 8066
     - 0.74
   * - ff (1.32 V, -40 C)
     - 9848
     - 0.85
   * - sf (1.2 V, 25 C)
     - 8818
     - 0.84
   * - fs (1.2 V, 25 C)
     - 8818
     - 0.84

The whole run took 4.3 s of wall time and 27 MB of memory. The 1 mV gate sweeps for the
threshold at held-out Vds belong to the fit and are not run yet.
