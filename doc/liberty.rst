Liberty and Verilog views
=========================

The ``liberty`` stage writes one library per corner, ``build/lib/CORNER/rove_sg13g2_CORNER.lib``,
and one Verilog model per cell, ``build/verilog/CELL.v``. It simulates nothing. Every table is
an arc model of the ``arcs`` stage evaluated on a grid, read through the one loader, so CI's
fresh sample stands in place of its committed entries and the rest comes from ``models/``.

Library
-------

The header facts (units, delay and slew thresholds, ``slew_derate_from_library``) are read from
the shipped library that the profile names in ``header_lib``, the typical one, and every corner
repeats them. Before writing, the stage compares them with the shipped library of every corner
that has one (``kit_lib``) and stops on any difference. ``HeaderFacts.WrittenHeaderEqualsEveryShippedHeader``
compares them with all six shipped files.

The library's ``comment`` attribute names the stamps of the run that made it: the kit files, the
device and arc models, the corner's conditions with the simulator options (never the profile's
name or arc sample), the measurement versions and the ngspice banner. The stage reads it back
after writing and fails on a missing, garbled or different one.

Each library holds the operating conditions of its corner (process 1, the corner's supply and
temperature) and, for every cell whose arcs all passed their hold-out gate:

- the pins in the kit netlist's port order, with the function of each output;
- ``rise_capacitance`` and ``fall_capacitance`` of each input, the greatest over the side states,
  with ``rise_capacitance_range`` and ``fall_capacitance_range`` over all side states, and
  ``capacitance`` as the larger of the two;
- ``max_transition`` on inputs and ``max_capacitance`` on outputs, the characterised range
  (2.5074 ns, and the cell's own ``max_capacitance`` in the kit, 2.4 pF for buf_8 and 300 fF for
  the others);
- ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` per arc. An arc with
  several side states (a21oi_1 B1, mux2_1 A0, A1 and S, xor2_1 A and B) gets one timing group
  per state under ``when`` (``!A1&A2``) with that state's own ``timing_sense``, and a default
  group whose every value is the greatest over the states, so that a tool that ignores ``when``
  times the slowest state. The default is ``non_unate`` where the states' senses differ, as for
  xor2 A and B and mux2 S, which is how the kit's own library writes them.

The flip-flop and the three-state buffer add their own groups:

- ``sg13g2_dfrbp_1`` gets ``ff (IQ, IQN)`` with ``next_state : "D"``, ``clocked_on : "CLK"``
  and ``clear : "!RESET_B"``, ``clock : true`` on CLK, ``rising_edge`` arcs from CLK to Q and
  Q_N (``non_unate``, both edges), a ``clear`` arc from RESET_B to Q (``positive_unate``, fall
  tables only) and a ``preset`` arc from RESET_B to Q_N (``negative_unate``, rise tables
  only), as the kit writes them. Its setup, hold, recovery, removal and pulse-width groups are
  not written yet (``rove-bench:constraints``).
- ``sg13g2_ebufn_2``'s Z gets ``three_state : "TE_B"``, its capacitance measured with the
  driver off, the A to Z arc, a ``three_state_enable`` arc (``negative_unate``) and a
  ``three_state_disable`` arc (``positive_unate``), each joining the two data states into one
  group (Arc model, Three-state and flip-flop arcs). The disable's delay tables are flat in
  load by definition, because the disable is timed on the driver's current into a Z held by
  a source, with no load in the deck (Arc model, Disable). Its transition tables repeat the
  enable's of the same edge, because OpenSTA warns about a disable arc without them.
- Every table of Z is indexed by the external load plus Z's own capacitance for that table's
  edge, because OpenSTA adds that capacitance to the net's load, and holds the model at the
  external load. The cell's grid, its refinement and ``max_capacitance`` stay on the external
  load, and only the written ``index_2`` of each table is shifted, so the interpolation check
  takes Z's capacitance off a table's index before it compares. ``Tools.OpenStaGivesTheModelAtTheExternalLoadOfAThreeStateOutput``
  reads a written three-state cell back through OpenSTA's ``report_dcalc`` at 1 fF and finds
  the model at 1 fF within 1%, and more than 1% off for the same cell written without the
  shift.

A cell whose model file is missing or stale, or lacks an arc or side state, or holds an arc
that missed its gate, is left out of that corner's library and reported under the key
``rove:liberty:CELL/CORNER/present`` with the arc and its measured error, which is the key that
``signoff`` takes for a cell left out. A corner with no cell left is reported as
``rove:liberty:CORNER/present``. The stage fails unless ``signoff/pending`` lists each key.

Table grid
----------

Each cell has its own grid, and the library one delay template per grid size. Every table
writes its cell's ``index_1`` and ``index_2``. A cell's grid starts from the shipped library's
``TIMING_DELAY_7x7ds1`` index (7 slews from 18.6 ps to 2.5074 ns, 7 loads from 1 fF to 300 fF)
with the loads scaled to the cell's own range and the first kept at 1 fF, which gives buf_8 the
kit's own 0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44 and 2.4 pF. No written index lies outside
the range that the cell was fitted and held out over, and the builder refuses one that does.

The grid then gains geometric midpoints until the bilinear interpolation of every table lies
within its arc's tolerance of the model at the midpoint of every grid cell. Each step splits the
worst cell along the axis that leaves the smaller miss, and an axis may hold 32 points at most.
A split that leaves the worst cell's miss exactly as it was is never taken, because it makes no
progress. The disable is flat in load, and at the corner of its slew curve a slew split can
leave a larger miss at the new midpoints for a while, so without that rule the load axis of
ebufn_2 filled up at tt and the cell was left out.
A cell whose grid would pass that is left out of the library and listed with its worst midpoint.
The cap was 24 until ebufn_2 came in. Its enable delay crosses zero at slow TE_B slews, where
the tolerance is the 0.5 ps floor, and its tt and ff grids needed 26 by 24 and 27 by 28 points
(a liberty run of the release models with no cap, on a clone of ``0c766b2``). The cap bounds
the table size only, and every table is still held to its arc's tolerance at every midpoint.

A written table holds the model's error and the interpolation error together, and ``signoff``
holds it to 5% or 2 ps. Each arc's tolerance therefore follows the margin that its own worst
held-out error r (dense line included, as a share of the bound, delay and transition apart)
leaves. It is 1.5% or 0.5 ps, the larger, times min(1, (0.9 - r) / 0.3): the full tolerance up
to r = 0.6, the model's aim, and less above it, so that model and interpolation together stay
at 0.9 of the bound and a tenth is kept for model error between held-out points. An arc with
r = 0.77 gets 0.64% or 0.21 ps. An arc with r of 0.9 or more leaves its cell out of the library,
listed with the measured figure. A default table takes the tightest tolerance of its states.

After writing, the stage reads the library back and compares every written table with its model
at every cell midpoint against that arc's own tolerance, the check of DR-13. This is a second
reading of the file, so a unit slip or a swapped table in the writer shows here even though the
grid was refined on the models.

The release run (``rove-bench run profiles/sg13g2.toml --release`` on a clone of commit
``ce638ea``) gave these grids, slews by loads, with the tightest tolerance of each cell where it
is below 1.5% and the worst midpoint of each corner as a share of its tolerance:

.. list-table::
   :header-rows: 1

   * - corner
     - inv_1
     - nand2_1
     - a21oi_1
     - buf_8
     - mux2_1
     - xor2_1
     - worst midpoint
   * - tt
     - 15 by 17
     - 16 by 12
     - 16 by 16
     - 13 by 11
     - 15 by 11 (1.07%)
     - 18 by 17 (1.31%)
     - 0.999, nand2_1 B rise_transition at 759.3 ps, 139.43 fF
   * - ss
     - 16 by 16
     - 15 by 16
     - 16 by 17
     - 13 by 12
     - 17 by 18 (0.64%)
     - 15 by 13
     - 0.988, mux2_1 A0 when !A1&!S rise_transition at 2301.4 ps, 50.27 fF
   * - ff
     - 15 by 17
     - 16 by 18
     - 15 by 18
     - 14 by 11
     - 12 by 12
     - 16 by 14
     - 0.987, inv_1 A fall_transition at 111.9 ps, 30.21 fF
   * - sf
     - 17 by 18
     - 17 by 15
     - 16 by 19
     - 13 by 12 (1.41%)
     - 16 by 19 (0.70%)
     - 17 by 16
     - 0.998, nand2_1 A cell_rise at 1065.9 ps, 50.27 fF
   * - fs
     - 16 by 19
     - 16 by 14
     - 16 by 19
     - 14 by 11
     - 15 by 15 (1.08%)
     - 16 by 14
     - 0.993, nand2_1 A rise_transition at 759.3 ps, 139.43 fF

Every worst midpoint sits just under 1, as a refinement that stops at the first grid inside
the limit must. With one grid for all cells, the run before this change needed 16 to 17 slews
by 17 to 19 loads at every corner.

Verilog
-------

Each module lists the ports in the cell's pin order, the function as continuous assignments,
and a ``specify`` block of simple paths, one per related pin and output, whose rise and fall
delays are the typical corner's default tables at the middle grid point, in ns under
`` `timescale 1ns/1ps ``. The three-state buffer is the ``bufif0`` primitive with a six-value
path from TE_B (01 and 10 from the enable, 0Z and 1Z from the disable), and the flip-flop is an
``always`` block on the rising clock and the falling RESET_B with edge paths
``(posedge CLK => (Q +: D))``, ``(posedge CLK => (Q_N -: D))`` and RESET_B to Q and Q_N.
``WriteVerilogCell.IcarusSimulatesTheThreeStateBufferAndTheFlipFlop`` runs both under Icarus
with ``-gspecify``. The kit's own models use `` `timescale 1ns/10ps ``, which would round
cell delays to 10 ps. ``LibertyStage.SpecifyDelayIsTheTableAtTheMiddleGridPoint`` checks one
path against the written tables on the committed models, with rise and fall more than 5% apart
so that a swap cannot pass.

