Design review
=============

The plan was reviewed in three rounds before any of it was built, as the plan's design review
describes, and the architecture was fixed after each round. The figures below come from those
rounds and were measured by the plan's reviewers, not by this project. Each finding is tracked
here to a unit test, a run or a row of ``signoff/pending`` named by its key.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - DR-1
     - The plan's review measured a 39 mV drop in the lv nMOS threshold at tt between
       Vds = 0.325 V and 1.175 V, which a plain alpha-power model cannot follow. A fit of that
       form missed the current bound by about 8% and the threshold bound by about 15 mV.
     - high
     - The device model gains DIBL, a smooth overdrive, a subthreshold drain factor, mobility
       reduction and a smooth saturation turn, and its form is settled at tt, ss and ff before
       arcs depend on it.
     - The 13-parameter form of ``doc/device_model.rst`` meets both bounds for both devices
       at all five corners in the release run (worst 4.31% and 2.44 mV, ff nMOS). Unit tests
       ``KitFit.BothDevicesPassTheirGates``, ``DeviceFit.FixturePassesBothGates`` and the
       ``DeviceFit.HoldOut*`` cases, and the two ``[[spec]]`` rows of ``signoff run``.
   * - DR-2
     - With A high and a capacitive load, the plan's review saw Z of ``sg13g2_ebufn_2`` stay
       between 1.18 V and 1.26 V through both TE_B edges. Neither enable nor disable crosses
       50%, and the floating output fails the settle check, so the arc is lost.
     - high
     - Enable starts Z at the opposite rail through a switch released before the edge, disable
       pulls Z toward the opposite rail through a resistor, and a floating output is exempt
       from the settle check.
     - Built (Arc model, Three-state and flip-flop arcs). A 1 Ohm switch holds Z at the
       opposite rail until the TE_B ramp starts. A disable holds Z at the opposite rail
       through the whole run and is timed on the driver's current (DR-31), so Z never
       floats in a measured run. ``KitArcs.SequenceStatesGiveTheirOwnEdges`` measures every
       ebufn_2 state at tt, ``KitArcs.EnableWithoutTheReleaseFailsItsPoint`` fails the
       enable whose switch never opens ("output crossed 0.24 V 0 times"), and
       ``MeasureDisable.DelayByHandOnBothEdges`` checks the disable's delay on built
       waveforms.
   * - DR-3
     - An SDF that gives the flip-flop only setup, hold, recovery and removal leaves two width
       checks unannotated in OpenSTA. Port nets without INTERCONNECT count as unannotated
       delays too, and the zero-unannotated check fails on every clean run.
     - high
     - The SDF writes WIDTH for both CLK edges and the falling RESET_B, and INTERCONNECT for
       port nets, and the parser accepts WIDTH.
     - Pending rows ``rove-bench:sdf`` and ``rove-bench:sdf:opensta``.
   * - DR-4
     - Pin A of ``sg13g2_xor2_1`` and of ``sg13g2_buf_8`` has no side state in which the output
       stays quiet. A quiet-output measurement gives them no capacitance, and the XOR chain's
       net loads are incomplete.
     - high
     - Capacitance is the charge over the swing with the output free to switch into no load,
       taken over every side state and written with its range.
     - Built in the ``arcs`` stage for the three single-stage cells at five corners
       (``doc/arc_model.rst``). Unit tests ``PinCapJobs.RunEverySideStateOfEveryInput``,
       ``PinCapacitanceSummary.TakesTheGreatestStateForEachEdge`` and
       ``KitArcs.PinCapacitanceAgreesWithAnAcSweep`` (inv_1 A at tt, 0.2% from the AC
       average over the bias). xor2 and buf_8 wait on their pending rows.
   * - DR-5
     - OpenSTA's ``write_sdf`` from the kit Liberty writes an unconditional IOPATH that is not
       the slowest state, an empty or zero RESET_B to Q, and two values for TE_B to Z. The
       plan's review found that matching by instance and pins alone shows 14 to 24% error for a
       perfect model, and the parser refused the empty value.
     - medium
     - Each value is matched against the greatest OpenSTA entry for the same pins and edge
       with COND entries included, three-state values are mapped by the IEEE 1497 rule, zero
       or empty references are left out and listed, and the parser accepts ``()``.
     - Pending rows ``rove-bench:sdf:write_sdf`` and ``rove-bench:sdf``.
   * - DR-6
     - A point sets the load with ``alter`` and then the slew with ``alterparam`` and
       ``reset``, which reloads the circuit and puts the load back to the deck's 10 fF. The
       point is then cached and fitted as 100 fF with no error line.
     - high
     - Every point issues ``alterparam`` and ``reset`` first and its ``alter`` commands after
       the last ``reset``, and the driver reads the values back before each run and fails the
       point on a difference.
     - Unit tests ``DriverTest.AlterBeforeResetIsCaughtByReadBack`` and
       ``DriverTest.AlterAfterParameterResetHolds`` in ``tests/unit/spice/test_driver.cpp``.
       The arc deck sets slew and wait by ``alterparam`` and the load by ``alter``
       (``ArcJobs.SetSlewByParameterAndLoadByAlter``), and each point reads its input ramps
       back from the run (``InputRamps.RefuseASlewTheSimulatorDidNotTake``).
   * - DR-7
     - The kit's ``.spiceinit`` puts the kit's model folder first on the ``sourcepath``, so a
       drop's relative includes load the kit's files. The plan's review measured 451.8 mV for
       both the kit and a drop with ``vfbo`` moved by 50 mV, and the drift report would name
       nothing.
     - high
     - The drop is staged under ``build/models/HASH/`` with every relative include rewritten to
       an absolute path inside the copy, and a test requires a 50 mV shift to move the fitted
       threshold by 50 mV within 10 mV.
     - Pending row ``rove-bench:model-drop``.
   * - DR-8
     - With D and RESET_B high, Q of ``sg13g2_dfrbp_1`` is already 1 at the operating point, and
       a clock pulse gives no Q crossing. Every bisection trial in which Q never moves then
       counts as a failed point, and the flip-flop's arcs and checks are lost.
     - high
     - Each arc kind has its own stimulus and measures only its active edge, and a bisection
       trial is judged pass or fail by Q's final level and push-out, never as an error.
     - Built for the arcs: a reset pulse, then D at 1 clocked in and D at 0 clocked in again,
       and for a clear Q clocked to 1 first, each run measuring only its rising clock edges or
       its falling RESET_B. ``KitArcs.FlipFlopRunWhoseOutputIsAlreadyThereFailsItsPoint``
       fails a clock edge with D at Q's level and a clear of a Q that is already 0,
       ``MeasureWindows.OutputAlreadyAtItsNewLevelFails`` does the same on built waveforms, and
       ``KitArcs.ClockToQAgreesWithTheCommandLineMeas`` matches ngspice's ``.meas`` on both
       clock edges. The bisection trials wait on ``rove-bench:constraints``.
   * - DR-9
     - The plan's review found every input pin of the reference cells 12 to 16% larger at ff
       than at ss. With one SPEF the interconnect delay is then largest at ff, the
       fast:typ:slow triplet comes out reversed and the writer stops.
     - high
     - Interconnect and timing-check triplets hold the least, typical and greatest values over
       the corners with the corner of each bound reported, and only IOPATH triplets follow
       fast:typ:slow.
     - Pending row ``rove-bench:sdf``.
   * - DR-10
     - A doubled length on the a21oi A1 pull-down moves the A1 to Y fall delay by only a few
       percent over most of the grid, because the lv nMOS has a strong reverse short-channel
       effect. The plan's review saw 58% at tt only at the largest slew and smallest load,
       which the sampled arcs check of ``signoff`` hits by luck alone.
     - medium
     - The fault is a ``[[fault]]`` that ``signoff``'s ``arcs`` check must catch, since it
       simulates the kit's own netlist. Where its points miss the table's corner, the fault
       stays open under a ``tool:`` row and one direct run of the kit's netlist at the largest
       slew and smallest load of the a21oi A1 fall table stands in. (An earlier version of this
       fix compared every arc's table at that point, which repeats a check that ``signoff``
       makes.)
     - ``[[fault]]`` ``a21oi_long_pulldown`` in ``signoff/rove.toml`` (``doc/liberty.rst``).
       In a trial run on commit ``baeb0a4`` ``signoff`` caught it by the A1 to Y fall slew
       table at tt (250.6 ps against ngspice's 235.8 ps, +6.3%, at 96.6 ps and 39 fF). The fall
       delay moved by -58% at 2.5074 ns and 1 fF as the review said, but only by -0.2% and
       -0.9% at the two points that ``signoff`` simulated, so the slew table is what catches
       it. No ``tool:`` row or stand-in was needed.
   * - DR-11
     - The model-card fault needs a baseline that only a release writes, and a release needs a
       pending list without that fault, so the fault could never be caught. An xor2 rise and
       fall swap made in the SDF writer alone also passes the per-edge check, because the
       plan's review found the two delays within 3% at the parity chain.
     - medium
     - The first baseline is written when the drift stage is built, the fault's test writes
       its baseline from the unpatched run in the same job, and the xor2 swap is planted in
       characterisation, where ``signoff``'s arcs check compares both edges of the written
       tables with fresh runs of the kit's netlist.
     - The xor2 swap is the ``[[fault]]`` ``xor2_edge_swap`` in ``signoff/rove.toml``. In CI
       on ``f6f8928`` ``signoff`` caught it on the A to X ``when !B`` fall delay (+36.2%,
       ``doc/liberty.rst``). The rest waits on pending rows ``rove-bench:drift``,
       ``rove-bench:baseline`` and ``rove-bench:fault:shifted-threshold``.
   * - DR-12
     - The plan's first delay model, trained on 8 by 8 points over the kit's range, missed
       held-out points of multi-stage cells. The plan's review measured misses of 13.2% on
       buf_8 and 16.1% on xor2 for delay, and up to 61% for slew.
     - high
     - The model becomes a physical base from the device parameters times the exponential of
       a degree-3 polynomial in ln s and ln C, with its own base for slew, and multi-stage
       cells must hold the bound before they are built on.
     - Built for the single-stage cells inv_1, nand2_1 and a21oi_1. In the release run on a
       clean clone of ``a2670f9`` every arc and side state at all five corners held its
       held-out points within 0.37 of the bound for delay and 0.53 for transition
       (``doc/arc_model.rst``). Unit tests ``SurfaceFit.RecoversAKnownSurfaceOnTheHeldOutPoints``
       and ``ArcFit.JudgesTheHeldOutPointsAndNamesTheWorst``. The multi-stage cells buf_8,
       mux2_1 and xor2_1 hold every held-out point within 0.56 of the bound for delay and 0.77
       for transition, and the dense line within 0.76, at all five corners in the release run
       on a clone of ``ce638ea``, with the input-stage term of DR-24 (``doc/arc_model.rst``).
   * - DR-13
     - At the between-point that ``signoff`` samples for the a21oi A1 to Y fall, the plan's
       review found the model 2.2% from ngspice and the table interpolation a further 4.7%
       off. The written table is then 6.8% from ngspice and fails ``signoff``, which cannot
       leave it pending.
     - high
     - The model is designed for 3% or 1.2 ps, and the table grid gains points until its
       interpolation lies within 1.5% or 0.5 ps of the model at every midpoint.
     - Built in the ``liberty`` stage (``doc/liberty.rst``). The grid starts from the kit's
       7 by 7 index and is refined on the models, and the written tables are read back and
       compared with the models at every midpoint. In the release run the worst midpoint of any
       corner was 0.993 of the 1.5% or 0.5 ps limit (tt inv_1 rise transition). Unit tests
       ``RefineGrid.*``, ``CheckInterpolation.*``, ``LibertyStage.WrittenTablesPassTheInterpolationCheck``
       and ``LibertyStage.InterpolationCheckFindsATamperedTable``. ``signoff``'s ``arcs`` check
       passed all 390 items at five corners in CI on commit ``baeb0a4``.
   * - DR-14
     - The plan's review simulated the a21oi B1 to Y stage at 154.5 ps with A1 and A2 low,
       while OpenSTA reports the slowest state (A1 high) at 203.9 ps. A stage that makes up
       40% of a path pushes the path past the 10% bound.
     - medium
     - Paths are simulated with every side input held constant, OpenSTA gets
       ``set_case_analysis`` on the same inputs, and the a21oi B1 path is tested both ways.
     - Pending row ``rove-bench:timed-paths``.
   * - DR-15
     - The plan's review estimated that a model-card fault built as a whole run misses the
       cache and repeats about 40 core-minutes on one core, which takes CI past 60 minutes. A
       patch fault built in a copied CMake tree printed an error, exited with 0 and kept the
       unpatched binary.
     - medium
     - The model-card fault runs only ``devices`` and ``drift`` at one corner, each patch
       fault characterises one cell at one corner in a fresh build folder, and CI is timed
       once on two cores with the figure kept.
     - Pending row ``rove-bench:ci-timing``. CI is to be timed once on two cores when the
       faults exist.
   * - DR-16
     - A run on a drop whose ss fit misses writes no new ss file but leaves the old one from
       the kit's models, and later stages read it as current. Rerunning ``devices`` alone and
       then ``drift`` likewise mixes new devices with old arcs, and a clean CI build never
       shows it.
     - high
     - Every stage file carries a stamp over everything that made it, a stage deletes its old
       outputs for the corners it runs, and a reader refuses a file whose stamp differs.
     - Unit tests ``Stamps.StaleFileIsRefusedAndCurrentOneRead``,
       ``Stamps.DeviceStampFollowsModelsCornerAndOptions`` and
       ``DevicesStage.FailedCornerLeavesNoOldFile`` and
       ``DeviceModels.LoaderRefusesAStaleCommittedModel`` in ``tests/unit/stages/``. The sweep
       file and the device model file carry stamps, the model file's over the sweep file's.
       The arc files' stamps cover the device file's stamp, the cell's description and the
       kit's netlist (``ArcStamp.FollowsTheDeviceFitTheCellAndTheNetlist`` and
       ``CellModelLoader.RefusesAnArcFileFromOtherDeviceFits``). The ``liberty`` stage deletes
       each corner's ``build/lib/CORNER/`` and ``build/verilog/`` before it writes, and reads
       arc models only through the stamped loader, which refuses a stale file
       (``LibertyStage.*`` use that reader's model files). Drift is not built yet, and the same
       rule applies to it (pending row ``rove-bench:drift``).
   * - DR-17
     - Setup and hold tables of 4 by 4 points were checked only at their points, yet over the
       490 ps to 2.5 ns interval a slope change of 0.02 ps/ps already puts the midpoint 5 ps
       off. OpenSTA and the SDF could then use values tens of ps wrong while every check
       passes.
     - high
     - Each constraint table is bisected again at the midpoints of its intervals, and points
       are added until every midpoint lies within 3 ps of the bilinear interpolation.
     - Pending row ``rove-bench:constraints``.
   * - DR-18
     - Drift sampled each arc only along the diagonal of its grid, while the a21oi length
       change moves the A1 fall delay by 58% at the largest slew and smallest load and by a
       few percent elsewhere. A model-card change with a similar effect could stay under the
       threshold at every sampled point.
     - high
     - Arc figures are taken at the four corners of the training grid and at its centre, and
       each baseline line is keyed by side state, edge, slew and load.
     - Pending rows ``rove-bench:drift``, ``rove-bench:baseline`` and
       ``rove-bench:fault:shifted-threshold``.
   * - DR-19
     - A corner with no shipped Liberty at the same conditions (sf, fs, or tt at 85 C) stopped
       the run, because header facts were read from the shipped file of the same corner. sf
       and fs could not run, and a drop that changes only the sf section went unreported.
     - medium
     - Header facts come from one named shipped Liberty for every corner, and only the kit
       comparison is left out where no shipped file matches, with the reason given.
     - ``profiles/sg13g2.toml`` holds sf and fs with header facts from one named shipped
       Liberty, unit test ``Profile.KitLibraryIsOptionalPerCorner`` covers a corner without a
       kit Liberty, and the sf and fs sweeps run in the CI profile. The ``liberty`` stage writes sf
       and fs from the same header, and ``signoff/rove.toml`` gives them ``unlike_kit``.
   * - DR-20
     - The model-card fault runs ``devices`` and then ``drift`` at tt in a copy of the build,
       and the new device stamp makes ``drift`` refuse the copied arc files, as DR-16 demands.
       No report is written, and rerunning ``arcs`` would miss the cache everywhere at about
       45 core-minutes for one fault.
     - high
     - ``drift --scope devices`` reads only device files and says in its first line that arcs
       were not compared, and the fault uses that scope.
     - Pending rows ``rove-bench:drift``, ``rove-bench:baseline`` and
       ``rove-bench:fault:shifted-threshold``.
   * - DR-21
     - CI characterises one arc at each corner other than tt, yet the SDF needs every reference
       cell at ff, tt and ss. The SDF and its checks could not run and ``signoff`` would miss 28
       cell and corner pairs, which the plan's review put at about 180 core-minutes to fill in
       CI.
     - high
     - A full run commits the release's models under ``models/``, and CI reproduces its sample
       within 0.1% and writes every view from the models.
     - Built for the device models: ``models/CORNER/devices.json``, the loader, and CI's 0.1%
       reproduction of every corner's fresh fit. Unit tests
       ``DeviceModelFile.FreshFitJustInsideAndJustPastTheReproductionBound`` and
       ``DevicesStage.FailedCornerLeavesNoOldFile``. Arc models of the three single-stage
       cells at five corners are committed as ``models/CORNER/CELL.json``, and CI's sample
       (every arc at tt, one arc at each other corner) reproduces them within 0.1% at every
       held-out point (``CellModels.NameAnArcWhoseDelayMoves``,
       ``CellModels.FindAPinCapacitanceChangeAboveATenthOfAPercent`` and
       ``CellModelLoader.PutsAFreshSampleInPlaceOfItsCommittedArcs``). Constraint tables wait
       on ``rove-bench:constraints``.
   * - DR-22
     - A rebuilt ``psp103.osdi`` or a changed option in the kit's ``.spiceinit`` leaves the
       rendered decks unchanged, so an old ``build/`` gives cache hits, equal stamps and a
       silent drift report. Staged model files also hold absolute paths, which tied the keys to
       the checkout's location.
     - high
     - The stamp and the cache key cover the ``.spiceinit``, every OSDI file it loads, the
       ngspice version and the simulator options, and hash model files before the include
       rewrite.
     - Unit tests ``CacheKeyTest.SpiceinitAndOsdiChangeKey``,
       ``CacheKeyTest.PointAndVersionsChangeKey``,
       ``Stamps.DeviceStampFollowsModelsCornerAndOptions``,
       ``Stamps.ChangedModelFileSpiceinitOrOptionChangesTheStamp`` and
       ``TypicalSweeps.ProfileOptionsReachTheDeck``.
   * - DR-23
     - The midpoint refinement of DR-17 needs a 10 by 11 index and about 200 bisections a
       table at 11 s each. The plan's review put that at about 3.5 core-hours a corner against
       a budget of 25 core-minutes.
     - high
     - The budget carries the refined tables, the search is seeded from its neighbours and
       steps by secant on the push-out, and CI runs only a 4 by 4 subset of one table.
     - Pending row ``rove-bench:constraints``.
   * - DR-24
     - The plan put both the input-stage term and the (ln s)^4 term into multi-stage delay but
       quoted figures from two other forms. Fitted that way, the plan's review found the mux2
       A0 fall delay at ss 1.14 times the bound at 2026 ps and 1 fF, from every knee start
       between 10 and 300 ps.
     - medium
     - The input-stage term sits outside the exponential correction, and the fit starts from
       knees of 30 ps, 300 ps and 1 ns and from the solution without the (ln s)^4 term, keeping
       the smallest worst case.
     - Built as the plan says, with a weak prior on the stage coefficients added, because
       without it the fit traded t0 and k1 against the base and missed the dense line by up to
       2.01 of the bound (``doc/arc_model.rst``, Multi-stage cells). In the release run on a
       clone of ``ce638ea`` the mux2 A0 fall delay at ss held 0.14 of the bound on its held-out
       points and 0.12 on the dense line, and no multi-stage arc passed 0.77. Unit tests
       ``InputStage.*``, ``StartPicker.*`` and
       ``SurfaceFit.RecoversAKnownMultiStageSurfaceOnTheHeldOutPoints``.

Review after the arcs stage landed
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - DR-25
     - The verification plan had OpenSTA read every written Liberty and compared each arc's
       table at one point with a direct run of the kit's netlist. ``signoff``'s ``liberty``
       group already reads every library in OpenSTA and Yosys, and its ``arcs`` group already
       compares the tables with fresh runs of the kit's netlist, so both were a second judge of
       the same thing.
     - medium
     - Our OpenSTA runs read SPEF and SDF only, the Liberty-reading check and its tests go,
       and the a21oi fault is caught by ``signoff`` as DR-10 says.
     - ``run_opensta_read``, its Tcl script and its tests are removed, as are the unit tests
       that read a sample library in OpenSTA or Yosys for warnings. The tool runner stays for
       SPEF and SDF. The unit test ``Tools.OpenStaInterpolatesAsWeDo`` stays, because it backs
       our own interpolation with OpenSTA's.

Review of the plan for the views, the remaining reference cells and the constraints
-------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - DR-26
     - OpenSTA adds a three-state output's own pin capacitance to its net's load, and the kit's
       ebufn tables are indexed so. Tables indexed by the deck's load are read 4.5 to 7.4 fF too
       heavy.
     - high
     - A three-state output's index is the external load plus Z's capacitance.
     - Built. Each table of Z carries its own ``index_2``, the external grid plus Z's
       capacitance for the table's edge, and holds the model at the external load
       (``ThreeStateIndex.*``). ``Tools.OpenStaGivesTheModelAtTheExternalLoadOfAThreeStateOutput``
       and ``LibertyStage.OpenStaReadsTheEbufnDelayAtATrainingLoadAsTheModel`` read a delay back
       through OpenSTA at 1 fF, the second from the committed ebufn_2 model. ``signoff``'s own
       arcs check puts the whole index on Z as its load (see ``doc/arc_model.rst``).
   * - DR-27
     - A hold search whose failing end is one clock-to-Q before the clock finds no bracket at
       slow data slews.
     - high
     - The failing end is searched for by doubling outward.
     - Pending row ``rove-bench:constraints``.
   * - DR-28
     - Removal passes when the clock edge is blocked, which a clock-to-Q pass test counts as a
       failure, and a pulse width bracket can reach a negative width.
     - high
     - Each check kind has its own pass test and measure.
     - Pending row ``rove-bench:constraints``.
   * - DR-29
     - A failed device fit at one corner let the loader serve the committed model or stop the
       whole run.
     - medium
     - A failed item leaves a tombstone, and the drift report is always written.
     - Pending rows ``rove-bench:drift`` and ``rove-bench:model-drop``.
   * - DR-30
     - The kit's buf_8 tables run to 2.4 pF, while training, held-out points and the dense line
       stopped at 300 fF, so five of buf_8's seven load columns would be extrapolated.
     - medium
     - Each cell's load range is its own ``max_capacitance`` in the kit, for training, held-out
       points, the dense line and the written tables.
     - Built. The arcs stage reads each cell's ``max_capacitance`` from the profile's
       ``header_lib`` (``MaxCapacitance.*``), and buf_8 is trained, held out and tabulated from
       1 fF to 2.4 pF (``ArcPoints.ReachTheCellsOwnGreatestLoad``,
       ``BuildLibrary.StartGridScalesTheKitLoadsToTheCell``,
       ``BuildLibrary.GridPointOutsideTheCharacterisedRangeFails``). In the release run on a
       clone of ``ce638ea`` buf_8 held 0.51 of the bound for delay and 0.60 for transition at
       its worst corner, and its tt delay at 1.38 pF held 0.42.

Review of the multi-stage plan
------------------------------

Before the multi-stage cells were built, the changed plan (the arcs and side states, the
multi-stage form and its starts, the per-cell load range and dense line, the per-cell Liberty
grids with the margin rule, the ``when`` tables, the CI sample and the xor2 fault) was given
with the specification alone to one reviewer, who hunted faults with ngspice runs of the kit's
netlist and small OpenSTA runs and reported only what it could show.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 48

   * - id
     - failing case
     - severity
     - fix and cover
   * - M-1
     - The claim that the xor2 rise transition is about twice the fall transition holds only in
       part. Over the four xor2 states the ratio ran from 0.88 to 2.70 in the reviewer's runs
       at tt. At the grid point 1.263 ns and 23.4 fF (B with A = 1) cell_rise and cell_fall
       were 465.3 and 483.5 ps and the transitions 370.7 and 364.4 ps, so a swap there stays
       inside the bound, and a check at such points would miss the fault.
     - medium
     - Whether ``signoff``'s points see the swap is settled by the ``[[fault]]`` run itself
       (``doc/liberty.rst``, Planted faults). The fault's patch text gives no ratio.
   * - M-2
     - The plan does not say where the settle wait is counted from. Counted from the start of
       the input edge, the wait at ss, 2.5074 ns and 1 fF is 1.1 ns against a 4.18 ns ramp.
     - low
     - Holds as built: the next edge starts one ramp plus the wait after the previous edge
       starts (``ArcStimulus::fall_start``), and the settle check fails a point whose output
       has not settled. The reviewer's runs settled buf_8 at ss and 2.4 pF within 7.40 ns of
       the edge start, against a 241 ns wait.
   * - M-3
     - The plan does not say which axis a failing grid cell splits. Splitting both axes of every
       failing cell took xor2 B (A = 1) past 24 slews.
     - medium
     - Holds as built: each step splits the worst cell along the one axis that leaves the
       smaller miss (``RefineGrid.*``). The release grids are 11 to 19 points an axis.
   * - M-4
     - Pin capacitance as charge over the swing, the greatest over the side states, loads a
       driver more than the real pin: mux2 A0 is 3.52 fF selected and 1.99 to 2.13 fF not, and
       an inv_1 driving the real pin gave 20.90 and 23.22 ps where a lumped 3.52 fF gave 24.12
       and 26.91 ps (+15%).
     - low
     - Not changed. The value is the definition that ``signoff`` checks. The difference
       matters for timed paths, which are not built yet, and is taken up there
       (``rove-bench:timed-paths``).

Review of the three-state and flip-flop plan
--------------------------------------------

Before ebufn_2 and dfrbp_1 were built, the changed plan (the section "Three-state and
flip-flop arcs" of ``doc/arc_model.rst`` as first written: the stimuli, the disable share
and pull, the three-state index and Z's capacitance) was given with the specification alone
to one reviewer, who ran ngspice on the kit's netlist and OpenSTA on the kit's Liberty and
reported only what it could show. Its runs confirmed that OpenSTA adds Z's own capacitance
for each edge of every three-state transition, that the kit's values are the delay at the
whole index (A to Z falling 271.0 ps at 85.40 fF against the kit's 272.1 ps, 255.9 ps at
78.0 fF), that every enable gave one Z crossing over five corners, both slew ends and both
load ends, that the disable reached its share at every such point, that D changing while
CLK is high moved Q by less than 0.05% of the supply, and that Q was at 99.8% or more before
every clear.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 48

   * - id
     - failing case
     - severity
     - fix and cover
   * - T-1
     - A disable arc without transition tables, as the plan first wrote it, makes OpenSTA
       print ``Warning 1210 ... missing rise_transition`` and ``missing fall_transition``.
     - high
     - The disable arc's transition tables repeat its delay, as the kit's do, and the
       document says that the value is no measured slew.
   * - T-2
     - With the load on Z, the disable delay is the deck's own pull: 6.4 ns at 600 fF at
       every corner against the kit's flat 46.1 and 27.6 ps at tt, 10.48 ps per fF measured
       against 10.54 from 100 kOhm times ln(10/9).
     - high
     - The disable is run at the least load at every point, so its tables are flat along the
       load axis. Since DR-31 no load enters the disable's deck.
   * - T-3
     - The join rule "rise from A at 1 and fall from A at 0" holds for the enable only. For
       the disable it would swap 0 to Z and 1 to Z, which differ 27 times at ss, 2.5 ns and
       1 fF (367.4 against 13.5 ps).
     - high
     - The document gives each kind its own rule. The code takes each state's edge from
       ``ArcState::edges`` (``CellDescriptions.HoldThreeStateAndFlipFlopCells``), and a
       disable whose edge is swapped against its held rail fails its drive check
       (``DisableJobs.AAtZeroIsCellRiseAndASwapFails``).
   * - T-4
     - At slow TE_B slews the output stage turns on before TE_B's 50%, and the enable delay is
       negative: -188.6 ps at tt, 2.5 ns and 1 fF, and -435.7 ps at ff.
     - medium
     - The window opens at the start of the TE_B ramp, so the point is measured as it is,
       with its sign.
   * - T-5
     - Z's charge over the swing with the driver off depends on the deck's order, because the
       driver's internal nodes float: 5.723 fF rising from the operating point against
       5.209 fF after a fall at tt.
     - low
     - The document states the order (rise from the operating point, then fall, 100 ps).
   * - T-6
     - The AC capacitance of Z at Vdd/2 with the driver off differs from the charge over the
       swing by 5 to 12% (6.408 against 5.723 fF at tt with A at 1).
     - low
     - The AC comparison is made as the issue states it, and where it misses its 2% the
       test stays as a listed miss.

Review of the disable's slew curve
----------------------------------

The first release run missed the disable's 1 to Z state at four corners, and the plan changed
to hold the disable as a measured slew curve (``doc/arc_model.rst``). That changed section was
given with the specification alone to a second reviewer, who reproduced the disable deck, ran
every corner and data state on 461 log-spaced slews and read written variants back through
OpenSTA. Linear interpolation in ln(slew) between the 24 knots held at every corner and data
state, 0.46 of the bound at the worst midpoint (sf, A at 1, 174.5 ps) and 0.53 anywhere on the
scan. An eighth of the step moved no point by more than 0.36 ps, the disable never went
negative (13.3 ps at the least, ss), and 0 to Z took ``cell_rise`` and 1 to Z ``cell_fall`` in
OpenSTA.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 48

   * - id
     - failing case
     - severity
     - fix and cover
   * - P-1
     - OpenSTA gives Z the greatest slew over its arcs, so a disable whose transition tables
       repeat its delay becomes Z's slew on the A to Z path too: 154.0 and 165.4 ps against
       49.0 and 33.8 ps in ngspice, and the path through a buf_8 40% and 49% slow.
     - high
     - The disable's transition tables repeat the enable's of the same edge, which Z already
       carries (``LibertyStage.ThreeStateAndFlipFlopArcsFromTheirModels``).
   * - P-2
     - On the kit's 7-slew index, linear interpolation in slew misses the curve by 1.06 to
       1.38 times the bound with A at 1.
     - medium
     - Holds as built: the disable's tables are on the cell's own refined grid, and the stage
       reads every written table back against the curve at every cell midpoint.
   * - P-3
     - The disable is flat in load only because it is run at the least load. Under the pull a
       released Z moves with the load (165.4 ps at 1 fF to 6529 ps at 604.5 fF, tt, 18.6 ps),
       and the specification holds arcs at unseen slew and load points.
     - medium
     - Built by DR-31: the disable is timed on the driver's current into a Z held at the
       opposite rail, so it is flat in load by definition (Arc model, Disable).
   * - P-4
     - Against the kit's disable tables at tt our values are +81% (0 to Z) and +273% (1 to Z)
       off at the median, with 165.4 ps against the kit's 27.6 ps at 18.6 ps.
     - medium
     - Not changed. ``signoff``'s median against the kit is taken over each corner's tables,
       and the figures stand in ``doc/arc_model.rst``. The kit's values are load-free and
       smaller than any the deck can give, and how the kit measured them is not known.
   * - P-5
     - OpenSTA's own ``write_sdf`` writes two values for TE_B to Z, which leave both disable
       arcs unannotated when read back; six values annotate all four arcs.
     - low
     - For the SDF writer, which is not built (``rove-bench:sdf``, whose plan already writes
       six values).

Review after the three-state and flip-flop cells landed
-------------------------------------------------------

A review of the landed views, multi-stage cells and three-state and flip-flop cells measured
the four findings below. The two ebufn_2 ``tool:`` rows were checked in the same review by
three hand decks at the table index less Z's capacitance (80.0 against the table's 81.0 ps,
38.3 against 38.4 ps and 68.4 against 68.7 ps) and stand, as does DR-26.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - DR-31
     - The disable, timed to Z moving 10% under a 100 kOhm pull at 1 fF, reads 165 ps at tt
       against the kit's 27.6 to 46 ps, and about 60 ps of it is the pull charging Z.
     - medium
     - The disable runs from TE_B's 50% crossing to the driver's current into a Z held at the
       opposite rail falling to 10% of its value before the edge. No load enters.
     - ``decks/three_state_disable.sp`` and the ``disable`` measurement. ``MeasureDisable.*``
       and ``DisableJobs.*`` on built waveforms (the crossing just before and after 10%, a
       current that never falls, A at 0 and 1 in ``cell_rise`` and ``cell_fall``),
       ``KitArcs.DisableAgreesWithTheCommandLineMeas``. At tt 38.69 and 80.71 ps at 18.6 and
       174 ps with A at 0, 24.64 ps with A at 1. The median against the kit's disable tables
       is 7.8% at tt, 12.4% at ss and 5.4% at ff (Arc model, Three-state and flip-flop
       results).
   * - DR-32
     - A clear or preset point cost a median of 2.9 s of one core, because the step its
       fastest measured edge needs was the maximum step of the whole sequence.
     - high
     - The flip-flop deck runs at the longest step with step guides over the lead and the edge
       of each measured window, and the step there is measured from the samples.
     - ``StepGuides.*``, ``FlipFlopJobs.*``, ``KitArcs.GuidedFlipFlopRunAgreesWithTheSingleLongRun``
       (0.0052 of the bound at most), ``KitArcs.EighthOfTheFlipFlopStepMovesNoValueByATwentiethOfTheBound``
       (0.015 at most). Clear 0.829 s, preset 0.760 s and clock-to-Q 1.120 s median at five
       corners (Arc model, Flip-flop time step).
   * - DR-33
     - The multi-stage stage-prior weight was chosen by reading the held-out and dense-line
       figures, so those points were not unseen for that choice.
     - medium
     - The weight is picked per surface by 4-fold cross-validation on the training grid.
     - ``CrossValidation.*``, among them ``SeesNoHeldOutOrDensePoint``. The lower end of the
       candidate set was set back to 1.5 after a dense-line miss at 0.15, which the arc model
       document states.
   * - DR-34
     - CI took 1974 s on two cores with two faults, and the constraint subset, the SDF,
       Icarus, timed paths, drift and three more faults are still to come.
     - high
     - CI on two cores is held to 1500 s before the constraint issue, mainly through DR-32.
     - Not met. CI on two cores took 1951 s on ``e40cce6`` (below), so the row
       ``rove-bench:ci-timing`` stays open with the figure. The flip-flop arc of the sample fell
       from 1422 s to 212 s of one core. The builds share a compiler cache
       (``scripts/ccache.sh``), but the fault builds under ``signoff`` find almost nothing in it.

While the release models were written, the grid refinement of the Liberty stage kept adding load
points for the disable's slew curve at tt until the load axis passed 32 points, and ebufn_2 was
left out. Splitting the worst cell's load left the miss of a curve flat in load exactly as it
was, while splitting its slew left a larger miss at the new midpoints for a while. A split
that leaves the miss unchanged is now never taken (``RefineGrid.SurfaceFlatInLoadWithCornersInSlewGetsSlewPoints``,
which failed on the load axis before the change).

Found while building the views
------------------------------

These were found in this project's own runs and are not findings of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 48

   * - id
     - failing case
     - severity
     - fix and cover
   * - V-1
     - The arc deck's step, set by the input ramp, measured a fast output driven by a slow
       input long: inv_1 at ff, 734 ps and 1.07 fF gave a rising transition of 83.78 ps at
       20 ps against 81.76 ps at 0.05 ps.
     - medium
     - The measurement asks for a rerun at the faster output transition over 25 when the step
       exceeds it over 20 (``doc/arc_model.rst``). ``KitArcs.EighthOfTheStepMovesNoValueByATwentiethOfTheBound``
       and ``ArcStep.*``.
   * - V-2
     - The arc fit placed a pole and a zero of its rational base on the training corner of sf
       a21oi A1 rise delay (2507.4 ps, 1 fF). The model met that point but was 5.4 ps off at
       1.006 fF, where no held-out point lies, and the Liberty grid could not refine past it.
     - high
     - A kept fit holds the base denominator at 0.1 or more over the whole range, and each fit
       carries a residual that keeps it above 0.15. ``LeastDenominator.*``,
       ``SurfaceFit.KeepsTheDenominatorAtItsFloorOverTheRange``.
   * - V-3
     - A GoogleTest suite whose set-up throws (a wrong ``PDK``) leaves its tests skipped, and
       ctest counts skipped tests as passed.
     - medium
     - ``scripts/test`` fails when any test is skipped.
   * - V-4
     - Yosys 0.69's default ABC script stops with "ABC failed with status B" on a library with
       no buffer cell, which every library of ours is so far.
     - medium
     - The mapping check runs ABC's classic ``map`` on such a library and accepts only the
       warning that names the missing buffer (``YosysMap.*``, ``LibertyBufferCell.*``).
   * - V-5
     - The clear and preset were first run with CLK low and D high only. ``signoff``'s arcs
       check in CI on ``aee8a33`` ran them in the slowest state of CLK and D, CLK high and D
       low, and found the table 5 to 16% fast (tt RESET_B to Q falling 553.9 ps against
       660.2 ps at 1780 ps and 4.837 fF), at every corner.
     - high
     - Clear and preset are run in all four states of CLK and D, written under ``when`` with a
       default holding the slowest (``CellDescriptions.HoldThreeStateAndFlipFlopCells``,
       ``SequencePlans.ClearClocksQToOneFirst``).

Cases of the second review
--------------------------

The four cases that a second reading of the plan raised are DR-16 to DR-19 above. Stale stage
files (DR-16) are refused for the sweep, device model and arc files that exist now, and the rule
carries to each later stage. Constraint midpoints (DR-17) and the drift sampling points (DR-18) wait for their parts
and are pending. Corners without a shipped Liberty (DR-19) run through the sweeps and the arc sample in CI today.

Still open
----------

Most findings are still covered only by a pending row, because their parts are not built yet.
This table is updated as each part is built, when its pending row gives way to the test or run
that covers the finding.

CI was timed again on two cores after DR-31 to DR-33, with ``taskset -c 0,1 .ci/run`` on a
clean clone of ``663d0e2`` and an empty HOME. The whole run took 2061 s (34 min 21 s) and ended
in SIGNOFF OPEN with only rows of ``signoff/pending`` open. The setup, build and unit tests took
387 s, ``rove-bench run profiles/ci.toml`` about 890 s (2636 arc points simulated, combinational
ones at a median of 0.209 s and a mean of 0.477 s of one core, the ff clock-to-Q at a median of
1.199 s), and ``signoff run`` the rest, 651 s of it for the two faults. The fault builds found
only 2 of their 44 files in the compiler cache there, which then lay under TMPDIR, while a copy
of the same commit built in another folder with TMPDIR at /tmp found all of them. With the cache
folder fixed, CI on a clean clone of ``e40cce6`` took 1951 s (setup, build and tests 356 s, the
run step about 905 s, ``signoff run`` about 690 s with 601 s for the faults), again SIGNOFF OPEN
with only pending rows open, and the fault builds found 0 to 5 of 44 files. Why they miss under
``signoff`` is not known yet. A run of ``2211003``, before the compiler cache, took 2065 s beside
other work of ours. This is over the 1500 s that
DR-34 sets, and ``rove-bench:ci-timing`` stays open.

CI was timed on two cores for the release before, with ``taskset -c 0,1 .ci/run`` on a clean clone
of commit ``99d3ad7`` (2026-12-23) and an empty HOME, with two workers. The whole run took
1974 s (32 min 54 s), including the package setup, the build, the unit tests, the device
sweeps, fits and playback at five corners, the arc sample (every arc of inv_1, nand2_1 and
a21oi_1 at tt, and at the other corners one single-stage arc and buf_8 A at ss, xor2_1 A and
dfrbp_1 CLK to Q at ff, mux2_1 S at sf and the ebufn_2 enable at fs) and their fits, the
comparison of both with the committed models, the Liberty and Verilog views at five corners with
their own checks, and ``signoff run`` with its two planted faults (517 s of it). ``signoff``
ended in SIGNOFF OPEN, with only the ebufn_2 rows of ``signoff/pending`` open. The run before
the two cells (``5c1e067``) took 1295 s. It is taken again as the other faults are built
(``rove-bench:ci-timing``).
