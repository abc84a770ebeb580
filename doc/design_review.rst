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
