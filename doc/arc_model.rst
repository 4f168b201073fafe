Arc model
=========

The ``arcs`` stage characterises every timing arc of the profile's cells at every corner with
transient runs of the kit's own cell netlist, fits one delay and transition model per arc and
side state on top of the fitted device parameters, and measures each input's capacitance. The
single-stage cells ``sg13g2_inv_1``, ``sg13g2_nand2_1`` and ``sg13g2_a21oi_1`` give eight arc
and side-state pairs a corner: inv_1 A, nand2_1 A and B, a21oi_1 A1 and A2, and a21oi_1 B1 with
A1 A2 = 00, 01 and 10. The multi-stage cells ``sg13g2_buf_8``, ``sg13g2_mux2_1`` and
``sg13g2_xor2_1`` give eleven more: buf_8 A, mux2_1 A0 (S = 0, A1 at 0 and 1), A1 (S = 1, A0
at 0 and 1) and S (A0 A1 = 01 and 10), and xor2_1 A and B (the other input at 0 and 1). Each
pair is its own model. The sense of a state follows from the cell's function, so xor2 A with
B = 0 and mux2 S with A0 A1 = 01 are positive unate, and their other states negative.

Arc deck
--------

``decks/arc.sp`` loads the corner's ``cornerMOSlv.lib`` section and the kit's
``sg13g2_stdcell.spice``, instantiates the cell with the related pin on ``in``, the output on
``out`` and every side pin tied to the rail of its state, and loads ``out`` with ``cload``.
The related pin rises 100 ps into the run, holds, and falls, each ramp rail to rail in
slew/0.6 so that the 20 to 80% time equals the Liberty slew. One run gives both output edges.

Slew and the hold time (``wait``) are deck parameters set by ``alterparam`` and ``reset``, and
the load is set by ``alter @cload[capacitance]`` after the reset, in the order of DR-6. The
wait is 1 ns plus 100 kOhm times the load, and the run goes on for one more wait after the
falling ramp. The time step starts at one fiftieth of the ramp and at most 20 ps.

A slow input can drive a much faster output edge, and a step set by the input ramp then
measures that edge long. On inv_1 at ff with a 734 ps slew and 1.07 fF the rising transition
read 83.78 ps at the 20 ps step against 81.76 ps at 0.05 ps (2.5% high) in our own batch runs,
and every such bias was upward. The measurement therefore compares the step with the faster
of the two measured output transitions. When the step is longer than that transition over 20,
it throws a ``FinerStep`` naming the analysis at the transition over 25, and the worker runs
the point again on it, at most twice. The step that a point ended on is kept with its values.

Each point passes these checks before its numbers are used. A point that fails any of them
fails its arc with the job, deck and point named, and is never given a default.

.. list-table::
   :header-rows: 1

   * - check
     - what fails the point
   * - simulator
     - an error line, a run that stops short or streams more points than its count limit
   * - read-back
     - ``@cload[capacitance]`` differs from the job, or the input crosses 20, 50 or 80% of
       the supply more than 0.1% of the ramp away from where the job's slew and wait put it
   * - threshold
     - in either half of the run, the input or the output crosses any of 20, 50 and 80% other
       than exactly once, or in the wrong direction
   * - edge
     - the output moves in the direction the cell's function does not give for the state
   * - settle
     - the output is more than 1% of the supply from a rail at the start, before the
       falling input, or at the end, or does not change rail on each input edge
   * - window
     - a measured instant lies outside the run

