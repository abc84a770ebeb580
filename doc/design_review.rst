Design review
=============

The architecture was reviewed against the specification before any design work, by working
concrete cases through it by hand. Each fault below comes with its failing case, and the
architecture was changed before the circuits were drawn. A second reading of the architecture
and the specification gave four more cases, listed after the first ten.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Subtracting before rectifying ranks |F-T+v| with v the stage's offset: F-T from -7 to
       +1 mV reads "worse" for v = +3.5 mV.
     - serious
     - Rectify first: swap switches feed F and T straight or crossed into one stage, so its
       offset adds alike to both held values; the sign compares vop crossed against vop straight.
     - decision bench, crossing cases at tt (its 30 samples at three corners run in CI); it
       prints the stage offset of each sample beside its margin.
   * - 2
     - With a gain of 2, vcm = VDD/3 and vr = VDD/4 the comparator inputs reach 0.44 V at
       ss_cold and 0.76 V at ff_hot.
     - serious
     - Gain 1, vcm = VDD/3, vr = 0.3 VDD, output common mode within 20 mV.
     - search bench, cm_min_v and cm_max_v (rows comparator_cm_low and comparator_cm_high).
   * - 3
     - An lvt pair at VDD/2 into loads at VDD/3 goes into triode at ff_hot; a standard or pmos
       pair starves its tail at ss_cold.
     - serious
     - Folded stage: lvt nmos pair, pmos cascodes, res_high_po loads at vcm.
     - diffstage bench at the three corners (sat_margin_mv, gain_err_pct); the crossings run
       outside CI.
   * - 4
     - Open-loop output common mode: a 0.38 uA mismatch current into a 10 uA ladder moves it
       38 mV.
     - serious
     - vcm ladder of about 20 kOhm Thevenin; 20 mV budget in every sample.
     - diffstage bench (cm_err_mv); its 30-sample run at ss_cold and ff_hot comes later.
   * - 5
     - A half-phase gated with the clock level makes a pulse one clock-to-Q long at each edge,
       which shorts Cb at the end of its track.
     - serious
     - Half-phase flops on both edges; nothing is gated with the clock level; non-overlap in
       the phase drivers.
     - phases bench: kit flip-flops in place of the logic, rows phases_overlap and
       phases_outside at every corner (a drive's fall at ss_cold is on the pending list).
   * - 6
     - 14 frames a decision run and 90 runs exceed the CI time; a fault on decision_6mv reruns
       them all.
     - serious
     - Decision bench without the dac, from reset at the operating point, ten frames; faults
       only on short rows.
     - the CI run, with the CPU time of each bench in the README.
   * - 7
     - Resetting rd with the comparator input on it rails the OTA, and gate charge and unequal
       loads shift rd_b against rd_a.
     - serious
     - Separate read nodes rd_b and rd_a drawn alike, reset with the comparator isolated,
       which joins after the read.
     - decision cases of one step near +-100 mV; comp_offset at rd near vr + 10 mV and
       vr + 120 mV; the agreement bench comes with the model.
   * - 8
     - Tracking with 0.5 pF hold capacitors needs 100 uA in the stage; Ca's window opened at
       the sign strobe.
     - minor
     - 0.25-0.3 pF, 2(R_out + R_TG)C <= 10 ns at ss_cold; both windows open the same fixed
       delay after their edges.
     - rectifier bench (settled fraction at the window's end).
   * - 9
     - vr cannot recover to 0.1 mV within 20 ns of each read.
     - minor
     - Budget what enters the decision: vr at the strobe less vr at the end of auto-zero,
       <= 0.2 mV.
     - comp_offset bench, vr_step_mv.
   * - 10
     - At 1.62 V the ratiometric dac spans -115 to +108 mV, so some start-ups can't end within
       1 LSB of zero.
     - minor
     - "Within 1 LSB" is the code error against the code that minimises |F-T|.
     - search bench (code_error_lsb); the model bench at ss_cold comes with the model.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - Decision cases scaled to the corner's LSB apply 7.2 to 8.8 mV near 100 mV, and the cases
       across zero change |F-T| by 4 mV, so a 7 mV threshold error would pass unseen.
     - Every case changes |F-T| by exactly step_mv at the channel input, at every corner:
       -1 to 1 + step_mv across zero, 100 - step_mv to 100 near 100 mV, and their mirrors.
     - decision bench, min_change_mv.
   * - 2
     - Eight cases do not fit one calibration, which stops at its second "worse"; a stale sgn_b
       lets a case near -100 mV pass by 192 mV.
     - Two calibrations of four cases, ten frames. Each large "before" value lies on the side
       of sgn_b, which came from a sign of at least 94 mV; a frame the logic never ran counts as
       a wrong decision.
     - decision bench; row decision_sign_order counts the cases near +-100 mV whose sgn_b is
       not the sign of their "before" value. Across zero the 1 mV "before" value takes the sign
       comparator's reading of the frame before, which its residual offset can turn (nominal
       sample at ss_cold); the bench prints those as cross_sign_wrong.
   * - 3
     - Flops on one edge change only every 100 ns, so adjacent half-phase flops overlap by 50 ns
       and cannot each be a switch enable.
     - h[i] is high for halves i and i+1; the phase drivers decode half i as h[i] & ~h[i+1],
       which cannot glitch, and add the non-overlap. The enables are decoded, not flop outputs.
     - phases bench (rows phases_overlap and phases_outside).
   * - 4
     - The stage was budgeted for +-130 mV around VDD/2, but the symmetry row asks for 250 mV,
       where its common mode moves by 250 mV between the two signs; a bench that moves F and T
       symmetrically would not see it.
     - The rectifier bench holds T at VDD/2 and moves F by +-v; the stage's headroom is
       budgeted at 50 mV from triode for every stacked device with F at VDD/2 +- 250 mV through
       the swap, with each input device's body on its own source, cascoded tails and a 640/1 um
       pair (at 400/1 um the tail cascode had 40 mV at ss_cold).
     - rectifier bench; diffstage bench, row stage_headroom_250.

Repairs while the circuit was drawn and its threshold made trustworthy
----------------------------------------------------------------------

Each repair below has its record in Design failures (the section named) and the run that shows
it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - #
     - Fault
     - Repair
     - Shown by
   * - 1
     - The decision threshold moved by millivolts with simulator settings that should not matter
       (Benches, "Decision threshold that moved with the simulator settings").
     - Every bench at reltol = 1e-4 with device bypass, trtol 7 also where the logic is
       co-simulated, 100 GOhm node shunts.
     - ``make convergence``: the decision bench's held differences at these settings and with
       reltol and chgtol tightened by ten, three corners (table in Design failures).
   * - 2
     - comp_offset's bracket of +-4 mV pinned five samples at its edge.
     - +-16 mV successive approximation in one transient; a sample whose decision never turns
       prints no offset and fails its run.
     - comp_offset bench, 30 samples at tt in CI.
   * - 3
     - The phase drivers held 356 of the decision deck's 500 transistors; a decision run took
       193 s in CI against its 90 s budget, and the phases bench's operating point 1000 s at
       ss_cold.
     - One delay cell for each edge that hands a node over, each drive ending through one nor
       gate (202 transistors); Cb's and Ca's drive paths alike; node sets and 10 ns steps for the
       phases bench's operating point.
     - phases bench (phases_overlap, phases_outside at every corner); the README's CPU table.
   * - 4
     - The half-phase ring of kit flip-flops lost its token at ff_hot in the phases bench: a
       master latch's storage node and a floating keeper node of one size mis-shared charge at
       ngspice's default tolerances (Benches, "Half-phase ring lost its token at ff_hot").
     - The converged settings of repair 1, under which the latch holds; the ring clocked through
       a kit clock buffer, as a clock tree would.
     - phases bench at ff_hot (phases_overlap).
   * - 5
     - Extracted, the decision comparator called a 4 mV held difference "not worse" at ff_hot:
       strb_b, the preamp's and latch's shared inner drains, azd3 near inn, and azd, azi_b and
       cmpd_b near the floating inp coupled unequally (Comparator layout).
     - strb_b midway between o1 and o2, inner drains split, a vss shield between the drive bus
       and inn, inp's bus on metal 2 away from azd, the input gates' pmos gate vias outside the
       pair; the schematic's estimated wire loads removed.
     - decision bench on the extracted comparator; comp_alone (the comparator's own threshold)
       in signoff/comparator.toml, with the planted fault comparator_cross_diagonal that LVS
       refuses.
   * - 6
     - The dac read 29 LSB and 400 ns at ff, -40 C, 1.98 V: its static sweep took a false
       operating point from its PWL code sources (Bias and dac).
     - Plain dc sources for the static sweep; a sweep point whose code inputs are off their
       levels fails both figures.
     - dac bench at the crossings (datasheet, Crossings).
   * - 7
     - With nothing held the read nodes sit several millivolts above vr, and rd_a above rd_b.
     - Traced to the read switches' channel charge when they close (benches/read_offset.sp with
       the switches made ideal in a copy: Decision threshold, "Read nodes above vr with nothing
       held"); it acts alike on both reads except for rd_a - rd_b, which the error budget carried
       until repair 12.
     - read_offset bench, 30 samples at tt outside CI (datasheet, Mismatch).
   * - 8
     - A bias that never started voided its start-up run instead of failing it.
     - t_up in the startup bench's may_fail, so start_us reads the run's length; the planted
       fault bias_startup_pulldown (the start-up injector's drain on vbn) must fail bias_startup.
     - the fault check of signoff/nevtrim.toml in CI.
   * - 9
     - A calibration started a few microseconds after power-up decided wrong: vcm and vr settle
       through their decoupling, and the stage's current sources turn on slowly (The decision
       core is not ready for microseconds after power-up).
     - No circuit change; start waits 12 us after the supply passes 90% (datasheet, Start-up).
     - powerup bench from a supply at zero, rows powerup_decision and powerup_settling at three
       corners in CI.
   * - 10
     - comp_offset read thresholds millivolts apart at ff_hot: the decision latch stayed at its
       balance point for tens of ns when its input lay within about 1 mV of the trip, and fell
       either way (comp_offset spreads at ff_hot).
     - Breakpoints every 0.4 ns for 10 ns after each strobe in the comparator-offset bench. The
       rest of the spread is the comparator's: its preamp runs near triode at ff_hot and divides
       the latch offset by 0.82 (listed in signoff/pending, with the proposed fix).
     - comp_offset over 30 samples at ff_hot outside CI (datasheet, Mismatch); comparator_offset_sigma
       at tt in CI.
   * - 11
     - The decision bench's transient operating point took a fifth of each run's CPU, twice where
       the logic needed a second one (Benches, "A decision run takes three minutes").
     - The operating point over 8 us in place of 20 us, vr within 10 uV at ss_cold.
     - All 93 decision runs of the configuration before landing, and CI.
   * - 12
     - The read path's lean: with nothing held rd_a read 1.25 mV above rd_b at tt, and the read
       path's part of the threshold was -1.81 mV on average over 30 samples. The decision
       comparator's input joined rd_b and rd_a in different ways after their reads: carrying
       another charge, with its own two switches overlapping, and in auto-zero for one and open
       loop for the other (Decision threshold, "Read path leaning toward worse").
     - Both comparator inputs on one node, rdc, which rd_b and rd_a join through gates alike, one
       gate after each read, and leave while their capacitor is still read (reads mirrored: Cb in
       halves 2 to 6, Ca in halves 6 to 2); the comparator's auto-zero in halves 1 to 4 and
       compare from a delayed h5, so that its own switches move only on a read node that is done
       with.
     - read_offset at tt, ss_cold and ff_hot (+0.02, +0.13, -0.13 mV; with reltol and chgtol
       tightened by ten +0.01, +0.05, -0.04 mV) and the decision bench's held differences over 30
       samples at tt (theta mean -0.06 mV, sigma 0.35 mV), commit 644a75a, outside CI; the
       decision rows in CI.
   * - 13
     - The search bench's operating point: at tt and +70 mV a calibration took 782 s against a
       median of 97 s over ten offsets from -120 to +120 mV, in ngspice's default transient
       operating point, solved twice (Benches, "The search bench's operating point ran for minutes
       at some offsets").
     - The decision bench's operating point: the transient one straight away, 8 us in steps of
       10 ns, with node sets that start the bias and clear both output latches.
     - ``make search-sweep`` on commit d84f677: ten offsets at tt, the longest run 1.47 times the
       median (datasheet, Calibration over offset); the search rows at three corners in CI.
   * - 14
     - The trim code at a carry: trim leaves the span of the two codes by up to 3.0 LSB at tt
       and 4.9 LSB at ff_hot for 7 to 15 ns after a one-code step. The logic's code bits leave
       flops of one edge; the dac's switches take unbalanced charge from slow code edges against
       their local complements, skewed bits pass other codes, and on a binary carry the new
       branch sits at another tap (Bias and dac, "Trim node jumps at a code step").
     - The dac's tree in Gray order, each level switched by a Gray bit decoded inside the dac from
       the binary pins, through a glitch filter and true and complement drivers whose select
       lines move as mirror images through series resistors; nfets and pfets of equal gate area
       in the tree. Worst step 0.26, 0.27 and 0.28 LSB at tt, ss_cold and ff_hot (commit 9fa4be2).
     - carry bench at three corners (rows trim_glitch_lsb and trim_step_settle; datasheet, Trim
       node at a code step), converged with reltol and chgtol tightened by ten; dac bench.
   * - 15
     - The comparator at ff_hot, and the second round's finding 11: the latch's offset (a trip
       near 26 mV) reached the input divided by 0.82 x 8.8 at ff_hot, comp_offset read sigma 2.40
       mV there, and the 3 mV decision failed in nine samples of 30; a gain of 30 ahead of the
       latch would still have left 0.58 mV (Decision threshold, "The latch's offset reached the
       input through a gain of 7 at ff_hot").
     - Output offset storage between the preamp and the latch: 0.1 pF capacitors whose latch-side
       plates sit on a replica load's level in auto-zero, through lvt switches that open with az;
       cross-coupled preamp loads at 0.65 of the diode; a larger latch pair. The latch's own offset
       is divided by the gain ahead of it, not stored.
     - In CI, signoff/comparator.toml: comparator_latch_share (sigma at most 0.2 mV at tt),
       comparator_memory (every corner), comparator_own_offset_sigma, and the planted fault
       storage_switch_open that comparator_memory must catch. Outside CI, ``make mismatch``: the
       latch's share at three corners and five crossings, comp_offset and the decision at 3 mV
       over 30 samples (datasheet, Comparator offset and Mismatch).
   * - 16
     - ``make calibrate`` ran +37 mV at tt and nothing else.
     - OFFSET_MV, CORNER, VDD and TEMP, each checked before anything is simulated; the run prints
       the final code, the decisions, the code error and the supply current, and draws the
       calibration under build/.
     - tests/test_calibrate.py (good values, each bad kind, both edges of each range); the
       calibrations on commits 5eea1f4 and d84f677 named in the datasheet (One calibration by
       hand).