Own checks
----------

Two checks run in the stage and fail it.

.. list-table::
   :header-rows: 1

   * - check
     - method
   * - interpolation
     - the written tables read back against the models at every cell midpoint, within 1.5% or
       0.5 ps (``LibertyStage.WrittenTablesPassTheInterpolationCheck``,
       ``LibertyStage.InterpolationCheckFindsATamperedTable``)
   * - Yosys mapping
     - ``tests/cases/map/map_logic.v`` (an and-or-invert, a NAND chain, an inverter and a
       register with an active-low clear) mapped with ``synth``, ``dfflibmap`` and
       ``abc -liberty`` onto each library, with no error or warning, only the library's cells
       in the netlist and the register on the library's flip-flop. A corner whose dfrbp_1 is
       left out therefore fails the mapping (``YosysMap.DesignOntoALibraryWithoutFlipFlopFails``).

Every library now holds a buffer (buf_8), so the check runs ABC's default mapper. The default
ABC script of Yosys 0.69 stops on a library without a buffer ("ABC failed with status B" in its
``&nf`` mapper), so where a corner's buf_8 is left out the check runs ABC's classic
``strash; dch; map`` and accepts exactly the one warning that says the genlib reader found no
buffer. ABC also refuses a library of two cells ("Library with only 2 cell classes cannot be
used"), so a corner left with two cells fails the mapping. That happened once, in an earlier
release run whose a21oi_1 A1 fit had missed.

OpenSTA and Yosys reading every library, the logic, the tables against fresh ngspice runs of the
kit's netlist and the median against the kit's tables are ``signoff``'s checks, and the project
does not repeat them.

Kit tables
----------

``signoff``'s ``reference`` group compares our delay and slew tables with the kit's at tt, ss
and ff, where the kit ships a library of the same process, supply and temperature. The kit ships
no ``sg13g2_stdcell`` library for the sf and fs sections, so those corners carry
``unlike_kit`` in ``signoff/rove.toml`` and have no kit comparison. ``rove-bench kit-median``
copies the median of each compared corner from ``signoff``'s report into
``build/reports/accuracy.md``, with a histogram of the signed error of every compared value
from ``signoff``'s ``reference.CORNER.csv``.

In CI on a clean clone of commit ``99d3ad7`` (two cores, empty HOME) the medians were:

.. list-table::
   :header-rows: 1

   * - corner
     - median against the kit
     - values compared
     - median signed error
     - median by cell
   * - tt
     - 2.90%
     - 29444
     - -1.43%
     - inv_1 6.47%, nand2_1 5.37%, a21oi_1 4.20%, buf_8 6.75%, mux2_1 2.19%, xor2_1 1.97%,
       ebufn_2 6.00%, dfrbp_1 2.07%
   * - ss
     - 2.42%
     - 30364
     - -1.14%
     - inv_1 5.66%, nand2_1 3.31%, a21oi_1 3.16%, buf_8 6.05%, mux2_1 2.08%, xor2_1 1.88%,
       ebufn_2 5.11%, dfrbp_1 1.78%
   * - ff
     - 3.40%
     - 29224
     - -1.43%
     - inv_1 6.56%, nand2_1 5.05%, a21oi_1 4.66%, buf_8 6.13%, mux2_1 2.48%, xor2_1 2.33%,
       ebufn_2 3.84%, dfrbp_1 2.24%

The bound is 25% for plain netlists. The medians by cell were taken from ``signoff``'s
``reference.CORNER.csv`` of the same run. ``signoff`` compares ebufn_2's A to Z and enable
tables but not its disable tables. The worst values compared are the enable's ``cell_rise`` at
the slowest TE_B slews, where our delay is negative (-189.8 ps at tt against the kit's 91.1 ps,
-435.0 ps at ff against 43.8 ps), because Z crosses before TE_B's 50% (``doc/arc_model.rst``).
On ``f6f8928``, before the two cells, the medians were 2.72%, 2.33% and 3.44%. The same run's
``signoff`` ended in SIGNOFF OPEN: ``rebuilt``, ``reference`` (3), ``spec`` (2), ``logic`` (88)
and ``faults`` (2) passed, ``liberty`` passed 145 of 146 items with ebufn_2 missing from the sf
library on its pending row, and ``arcs`` passed 1382 of 1427 items with the 45 ebufn_2 delay and
slew items on their ``tool:`` rows (``doc/arc_model.rst``, Three-state index).

Planted faults
--------------

``tests/faults/a21oi_long_pulldown.patch`` is a deliberate test bug that ``signoff`` applies to
a copy of the project. It makes the arcs stage simulate a copy of the kit's netlist in which the
a21oi_1 A1 pull-down (XN1) has twice its channel length. ``tests/faults/a21oi_long_pulldown.sh``
builds the patched sources in a fresh build folder, characterises a21oi_1 A1 to Y again at tt
(``tests/faults/a21oi_tt.toml``) and writes the typical library, and the ``[[fault]]`` entry
requires ``signoff``'s ``arcs`` check to fail.

In the lv nMOS models the longer device has a lower threshold (607 nA against 65 nA at
Vgs = 0.3 V) and less current at full drive (248 uA against 290 uA at 1.2 V), so the tables
move both ways. In the fault's trial run on commit ``baeb0a4`` the A1 fall delay moved from
282.55 ps to 117.92 ps (-58%) at 2.5074 ns and 1 fF, by -4.2% at 329.4 ps and 39 fF, and the
rise delay at the first point by +66%. ``signoff`` simulates each table at one grid point and
one point between, and there the fall delay moved by -0.2% and -0.9%, inside the bound. The fall
slew table caught it: 250.6 ps against ngspice's 235.8 ps (+6.3%, 11.8 ps allowed) at 96.6 ps
and 39 fF, and +5.4% at the point between. The fault run took 121 s. With the per-cell grids of
commit ``ce638ea`` the A1 grid points moved, and in CI on ``f6f8928`` the A1 fall slew table
caught it at another point: 72 ps against ngspice's 65.66 ps (+9.7%, 3.28 ps allowed) at
96.6 ps and 7.174 fF.

``tests/faults/xor2_edge_swap.patch`` is a deliberate test bug that makes the arcs stage store
every xor2_1 measurement with its rise and fall values traded, for the training, held-out and
dense-line points alike. The models fit and pass their own hold-out, and the written rise tables
hold the output's falling edge. ``tests/faults/xor2_edge_swap.sh`` builds the patched sources in
a fresh build folder, characterises both xor2 arcs again at tt (``tests/faults/xor2_tt.toml``),
checks that all four side states were written, and writes the typical library. Its
``[[fault]]`` requires ``signoff``'s ``arcs`` check to fail. In CI on ``f6f8928`` it failed on
the A to X ``when !B`` fall delay: 290.4 ps against ngspice's 213.3 ps (+36.2%, 10.7 ps allowed)
at 204.1 ps and 26.59 fF. The two faults ran in 207 s together.

The swap is not seen everywhere. The review of the multi-stage plan (M-1 in
``doc/design_review.rst``) found xor2 B with A = 1 at 1.263 ns and 23.4 fF with delays 465.3
and 483.5 ps and transitions 370.7 and 364.4 ps, where a swap stays inside the bound. The
catch therefore rests on ``signoff`` drawing at least one point where the edges differ, as it
did here.

Committed sample
----------------

``rove-bench run profiles/sg13g2.toml --release`` copies the typical library to
``models/liberty/rove_sg13g2_tt.lib``. It is a generated file, and its first line says so.
``signoff``'s ``rebuilt`` check compares it with the library that CI has just written.