Delay runs from the input's 50% crossing to the output's, and the transition is the 20 to
80% time of the output (the kit's slew derate is 1).

Delay model
-----------

Each of the four surfaces of an arc (delay and transition of the rising and the falling
output) is a physical base times a smooth correction. The base uses the device that drives
the edge, the pMOS for a rising output and the nMOS for a falling one, with I its fitted
Id,sat per square and Vth its threshold at Vds = Vdd from the device stage::

    tau  = a0 + a1 Vdd (C + a2) / I
    z    = s / tau
    base = tau (1 + b1 z + b2 z^2 + b3 z^3) / (1 + b4 z + b5 z^2) + b6 s Vth / Vdd
    P    = polynomial of total degree 3 in u, v, plus u^4
    f    = base exp(P)

where u and v are ln s and ln C mapped onto -1 to 1 over the characterised range (18.6 ps to
2.5074 ns, and 1 fF to the cell's ``max_capacitance`` in the profile's ``header_lib``: 300 fF
for every cell here but buf_8, which runs to 2.4 pF). The delay and the transition surfaces have their own coefficients,
20 per surface.

The fit trains on 8 by 8 points log-spaced over that range. Residuals are weighted by
1 / max(5% of the value, 2 ps). From each of four fixed base shapes the base alone is fitted by
Levenberg-Marquardt, then the correction by weighted linear least squares on
ln(simulated / base), then both together. One more start refits the best of those with the
u^4 term held at zero and then free, and eight Lawson rounds reweight the joint fit toward the
smallest worst case. Of all candidates the one with the smallest worst training error is kept,
provided the base's denominator 1 + b4 z + b5 z^2 stays at 0.1 or more over the whole
characterised range. Its least value is found exactly, because tau is linear in the load and
z = s / tau therefore spans one interval between the range's corners. Each fit also carries one
more residual, 100 times the shortfall of that least value below 0.15, which steers it away
from a pole. Without the floor the fit of the sf a21oi_1 A1 rise delay put a pole and a zero
on the training corner (2507.4 ps, 1 fF): it met that point (60.73 ps against ngspice's
60.70 ps in a batch run at a 1 ps step) but gave 66.28 ps at 1.006 fF where ngspice gives 60.90 ps, and no Liberty grid
could follow it. The held-out points never came near that corner.

The held-out set is the 7 by 7 geometric midpoints of the training grid plus 10 points drawn
from ``std::mt19937`` with seed 20240613, 59 points and 236 values an arc. An arc passes when
every held-out delay and transition lies within 5% or 2 ps of its direct run, whichever is
larger. An arc that misses is left out of the cell file and listed as
``rove-bench:arc:CORNER:CELL:ARC`` with its worst point. The model aims at 3% or 1.2 ps (0.6 of
the bound), because the Liberty tables of the next stage must hold their interpolation error
inside the same bound.

Multi-stage cells
-----------------

A cell marked ``multi_stage`` in ``cells/sg13g2.toml`` drives its output stage through an
internal stage. The output transition then stays flat while the input is fast and bends up
once the internal node becomes the slower edge (mux2 A1 at tt, 1 fF: 22.8 ps up to 75 ps of
input slew, 26.5 ps at 152 ps, 94.6 ps at 2.5 ns), at about the same input slew for every
load. A base whose slew term scales with tau(C) cannot put that knee at one slew, so each
surface of such an arc adds a term of the slew alone outside the correction::

    f = base exp(P) + t0 + k1 s + k2 s^2 / (s + knee)

The model file names this form ``base times exp(P3 + u4) plus input stage`` and holds the four
stage coefficients with each surface. The single-stage cells keep their form, their fit and
their committed models, and their stamps are unchanged.

The fit runs each of the four base shapes once for each knee start of 30 ps, 300 ps and 1 ns.
The base and the stage term are fitted together by Levenberg-Marquardt, the correction by
linear least squares on ln((simulated - stage) / base), and then everything together, followed
by the nested start without the u^4 term and the Lawson rounds. The candidate with the smallest
worst training error wins, as for a single-stage arc. In the fit's own units the stage slopes
are in ps per ns and the knee is moved as ln(knee / 1 ps), held between 1 fs and 10 us. Three
more residuals, a weight w times t0 over 1 ns, k1 and k2, act as a weak prior on the stage
term. Each surface picks its own w by cross-validation on its training grid, as described
below.

The prior is there because t0 and k1 s trade almost freely against the base's own constant
and linear terms. Without it, on the training points of this release's run, the fit of ss
mux2 A1 with A0 = 0 (delay fall) walked t0 to -11 ns against an equal and opposite base, and
the fit of fs mux2 A1 with A0 = 0 (delay rise) took k1 = 23 against its base, met all 64
training points within 0.22 of the bound and missed the dense line by 2.01 at 2026 ps and
1 fF. Over the 220 surfaces of the 55 multi-stage arcs of that run, held-out and dense-line
misses by prior weight were:

.. list-table::
   :header-rows: 1

   * - fit
     - surfaces past the bound
     - surfaces past 0.6 of the bound
     - worst share of the bound
   * - single-stage form
     - 5
     - 39
     - 1.57
   * - input stage, no prior
     - 2
     - 17
     - 2.01
   * - prior weight 1, 2, 4, 7
     - 1 each
     - 8 to 16
     - 1.01 to 1.28
   * - prior weight 10
     - 0
     - 18
     - 0.94
   * - prior weight 15
     - 0
     - 11
     - 0.77
   * - prior weight 20, 30
     - 1 each
     - 13, 12
     - 1.09, 1.50

The first release fitted every surface with w = 15, taken from this table. The miss count
moves by one or two surfaces between neighbouring weights, which shows how little room the 8
by 8 training grid leaves around the knee. Before the slopes were scaled to ps per ns the
joint fit stopped after one Jacobian on two mux2 arcs (training 1.26 and 1.36 of the bound).

Every multi-stage arc is also held out on a dense line of 24 log-spaced slews over the whole
slew range at the least load, next to the 59 held-out points. The midpoints alone miss the
knee, which lies between two training slews (75.5 and 152 ps above). The training grid, the
held-out points, the dense line and the written tables all run over the cell's own load range,
so no table column of buf_8 lies outside what was fitted and checked.

Every cell marked ``multi_stage`` takes this form and this fit: buf_8, mux2_1 and xor2_1, and
also ebufn_2 and dfrbp_1, whose arcs are described below.

Cross-validation of the stage prior
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each surface with an input stage picks w from five candidates, 1.5, 5, 15, 50 and 150, by
4-fold cross-validation on its own 64 training points. The held-out points and the dense line
enter no fold. They serve only as the gate.

The folds are fixed by the position on the grid. With i and j the indices of a point's slew
and load (0 to 7), the four corners of the grid stay in the training part of every fold, and
every other point belongs to fold 2 (i mod 2) + (j mod 2). Each fold therefore holds out 15
points, every other slew of every other load, and trains on the other 49, among them all eight
neighbours of each point it holds out. A fold that held out a corner would judge an
extrapolation past the characterised range, which no table needs.

For each candidate and each fold the whole fit runs on the fold's 49 points: every start, the
nested start and the Lawson rounds, with the start picked by its worst training error. The
fold's error is the worst of its 15 held points as a share of the bound (5% or 2 ps), and a
candidate's error is the worst of its four folds. The candidate with the least error wins,
and of two equal errors the greater weight wins, because it holds the stage nearer zero. The
surface is then fitted on all 64 points with that weight, so a surface costs 21 fits. The
delay and transition surfaces of an arc have stage terms of their own and are fitted apart,
so each picks its weight from its own folds.

A fold that cannot be fitted fails the arc and names the fold and the weight. That is a
training part with fewer points than the 24 coefficients, a fit in which no start keeps the
denominator floor with a finite error, or a model that is not finite at a held point. No fold
is skipped.

The arc file records the choice under each surface's training figures, as ``stage_prior``:

.. list-table::
   :header-rows: 1

   * - field
     - content
   * - ``weight``
     - the weight the surface was fitted with
   * - ``folds``
     - the number of folds, 4
   * - ``candidates``
     - for each candidate in the order above, its ``weight``, its ``fold_ratios`` (the worst
       held point of each fold as a share of the bound) and its ``ratio`` (the worst fold)

The multi-stage fit version in the stamp went from 1 to 2 with this change, so the reader
refuses arc files of the five multi-stage cells that were fitted with w = 15. The single-stage
fit is unchanged and keeps its version, so the committed models of inv_1, nand2_1 and a21oi_1
stay valid. ``rove-bench arcs`` on a profile of inv_1, nand2_1 and a21oi_1 at ss and sf, every
point from the same cache, wrote identical arc files (cost and command aside) with the
binaries of ``414f1b7`` and ``fa1c578``.

Choices of the fit
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - choice
     - how it is made
     - points it reads
   * - w, the stage-prior weight of a surface with an input stage
     - 4-fold cross-validation over five candidates
     - the training points
   * - the winning start (base shape and knee, nested start or Lawson round)
     - the smallest worst training error of the kept candidates, in every fold fit and in
       the final fit
     - the training points of that fit
   * - the denominator floor (0.1), its margin (0.15) and its residual weight (100)
     - fixed for every arc, a constraint on the form
     - none
   * - the four base shapes, the three knee starts, the nested start, eight Lawson rounds
       and the Levenberg-Marquardt limits
     - fixed for every arc
     - none
   * - the candidate weights
     - fixed for every arc
     - none when the fit runs (see below)

The start is not picked by cross-validation. Every start minimises the same weighted training
error from another point, so keeping the best of them finishes that minimisation. The prior
weight instead changes what is minimised, and the training error alone would favour the
weakest prior, so its choice needs points that its fit has not seen. A start also names a
path, not a model. Its fits on four folds are other minimisations than its fit on all 64
points, and their fold errors would not describe the candidate that it gives there. Because
every fold fit repeats the start pick on its own training part, each weight's
cross-validation error already contains what that pick does at points it has not seen.

What still depends on the held-out and dense-line points is the method, not a choice made for
an arc. The input-stage term, the u^4 term, the prior itself, the 1 ns knee and the nested
start were added after held-out and dense-line figures of the prototypes and of the first
release (design review DR-24 and the table above). The candidate set was first 1.5 to 150.
Its cross-validation picked the least weight on 48 of the 88 surfaces of buf_8, mux2_1 and
xor2_1 at ss and sf, so we widened it to seven candidates from 0.15 to 150, a step taken on
training figures alone. On the same points (the working tree of ``fa1c578`` with only the
candidates changed) that set picked 0.15 or 0.5 on 53 of 84 surfaces,
and ss mux2 A1 with A0 = 1 and S = 1 missed its dense line at 1.80 of the bound (transition
fall, 8.98%, at 2025.9 ps and 1 fF) and was left out. We went back to 1.5 to 150, so the
lower end of the candidate set was set with that dense line in view.

Three-state and flip-flop arcs
------------------------------

``sg13g2_ebufn_2`` and ``sg13g2_dfrbp_1`` have arcs whose output does not simply follow one
input, so each arc kind has its own deck and stimulus, and each run measures only its active
edges. Every other check of the arc deck stands: one 50% crossing of the related pin per
measured edge, one crossing of each output threshold in the expected direction, and the
output within 1% of its rail at the start of each measured window and at its end. The
disable is timed on the driver's current instead of on Z, and has checks of its own (below).

.. list-table::
   :header-rows: 1

   * - arc
     - Liberty timing_type
     - stimulus (``decks/three_state.sp``, ``decks/three_state_disable.sp``,
       ``decks/flip_flop.sp``)
     - measured
   * - ebufn_2 A to Z
     - combinational
     - the arc deck with TE_B low
     - both edges
   * - ebufn_2 TE_B to Z enable, A at 1 (A at 0)
     - three_state_enable
     - TE_B high, Z held at 0 (Vdd) through a 1 Ohm switch that opens at the start of the
       falling TE_B ramp
     - Z rising (falling): 50% to 50% delay, 20 to 80% transition
   * - ebufn_2 TE_B to Z disable, A at 1 (A at 0)
     - three_state_disable
     - TE_B low, then rising; Z held at 0 (Vdd) by a voltage source through the whole run,
       with no load
     - delay from TE_B's 50% to the driver's current into Z falling to 10% of its value at
       the start of the TE_B ramp (1 to Z, ``cell_fall``; 0 to Z, ``cell_rise``)
   * - dfrbp_1 CLK to Q and to Q_N
     - rising_edge
     - RESET_B low, then high; D at 1, CLK rises (Q rises); D falls while CLK is high, CLK
       falls and rises again (Q falls)
     - both rising CLK edges
   * - dfrbp_1 RESET_B to Q (to Q_N)
     - clear (preset)
     - reset released, D at 1 and one clock pulse so that Q is 1, then RESET_B falls
     - Q falling (Q_N rising)

The edges that set up a state (the first reset, the clock pulse before a clear, D) have a
fixed 100 ps slew and a wait of 2 ns, and only the related pin's measured edges take the
point's slew. An edge that moves the loaded output of the flip-flop is followed by 1 ns plus
20 kOhm times the load (``SequenceStimulus::kFlipFlopWaitPerFarad``), not by the 100 kOhm that
sizes the combinational waits for a21oi_1's slowest edge. At ss, 2.5 ns and 300 fF every
flip-flop arc kind still settled within 1% with half of that, 10 kOhm. The output being measured carries the point's load and the other output of
the flip-flop carries 1 fF. A run whose output is already at the new level when its measured
edge comes (a clock-to-Q with Q at D's level, a clear of a Q that is already 0, an enable with
Z left at A's level) has no crossing in the window and fails the point by name.

A released Z keeps its charge, so the enable's edge starts from the opposite rail and Z must
cross. At slow TE_B slews the output stage turns on before TE_B reaches 50%, so Z crosses
first and the enable delay is negative (the review below measured -188.6 ps at tt, 2.5 ns and
1 fF). The window opens at the start of the TE_B ramp, so such a point is measured as it is.

An arc that gives only one output edge (enable and disable in one data state, clear,
preset) has only that edge's surfaces. The Liberty arc joins the two data states of a
three-state arc into one group: an enable takes ``cell_rise`` from A at 1 and ``cell_fall``
from A at 0, and a disable takes ``cell_rise`` (0 to Z) from A at 0 and ``cell_fall`` (1 to
Z) from A at 1.

Flip-flop time step
~~~~~~~~~~~~~~~~~~~

A flip-flop run spends most of its length setting up a state, and a single maximum step over
the whole run, set by its fastest measured edge, made a clear or preset point cost a median of
2.9 s of one core in the first release run. The flip-flop deck therefore runs at the longest
step (20 ps) and carries four step guides, two for each measured edge. A guide is a pulse
source of no amplitude whose corners are breakpoints every spacing over a stretch. ngspice
cannot step over a breakpoint and restarts at a tenth of the spacing after each one, so the
longest step under a guide is about half its spacing (0.52 to 0.53 on dfrbp_1 at tt).

Each measured edge has two stretches, and the step in each is read from the samples.

.. list-table::
   :header-rows: 1

   * - stretch
     - from, to
     - longest step allowed
   * - lead
     - start of the related pin's ramp, start of the edge stretch
     - the ramp over 50, at most 20 ps (the combinational arcs' first step)
   * - edge
     - two output transitions and 20 ps before the output's first slew crossing, as far
       after its last
     - the output transition over 20

The first run has no guide. A stretch whose step is too long sends the point back with a guide
there, 40 ps wider on each side, at 1.5 times the transition over 25 (or the ramp's step over
1.25); a guide that was already there but still too coarse is scaled down by the measured step.
The lead is needed because the flip-flop's internal nodes switch between the clock and Q: with
the edge guided alone, a clock-to-Q at tt, 18.6 ps and 1 fF came out 1.0 ps short (0.11 of the
bound) and a clear 1.6 ps short. No guide corner lies within 20 ps of the stop, and the related
pin's waveform has a last corner 10 ps before the stop. Runs of exactly 20 ps steps through the
final wait can end a hair before the stop, and ngspice then fails on the sliver of a step left
(``Timestep too small`` at the stop time, seen at ss on the clear with CLK at 1 and D at 0 at
2.5 ns and 1 fF, also with the deck as it was before the guides); from a corner it steps up in
short steps and lands on the stop.

``KitArcs.GuidedFlipFlopRunAgreesWithTheSingleLongRun`` compares one point of each flip-flop
arc kind at tt, 18.6 ps and 1 fF, with the sequence as it ran before (waits at 100 kOhm, one run
at the ramp's step or at the fastest transition over 25 where that asked for it). The largest
difference was 0.0052 of the bound (preset rising transition, 35.485 against 35.475 ps); the
clock-to-Q delays were 178.877 against 178.900 ps and 158.878 against 158.891 ps.
``KitArcs.EighthOfTheFlipFlopStepMovesNoValueByATwentiethOfTheBound`` runs the slowest clock or
reset into 1 fF as the worker does, then with every guide's spacing and the longest step at an
eighth. No value moved by more than 0.015 of its bound (clear, 740.14 against 740.68 ps, edge
step 0.61 ps). ``FlipFlopJobs.*`` show on built waveforms an edge just over 20 longest steps
passing and one just under asking for an edge guide, and a 31 ps ramp asking for a lead guide.

Disable
~~~~~~~

A disabled Z floats, so its voltage after the edge says more about whatever is connected to
it than about the cell. We time the disable on the driver's current instead, which is tPLZ
and tPHZ of a data sheet taken to a stiff pull. A voltage source (``vhold``) holds Z at the
rail opposite to A's level through the whole run, so the driver pushes its full current into
it until TE_B turns it off: with A at 0 Z is held at Vdd and the driver sinks, with A at 1 Z
is held at 0 and the driver sources. The delay runs from TE_B's 50% crossing to the moment
the driver's current into Z has fallen to 10% of its value before the edge. No load or
resistor enters the deck, so the delay is flat in load by definition, and the job carries no
load at all. The run ends 1 ns after the TE_B ramp.

The value before the edge is the current at the instant the TE_B ramp starts. That instant
is a corner of the source's waveform, which ngspice takes as a breakpoint, so the value is a
sample and not an interpolation. The 10% crossing is interpolated linearly between samples.

The disable has its own measurement kind (``disable``), and every point passes these checks
before its numbers are used.

.. list-table::
   :header-rows: 1

   * - check
     - fails the point when
   * - vectors
     - ``time``, ``v(in)`` or ``i(vhold)`` is missing, of another length, not finite, or
       time does not increase
   * - related pin
     - TE_B crosses 20, 50 or 80% other than once, in the other direction, or more than 0.1%
       of the ramp from where the job's ramp puts it
   * - drive
     - the current at the ramp start has the other sign than the held rail gives, or is under
       1 uA
   * - crossing
     - the current falls through 10% other than once between the ramp start and the end of
       the run, or never gets there
   * - step
     - the step is longer than a twentieth of the current's fall from 90% to 10% of its value
       before the edge; the point then runs again at a twenty-fifth of it

The current's 90 to 10% fall stands in for the output transition of the other arc kinds in
the step check, because it is the stretch on which the 10% crossing is interpolated. Z held
at A's own level gives the driver nothing to drive, and such a point fails its drive check
(``KitArcs.DisableWithZHeldAtItsOwnLevelFailsItsPoint``). Over the five corners the drive
currents before the edge run from 125.5 uA (ss, A at 1) to 494.5 uA (ff, A at 0), so the
1 uA floor leaves a factor of more than 100.

The table gives our disable at tt from ``KitArcs.DisableAtTheKitsLeastSlews`` on ``3545115``
next to the kit's shipped tables at the same slews.

.. list-table::
   :header-rows: 1

   * - state
     - current before the edge
     - 18.6 ps
     - 174 ps
     - kit at 18.6 ps
     - kit at 174 ps
   * - A at 0 (0 to Z, ``cell_rise``)
     - -307.1 uA
     - 38.69 ps
     - 80.71 ps
     - 46.07 ps
     - 88.75 ps
   * - A at 1 (1 to Z, ``cell_fall``)
     - 220.1 uA
     - 24.64 ps
     - 25.41 ps
     - 27.57 ps
     - 27.73 ps

A at 0 is the slower state because TE_B reaches the stack's lower nMOS through an inverter,
while it drives the gate of the upper pMOS of A at 1 directly. Both states lie 8 to 16% under
the kit's values, against +81% and +273% at the median under the earlier definition
(design review P-4). With A at 0 the current does not drop straight to zero when the lower
nMOS turns off, because the node between the two nMOS of the stack then charges from Z
through the upper one, and that tail is part of what the 10% crossing times.

ngspice's command line agrees with these values. On the same commit,
``KitArcs.DisableAgreesWithTheCommandLineMeas`` runs one point of each state at 300 ps
through ``ngspice -b`` on the same deck and step, where a ``meas`` finds the current at the ramp start and the crossing of a tenth of it. It gave
98.2536 ps against 98.2536 ps with A at 0 and 29.5648 against 29.5649 ps with A at 1, and the
current before the edge has the sign of its held rail in both runs. An eighth of the step
moved no delay by more than 0.15 ps at 18.6 ps and 2.5 ns
(``KitArcs.EighthOfTheStepMovesNoDisableByATwentiethOfTheBound``).

``signoff`` does not simulate disable arcs (its note lists ``three_state_disable`` as not
simulated), so these tables stand on our hold-out and the command-line check alone. OpenSTA
warns about a disable arc without transition tables, so the Liberty gives the disable the
enable's transition tables of the same edge (design review P-1). They are no slew that the
disable measured.

The enable, clock-to-Q, clear and preset arcs are fitted with the multi-stage form in the
related pin's slew and the load. The disable is not. Its delay against the TE_B slew has a
corner where the current's 10% crossing meets the end of the TE_B ramp, because after that
instant the driver weakens with TE_B's level and before it TE_B is already at its rail. In
the run below, with A at 1 at tt the delay rises from 24.6 ps at 18.6 ps to 29.4 ps at
35.3 ps and falls to 23.7 ps at 82.7 ps, and the same peak lies between 28.5 and 54 ps at
every corner. Under the earlier definition the smooth form missed such a corner by 1.5 to 6.3
times the bound at tt, ss, sf and fs in the first release run. Since the disable is flat in load, it is held as a
measured curve instead: 24 log-spaced slews over the whole range, joined piecewise linearly
in ln(slew), and held out at the 23 geometric midpoints and 10 slews drawn with the hold-out
seed. The job takes no load, and the points sit at the least load of the range only because
the fit and the hold-out name a load. The hold-out gate is the same 5% or 2 ps.

We ran ``rove-bench devices`` and ``rove-bench arcs`` on ``6ebb65f`` with a profile cut down
to ebufn_2's disable at the five corners of ``profiles/sg13g2.toml``. Every state passed its
hold-out. The worst held-out delay was 0.54 of the bound with A at 1 at tt (3.93%, 1.08 ps at
32.3 ps, next to the corner), then 0.52 at fs and 0.42 at ss in the same state, and no worse
than 0.10 with A at 0. The 570 points took a median of 0.078 s of one core.

Three-state index
~~~~~~~~~~~~~~~~~

OpenSTA adds a three-state output's own pin capacitance to the load of its net, so the load
axis of every table of Z is the external load plus Z's capacitance for that table's edge
(``rise_capacitance`` for ``cell_rise`` and ``rise_transition``, ``fall_capacitance`` for the
fall tables), and each value is the model at the external load. The kit writes its
``ebufn_2`` index the same way (0.0054993 pF is 1 fF plus Z's 4.4993 fF rising at typ). The
grid refinement and the interpolation check work on the external load, and only the written
index is shifted.

We ran ``signoff run CONFIG --only arcs`` on a configuration whose one library is a copy of
the kit's typ Liberty cut down to ``ebufn_2`` and ``dfrbp_1``. Run on the kit's own
``ebufn_2`` at tt, ``signoff``'s arcs check put a capacitor equal to the whole index on Z (``cload_z = 8.40361e-15`` for the falling index 0.00840361 pF, 2.20499e-13
for 0.220499 pF), so it reads a shifted table as if the index were the external load. Its
enable and A to Z delays of the kit's tables agreed with that deck (A to Z falling 272.1 ps
against 271.1 ps at 85.4 fF), so the kit's values are the delay at the whole index, and
OpenSTA reads them one Z capacitance too heavy (DR-26). Our tables follow OpenSTA, and where
``signoff`` picks a small load on Z its deck is heavier than the external load by Z's
capacitance. Such an item stays open in a ``tool:`` row with the measured difference, and
the OpenSTA read-back test (``LibertyStage.OpenStaReadsTheEbufnDelayAtATrainingLoadAsTheModel``)
stands in for it.

That is what happened in CI on a clean clone of ``aee8a33``: ``signoff``'s arcs check failed
45 ebufn_2 delay and slew items at tt, ss, ff and fs, every one of them with our table below
its run. Read at the index plus Z's capacitance, which is our model at the whole index, the
written tables came within 0.3 to 3.4% of ``signoff``'s runs at all eight tt items (A to Z
falling 176.3 against 177.4 ps at 329.4 ps and an index of 10.64 fF, where the table at the
index gives 162.8 ps; the enable rising 215.0 against 208.3 ps at 899.6 ps and 16.79 fF). The
items stand in the rows ``rove:arcs:sg13g2_ebufn_2/*/delay/*`` and
``rove:arcs:sg13g2_ebufn_2/*/slew/*`` of ``signoff/pending``.

Pin capacitance of Z
~~~~~~~~~~~~~~~~~~~~

Z is ramped like an input with TE_B high and A at 0 and at 1, and the greatest charge over the
swing of each edge is written on the Z pin. As for every pin, the rising edge starts from the
DC operating point and the falling edge follows it, both with 100 ps slews. The driver's
internal nodes float while it is off and keep their voltage from the last swing, so the
figure depends on that order (up to 10% in the review's runs). With the driver on (TE_B low) Z's small-signal
capacitance at Vdd/2 from ``decks/pin_cap_ac.sp`` is given beside it, and the driver-off value
is checked against the same AC run at Vdd/2 with TE_B high.

Pin capacitance
---------------

``decks/pin_cap.sp`` ramps one input up and down (100 ps slew) with the other inputs at a side
state and the output free to switch into no load. The charge drawn from the input source over
each ramp, divided by the supply, is the capacitance of that edge. Every side state of every
input is run, sensitising or not, and each edge's Liberty value is the greatest over the
states, kept with its least and greatest.

The second simulation is an AC run of ``decks/pin_cap_ac.sp`` at 10 MHz on inv_1 A at tt,
at 25 biases from 0 to Vdd, averaged over the bias. That average is the charge over the swing
of an input moved slowly, so it is the quantity the transient measures. One bias cannot serve.

Stage files and release models
------------------------------

The stage writes ``build/arcs/CORNER/CELL.json`` for each cell it ran at a corner: each arc
and side state that passed with its model, the driving devices' Id,sat and threshold, the
worst training error of each surface and the start that won (and for a surface with an input
stage its ``stage_prior`` choice), every held-out point with its
direct run and model value, and each input pin's capacitance. Its stamp is a SHA-256 over the
device file's stamp, the cell's description, the kit's cell netlist, the arc and pin
measurement versions, the fit version and the grid, so an arc file made from other device fits
or another netlist is refused by its reader. The stage deletes a cell's old file at a corner
before it simulates.

``rove-bench run profiles/sg13g2.toml --release`` writes ``models/CORNER/CELL.json``, the
stage file without its point lists, for every cell whose arcs all passed. ``profiles/ci.toml``
characterises every arc of the three cells at tt and one arc at each other corner (ss a21oi_1
A1, ff nand2_1 B, sf inv_1 A, fs nand2_1 A), and the fresh sample's delays and transitions at
all 59 held-out points of both edges, and its pin capacitances, must give the committed
values within 0.1%. The fit is deterministic for the same binary and the same runs, so the
reproduction is exact on this machine. One loader serves the other stages: the fresh file where
the run made a whole one, the committed file with the fresh arcs and pins put in place where it
made part of one, and the committed file otherwise.

Results
-------

The figures below are from ``rove-bench run profiles/sg13g2.toml --release`` on a clone of
commit ``e4f7dee`` with the denominator residual of commit ``baeb0a4``, which wrote the
committed models. Its points came from the cache of the run just before it on the same
clone, which had simulated all of them with an empty cache at the same measurement version.
Every arc and side state passes at every corner. The table gives, per corner and cell, the
worst held-out delay and transition error over the cell's arcs as a share of the bound, with
the arc, edge and point.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - delay
     - worst delay point
     - transition
     - worst transition point
   * - tt
     - sg13g2_inv_1
     - 0.23
     - A to Y fall -1.16%/-6.79 ps at 876.7 ps, 88.37 fF
     - 0.32
     - A to Y rise 1.58%/5.70 ps at 216.0 ps, 88.37 fF
   * - tt
     - sg13g2_nand2_1
     - 0.33
     - A to Y B=1 rise 1.67%/1.87 ps at 1643.5 ps, 1.08 fF
     - 0.42
     - B to Y A=1 fall 3.62%/0.84 ps at 53.2 ps, 1.50 fF
   * - tt
     - sg13g2_a21oi_1
     - 0.31
     - B1 to Y A1=0 A2=1 fall 1.55%/1.99 ps at 1643.5 ps, 1.08 fF
     - 0.58
     - B1 to Y A1=0 A2=1 rise -2.91%/-1.43 ps at 107.2 ps, 1.50 fF
   * - ss
     - sg13g2_inv_1
     - 0.37
     - A to Y fall 1.85%/3.42 ps at 1643.5 ps, 1.08 fF
     - 0.41
     - A to Y fall 2.07%/20.48 ps at 435.1 ps, 199.61 fF
   * - ss
     - sg13g2_nand2_1
     - 0.20
     - A to Y B=1 fall 1.02%/0.62 ps at 53.2 ps, 1.50 fF
     - 0.52
     - B to Y A=1 fall 2.58%/1.04 ps at 107.2 ps, 1.50 fF
   * - ss
     - sg13g2_a21oi_1
     - 0.37
     - B1 to Y A1=0 A2=1 fall 1.83%/3.70 ps at 1643.5 ps, 1.08 fF
     - 0.51
     - B1 to Y A1=1 A2=0 fall -2.56%/-1.73 ps at 25.3 ps, 9.63 fF
   * - ff
     - sg13g2_inv_1
     - 0.26
     - A to Y fall -1.32%/-0.56 ps at 216.0 ps, 1.50 fF
     - 0.25
     - A to Y fall 4.17%/0.51 ps at 26.4 ps, 3.39 fF
   * - ff
     - sg13g2_nand2_1
     - 0.28
     - B to Y A=1 rise 1.42%/1.26 ps at 1643.5 ps, 1.08 fF
     - 0.34
     - A to Y B=1 fall 1.68%/0.68 ps at 53.2 ps, 7.67 fF
   * - ff
     - sg13g2_a21oi_1
     - 0.38
     - A1 to Y A2=1 B1=0 fall 1.90%/3.41 ps at 1643.5 ps, 1.08 fF
     - 0.44
     - A1 to Y A2=1 B1=0 rise 3.60%/0.87 ps at 53.2 ps, 1.50 fF
   * - sf
     - sg13g2_inv_1
     - 0.23
     - A to Y rise 1.13%/9.74 ps at 876.7 ps, 199.61 fF
     - 0.37
     - A to Y fall 1.85%/12.25 ps at 435.1 ps, 199.61 fF
   * - sf
     - sg13g2_nand2_1
     - 0.35
     - B to Y A=1 rise 1.77%/1.38 ps at 1643.5 ps, 1.08 fF
     - 0.41
     - A to Y B=1 fall 3.08%/0.81 ps at 53.2 ps, 1.50 fF
   * - sf
     - sg13g2_a21oi_1
     - 0.30
     - B1 to Y A1=0 A2=0 rise 1.49%/0.98 ps at 1643.5 ps, 1.08 fF
     - 0.55
     - B1 to Y A1=1 A2=0 fall 5.24%/1.10 ps at 53.2 ps, 1.50 fF
   * - fs
     - sg13g2_inv_1
     - 0.21
     - A to Y fall -1.06%/-4.80 ps at 107.2 ps, 199.61 fF
     - 0.30
     - A to Y rise -1.50%/-0.62 ps at 26.4 ps, 7.67 fF
   * - fs
     - sg13g2_nand2_1
     - 0.33
     - B to Y A=1 rise 1.63%/3.87 ps at 1643.5 ps, 1.08 fF
     - 0.40
     - A to Y B=1 fall 3.95%/0.80 ps at 32.3 ps, 1.29 fF
   * - fs
     - sg13g2_a21oi_1
     - 0.34
     - B1 to Y A1=1 A2=0 fall 1.68%/1.07 ps at 1643.5 ps, 1.08 fF
     - 0.44
     - B1 to Y A1=1 A2=0 fall -2.74%/-0.89 ps at 26.4 ps, 7.67 fF

The worst held-out error of any arc is 0.38 of the bound for delay and 0.58 for transition,
inside the 0.6 that the model aims at. The worst delays sit at the slow slews and the smallest
loads, where the output follows the input ramp, and the worst transitions at the smallest
loads, where the 2 ps floor holds.

The multi-stage cells of the same kind of run (``rove-bench run profiles/sg13g2.toml
--release`` on a clone of commit ``ce638ea``, whose multi-stage points came from the cache of an
arcs run of the three cells on the same measurement version) pass at every corner. The table
gives per corner and cell the worst held-out delay and transition and the worst point of the
dense line, each as a share of the bound.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - held-out delay
     - held-out transition
     - dense line (1 fF)
   * - tt
     - sg13g2_buf_8
     - 0.42, A to X fall at 26.4 ps, 1376.47 fF
     - 0.51, A to X rise at 1766.5 ps, 1.74 fF
     - 0.48, A to X transition rise at 1636.9 ps
   * - tt
     - sg13g2_mux2_1
     - 0.48, A1 to X A0=1 S=1 fall at 1643.5 ps, 1.08 fF
     - 0.47, A1 to X A0=1 S=1 rise at 435.1 ps, 3.39 fF
     - 0.69, A0 to X A1=1 S=0 delay fall at 2025.9 ps
   * - tt
     - sg13g2_xor2_1
     - 0.25, B to X A=0 fall at 25.3 ps, 9.63 fF
     - 0.35, B to X A=0 rise at 107.2 ps, 1.50 fF
     - 0.64, B to X A=0 transition fall at 2025.9 ps
   * - ss
     - sg13g2_buf_8
     - 0.51, A to X fall at 1766.5 ps, 1.74 fF
     - 0.45, A to X fall at 1766.5 ps, 148.93 fF
     - 0.59, A to X delay fall at 23.0 ps
   * - ss
     - sg13g2_mux2_1
     - 0.44, A1 to X A0=0 S=1 fall at 1643.5 ps, 1.08 fF
     - 0.77, A0 to X A1=0 S=0 fall at 216.0 ps, 1.50 fF
     - 0.72, A0 to X A1=1 S=0 transition fall at 240.3 ps
   * - ss
     - sg13g2_xor2_1
     - 0.32, B to X A=0 rise at 1766.5 ps, 1.50 fF
     - 0.35, B to X A=1 rise at 216.0 ps, 1.50 fF
     - 0.51, B to X A=1 transition rise at 194.1 ps
   * - ff
     - sg13g2_buf_8
     - 0.36, A to X rise at 435.1 ps, 1.74 fF
     - 0.55, A to X fall at 53.2 ps, 1.74 fF
     - 0.53, A to X transition fall at 54.0 ps
   * - ff
     - sg13g2_mux2_1
     - 0.41, A1 to X A0=1 S=1 fall at 1766.5 ps, 1.50 fF
     - 0.53, A0 to X A1=1 S=0 rise at 107.2 ps, 1.50 fF
     - 0.52, A1 to X A0=1 S=1 delay fall at 2025.9 ps
   * - ff
     - sg13g2_xor2_1
     - 0.28, B to X A=1 fall at 1643.5 ps, 1.08 fF
     - 0.28, B to X A=0 fall at 53.2 ps, 1.50 fF
     - 0.36, B to X A=0 transition fall at 66.8 ps
   * - sf
     - sg13g2_buf_8
     - 0.48, A to X fall at 1643.5 ps, 1.11 fF
     - 0.60, A to X rise at 1766.5 ps, 1.74 fF
     - 0.62, A to X delay fall at 2025.9 ps
   * - sf
     - sg13g2_mux2_1
     - 0.34, S to X A0=0 A1=1 fall at 1643.5 ps, 1.08 fF
     - 0.61, A0 to X A1=1 S=0 rise at 107.2 ps, 1.50 fF
     - 0.76, A0 to X A1=1 S=0 transition rise at 102.4 ps
   * - sf
     - sg13g2_xor2_1
     - 0.33, B to X A=0 fall at 1643.5 ps, 1.08 fF
     - 0.40, B to X A=0 rise at 107.2 ps, 1.50 fF
     - 0.53, B to X A=1 delay rise at 2025.9 ps
   * - fs
     - sg13g2_buf_8
     - 0.46, A to X fall at 1766.5 ps, 148.93 fF
     - 0.52, A to X fall at 107.2 ps, 5.30 fF
     - 0.52, A to X transition fall at 102.4 ps
   * - fs
     - sg13g2_mux2_1
     - 0.56, S to X A0=0 A1=1 fall at 1766.5 ps, 1.50 fF
     - 0.43, A1 to X A0=0 S=1 fall at 216.0 ps, 39.12 fF
     - 0.68, S to X A0=0 A1=1 delay fall at 2025.9 ps
   * - fs
     - sg13g2_xor2_1
     - 0.28, A to X B=0 rise at 1766.5 ps, 1.50 fF
     - 0.40, B to X A=0 fall at 107.2 ps, 1.50 fF
     - 0.37, B to X A=0 transition fall at 126.7 ps

The worst multi-stage figures are 0.56 of the bound for delay (fs mux2 S), 0.77 for transition
(ss mux2 A0 with A1 = 0, fall at 1766.5 ps and 1.50 fF) and 0.76 on the dense line (sf mux2 A0
with A1 = 1, transition rise at 102.4 ps, next to the knee). Eleven of the 55 multi-stage arcs
use more than the 0.6 that the model aims at, on the held-out points or the dense line: eight
mux2 transitions, two mux2 delays and the sf buf_8 delay, and one xor2 transition. The Liberty
stage gives their tables a finer tolerance (``doc/liberty.rst``). buf_8 holds over its whole range to
2.4 pF, with its worst delay at the largest loads at tt (0.42 at 1.38 pF).

Input capacitances of the same run, the greatest over the side states, run from 3.47 fF
(a21oi_1 A2 fall) to 3.75 fF (inv_1 A) at tt. Every value, least and greatest, is 9 to 14%
larger at ff than at ss, where the plan's review found 12 to 16% on the reference cells. On inv_1 A at tt the transient gives 3.7488 fF rising and
3.7492 fF falling, and the AC average over the bias 3.7416 fF, 0.2% apart. A single bias gives
2.755 fF at 0 V (27% low) and 19.71 fF at Vdd/2, where the gain of the switching output
multiplies the gate-drain capacitance (``KitArcs.PinCapacitanceAgreesWithAnAcSweep``).

Three-state and flip-flop results
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are from ``rove-bench run profiles/sg13g2.toml --release`` on a clone of
``d847b40``, which simulated the clear and preset in their four states of CLK and D and took
every other point from the cache of two earlier release runs on the same clone (``cd1b2c2``,
which simulated every point of the two cells, and ``0c766b2``, which simulated the disable's
slew curves). Every arc and state of both cells passes its hold-out at every corner. The table
gives the worst held-out delay and transition as a share of the bound, and the worst on the
dense line of the arcs that have one (every arc but the disable).

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - held-out delay
     - held-out transition
     - dense line
   * - tt
     - sg13g2_ebufn_2
     - 0.31, A to Z rise at 53.2 ps, 1.58 fF
     - 0.47, enable A=1 rise at 1643.5 ps, 1.09 fF
     - 0.76, enable A=1 transition rise at 2025.9 ps
   * - tt
     - sg13g2_dfrbp_1
     - 0.34, clear CLK=1 D=0 fall at 1766.5 ps, 1.50 fF
     - 0.43, CLK to Q_N fall at 1643.5 ps, 1.08 fF
     - 0.65, CLK to Q_N transition fall at 2025.9 ps
   * - ss
     - sg13g2_ebufn_2
     - 0.39, disable A=1 (1 to Z) at 174.5 ps
     - 0.41, enable A=1 rise at 26.4 ps, 3.94 fF
     - 0.33, enable A=1 transition rise at 43.6 ps
   * - ss
     - sg13g2_dfrbp_1
     - 0.33, preset CLK=1 D=1 rise at 1766.5 ps, 1.50 fF
     - 0.37, CLK to Q_N fall at 1643.5 ps, 1.08 fF
     - 0.65, CLK to Q_N transition fall at 2025.9 ps
   * - ff
     - sg13g2_ebufn_2
     - 0.37, A to Z fall at 1643.5 ps, 1.09 fF
     - 0.32, A to Z rise at 53.2 ps, 1.58 fF
     - 0.45, A to Z delay fall at 2025.9 ps
   * - ff
     - sg13g2_dfrbp_1
     - 0.20, CLK to Q_N fall at 1643.5 ps, 1.08 fF
     - 0.39, CLK to Q_N fall at 1766.5 ps, 7.67 fF
     - 0.39, CLK to Q_N delay fall at 2025.9 ps
   * - sf
     - sg13g2_ebufn_2
     - 0.46, disable A=1 (1 to Z) at 174.5 ps
     - 0.34, A to Z fall at 1643.5 ps, 1.09 fF
     - 0.88, A to Z delay fall at 2025.9 ps
   * - sf
     - sg13g2_dfrbp_1
     - 0.31, clear CLK=1 D=1 fall at 1766.5 ps, 1.50 fF
     - 0.36, CLK to Q_N fall at 1643.5 ps, 1.08 fF
     - 0.49, CLK to Q_N transition fall at 2025.9 ps
   * - fs
     - sg13g2_ebufn_2
     - 0.35, A to Z rise at 53.2 ps, 1.58 fF
     - 0.33, enable A=1 rise at 495.6 ps, 2.66 fF
     - 0.41, enable A=0 transition fall at 2025.9 ps
   * - fs
     - sg13g2_dfrbp_1
     - 0.25, clear CLK=0 D=1 fall at 1766.5 ps, 1.50 fF
     - 0.49, CLK to Q_N fall at 1643.5 ps, 1.08 fF
     - 0.77, CLK to Q_N transition fall at 2025.9 ps

The disable rows of this table were measured under the definition that DR-31 replaced, and
the current definition's hold-out is given under Disable above. The disable's curves held
0.46 of the bound at worst there (sf, 1 to Z at 174.5 ps, next to its corner). In the first
release run, with the disable fitted by the smooth form over the 8 by 8 grid, the 1 to Z
state missed at tt, ss, sf and fs (1.52, 3.21, 6.31 and 1.48 of the bound), and that run is
why it is held as a curve.

The sf A to Z delay holds 0.88 on its dense line, which leaves its tables almost no
interpolation margin, and the enable delay nears zero at slow TE_B slews, where the tolerance
is the 0.5 ps floor. ebufn_2's grid then needs 26 by 24 points
at tt, 27 by 28 at ff and more than 32 slews at sf, where the cell is left out of the library
(``rove:liberty:sg13g2_ebufn_2/sf/present``).

Z's capacitance with the driver off, the greatest over A at 0 and 1, is 5.72 fF rising and
5.26 fF falling at tt (5.67 and 5.26 at ss, 5.78 and 5.39 at ff, 5.76 and 5.38 at sf, 5.69 and
5.14 at fs), both edges from A at 1. At tt the AC capacitance at Vdd/2 is 6.41 fF with the
driver off and 4.24 fF with it on (``KitArcs.ThreeStateOutputCapacitanceWithTheDriverOffAndOn``).
The charge over the swing and the single AC bias stay 11% apart, against the 2% that the
comparison asks, and the AC average over the bias comes within 1.5% with A at 0 but 6.2% off
with A at 1, where the driver's floating internal nodes start the rising edge from their
operating point. Both cases are listed misses in ``tests/known_misses``.

The disable and the flip-flop were characterised again for this release. The disable's
570 points and the flip-flop's 7251 were simulated by ``rove-bench run`` on a clone of
``2e94e51`` (7 workers, beside builds and tests of other work), whose arcs report gives the
cost per arc kind, and the release run took them from its cache. Against the kit's disable
tables the disable's median error is 7.8% at tt (7.1% for 0 to Z, 7.8% for 1 to Z), 12.4% at ss
and 5.4% at ff, against +81% and +273% at tt under the 100 kOhm pull. That figure gates
nothing, and sf and fs have no kit tables.

.. list-table::
   :header-rows: 1

   * - arc kind
     - points at five corners
     - median, one core
     - mean, one core
     - before, median
   * - clear
     - 2900
     - 0.829 s
     - 0.893 s
     - 2.879 s (clear and preset)
   * - preset
     - 2900
     - 0.760 s
     - 0.740 s
     - 2.879 s (clear and preset)
   * - rising_edge
     - 1451
     - 1.120 s
     - 1.169 s
     - not kept apart
   * - three_state_disable
     - 570
     - 0.102 s
     - 0.127 s
     - 0.085 s

At tt alone, ``rove-bench arcs`` on a profile of dfrbp_1 at tt on a clone of ``2211003`` (4
workers on four cores, beside a CI run on two others) simulated every point afresh: clear
0.797 s median and 0.802 s mean over 580 points, preset 0.741 s and 0.708 s over 580, and
clock-to-Q 1.017 s and 0.973 s over 290. These are CPU times on a shared machine and serve as
a benchmark, not as a timed test. Before,
the first release run's figures follow.

The first release run simulated the two cells' 6380 points at five corners at a median of
0.599 s of one core (2258 to 3592 s of one core a corner, 32 minutes on 8 workers beside
other work), about four times a single-stage point. A flip-flop point runs through a reset, two
settle gaps of 2 ns and two measured clock edges, each with its own wait, at the step the
point's slew sets. The disable's 330 curve points took a median of 0.085 s. The clear and
preset in their four states of CLK and D, 5807 points with three settle gaps each, took a
median of 2.879 s of one core (3693 to 5900 s of one core a corner, 51 minutes on 8 workers).

Stage-prior cross-validation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are from ``rove-bench arcs`` on commit ``fa1c578`` with a profile of buf_8,
mux2_1, xor2_1 and ebufn_2 at ss and sf (the three cells in one run, ebufn_2 in another),
every point from the cache of an arcs run of every cell but dfrbp_1 on commit ``414f1b7`` at
the same measurement version. Every arc and state passes its gate. The table gives per corner
and cell the worst over the arcs with an input stage, as a share of the bound, with the
committed model of the first release (w = 15) in parentheses. ebufn_2's disable is a measured
slew curve and is left out.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - held-out delay
     - held-out transition
     - dense-line delay
     - dense-line transition
   * - ss
     - sg13g2_buf_8
     - 0.48 (0.51)
     - 0.41 (0.45)
     - 0.34 (0.59)
     - 0.42 (0.45)
   * - ss
     - sg13g2_mux2_1
     - 0.30 (0.44)
     - 0.70 (0.77)
     - 0.29 (0.58)
     - 0.72 (0.72)
   * - ss
     - sg13g2_xor2_1
     - 0.23 (0.32)
     - 0.30 (0.35)
     - 0.22 (0.27)
     - 0.35 (0.51)
   * - ss
     - sg13g2_ebufn_2
     - 0.36 (0.32)
     - 0.27 (0.41)
     - 0.83 (0.29)
     - 0.27 (0.33)
   * - sf
     - sg13g2_buf_8
     - 0.39 (0.48)
     - 0.60 (0.60)
     - 0.50 (0.62)
     - 0.53 (0.46)
   * - sf
     - sg13g2_mux2_1
     - 0.34 (0.34)
     - 0.53 (0.61)
     - 0.34 (0.46)
     - 0.67 (0.76)
   * - sf
     - sg13g2_xor2_1
     - 0.27 (0.33)
     - 0.30 (0.40)
     - 0.53 (0.53)
     - 0.31 (0.52)
   * - sf
     - sg13g2_ebufn_2
     - 0.35 (0.44)
     - 0.34 (0.34)
     - 0.50 (0.88)
     - 0.66 (0.66)

Over these 28 arcs the worst figure is 0.83 against 0.88 of the committed models, and 9 arcs
use more than 0.6 of the bound against 8. The cross-validation picked w = 1.5 on 56 of the 104
surfaces, 5 on 21, 15 on 17, 50 on 5 and 150 on 5. The fold errors are noisy. For ss ebufn_2's
enable with A = 1, the delay rise gave 2.02, 0.45, 1.02, 1.77 and 2.80 over the five
candidates, took w = 5, and then reached 0.83 of the bound on the dense line (4.17% at
2025.9 ps and 1 fF), where the committed model with w = 15 held 0.19. The run of the three
cells refuses their committed models, because the multi-stage fit version changed.

The release models were then written by ``rove-bench run profiles/sg13g2.toml --release`` on a
clone of ``e3ad35b``, with every arc point from the cache of an earlier run of the same
measurements. Over the 380 stage-prior surfaces of the five multi-stage cells at five corners
the cross-validation picked w = 1.5 on 204, 5 on 82, 15 on 63, 50 on 20 and 150 on 11. Every
arc and state passed its gate. The held-out and dense-line points entered no choice, so their
figures are unseen for the weight. The table gives the worst share of the bound per cell over
the five corners.

.. list-table::
   :header-rows: 1

   * - cell
     - held-out delay
     - held-out transition
     - dense line
   * - sg13g2_buf_8
     - 0.52 (ff, A to X rise at 1766.5 ps, 1.74 fF)
     - 0.60 (sf, A to X rise at 107.2 ps, 48.99 fF)
     - 0.68 (fs, delay fall at 2025.9 ps)
   * - sg13g2_mux2_1
     - 0.36 (tt, A1 to X, A0 = 1, S = 1, fall at 1766.5 ps, 1.50 fF)
     - 0.70 (ss, A1 to X, A0 = 0, S = 1, fall at 216.0 ps, 1.50 fF)
     - 0.86 (tt, A1 to X, A0 = 1, S = 1, transition rise at 2025.9 ps)
   * - sg13g2_xor2_1
     - 0.53 (fs, B to X, A = 0, fall at 1766.5 ps, 1.50 fF)
     - 0.37 (fs, B to X, A = 0, rise at 107.2 ps, 1.50 fF)
     - 0.69 (fs, B to X, A = 0, delay fall at 2025.9 ps)
   * - sg13g2_ebufn_2
     - 0.54 (tt, disable A = 1 at 32.3 ps)
     - 0.34 (sf, A to Z fall at 1643.5 ps, 1.09 fF)
     - 0.83 (ss, enable A = 1, delay rise at 2025.9 ps)
   * - sg13g2_dfrbp_1
     - 0.46 (tt, CLK to Q_N fall at 1643.5 ps, 1.08 fF)
     - 0.44 (fs, CLK to Q_N fall at 1643.5 ps, 1.08 fF)
     - 0.80 (tt, CLK to Q_N delay fall at 2025.9 ps)

The ss enable with A = 1 at 0.83 leaves its table a tolerance of 0.33 ps at the slow TE_B
slews, and ebufn_2's ss grid would pass 32 slews there, so ebufn_2 is left out of the ss
library (``rove:liberty:sg13g2_ebufn_2/ss/present``). The same run put ebufn_2 back into the sf
library, whose grid had passed 32 slews with the models fitted at w = 15.

Cross-corner figure
~~~~~~~~~~~~~~~~~~~

Each arc's coefficients fitted at tt were evaluated with the other corner's supply, Id,sat
and threshold and compared with that corner's held-out runs, in the same run. The figure gates
nothing, and it is poor.

.. list-table::
   :header-rows: 1

   * - corner
     - median delay error over the arcs
     - median transition error over the arcs
     - points where the model is undefined
   * - ss
     - 10.6 to 14.1%
     - 8.4 to 87.4%
     - 217 of 944
   * - ff
     - 15.2 to 23.8%
     - 4.5 to 113.9%
     - 188 of 944
   * - sf
     - 4.2 to 7.0%
     - 3.2 to 19.8%
     - 153 of 944
   * - fs
     - 4.2 to 7.1%
     - 3.8 to 35.4%
     - 18 of 944

The base's rational shape in z = s / tau is fitted only over the z that the tt grid covers. A
change of drive moves tau, so another corner puts some points outside that span, where the
denominator can reach zero and the model is undefined. The delay medians of 4 to 40% show that
Id,sat and the threshold alone do not carry a corner change either. Each corner therefore keeps
its own fitted coefficients.

Cost
~~~~

The run with the empty cache (commit ``e4f7dee``, 8 workers) simulated 4920 arc points (984 a
corner) and 85 pin capacitance points. A point took a median of 0.137 s of one core, against
0.092 s before the finer step, because the points whose output is much faster than their input
now run twice. The whole release run at five corners, devices and Liberty included, took
4 min 15 s of wall time and 1525 s of CPU time, against 4 min 8 s and 1604 s before.

The multi-stage cells were simulated in an arcs run of the three cells at five corners on the
working tree of commit ``ce638ea`` (8 workers, sharing the machine with two builds): 8085 arc
points and 85 pin capacitance points, 1617 arc points a corner, at a median of 0.441 s of one
core over the 7830 points simulated, and 1091 to 1452 s of one core a corner. The multi-stage
points cost about three times a single-stage one, because their runs are longer (the wait
grows with the load, to 241 ns for buf_8 at 2.4 pF) and each arc adds 24 dense-line points.
Fitting the 220 multi-stage surfaces took 144 s of one core with w = 15.

The cross-validation runs 21 fits a surface. On the points of the cross-validation run above,
fitting the 88 surfaces of buf_8, mux2_1 and xor2_1 at ss and sf took 368 s of one core on
``fa1c578`` against 54 s on ``414f1b7`` (4.2 against 0.61 s a surface), and the 24 surfaces
of ebufn_2 took 69 against 11 s. Each fit now computes the correction terms of its samples
once, where it computed them at every residual, which cut the multi-stage unit test's fit from
7.2 to 3.9 s with the cross-validation in place. A release has 380 surfaces with an input stage
(20 of buf_8, 120 of mux2_1, 80 of xor2_1, 40 of ebufn_2 and 120 of dfrbp_1). At 4.2 s a
surface its fitting would take about 1600 s of one core, against about 230 s before. dfrbp_1's
surfaces were not timed.

Time step
~~~~~~~~~

``KitArcs.EighthOfTheStepMovesNoValueByATwentiethOfTheBound`` runs the slowest input into the
smallest load, where the output is fastest against its step, as the worker runs it, finer step
included, and again at an eighth of the step it ended on. No value moved by more than 0.021 of
its bound: inv_1 at ff at 2.5074 ns and 1 fF (step 7.96 ps, falling delay 102.23 against
102.12 ps), inv_1 at ff at 734 ps and 1.07 fF (step 3.22 ps, rising transition 81.81 against
81.75 ps) and a21oi_1 A1 at tt at 2.5074 ns and 1 fF (step 10.68 ps, rising transition 268.07
against 267.81 ps). ``KitArcs.CoarseStepForAFastOutputAsksForAFinerOne`` shows the first run
of the 734 ps point asking for the finer step, and ``ArcStep.*`` the limit just inside and
just past 20 steps on built waveforms, with either edge the faster.

Evidence
--------

.. list-table::
   :header-rows: 1

   * - claim
     - test or run
   * - the gate holds 5% or 2 ps, whichever is larger
     - ``ArcGate.*`` in ``tests/unit/cells/test_arc_model.cpp``
   * - the worst point and the slowest side state are picked in either order
     - ``WorstPoint.*``, ``SlowestState.*``
   * - a point whose output does not cross 50%, or crosses it twice, fails
     - ``ArcMeasure.*`` on built waveforms, ``KitArcs.OutputThatNeverCrossesHalfFailsItsPoint``
       and ``KitArcs.OutputThatCrossesTwiceFailsItsPoint`` through the driver
   * - a slew or a load that the simulator did not take fails the point
     - ``InputRamps.*``, ``DriverTest.AlterBeforeResetIsCaughtByReadBack``
   * - the driver's delay and transition agree with the ngspice command line
     - ``KitArcs.DriverAgreesWithTheCommandLineMeas`` (within 0.1 ps at one held-out point)
   * - the stored held-out error is the model less the direct run, with the edges not swapped
     - ``KitArcs.StoredHeldOutErrorIsTheModelLessTheRun``, ``ArcFit.CatchesSwappedEdges``
   * - the fit recovers a known surface
     - ``SurfaceFit.RecoversAKnownSurfaceOnTheHeldOutPoints``, and with an input stage
       ``SurfaceFit.RecoversAKnownMultiStageSurfaceOnTheHeldOutPoints``
   * - the input-stage term and one whole multi-stage value match a hand calculation
     - ``InputStage.MatchesAHandCalculation``, ``InputStage.WholeValueMatchesAHandCalculation``
   * - the start with the smaller worst training error wins, in either order
     - ``StartPicker.*``
   * - cross-validation picks the weight with the lower fold error and gives a tie to the
       greater weight, each in either order, and refuses no candidate or a ratio that is not
       finite
     - ``CrossValidation.PicksTheWeightWithTheLowerFoldErrorInEitherOrder``,
       ``CrossValidation.GivesATieToTheGreaterWeightInEitherOrder``,
       ``CrossValidation.RefusesNoCandidateOrARatioThatIsNotFinite``
   * - the folds partition the training points other than the corners, train on the corners
       in every fold, and see no held-out or dense-line point
     - ``CrossValidation.FoldsPartitionTheTrainingPointsAndTrainOnTheCorners``,
       ``CrossValidation.SeesNoHeldOutOrDensePoint``
   * - a fold that cannot be fitted fails the arc with the fold and weight named
     - ``CrossValidation.FailsAFoldThatCannotBeFitted``,
       ``CrossValidation.FailsASurfaceWhoseFoldHasTooFewSamplesForItsCoefficients``
   * - every candidate's fold errors and the chosen weight reach the arc file, and a
       single-stage surface's figures stay as they were
     - ``CrossValidation.MultiStageFitRecordsEveryCandidateAndFitsWithThePickedOne``,
       ``CrossValidation.FileHoldsTheChosenWeightAndEveryCandidate``
   * - a multi-stage arc gets the dense line and a single-stage arc does not; buf_8's
       training and held-out points reach 2.4 pF
     - ``ArcPoints.*``, ``MaxCapacitance.*``
   * - a multi-stage point of the driver agrees with the ngspice command line, edges apart
     - ``KitArcs.MultiStageNegativeUnateAgreesWithTheCommandLineMeas`` (xor2 A with B = 1 at
       300 ps and 20 fF: 258.605 and 226.474 ps delay, 204.363 and 149.205 ps transition,
       within 0.05 fs of ``.meas``)
   * - the least denominator over the range is exact, and a kept fit holds the floor
     - ``LeastDenominator.*``, ``SurfaceFit.KeepsTheDenominatorAtItsFloorOverTheRange``
   * - a garbled, missing or stale arc file is refused
     - ``ArcFile.*``, ``CellModelLoader.*``
   * - the fresh sample reproduces the committed models within 0.1%
     - ``CellModels.*`` and CI's ``rove-bench run profiles/ci.toml``

The cell and pin names are confirmed against the kit's CDL, netlist and LEF before planning
(``CellDescriptions.RefuseACellMissingFromTheCdl`` and ``RefuseAPinMissingFromTheCdl``).

Known weaknesses
----------------

- The cross-corner figure above is poor, and undefined where the rational base meets a pole.
- The single-stage arcs have no dense slew line. The plan asks for one only for multi-stage
  arcs.
- The multi-stage fit is sensitive to the prior weight, and the cross-validation that picks it
  judges the fold fits at grid points alone. It does not see how the final fit bends between
  neighbouring training points, which is what the dense line catches. It picked the least
  candidate on 56 of 104 surfaces, a set widened to 0.15 lost an arc on the dense line, and a
  pick can raise an arc's worst figure (ss ebufn_2 enable with A = 1 from 0.19 to 0.83 on its
  dense line). A new model drop can therefore miss an arc here first, which the gate then
  leaves out and lists.
- The lower end of the candidate weights was set with the dense line in view (see Choices of
  the fit).
- The cross-validation makes the multi-stage fit about seven times dearer. ``profiles/ci.toml``
  fits 28 surfaces with an input stage (buf_8 at ss, xor2_1 A and dfrbp_1 CLK to Q at ff, mux2_1
  S at sf, the ebufn_2 enable at fs), which at the cost above adds about 100 s of one core.
- The Liberty margin rule (``doc/liberty.rst``) keeps a tenth of the bound for model error
  between held-out points. That tenth is an allowance, not a measured figure.
- The denominator floor is tested on a known surface only. The pole it removed was found by
  the Liberty grid refusing the sf library, not by a test on stored training points, because
  the release files keep no points.
