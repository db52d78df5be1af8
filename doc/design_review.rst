=============
Design Review
=============

The plan of rcwdrv was reviewed before design work began, and a second review
of the changed plan followed. Both looked for inputs on which the design would
fail. Each failing case is listed here with the change that answers it and its
status. The project holds the Liberty of both kits at both corners, the
wire models with their checks, and the current-source driver models with
their unseen-point bench, and the repeater expressions with their chain
bench. Nets, SPEF, timed paths and the reliability figures are not built
yet. A case whose part is built names the test, bench or report that covers
it. A case whose part is not built yet stands open, and its row stays in the
list of open items (``signoff/pending``) until the part and its gate exist.
Figures of the project's own runs name the run that made them. The run at
commit 78ce98a is the one made for the driver models, and the run at commit
718b8d9 the one made for the repeaters.


1. Review of the Plan
=====================

The first review searched the whole plan for failures in normal operation, at
limits and mode changes, and against the budgets. Its figures come from the
review's probe runs with ngspice 45 and Magic 8.3, not from the project's runs.
Every fix below is already part of the plan, and section numbers refer to
rcwdrv Architecture. The thirteen findings and their status are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case (review's probe runs)
     - severity
     - fix
     - status
   * - 1
     - The unseen-point gate could not fail, because a model that missed was
       dropped from ``drivers.json`` before scoring. With Ro and Co swapped
       between sky130 inv_2 and inv_8, both miss by 3 times and are dropped,
       and the gate passes on clkinv_4 and buf_16 alone.
     - serious
     - Score each cell and corner of section 2. A model is left out only where
       a committed pending row names it with its error, and the run does not
       edit that list (sections 8.4 and 12.1).
     - Built for the gate. The unseen-point bench scores every cell and
       corner on every run, and its sign-off row holds the worst share over
       every cell without a pending row. A pending row that names a passing
       model fails the bench. In the run at commit 78ce98a the worst share
       was 0.18, with no pending row. The Ro and Co swap is caught by the
       repeater bench instead (case 15), because playback uses the tables and
       no unseen point moves when ``Ro`` and ``Co`` are swapped.
   * - 2
     - The Bakoglu and Meindl delay omits each repeater's intrinsic delay and
       output capacitance, so it cannot meet a 10% gate. ihp inv_1 on 10 mm of
       Metal3 gives 0.683 ns by formula and 1.05 ns simulated (+54%). sky130
       on 3 mm of met1 gives 261 ps against 380 ps (+46%). On ihp 3 mm Metal2
       the classic ``k`` is 7.6% slower than ``k - 1``.
     - serious
     - Gate an extended expression that adds the fitted intrinsic delay and
       ``Cp`` of each stage, and choose ``k`` and ``h`` from it. The classic
       ``k``, ``h`` and ``T50`` are reported beside it with their measured gap
       and are not gated (section 9).
     - Built. ``report_repeaters`` prints both, and the repeater bench gates
       the extended expression (case 20 gives its final form). In the run at
       commit 718b8d9 the classic ``T50`` lay 31% to 40% under the sized
       unit-inverter chains.
   * - 3
     - The sky130 instance multiplier ``m`` does not reach the transistors, so
       a repeater of size ``h`` is a unit cell. The inv_1 operating point draws
       295.29 uA at ``m=1`` and at ``m=19``. On ihp ``m`` works (0.290 mA
       against 5.50 mA).
     - serious
     - Build a repeater of size ``h`` from ``round(h)`` parallel instances. A
       unit test checks on both kits that its DC output current is ``h`` times
       the unit cell's within 1% (section 9).
     - Built. Tests ``chains-copies-sky130A`` and ``chains-copies-ihp-sg13g2``
       in ``tests/chains.test`` build 11 copies, the size of ``h = 10.6``,
       and find 11 times the unit cell's current within 1% with the input
       high and low. The same test with one instance at ``m=11`` fails on
       sky130A.
   * - 4
     - The ihp tech LEF holds the high-resistance corner. It gives Metal1
       0.135 ohm/sq and 20 ohm a via, where the typical ITF gives 0.110 ohm/sq
       and 9 ohm. Its edge capacitance gives 68.8 fF for 1 mm of Metal1 against
       84.8 fF from Magic's typical rules, about 10% of a delay behind 1 kohm.
     - serious
     - Read ihp resistance from the typical ITF and capacitance from Magic's
       typical rules, and report the LEF beside them. ihp capacitance is
       checked at one point by an isolated-line hand calculation. A
       commented-out ``RESISTANCE`` line is a reader test case (section 6.1).
     - Built. ihp-sg13g2 resistances come from the typical ITF and
       capacitances from Magic's typical rules, and the tech LEF is reported
       beside them. Test ``layers-lef-commented-resistance`` in
       ``tests/layers.test`` reads the commented-out line. In the wire report
       of the run at commit 78ce98a the hand calculation for Metal1 at three
       times minimum width gave 105.69 aF/um against 95.98 aF/um from the
       layer model (-9.19%, within its 15% bound).
   * - 5
     - Sensitivity was taken at the net's far end, but slack is spent at the
       receiver output, which slows further with the far-end slew. For sky130
       inv_8, 3 mm of met1 and inv_2 (falling), the net moves 2.52 ps/% and the
       receiver output 3.78 ps/%.
     - serious
     - Take both reliability figures at the receiving cell's output and
       confirm them in ngspice at that point (section 11).
     - Stands open until the sensitivity bench is built (row
       ``rcwdrv:sensitivity:bench``).
   * - 6
     - The 20 ps floor exempted via chains and narrowed segments from
       confirmation. Eight via1 cuts (36 ohm) with 258 fF downstream move the
       delay 1.3 ps between 90% and 110% of R, where 3 mm of met3 moves 9.5 ps.
     - serious
     - Confirm a part by scaling it alone until the delay moves 20 ps or
       reaches the predicted rise, and compare slopes over that step at 5% or
       2 ps. A bisection without a bracket is an error (section 11).
     - Stands open until the sensitivity bench is built (row
       ``rcwdrv:sensitivity:bench``).
   * - 7
     - A Nelder-Mead driver fit on ngspice playback overruns the CPU budget
       and, on 2 cores, the 60 minute limit. Compact transients take 0.9 s to
       10.5 s, a fit at ``-maxiter 400`` makes 316 evaluations, and 24 fits
       cost 121 to 237 core-minutes before fault copies refit them.
     - serious
     - The CSM comes from DC tables and charges with no search, and only the
       buffers' ``t0`` and ``dt`` are fitted. Results are cached under a deck
       digest, so benches and fault copies rerun only what a patch changes
       (sections 5.2, 8.2 and 13).
     - Built. Test ``spice-pool-cached`` in ``tests/spice.test`` checks
       that an unchanged deck is taken from the cache the second time. The
       CSM is built from DC sweeps and AC charges with no search, and its
       buffers are two stages, so no ``t0`` or ``dt`` is fitted (section 3).
       In the run at commit 78ce98a the tables of one cell and corner took
       4.5 s to 19.9 s of CPU time, against the specification's 2 core-minutes.
   * - 8
     - The Magic check compared only a delay behind 1 kohm, which hides
       resistance errors on thick layers, and R at 125 C was not checked. met5
       carries 1.1% of that delay, so a resistance of zero or of 5.7 times
       passes a 5% gate.
     - moderate
     - Compare Magic's R and C each with the layer model at 2%, and check
       R(T) by one ngspice run of the kit's metal resistor model at 125 C. The
       delay comparison stays for unit faults (section 6.2).
     - Built. ``make wires`` compares Magic's R, C and delay each at 2%,
       and one ngspice run of each kit's metal resistor model checks R(T) at
       1%. In the wire report of the run at commit 78ce98a the largest gated
       Magic error was -1.81% (met5 resistance), and R(T) of sky130A met1 at
       125 C was +0.208% off the kit's resistor model.
   * - 9
     - Two planned fault catches could not work. ``reduce_net`` converges back
       to the detailed net, so far-end lumping does not reach the timed paths.
       With wire capacitance dominant, a dropped 0.69 moves the sensitivity by
       only 1.4%.
     - moderate
     - Far-end lumping is caught by the ladder test and the dropped factor by
       the 0.69 test, which missed by 3% to 44% in the review's probe runs
       (section 12.2).
     - Built. The faults ``pi_far_end`` and ``drop_069`` are planted by
       both sign-off configurations and caught by ``make wires -check
       ladder`` and ``-check lumped``.
   * - 10
     - A constant-Ro Thevenin driver cannot meet the unseen-point bound,
       because the saturated transistor is a current source. Fitted for the
       worst error on 20 inv_2 falling points (0.1 mm to 4 mm of met1 into
       2 fF to 200 fF), it still misses by about 15% at both the lightest and
       the heaviest load on 0.1 mm. Lumped loads want about 2.15 kohm and long
       wires about 1.5 kohm.
     - serious
     - Use a CSM, the cell's I(Vin, Vout) table from a DC sweep played through
       XSPICE ``table2D`` with Miller and output capacitance, and a fitted
       internal ramp for buffers. Ro and Co remain its linear summary. The
       review's probe of this form on inv_2 matched within 0.4%, and within
       4.5% (3.1 ps) at the lightest point (section 8).
     - Built. The CSM uses charge tables in place of fixed Miller and
       output capacitances, and two stages for buffers (section 3). In the
       run at commit 78ce98a no unseen point of any cell and corner missed by
       more than 0.18 of the bound, while the Thevenin ramps behind the
       fitted ``Ro`` missed delays by up to 27% to 731% on the worst point of each cell and corner, and the CSM by 0.10% to 2.26%.
   * - 11
     - The constant-Ro model overstates the resistance sensitivity. For inv_2
       at 2 mm and 50 fF the transistor delay moves 20.9 ps between 90% and
       110% of R, and the Thevenin model 37.2 ps (+78%). At 4 mm and 10 fF it
       is 70.5 ps against 99.4 ps (+41%). For a 50 ps slack it predicts a
       26.9% rise, which gains only 28 ps.
     - serious
     - Compute the figures on the compact path (driver CSM, reduced net,
       receiver CSM) in ngspice, and report OpenSTA over R-scaled SPEF beside
       them with its measured error. Both are confirmed at transistor level
       (section 11).
     - Stands open until the sensitivity bench is built (row
       ``rcwdrv:sensitivity:bench``).
   * - 12
     - Batched transients kept every plot in memory. 84 ladder transients of
       one cell and corner at 11 MB to 15 MB each reach 0.9 GB to 1.3 GB a
       process, about 10 GB with 8 processes.
     - moderate
     - Save only the measured nodes and destroy each plot after its measures.
       The run report gives peak memory against the specification's 1 GB limit
       (sections 5.2 and 13).
     - Built. The run report "Run report: sky130A at tt_025C_1v80", in
       its section Characterisation, gives the peak memory of each cell and
       of the stage.
   * - 13
     - The delay calculator decides whether the path bound holds. With the
       kit's 25 C Liberty and inv_2 behind 2 mm and 4 mm of met1,
       ``dmp_ceff_elmore`` is 3% and 2% low, ``arnoldi`` 19% and 23% high, and
       ``dmp_ceff_two_pole`` gives 227 ps against 473 ps.
     - note
     - Report each path with each calculator, and gate the one that the flow
       names (section 10).
     - Stands open until the timed-path bench is built (row
       ``rcwdrv:paths:timed``).

The review also confirmed three bounds of the plan. In the review's probe
runs a ladder of 10 sections lay within 1% of one of 200 sections, and in
the wire report of the run at commit 78ce98a the project's ladder test gave
-0.018% at 10 sections. The review found the constant 0.69 to be 0.45%
below ln 2. The project's 0.69 test uses ln 2 itself and gave +0.0003%
against ngspice in the same run. The review also found that
the parts of the lecture's worked example, 78 fF of area and 760 fF of fringe
capacitance, sum to 838 fF per cm, although the slide prints 848 fF per cm
(ECE 124a/256c VLSI RC(L) Interconnect Models, slide "How to use fringe
capacitance tables"). The plan uses 838 fF per cm.


2. Second Review
================

A second review of the changed plan found five more cases. Cases 1 and 2
concern parts that are not built yet, and the fix column gives the rule that
each part must follow when it is built. Cases 3 and 5 concern the driver
models and case 4 the result cache, which are built. The failing cases are
the second review's figures, not the project's. Severity
is graded on the scale of section 1, and section numbers again refer to
rcwdrv Architecture. The five cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case (second review's figures)
     - severity
     - fix, or rule for the part
     - status
   * - 1
     - ``reduce_net`` picks N from the far-end delay at nominal R alone, so
       a net can pass with a wrong sensitivity and near-pin delay (sections
       6.4 and 11). Behind Ro, a line of R = 3Ro (about 3 mm of minimum-width
       met1 behind 900 ohm) gives 1.868 RoC with one pi section and 1.865 RoC
       distributed, so N = 1 passes by coincidence. Its delay change from 90%
       to 110% of R is 6% low. At R = 10Ro it adds 2.45 RoC instead of 2.67, so
       the reported rise that consumes a slack is too large. A pin near the
       driver crosses 50% at 0.40 RoC instead of 0.20. No gate times a near
       pin, and the sensitivity gate sees only its listed nets.
     - serious
     - N must be chosen so that the delay of each load pin, and its gain at
       each scaled resistance that the report uses, agree with the detailed
       net within 1%. The check is repeated at the predicted rise.
     - Stands open until ``reduce_net`` is built (row
       ``rcwdrv:nets:reduce_all_pins``).
   * - 2
     - For small parts the gate confirms a different slope from the one
       printed (sections 11 and 12.1). Ten 9 ohm vias near the receiver with
       10 fF behind them give about 0.6 ps of delay, so the runs at 90% and
       110% differ by about 0.12 ps, and a 0.05 ps time-step error makes the
       printed figure 40% wrong. The gate instead scales the chain about 30
       times, finds matching slopes there and passes. The printed ps per
       percent is compared with nothing.
     - serious
     - A part confirmed over an enlarged step must report its slope from that
       same step, and the step must be printed. Half the step must give the
       same slope within 5%.
     - Stands open until the sensitivity bench is built (row
       ``rcwdrv:sensitivity:small_parts``).
   * - 3
     - A buffer's CSM cannot be played back as a receiver (sections 8.1 and
       11). Its internal ramp starts ``t0`` after the input's 50% crossing and
       lasts ``dt``, both looked up by input slew. For buf_16 or buf_8 at the
       end of a wire, that crossing and slew come out of the same run and move
       with each resistance step. On a slow far-end edge the first stage
       switches before 50%, so ``t0`` would be negative, which no triggered
       source can produce. Nets with inverter receivers pass, while a net
       ending in a buffer has no valid model.
     - serious
     - The buffer's first stage must also be a current table, driven by the
       actual input waveform. The gated net cases of each kit must include a
       buffer receiver.
     - Built. Both stages of a buffer are current and charge tables, and
       the first is driven by the real waveform at the end of the wire. The
       bench's ``buffer_receiver`` row times sky130_fd_sc_hd__inv_2 behind
       3 mm of met1 into sky130_fd_sc_hd__buf_16, and sg13g2_inv_1 behind
       3 mm of Metal2 into sg13g2_buf_8. In the run at commit 78ce98a its
       worst share was 0.088 (sg13g2_buf_8 at typ_1p20V_25C), and 0.062 on sky130A. The gated net cases of the timed-path
       bench stand open with it (row ``rcwdrv:paths:timed``).
   * - 4
     - The result cache could return old passes after a file behind a deck
       changed (section 5.2). The digest covered only the filled deck text,
       while the deck includes the netlist by name and CSM playback reads
       ``drivers.sp`` and a ``table2D`` data file. Re-characterising a driver,
       a patch that halves its current table, or a new kit model file at the
       same path leaves the deck text unchanged, so old delays are returned,
       to fault copies as well.
     - serious
     - Fixed. The digest holds the contents of each file that a deck reads,
       through nested includes and ``.lib`` sections, together with the
       ngspice start-up lines and the ngspice version.
     - Built. Tests ``spice-include-edit-reruns``,
       ``spice-include-same-size-edit-reruns``,
       ``spice-nested-include-edit-reruns`` and
       ``spice-nested-include-same-size-edit-reruns`` in ``tests/spice.test``
       edit an included or nested included file behind the same path and see
       a new digest and a new run. No test yet edits a ``.lib`` section file,
       the start-up lines or the ngspice version.
   * - 5
     - The unseen-point gate scores the driver models at one input slew only
       (sections 8.2 and 8.4). A buffer's ``t0`` and ``dt`` are fitted at each
       slew and interpolated, but the scored points fall in one slew interval.
       With eight slews, six of the seven intervals go unscored, possibly the
       last among them. buf_16 could hold 2% at the scored slew and miss by
       10% in the slowest interval, and the arc checks of signoff test the
       Liberty tables, not the CSM.
     - serious
     - Each cell, edge and corner must be scored at the midpoint of each slew
       interval, the last included, with at least the shortest and the longest
       wire at each.
     - Built. The bench scores the midpoint of every slew interval of each
       cell's refined grid, the last included, with wires of 0.1 mm, 0.71 mm
       and 5 mm into 2 fF, 20 fF and 200 fF at each slew. In the run at
       commit 78ce98a that was 459 points at tt_025C_1v80, 414 at tt_125C_1v80 and 180 at each ihp-sg13g2 corner, each timed on both edges.


3. Review of the Staged Driver Models
=====================================

A probe of buffers changed section 8 of rcwdrv Architecture. A single current
table behind a fitted internal ramp could not serve a buffer as a receiver,
and its fit was scored at one input slew. Buffers are now two stages, each
with a current table and gate and drain charge tables, joined through the
real internal net. The probe compared constant capacitances with charge
tables at the typical corner, 25 C, on 72 wire points a cell (0.1 mm to
5 mm into 2 fF to 200 fF, slews 20 ps to 600 ps). Its worst errors against
the transistor-level cells are listed below. These are the probe's figures,
not the project's.

=============  ==============  ==================  ==================
cell           capacitances    worst delay error   worst slew error
=============  ==============  ==================  ==================
sky130 inv_2   constant        1.83% (1.79 ps)     4.99% (2.46 ps)
sky130 buf_16  constant        -5.06% (-4.41 ps)   +48.9% (+14.6 ps)
sg13g2_buf_8   constant        -1.60% (-0.93 ps)   +12.95% (+5.0 ps)
sky130 inv_2   charge tables   0.06%               0.14%
sky130 buf_16  charge tables   0.10%               0.32%
sg13g2_buf_8   charge tables   0.23%               0.52%
=============  ==============  ==================  ==================

The changed plan was then reviewed once more, and two probes of the repeater
expression followed. Their six findings are listed below, numbered on from
the first review's.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case (review's probe runs)
     - severity
     - fix
     - status
   * - 14
     - The repeater expression needs an intrinsic delay and ``Cp``, which the
       staged model no longer fits. ``report_repeaters`` for sky130 inv_2 at
       25 C would have neither, and with no default allowed the gate would
       fail on every run.
     - serious
     - The linear summary is a regression ``delay = b(s) + 0.69 Ro CL`` at
       each slew of the grid. ``b(s)`` holds ``tint + 0.69 Ro Cp``, so the
       expression needs no separate ``Cp`` (sections 8.2 and 9).
     - Built. The regression gives ``b(s)`` and ``Ro(s)`` at every slew of
       the grid (test ``summary-ro-each-slew`` in ``tests/summary.test``),
       and the repeater expression interpolates ``Ro(s)`` for each stage's
       slew. The stage delay itself now comes from the characterised
       tables (case 20).
   * - 15
     - Only the unit inverter's ``Ro`` and ``Co`` reach a gate, so a swap
       between two other drive strengths passes. Swapping them between inv_8
       and buf_16 moves no unseen point, because playback uses the tables,
       and not the repeater gate, which times the unit inverter only.
     - serious
     - The repeater bench also runs a chain of every cell at its own size,
       with ``k`` chosen by the expression. The probe put the swapped values
       72% to 138% off (sections 9 and 12.2).
     - Built. The bench runs every cell at its own size on 10 mm at every
       corner. The planted fault ``ro_co_swap`` (inv_2 and inv_8) is caught
       at 12.4 to 12.5 times the bound in the run at commit 718b8d9, through
       the sized unit-inverter chains, while the cells' own chains moved
       less than the bound (case 22).
   * - 16
     - The sizing check fails for any ``h`` not near an integer. ``h = 10.6``
       is built as 11 copies, which draw 1.038 times ``h`` units of current,
       against a 1% bound.
     - moderate
     - Compare ``round(h)`` copies with ``round(h)`` times the unit cell, and
       evaluate the expression at ``round(h)`` (section 9).
     - Built. The sizing test compares ``round(h)`` copies with
       ``round(h)`` times the unit cell, and the bench evaluates the
       expression at ``n = round(h)``.
   * - 17
     - The scoring references overrun the per-driver budget and share no
       cache entry with the main job. References of 72 points cost 34 s
       (inv_2) to 229 s (buf_16) a corner, about 12 core-minutes over both
       kits and corners, and the sign-off header changes every digest.
     - moderate
     - The scoring runs once, under ``signoff run``, with its own budget of
       15 core-minutes. The per-cell budget covers the tables and Liberty
       only (section 13).
     - Built. The references run once, under ``signoff run``. In the run at
       commit 78ce98a they took 138.0 s of CPU time over both kits and corners, and
       the run report gives the figures of each corner.
   * - 18
     - A garbled or out-of-range ``table2d`` input passes silently. A
       non-numeric entry is read as 0 with exit status 0, and an input beyond
       the grid holds the output at its last value, with no message at the
       default verbosity.
     - moderate
     - Tables are checked for size, rising axes and finite numbers when
       written and before each run. Every ``table2d`` has ``verbose=1``, and
       "exceeds table limits" fails the run (section 14).
     - Built. Tests ``drivers-table-*`` in ``tests/drivers.test`` refuse a
       garbled, short, falling or non-finite table on writing and on
       reading, ``drivers-deck-tables-checked-before-run`` checks the tables
       of a deck before ngspice starts, and ``drivers-table2d-beyond`` and
       ``drivers-log-errors-table`` fail a run whose input leaves its
       table.
   * - 19
     - The repeater expression over-predicts the simulated chain beyond the
       10% bound. sky130 inv_2 on 3 mm of met1 gives 432 ps against a 345 ps
       chain (+25%), ihp inv_1 on 3 mm of Metal2 +34%, and 6 of 8 cases miss.
       The chain was driven by an ideal ramp and ended on one unit cell, a
       slew of ln 4 times the time constant is 20% to 25% too slow for a line,
       and ``Ro`` at one slew misses cells whose chains run far from it.
     - serious
     - Simulate the chain in the form that the expression assumes, with an
       extra stage of size ``h`` before and after. The slew is ``kappa``
       times the Elmore constant, ``kappa`` fitted per cell on single stages
       at lengths that no chain uses, and ``b(s)`` and ``Ro(s)`` are taken at
       each stage's slew. The probe found all 65 chains within 7.4% and the
       chosen chain within 1.5% of its best neighbour (section 9).
     - Built, with the stage delay of case 20. The chains have the extra
       stages, ``kappa`` is fitted per cell (0.893 to 1.015 in the run at
       commit 718b8d9) and ``Ro(s)`` is taken at each stage's slew. 17 of the
       20 cases meet both bounds, and the other three stand in
       ``signoff/pending`` (case 21).


4. Findings of the Repeater Bench
=================================

The first runs of the repeater bench, on every case of both kits at both
corners, gave three more findings. They are the project's own, from the
bench's chains and the single-stage runs of ``fit_repeaters``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case (project's runs)
     - severity
     - fix
     - status
   * - 20
     - The expression of case 19 timed every inverter chain at one copy a
       stage 11% to 17% fast, on both kits, while the sized chains met the
       bound. At slow slews the characterised delay grows with load along a
       concave curve, and the straight line of the summary lies up to 25%
       under the table at the middle loads of these stages
       (sky130_fd_sc_hd__inv_2 at 358 ps and 36 fF: 177 ps in the table,
       132 ps on the line). The sized chains passed only because that error
       cancelled the resistive shielding of a strong driver behind a long
       segment.
     - serious
     - Time each stage from the cell's delay table at an effective
       capacitance (O'Brien and Savarino pi model of the copy's share of the
       segment, charge matched over the copy's output ramp) and add the
       Elmore lag of the far end. The slew keeps the summary's ``Ro(s)`` and
       ``kappa``.
     - Built. On the chains that the bench stored at commit 0636498, 17 of
       20 cases moved within 8.5% and the unit-size inverter chains from 11%
       to 17% fast to at most 8.2% fast. In the run at commit 718b8d9 the
       same 17 cases met both bounds, with a worst share of 0.89.
   * - 21
     - The neighbour with one segment (``k = 1``) of the sized unit
       inverter on 3 mm is timed 11% to 20% slow on its rising input edge,
       at both sky130A corners and at typ_1p20V_25C. Its falling edge and the
       chosen chains lie within 3.5%.
     - moderate
     - Not found yet. The segment's resistance (462 ohm on sky130A met3) is
       twice the driver's, so the far end's lag behind a fast near end is
       the first suspect.
     - Open. The three cases stand in ``signoff/pending`` with their
       measured shares (1.13 to 1.95 of the bound).
   * - 22
     - With the stage delay from the tables, ``Ro`` reaches the expression
       only through the slew, and ``fit_repeaters`` refits ``kappa`` on the
       same ``Ro``, so a wrong ``Ro`` is largely absorbed. Under the planted
       swap of inv_2 and inv_8 in the sign-off of the run at commit 718b8d9,
       ``kappa`` came out at 2.80 to 2.85 and 0.30 to 0.32, and the cells'
       own chains moved to 0.33 to 1.14 of the bound. The fault is caught
       through the swapped ``Co`` in the sized unit-inverter chains.
     - moderate
     - Check ``kappa`` of each cell against a band set by the line's own
       value (1.14 with no driver resistance) and the single-stage runs, or
       score the single-stage slews with a fixed ``kappa``.
     - Open. Named here and in the closing report of the repeater work.
