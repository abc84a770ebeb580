# Design failures

Each entry is a failure met while building Nevtrim: what was seen, why, and what was changed.

## Comparator

**Residual offset of 1 mV from the auto-zero switch.** A CMOS switch between the OTA output and
Caz left -0.4 to -1.4 mV on Caz when it opened, depending on the input level, because the nmos
channel charge dominates at low levels and the pmos conducts weakly there. Fix: an nmos-only
switch (0.9 V of overdrive at the highest input) with half-size dummies that turn on one gate
delay after it opens. The residual is under 0.2 mV at tt and ss_cold and 0.3 to 0.5 mV at ff_hot.

**Low OTA gain at ff_hot.** With an lvt pmos pair of L = 0.5 um the OTA's gain was 3 to 6 at
125 C, because the pair's output conductance dominates. Fix: L = 1 um (gain 9 to 13 at ff_hot,
24 to 34 elsewhere); the gain only divides the latch's offset, since the latch compares the OTA
output with the held node, which the auto-zero made equal.

**Comparator decided "worse" whatever its input.** The first latch sat straight on the OTA output
and on Caz. At the strobe its tail node jumped by about 1 V, and the input pair's gate
capacitance kicked the OTA output (about 20 fF) up by 0.4 V while Caz (0.2 pF) moved 60 mV, so
the latch always saw the output high. The first block checks had looked at the OTA output, never
at q for a negative input. Fix: a preamp with two alike diode-loaded outputs between the OTA
and the latch, so that the kick is common mode, and a weak latch tail. A check of q for inputs of
both signs at three levels and three corners now stands beside the offset search.

**Offset of 1.5 mV from a load on the OTA output.** A 60 fF capacitor on the OTA output, tried
against the kick, slowed its recovery (about 40 ns) from the charge that the input switch leaves
on the floating input in the gap between auto-zero and compare, and from the az switch's charge
on the output side. Fix: no capacitor there, and a second half-size dummy on the output side.

**Comparator decisions that depended on the time step.** The same comparator tripped at +0.9 mV
with a 1 ns maximum step and at -0.5 mV with 0.02 ns at ff_hot. ngspice's default charge
tolerance (10 fC) is far above the 0.1 fC that sets the residual offset. Fix, in the comparator's
own block checks: reltol = 1e-4 and chgtol = 1e-16; both steps then agree within 10 uV. The
decision, search and comp_offset benches kept ngspice's defaults until the settings described
under "Decision threshold that moved with the simulator settings".

**Bias diode too small for ss_cold.** A standard pfet of 2.5/2 um put the bias node 1.36 V below
the supply at ss_cold and pushed the bias block's sink near its knee. Fix: lvt pfets of 5/2 um
(diode) and 8/2 um (tail).

## Decision core

**"After" samples read 3.6% low for negative F-T.** In the first timing the sign comparator
strobed at the start of Ca's track window, so for F < T the swap turned from straight to crossed
just as Ca began to track, and the stage had to swing 200 mV while charging Ca. Cb never saw
that swing, since its swap was set a half-phase before its window. Cases near -100 mV then lost
2.5 mV of margin. Fix: the sign comparator auto-zeroes in ph1 and ph2 hi, compares in ph2 lo and
strobes at the start of ph3, so that each hold capacitor's reset half-phase is the one in which
the swap takes its orientation. The margins of the two signs now agree within 0.4 mV.

**Straight and crossed swap switches on together for 0.4 ns at ss_cold.** The swap select can
change twice within a few ns at the start of ph3 (the half-phase decode hands over, then the new
sign arrives), and an AND with a delayed copy passes a second edge that arrives while the delay
line still holds the first. Fix: a cross-coupled drive in which each side rises only after the
other has fallen and two delay cells have seen it.

**Comparator input charge-sharing from the operating point.** The decision comparator's input
node keeps the level of its last connection and shares charge with rd_b when auto-zero starts
(about 6% of the difference). From the operating point that node sat near 0.9 V and added 20 mV
to rd_b in the first frame of a bench. In the loop the error is k (rd_b - rd_a of the frame
before), up to 0.5 mV after a reverted step. Benches therefore start from a frame that leaves
the node as the loop would: the decision bench's sign frame, and a first frame in comp_offset.

**Supply current over budget at ff_hot.** The PTAT-like bias current rises to 7.6 uA at ff_hot
and the difference stage draws 112 uA there, so calibration takes 206 uA at ff_hot (140 uA at
tt, the only corner at which the specification bounds it).

## Bias and dac

**Start-up left on.** x stayed at 1.25 V and the output read 6.1 uA at tt, because the start-up
pull-up (0.42/20 um, gate at vss) sourced more than the 4/1 um pull-down could sink. Fix: the
pull-up's gate goes to vbn, so it fades once the core runs, and the pull-down is 8/1 um.

**Start-up held the core low at ss_cold.** The injector ran from vbp into vbn, but in operation
vbp sits below vbn (0.43 against 0.62 V at ss_cold), so it held the core near 0.2 uA. Fix: the
injector pulls vbp to vss.

**Ringing in the start-up bench.** After the 0.1 us ramp at ff_hot the current alternated
between 6.3 and 8.0 uA on successive time points: trapezoidal integration ringing in the ammeter
branch. Fix: method = gear in that bench.

**DAC settling too slow.** One-LSB steps took 81 ns at tt and 94 ns at ss_cold, because every
tree node moves one LSB and that charge comes through the string's 40 kOhm Thevenin resistance.
Fix: 11 pF MIM capacitors at the two ends of the tap section and wider switches; settling is now
19 ns at tt and 37 ns at ss_cold.

**DAC current over budget at ff_hot.** The code inverters' pfets (L = 0.15 um) leaked 0.6 uA
each at 125 C. Fix: L = 0.35 um.

**INL read too high.** With ngspice's default reltol of 1e-3 (0.11 LSB on 0.9 V) the dac bench
read 0.034 LSB against 0.006 LSB at 0.1 ns steps. Fix: reltol = 1e-4 in that bench.

**DAC read 29 LSB and 400 ns at ff, -40 C, 1.98 V.** The crossings run gave an INL of 29.1 LSB
and a settling time equal to the bench's whole 400 ns window at ff_cold_high, and at most 0.17 LSB
and 36 ns elsewhere. The circuit was not at fault: for codes 9, 21, 25 and 29 the static sweep's
operating point left the dac's code inputs at 0 V and trim at the code-0 tap. At that corner Newton
and source stepping failed for some codes, and ngspice's fallback, a transient operating point,
takes each PWL code source at its time-0 value (0 V) rather than the dc value that the sweep had
set on it; the wrong static value then also failed those codes' settling. Fix, in the dac bench:
the sweep sets plain dc sources in series with the PWL sources, which keep 0 V until the
transient, so that every kind of operating point sees the same levels, and a sweep point whose
code inputs are more than 10 mV off their levels fails both figures. With the same circuit the
bench reads 0.119 LSB and 15.4 ns at ff_cold_high and at most 0.161 LSB and 37.6 ns over tt,
ss_cold, ff_hot and the five crossings (dac bench, nominal sample, commit fe31240).

**Trim node jumps at a code step.** In the carry bench (benches/carry.sp: the dac driven by the
co-simulated search logic through three calibrations, 0.2 pF on trim) the trim node left the span
between the old and the new code's settled values by up to 3.00 LSB at tt, 1.29 LSB at ss_cold and
4.87 LSB at ff_hot, for 7 to 15 ns, after steps of one code (nominal sample, commit 382804f). The
search logic is not the cause: code[4:0] comes straight from flops clocked on one edge (code[4]
through one inverter). The bits reached the dac apart because each pin's driver (a kit inv_1 in the
co-simulation bridge, a flop's output stage) saw a different load, 0.3 pF of gates on code[0]
against about 40 fF on code[4], and rises slower than it falls: at tt a 16 -> 15 step passed codes
0, 8, 12 and 14 within 1 ns. Three effects added up in the dac. A slow code edge against the dac's
own fast complement turned each pair of switches off and on at different times, so their channel
charge reached trim unbalanced: 16 -> 17, which moves only code[0], jumped 1.8 LSB at tt and 4.9 LSB
at ff_hot. Skewed bits passed intermediate codes on a carry. And on a binary carry the newly
selected branch of the tree sat at another tap (at 24 -> 23 the branch for 23 held tap 16), and its
charge was shared with trim.

Trials, on hand copies of the carry deck outside signoff, at tt unless named. Ideal simultaneous code edges of 0.1 ns: 1.30 LSB
(24 -> 23). Ideal simultaneous true and complement edges at every switch: 0.84 LSB. A binary tree
with 1.5/0.35 um pfets at every level and ideal complements of each pin: 0.53 LSB, left by the
carries. A Gray-ordered tree (leaf j at the tap of the code whose Gray code is j, a level for each
Gray bit) with ideal drive: 0.71 LSB, 0.17 LSB with 1.5/0.35 um pfets in the top two levels. The
same tree driven by kit buf_4 and inv_4 cells one stage apart: 1.9 LSB. 1 pF added on trim: 0.49 LSB
but 46 ns to settle. With a Gray decode inside the dac (xor of neighbouring code pins, no filter)
and an inverter pair for each select: 0.98 to 1.18 LSB, because at a carry the decode passed a far
code while the code pins crossed VDD/2 apart; a 40 kOhm, 40 fF filter on each Gray bit removed it.
Fast select drivers then left 1.0 LSB where the true and the complement line of the top level
crossed about 60 ps apart with edges of about 0.1 ns; series resistors on the select lines brought
that to 0.41 LSB. With the tree's pfets at 4/0.35 um and nfets at 2/0.15 um the steps jumped up to
1.0 LSB at tt and 2.4 LSB at ff_hot: a level that hands over is open on both sides for a moment,
and the released charge (the pfet's larger than the nfet's) reaches trim from any level. pfets of
0.86/0.35 um (the nfet's gate area) brought every corner under 0.15 LSB, but the top codes took
73 ns to settle at ss_cold; 5/0.15 and 2.14/0.35 um (equal areas, both wider) settle in 31 ns.
With two inverters on each pin, a pass-gate xor and two inverters after the filter, ngspice's
Newton iteration failed at 2 of the 32 static codes at ss_cold, and in the dac bench a transient
fallback did not end within 15 minutes. A single aoi22 decode and one inverter after the filter
converge at all 32 codes at tt, ss_cold and ff_hot (a static sweep driven by kit buffers; the dac
bench's own sweep still takes three of its ss_cold points from the transient fallback, with its
code inputs on their levels). A weak cross-coupled pair on the two polarities of each select
driver gave 0.24 LSB at ff_hot but brought the Newton failures back (the dac bench's fallback at
ss_cold ran past 11 minutes); it was left out, and the split's pass gate was made smaller than
its inverter (0.42/0.64 um against 1/1.5 um, from 0.65/1.0 against 0.65/2.0 um), which took
ff_hot from 0.51 to 0.28 LSB.

Fix (commit 9fa4be2): the Gray-ordered tree with 5/0.15 and 2.14/0.35 um switches at every level;
on each code pin one small inverter; for each Gray bit an aoi22 xnor of neighbouring pins, 20 kOhm
and 40 fF, an inverter, an inverter and a pass gate for the two polarities, and a driver for each
select line through 12 to 62 kOhm of res_high_po. The code pins stay binary, so the logic, the
bridge and the model are unchanged. Worst step 0.26, 0.27 and 0.28 LSB at tt, ss_cold and ff_hot,
settling to 0.1 LSB within 13.3, 30.1 and 14.3 ns; 0.250, 0.272 and 0.282 LSB with reltol and
chgtol tightened by ten. A deglitching hold switch at trim was not taken: it must open before the
code moves and close after the tree has settled, and the present logic gives no signal that leads
the code (the code changes at a rising clock edge, with the half-phase enables of that edge); it
would also add its own charge at trim and a switch in series with the sensor.

## Difference stage and rectifier

**Asymmetry of 3.5 mV at +-250 mV.** The two sources of the degenerated pair sit 200 mV apart and
both move 250 mV with the input common mode, so body effect changed the gain between the two
signs. Fix: each input device's body on its own source, in an isolated p-well.

**Asymmetry up to 3.5 mV at 250 mV, sign changing with corner.** The split tails' currents
changed with their drain voltage, and the starved low side passed them on unequally. Fix: an
lvt cascode on every nfet sink.

**Tail cascode 40 mV from triode at ss_cold with F at VDD/2 - 250 mV.** With the swap crossed,
the stage's low input sits at 0.56 V and its starved input device carries 0.7 uA, which left its
source at 0.19 V: too low for the lvt cascode (vdsat 35 mV) and the L = 8 um sink (58 mV) with
50 mV of margin each, and moving the cascode bias could only share the shortfall. Fix: the pair
widened from 400/1 to 640/1 um in the same 20/1 um fingers; in deep weak inversion that lowers its
vgs by about n vt ln(1.6), raising the source by 13 mV. The least margin at +-250 mV is now
53.7 mV at ss_cold (row stage_headroom_250), and the rectifier's asymmetry at 250 mV fell from 2.0
to 0.8 mV there. 720/1 gave more margin but 1.8 mV of asymmetry at ss_cold, where Cb still moves
in the last 10 ns of its track window.

**Output common mode 15 to 50 mV off.** Mirror ratios built from different finger widths (the
kit's threshold depends on width) and unequal drain voltages. Fix: one finger geometry per
device type and a replica cascode in the pfet reference.

**Asymmetry of 3.1 mV at 250 mV at ss_cold.** The low-side tail ran out of headroom at 0.56 V in,
and signal kicked the slow bias lines. Fix: the pair widened from 200/1 to 400/1 um and the level
shift raised from 12.5 to 15 uA, giving 1.7 mV. An RC filter on the tail gates made it worse and
was removed.

**Headroom short at two crossings (open).** Rows stage_headroom and stage_headroom_250 read
46.5 and 43.9 mV at ss, 125 C, 1.62 V, and stage_headroom_250 40.8 mV at ss, -40 C, 1.62 V with
resistors and capacitors low, against 50 mV (diffstage bench, nominal sample, with every sweep
point converged: see "Difference-stage bench not converged at ss_cold" below). At ss_hot every
L = 8 um nfet sink is short: its vdsat is 112 mV at 125 C (64 mV at -40 C), and the lvt cascodes
on nb hold its drain at 160 mV. At ss_cold_passives_low the short
device is the tail cascode under the low input (F at VDD/2 - 250 mV, swap crossed): the starved
input device leaves its source at 193 mV, and the sink (vdsat 64 mV) and the cascode (vdsat
36 mV) need 200 mV for 50 mV each, so no cascode bias alone can meet both. Trials on copies of the
netlist, same bench:
- every cascode 1.25 times as wide, pair 960/1 um: the sinks get 56 mV at ss_hot (n kT/q ln 1.25
  more drain voltage, 1.7 times as much at 125 C as at -40 C), but the tail cascode falls to
  46.8 mV at ss_cold_passives_low, since the same drain voltage comes off it;
- pair 960/1 um (12 mV more on the starved source), tail cascodes 1.1 times, the others 1.25:
  48.5 mV at ss_hot and 50.1 mV at ss_cold_passives_low;
- pair 960/1 um with every sink and cascode twice as wide (same finger sizes): at least 58.9 mV at
  tt, ss_cold, ff_hot and the five crossings (iteration limits raised), but the rectifier's
  asymmetry at 250 mV rose from 0.67 to 6.65 mV at ss_cold (rectifier bench), as the 720/1 um
  pair above had warned;
- pair kept, sinks three times and every cascode 2.5 times as wide (same fingers), bench
  converged: at least 54.7 mV at tt, ss_cold, ff_hot and the five crossings (59.9 and 54.7 mV at
  ss_cold_passives_low, 60.6 and 58.3 mV at ss_hot), gain error at most 6.0%, common mode within
  2.9 mV, about 0.3 uA more current; but the rectifier's asymmetry at 250 mV rose from 0.67 to
  1.79 mV at ss_cold (rectifier bench), near its 2 mV row. Tail cascodes narrower than the
  others leave the tail sinks short again (49 mV at ss_hot at 2 times, 38 mV at 1.5 times);
- sinks three times as wide and every cascode 1.5 times, its body on its source (isolated
  p-well): 61.1 and 58.3 mV at ss_hot, 62.5 and 52.2 mV at ss_cold_passives_low, 65.0 and
  62.7 mV at ss_cold; the rectifier's asymmetry 1.72 mV at ss_cold, with Cb's tracking ratio at
  0.993 where it was 1. The sinks three times as wide with the cascodes as they are gave
  1.62 mV with Cb fully tracked: the wider sinks raise the asymmetry, not the cascodes' drain
  area; nb carries three times the gate area then, and a slow bias line that the signal kicks
  has made this asymmetry before (above), but that is not yet shown;
- pair 1280/1 um: the bench did not finish at tt (stopped after 10 minutes);
- tails without cascodes: output common mode 19 to 27 mV off, stage asymmetry 3.7 mV.
Lower sink vdsat (wider sinks, with wider cascodes to keep their drains up) is the way that keeps
the pair; what it costs in the rectifier's symmetry (1.6 to 1.8 mV at ss_cold against 0.67 mV)
has to be understood and won back, and checked on the rectifier at every corner and on the
decision rows, before it goes in. Not changed; the rows stay open in signoff/pending. The stage also draws 75 uA at tt
against its 60 uA budget (idd_ua, same bench), before any of these trials.

**One mismatch sample of the rectifier at 2.13 mV (open).** Over 30 samples at ss_cold and 30 at
ff_hot (`make mismatch`, rectifier group, commit 43587f8, schematic) the rectifier's symmetry
reads at most 0.51 mV at ff_hot, but 2.13 mV in sample 24 at ss_cold, all of it at 250 mV, where
the read slope has fallen to 0.70 (the stage and the hold path compress there). The figure holds
when the bench is tightened: 2.27 mV with reltol 1e-5 and chgtol 1e-15, 2.20 mV with the time
step held under 0.05 ns in place of 0.2 ns (the same deck run by hand, 2026-12-21). So it is the
circuit's: the two paths differ by about 1.5 mV at the read node at 250 mV in that draw. The
specification's row is met at every corner on the nominal sample (0.91 mV at most in CI); the
locked row has no mismatch samples, and this is the project's own 30-sample check. Not changed:
the stage's wider sinks that the crossings want raise this asymmetry further (above).

## Benches

**A bias that never started voided the start-up run.** With the start-up injector's drain on vbn
(the planted fault tests/faults/bias_startup_pulldown.patch) the core stays at zero current, the
measure t_up finds no crossing, and signoff voided both runs for a failed measure that start_us
uses, so the fault read as a crash, not a miss. Fix: t_up in the startup bench's may_fail, so
start_us reads the run's length after the 90% point as the bench describes: 10.0 to 20.0 us
under the fault at tt, ss_cold and ff_hot, against at most 0.17 us without it (spec check,
bias_startup alone, commit fe31240).

**Difference-stage bench not converged at ss_cold.** At ss_cold the bench's dc sweep fell back
to transient operating points (14 times), and these had not settled: along the sweep the stage's
supply current read 51.13 uA at the points that converged and anything from 34 to 71 uA at the
others, and small resizings of the stage gave single sweep points with vcm 110 mV low, output
common-mode errors of 100 mV and more, and negative margins. Raising the iteration limits (itl1,
itl2 to 1000) or turning gmin stepping back on left fallbacks; with device bypass off every point
of every corner converged. Fix: .option bypass=0 in the diffstage bench, at about the same CPU
(2.9 to 6.8 s a corner through signoff sim, against 2.7 to 7.8 s). The figures that were judged
before move by less than 0.05 mV (margins and common mode) and 0.1 points of gain error; idd_ua
at ff_cold_high, which had come from such a point, reads 76.7 uA where it read 71.4 uA.

**comp_offset's bracket of +-4 mV pinned samples at its edge.** At ngspice's default tolerances
five of 30 samples at tt read +-3.9 mV, the edge of the five-step bisection, whose thresholds
lay beyond it; each bisection step was also a run of its own, with its own operating point. Fix:
a bracket of +-16 mV, bisected by successive approximation within one transient (seven frames
after a settling one, 0.125 mV resolution), and a sample whose seven decisions all agree prints
no offset. Samples 1 to 3 at tt read -1.125, -0.875 and -1.375 mV, where the five separate runs
had read -0.875, -1.125 and -1.625 mV: two resolution steps apart at most, the carried history
of the frames before.

**Half-phase ring broke at ff_hot in the phases bench.** With the 1 ns clock edge fed straight to
the kit flip-flops, h6 took the new value of h4 at the same edge (a hold failure) and the ring
carried two tokens. Fix: the bench clocks the ring through a kit clock buffer, as a clock tree
would.

**Half-phase ring lost its token at ff_hot in the phases bench, with the whole core loaded.** At
325.6 ns the master latch of the kit dfrtp_1 making h4 flipped at a clock edge with its data low:
its storage node fell from 1.95 V to 0.59 V while the floating node between its clocked keeper
transistors rose from 0 to 0.39 V. The kit's cell netlists carry no junction or wiring
capacitance, so the two nodes are of a size, and ngspice's default tolerances took steps of up to
0.12 ns across the 0.25 ns clock edge, which mis-shares the charge. With a 20 ps maximum step, or
with reltol = 1e-4, the latch holds. Fix: the settings below, under which phases_overlap holds at
every corner.

**Read drive of Cb falls 2.01 ns after the clock edge at ss_cold.** Under the converged settings
rdb's gate drive crosses 0.1 VDD 18 ps past the 2 ns that the phases_outside row allows after each
half-phase ends (the row counts from the start of the bench clock's 1 ns edge, and includes the
bench's clock buffer and the kit flip-flop). The path is a dfrtp_1, the or3_1 decode (h6 on its
fastest pin) and the non-overlap and2_2; or3_2 and or3_4 are slower. Fix: the phase drivers of
commits 6d20cc9 and 40e0ad2 end every rectifier switch drive through one nor gate on the undelayed h
that starts the next half-phase, with nothing after it but the tg; rd_b's read ends on h0. The
latest fall at ss_cold is now 1.80 ns after the edge starts (the decision strobe), rdb's 1.62 ns,
and phases_outside reads 0 at tt, ss_cold and ff_hot (phases bench, commit 40e0ad2).

**Non-overlap gaps under the planned 1 ns.** The phases bench's least gap between two switch drives
that share a node was 0.50 ns at tt, 0.14 ns at ss_cold (Cb track to Cb read: the track drive's
decode passes two and2b_1 cells and the and2_2) and 0.10 ns at ff_hot (the swap pair), on commit
62bc59f. With the drivers of commit 40e0ad2 (one clkdlybuf4s50_1 a hand-over, falls through one nor
gate) the least gap between the tg drives other than the swap pair is 0.31 ns at tt, 0.60 ns at
ss_cold and 0.21 ns at ff_hot (phases bench, commit 40e0ad2). Two clkdlybuf4s50_1 a hand-over gave
1.12 to 1.44 ns at ss_cold in a trial deck (the phases bench's ring driving the phase drivers and
the rectifier alone), but a decision run at tt then took 91 s against 66 s for one cell (same
machine and load): the chained delay cells add time points, not only transistors, and CI's budget
can't take it. No two drives overlap at any corner; the plan's 1 ns is open, in signoff/pending.

**Swap drives 0.04 to 0.15 ns apart when the sign turns.** In frames whose sign differs from the
frame before, the swap select goes crossed at the ph3 edge (the half-3 term ends) and back to
straight when the sign comparator decides, 0.85 ns after its strobe at tt, 1.7 ns at ss_cold and
0.78 ns at ff_hot. When the decision lands just as the lock releases the crossed side, that side's
drive starts to rise and is pulled back: it peaks at 0.93 to 1.01 V at tt, 1.34 to 1.36 V at ss_cold
and 1.53 to 1.55 V at ff_hot, and the straight drive rises 0.08, 0.15 and 0.04 ns after it has
fallen back through 0.1 VDD (phases bench, commit 40e0ad2). The delay cell in the lock swallows so
short a pulse, so the lock does not hold the straight side back. The drivers of commit 62bc59f, with
two dlygate4sd3_1 in each lock, met the same race at ff_hot (0.10 ns). A latch in each lock (an
a21oi that catches the other side's drive and holds until the delay cell has seen it) did not help
at tt: there the pulse stayed at 0.70 V, under the latch's threshold, and the gap was 0.06 ns (trial
deck of the phases bench). The pulse falls in Ca's reset half, before Ca tracks, and the decision
bench's margins hold ("Held difference 0.4 mV toward worse at ff_hot", below). A fix needs the
select to wait for the comparator's decision, which the comparator does not signal; open, with the 1
ns plan above.

**Held difference 0.4 mV toward "worse" at ff_hot with the lean phase drivers.** The first cut of
the one-delay drivers (commit 6d20cc9) moved every case's rd_a - rd_b at ff_hot by +0.3 to +0.5 mV
against commit 55e3682 (nominal sample: margin 3.76 against 4.09 mV; sample 1: 3.75 against 4.14
mV), while tt and ss_cold moved by 0.2 mV or less, either way. Cb's and Ca's paths had stopped being
alike in two places: rd_b's reset switch had a nor2_1 and an inv_1 of its own, while rd_a's reset
shared Ca's track drive (a nor2_1 with an inv_2, loaded by both switches), and Cb's track drive was
a nor3_1 (with the sign-frame input) where Ca's was a nor2_1. The charge a switch leaves on a 27 fF
read node or a 0.26 pF hold capacitor depends on how its two gates turn off; making the two paths
alike removed the shift. Fix (commit 40e0ad2): rd_a's reset has its own nor2_1 and inv_1, as rd_b's
has, and Ca's track drive is a nor3_1 with its third input tied low; the ff_hot nominal margin is
4.26 mV (cases 6.03 4.27 5.40 6.31 5.90 4.26 5.56 6.37), against 4.09 mV with the drivers of commit
55e3682 (6.04 4.09 5.40 6.24 6.07 4.14 5.49 6.60).

**Decision threshold that moved with the simulator settings.** The decision bench's held
difference rd_a - rd_b moved by up to 1.5 mV between settings that should not matter, and
comp_offset (which has no XSPICE device, so ngspice keeps trtol at 7 there while it lowers it to 1
in the decks with the co-simulated logic) put some samples' thresholds several millivolts from
where the decision bench found them. Cause: the residual offset is set by charges of about 0.1 fC
on nodes of tens of fF, and both ngspice's Newton tolerance and its truncation-error tolerance
(trtol times reltol) reach that. Runs of the decision bench at tt, nominal sample, step_mv = 6,
on the schematic, each case's rd_a - rd_b in mV signed toward the right decision (CPU time from
runs that shared the machine with up to six others, so good to about a factor of 1.5):

| settings | cases 1 to 8 | CPU |
|---|---|---|
| ngspice defaults (reltol 1e-3, trtol 1 with XSPICE) | 5.65 4.25 5.35 5.95 5.75 4.40 5.41 6.22 | 200 s |
| reltol 1e-3, trtol 7 | 5.78 5.95 5.57 5.26 7.24 6.64 5.69 5.44 | 104 s |
| defaults, bypass | 5.90 4.68 5.13 5.39 5.87 5.03 5.89 5.87 | 152 s |
| reltol 3e-4, trtol 7, bypass | 5.61 4.48 5.33 4.98 5.72 5.46 5.19 7.19 | 106 s |
| reltol 2e-4, trtol 7, bypass | 5.58 3.81 5.14 6.70 5.76 3.71 4.69 5.99 | 132 s |
| reltol 1e-4, trtol 7, chgtol 1e-13, bypass | 4.10 5.11 4.64 5.98 6.13 4.82 5.95 9.84 | 95 s |
| reltol 1e-4, trtol 7 | 5.78 4.23 5.32 6.26 5.72 4.29 5.38 6.33 | 243 s |
| reltol 1e-4, trtol 7, bypass | 5.67 4.32 5.25 6.34 5.66 4.31 5.19 6.29 | 146 s |
| reltol 1e-4, trtol 1 | 5.69 4.33 5.25 6.20 5.69 4.33 5.21 6.32 | 447 s |
| reltol 1e-4, trtol 7, chgtol 1e-16 | 5.69 4.33 5.26 6.19 5.69 4.33 5.22 6.32 | 712 s |

Only reltol = 1e-4 brings every case within 0.15 mV of the strictest runs; trtol 7 with bypass
is the cheapest of those. Runs at reltol = 1e-5 and chgtol = 1e-15 can stop with "timestep too
small" at internal nodes of the kit's and2b_1 cells (the series node of its NAND, which floats
when both transistors are off, or the output of its input inverter), which carry no wiring
capacitance in the kit's netlist. With the node shunt at 100 GOhm in place of 1 TOhm such a run
at tt finished (cases 5.85 4.23 5.18 6.23 5.74 4.29 5.18 6.36 mV, within 0.1 mV of the same
deck at reltol = 1e-4, with the 400/1 um stage pair), where it had stopped at 1 TOhm. Fix: every
bench runs at reltol = 1e-4 with bypass and rshunt = 1e11, and with trtol at 7 also where the
logic is co-simulated (signoff/nevtrim.toml, [spice]). `make convergence` runs the decision bench at these settings and
with reltol and chgtol tightened by ten (and no bypass) at each corner; its table is below.

Record of `make convergence` on commit 5a4674b (extracted comparator, the phase drivers of one
delay cell a hand-over, nominal sample, step_mv = 6): rd_a - rd_b of cases 1 to 8 in mV, and the
decision threshold theta at the channel input that the cases near +-100 mV give (nevtrim.threshold;
negative leans toward "worse"). The tightened runs drop bypass too. Wall time of one run, single-threaded
beside up to six other runs: 85 to 92 s at the CI settings, 397 to 442 s tightened.

| corner | settings | cases 1 to 8 | theta (mV) | largest change |
|---|---|---|---|---|
| tt | CI | 6.94 3.58 5.44 6.69 6.77 3.56 5.47 6.82 | -1.891 | |
| tt | tightened | 6.95 3.56 5.41 6.66 6.84 3.63 5.44 6.77 | -1.890 | 0.07 mV (case 5); theta 0.001 mV |
| ss_cold | CI | 6.50 3.70 5.69 6.02 6.38 3.84 7.44 7.80 | -1.571 | |
| ss_cold | tightened | 6.56 3.64 5.73 6.08 6.38 3.81 7.41 7.85 | -1.616 | 0.06 mV (case 1); theta 0.045 mV |
| ff_hot | CI | 6.44 3.88 5.95 6.50 6.54 3.92 5.84 6.51 | -1.495 | |
| ff_hot | tightened | 6.43 3.84 5.99 6.35 6.34 3.89 5.97 6.46 | -1.473 | 0.20 mV (case 5); theta 0.023 mV |

At every corner the threshold moves by less than 0.05 mV and no case by more than 0.2 mV when
reltol and chgtol are tightened by ten, and every run decides every case right. An earlier record
of this target (schematic comparator, the phase drivers of two delay cells a hand-over) stopped at
tt with "timestep too small" at an internal node of a kit and2b_1 cell; the present drivers hold
no and2b_1, and all six runs finished.

Record of `make convergence` on commit 5908bfb (the same circuit, the decision bench's operating
point over 8 us; run 2026-12-21 beside one other worker):

| corner | settings | cases 1 to 8 | theta (mV) | largest change |
|---|---|---|---|---|
| tt | CI | 6.97 3.54 5.36 6.69 6.98 3.56 5.40 6.77 | -1.950 | |
| tt | tightened | 6.95 3.56 5.41 6.66 6.84 3.63 5.43 6.76 | -1.890 | 0.13 mV (case 5); theta 0.059 mV |
| ss_cold | CI | 6.50 3.68 5.64 6.05 6.35 3.87 7.43 7.79 | -1.557 | |
| ss_cold | tightened | 6.56 3.64 5.73 6.08 6.38 3.80 7.41 7.85 | -1.618 | 0.09 mV (case 3); theta 0.061 mV |
| ff_hot | CI | 6.38 3.93 5.81 6.44 6.35 3.92 5.97 6.47 | -1.421 | |
| ff_hot | tightened | 6.08 4.00 6.06 6.33 6.33 3.89 5.97 6.45 | -1.334 | 0.30 mV (case 1); theta 0.087 mV |

The threshold still moves by less than 0.1 mV at every corner. One case now moves by more than
0.2 mV: case 1 at ff_hot, the first decision after the sign frame, by 0.30 mV; the tightened run
at ff_hot itself gave 6.43 mV there over a 20 us operating point, so that case carries some of
the state that the operating point leaves on floating nodes. Every run decided every case right.

**Operating points with the kit cells at mid-rail.** Under the converged settings one decision run
at ss_cold (sample 17) called five of eight cases wrong, with a stage offset of -15.6 mV, and one
comp_offset run at tt (sample 20) never changed its decision, with vr at 0.91 V instead of
0.54 V. In both, the direct Newton solution of the operating point failed, dynamic gmin stepping
failed, and true gmin stepping converged to a solution drawing 142 to 177 mA, with the phase
drivers' outputs near 0.85 V: a metastable equilibrium of the kit cells' cross-coupled gates,
from which the transient never fully recovered (vcm and vr kept rising). At reltol = 1e-3, or
without device bypass, the same samples found the right point. Fix: gminsteps = 0, so that source
stepping and, where it fails, ngspice's transient operating point bring the supplies up as a
power-up does. Both samples then start with vr at its ladder value: sample 17 at ss_cold decides
every case with 4.25 mV to spare, and sample 20's threshold reads -0.88 mV.

**Transient operating points that failed or left the bias off.** In the CI run of 2026-12-21 on
commit 65cc5c6 four decision runs gave no value (samples 14 and 29 at tt, 3 and 21 at ff_hot) and
one comp_offset run (sample 22 at tt) was still running after 30 minutes. In every run the direct
Newton solution and source stepping fail, and ngspice falls back to its transient operating point,
which steps the supplies from zero with every node at 0 V; in those samples it stopped with
"timestep too small" at the swap drive's output swc. With the supplies ramped over 100 ns in its
place, samples 14 and 29 at tt ended a 15 us transient operating point with the beta multiplier
in its zero-current state (vbn 61 mV) and vcm at 82 mV, and then decided five of eight cases
wrong. Fix: node sets on the bias and the difference stage's bias nodes (vbn, vbp, the start-up
node, vcm, vr, ib_dif, nb, pb, vpc) at their working values, and the transient operating point
straight away (10 us in steps of 100 ns), skipping the two methods that fail in every run. The
five decision runs then decide every case: samples 14 and 29 at tt with 4.65 and 4.68 mV to
spare, 3 and 21 at ff_hot with 4.27 and 3.60 mV, and sample 1 at tt with 4.29 mV where
it had 4.31 mV, sample 17 at ss_cold with 4.26 mV where it had 4.25 mV. In the CI run of 2026-12-21 on commit
6f18c27, five more decision runs at tt (samples 2, 13, 18, 20 and 21) gave no value: where the
co-simulated logic's outputs change after the first operating point, ngspice solves a second
one, and that second transient operating point stopped with "timestep too small" at the stage's
node tnb. Fix: steps of 10 ns in the decision bench's transient operating point, which then
needs no second one; those five samples and sample 1 at each corner decide every case (least
margin 3.93 mV, sample 2 at tt). comp_offset, which holds no event-driven device, solves one
operating point, and all of its 30 runs in that CI run gave a value. With the comparator extracted (CI run of
2026-12-21 on commit 37cb536) the second operating point still came in most runs at ff_hot, and
failed once (sample 23): the logic's inputs worse and sgn read the comparators' output latches,
which the operating point leaves in either state. Fix: node sets that also clear both output
latches (q low, qb high), as the logic's reset expects; the failing samples then solve one
operating point or two, all successfully.

**Second operating point failed in one ff_hot sample on the drawn comparator.** With the
comparator as drawn in commit a6d8e80, the decision bench's sample 20 at ff_hot gave no value: the
second transient operating point, which ngspice solves when the co-simulated logic's outputs change
after the first, stopped with "timestep too small" in the sign comparator (13 of the other 30 runs
at ff_hot also needed a second one, and solved it). A dac_bridge that puts undefined logic outputs
at the reset level in place of mid-rail changed nothing. Bringing the supplies up over 20 us in
place of 10 us (steps of 10 ns) solved sample 20 with one operating point (every case right,
margin 3.76 mV); samples 2, 7, 9, 26, 27 and 28, rerun by hand with signoff's ngspice settings,
decided every case with margins within 0.12 mV of their 10 us runs (2.99 against 3.11 mV for sample
2, the largest move), three of them through a second operating point that solved. Fix: the 20 us
ramp in the decision bench. All 93 decision runs of the configuration (signoff sim, commit
81d0959, 2026-12-21) then solved their operating points, 21 of them through a second one, and
decided every case: least margin 3.15 mV at tt, 3.29 mV at ss_cold and 2.93 mV at ff_hot over 30
samples each.

**The decision core is not ready for microseconds after power-up.** With the supplies ramped from
zero in 20 ns at the start of the decision bench (tt, sample 1), vcm and vr rise with a time
constant of about 0.5 us through the reference ladder and its decoupling (vcm 0.29 V at 300 ns and
0.49 V at 800 ns, against 0.595 V), and the difference stage's bias node nb charges the gates of
its long current sources, some 50 pF, from the few microamps of its mirror (0.15 V at 300 ns, 0.36
V at 800 ns, against 0.59 V). A calibration started then decides wrong: five of eight cases in
samples 14 and 29 at tt and sample 3 at ff_hot. The powerup bench (every supply ramped from 0 V in
1 us, tt, nominal sample, commit 6e2d2f6, waveforms written out by hand) shows why the core needs
some 7 us from the supply's 90% point. The gate of the stage's pmos sources, pb, carries about 15
pF (two W/L = 100/8 devices and their 20/8 diode) and is pulled down by one sink of nb's mirror,
at the current density of the stage's output sinks, which have only their outputs' small
capacitance to pull. From 2.5 to 5 us after the ramp began, the output sinks run with the sources
still off: pb is at 1.78 V at 2.5 us and 0.49 V at 5 us, both outputs fall to 39 mV at 4.7 us and
pull vcm through the 16 kOhm loads from 0.58 to 0.20 V, and vr to 0.18 V with it. The ladder then
restores them: vcm, vr and the stage's output common mode are within 2 mV of their final values
7.03 us after the 90% point at tt, 7.84 us at ss_cold and 5.79 us at ff_hot, and within 8 us for
ramps of 20 ns and 10 us. Fix: none in the circuit. A calibration must start at least 12 us after
the supply passes 90% (Nevtrim datasheet, rows powerup_decision and powerup_settling), and one
started then decided every case right at the three corners for all three ramps. Holding the output
sinks off until pb is up would shorten the wait; it was not tried. The other benches still start
from the settled operating point.

**A decision run takes three minutes in CI against its budget of 90 s.** In the CI run of
2026-12-21 on commit 62bc59f (eight runs at a time on eight cores) a decision run took 193 s on
average and a search run up to 281 s, and the whole of CI 418 core-minutes against 240. The
phases bench's run at ss_cold took 1006 s, most of it in ngspice's transient operating point
(steps of 100 ns, no node sets). Attempts, measured on the decision bench at tt:
1. Simulator settings: trtol 7 with device bypass at reltol = 1e-4 took 146 s for a whole run
   where reltol = 1e-4 alone took 243 s (table above); both settings are as accurate.
2. The record: a 25 ns maximum step and 300 ps bridge edges changed the time points by 5% or less;
   the search bench now stops 300 ns after done, so its runs take 3 to 7 us in place of 10.3 us.
3. Where the time goes: a second copy of the phase drivers in the deck added 33 s to the 39 s of
   device load time of a 1.2 us run, and their 16 dlygate4sd3_1 cells, with their slow internal
   nodes, cost the most: with buf_1 in their place the analysis took 25% less time. That would
   also halve the non-overlap, which is already under the plan's 1 ns.
4. Profile of one run (commit 55e3682, nominal sample, step_mv = 6, `rusage all`, on a machine
   shared with other runs): 124.7 s, of which 2.3 s to read and expand the deck, 12.7 s for the
   transient operating point and 110.4 s for the transient: 76.0 s loading the devices, 15.7 s
   factoring, 4.6 s solving, 3.5 s in the truncation-error estimate; 51,380 Newton iterations
   over 11,856 time points, 2,733 of them rejected, on 3,332 equations. With the 22 drives
   replayed by PWL sources (0.2 ns edges at the recorded crossings; an experiment, not a design)
   the run took 26.5 s: device load 14.3 s, 38,612 iterations, 1,356 rejected time points. The
   phase drivers thus cost about 98 s of the 125: each kit transistor adds about 3 us of device
   load to every iteration (1.48 against 0.37 ms an iteration), and their edges a third more
   iterations.
Fix: phase drivers of 202 transistors in place of 356 (commit 40e0ad2; datasheet, "One decision
frame"): one clkdlybuf4s50_1 for each edge that hands a node over, shared by the drives that start
there, each drive ending through one nor gate on the undelayed h. Timed one run at a time on the
same machine, a decision run at tt took 67.6 s against 114.9 s for commit 55e3682 (the mean of two
runs each; 43,364 against 51,380 iterations, device load 39 against 73 s). Beside one other run of
ours, comp_offset at tt took 34.6 s against 58.0 s, search at tt (offset_mv = 37) 71.5 s against
129.9 s, decision at ss_cold 69.4 s against 107.3 s, and decision at ff_hot, nominal and samples 1
to 4, 339 s against 595 s. An earlier version of these drivers with two delay cells a hand-over,
which met the 1 ns plan at ss_cold, took 91 s where its one-cell twin took 66 s (a pair of decision
runs sharing the machine alike): the chained delay cells' slow internal nodes add iterations (50,649
against 40,564), not only device load. The phases bench now starts from the decision bench's node
sets, with the ring held in reset, and takes its transient operating point in steps of 10 ns. Its
operating point at ss_cold alone (the bench's deck stopped at 1 ns, `rusage all`) took 808 s with
the drivers of commit 55e3682 and the old settings, 10 s with the drivers of commit 40e0ad2 and the
new settings, and 8 s with those drivers and the old settings: the slow operating point came from
the old drivers more than from the settings. With the drivers of commit 55e3682 and the new settings
a whole run at ss_cold took 134 s and gave 0.0304 ns for phases_outside and a least gap of 0.143 ns
(CI: 0.0385 and 0.14 ns); with those of commit 40e0ad2, 91 to 103 s a corner. In the CI run of 2026-12-21 on commit 900133e, with
the comparator extracted into every bench, a decision run took 112 s on average with eight at a
time (174 core-minutes for 93 runs) and the whole of CI 245 core-minutes in 32.6 minutes: 5 over
the budget, which stays open (signoff/pending). That run's decision bench already took its
operating point over 20 us in place of 10 us ("Second operating point failed in one ff_hot
sample"); what that costs was not measured.

Measured since, one run at a time beside five others (nominal and sample runs of the decision
bench, commit e3f5dc0's circuit): the transient operating point over 20 us took about 20 s of a
90 s run at tt, and a run that needs a second operating point (10 of 93 in the run below) pays it
twice. Over 5 us the operating point differed from the 20 us one by at most 30 uV at tt outside
nodes that float with every switch open (the comparators' inputs and the hold capacitors' plates),
and the eight held differences of sample 1 moved by up to 0.13 mV, within the bench's own
0.2 mV; at ss_cold vr was still 0.45 mV low after 5 us (its time constant there is about 0.7 us),
and over 2 us the stage was not settled and four cases of sample 1 at tt were decided wrong. Over
10 us, sample 20 at ff_hot failed its second operating point again ("timestep too small" in the
decision comparator's input pair, whose gate floats there), where 5, 8 and 20 us each solved it
with one; node sets on the floating nodes made more runs need a second operating point, not fewer.
Fix: 8 us (vr within 10 uV at ss_cold). A whole run at tt took 78 s against 103 s over 20 us, side
by side. All 93 decision runs of the configuration over 8 us (signoff sim, 2026-12-21, on commit
e3f5dc0 with that change) solved their operating points, 10 through a second one, and decided
every case: least margin at 6 mV 3.13 mV at tt, 3.24 mV at ss_cold and 2.85 mV at ff_hot (3.15,
3.29 and 2.93 mV over 20 us in CI), and every 3 mV case of the nominal samples right. Which sample
needs a second operating point, and whether it solves, still depends on the floating nodes; CI
shows it on every run. In the CI run of 2026-12-21 on commit d859ca8 a decision run took 99 s on average
with eight at a time (112 s on commit 900133e) and the decision bench 154 core-minutes (174); the
whole CI took 251 core-minutes with the model, agreement, flow and power-up benches that came since
(16 core-minutes together), still over the 240. The next CI run, on commit 0d51a29 with the same benches, took 230
core-minutes (a decision run 90 s on average), within the 240; the two runs differ by the
machine's load, so the margin is small.

**Crossing cases decided with a turned 1 mV sign at ss_cold.** In the nominal sample at ss_cold
the two crossing cases whose "before" value is 1 mV held rd_a - rd_b of 7.2 and 7.7 mV, against
5.1 to 5.7 mV in the other cases. The sign comparator had read the 1 mV of the frame before with
the wrong sign (its residual offset is of that size), so Cb held -1 mV and the case was an 8 mV
test. Nothing in the circuit is wrong: a one-LSB step across zero must start within one LSB of
zero, and the sign there is as good as the sign comparator. The bench now prints such cases as
cross_sign_wrong, and the row decision_sign_order holds only the cases near +-100 mV, whose sign
the case order fixes; the 6 mV requirement is carried without that help by those four cases. In the CI
run of 2026-12-21 on commit 62bc59f at 6 mV, a crossing case took a turned sign in 2 of 30 samples
at tt, 23 of 30 at ss_cold and 11 of 30 at ff_hot; every case was still decided right.

**Decision comparator input at 0.40 V in the sign frame.** The logic leaves reset with sgn_b
low, so in the sign frame Cb tracked F - T crossed whatever its sign: with +100 mV at ss_cold it
held -100 mV and rd_b read 0.40 V, below the comparator's 0.45 V. That frame makes no decision,
but the comparator still auto-zeroes on rd_b there. Fix: the logic marks the sign frame
(sign_frame), and the phase drivers keep Cb from tracking in it, so rd_b reads vr; the least
input at ss_cold is now 0.48 V.

**The search bench's operating point ran for minutes at some offsets.** At tt the search bench's
calibration at +70 mV took 782 s, against 32 to 125 s at nine other offsets from -120 to +120 mV
(median of the ten 97 s), and still ended right (code 7, 11 decisions; one run at a time on commit ed7beb8,
wall time). The deck set no operating point of its own. Newton's and source stepping's attempts
failed in nine of the ten runs, and ngspice fell back to its default transient operating point, 10
us in steps of 100 ns. At +70 and +100 mV it solved that twice, because the
co-simulated logic's inputs changed after the first solution, and at +70 mV the two took about 11
of the run's 13 minutes (the same calibration takes 70 to 95 s with the fix below). The comparators'
output latches came out of these operating points high, low or at mid-rail (q at 0.84 V at 0 mV,
0.93 V at ff_hot and -100 mV where source stepping solved it). Fix (commit 5eea1f4): the decision
bench's operating point, ngspice's transient one straight away over 8 us in steps of 10 ns, with
node sets on the bias and the stage's bias nodes and on both output latches (q low, qb high). Every
run then solves one operating point with the latches low, or two where the logic's inputs still
change (-37 mV at tt, +37 mV at ff_hot), and `make search-sweep` (commit d84f677, two runs at a
time) took 22 to 104 s a run, the longest 1.47 times the median (datasheet, "Calibration over
offset"). The operating point alone, the deck stopped at 1 ns, takes 3.7 to 4.5 s of CPU, where the
old one took 4.3 s at tt (+100 mV, solved twice) and 0.5 s at ff_hot (-100 mV, source stepping).

At the three offsets of the rows, at tt, ss_cold and ff_hot, both decks, run side by side one run
each at a time, ended at the same codes after the same decisions; CPU of each run (ngspice's
analysis time) and comparator_cm_low's figure:

| corner | offset (mV) | final code | decisions | CPU before (s) | CPU after (s) | cm_min_v before, after (V) |
|---|---|---|---|---|---|---|
| tt | -100 | 28 | 14 | 70.3 | 77.6 | 0.5166, 0.5172 |
| tt | +37 | 11 | 7 | 48.9 | 49.0 | 0.5164, 0.5171 |
| tt | +100 | 4 | 14 | 84.2 | 103.4 | 0.5164, 0.5169 |
| ss_cold | -100 | 30 | 16 | 125.5 | 98.8 | 0.4671, 0.4675 |
| ss_cold | +37 | 11 | 7 | 43.6 | 36.9 | 0.4671, 0.4673 |
| ss_cold | +100 | 2 | 16 | 112.2 | 99.6 | 0.4670, 0.4673 |
| ff_hot | -100 | 27 | 13 | 68.4 | 88.0 | 0.5615, 0.5617 |
| ff_hot | +37 | 12 | 6 | 32.0 | 35.6 | 0.5612, 0.6062 |
| ff_hot | +100 | 5 | 13 | 63.0 | 58.0 | 0.5608, 0.5613 |

The nine runs took 648 s before and 647 s after; single runs differ by up to 30% either way with
the machine's load, which the operating point's few seconds do not explain. At ff_hot and +37 mV
the least comparator input moved from 0.561 to 0.606 V. In both decks it is rd_b at the end of the sign frame's
auto-zero, where Cb does not track: 0.561 V before and 0.630 V after, against vr = 0.594 V (0.516
V in both at tt, against 0.540 V). That value follows the operating point; why the sign frame's
read lies tens of millivolts from vr was not traced. The rows' worst values moved by less than 1
mV (comparator_cm_low 0.4670 to 0.4673 V at ss_cold, comparator_cm_high 0.7159 to 0.7163 V at
ff_hot), and supply_current from 143.61 to 143.57 uA. With reltol and chgtol tightened by ten
(and no bypass, commit 5eea1f4), tt at +37 and +100 mV ended at the same codes after the same
decisions as at the CI settings (F - T -3.263 against -3.257 mV, and 3.976 against 3.975 mV). At
+70 and -70 mV the tightened runs stopped with "timestep too small" at a falling clock edge (1.38 us
at the logic's output bridge, 1.88 us at h7), where the old deck, tightened, ended at -70 mV at code
25 after 11 decisions as at the CI settings. That is open (signoff/pending).

## Comparator layout

**LVS property error on the latch's input pair (w 4 against 2).** Each half of the pair had been
drawn at the device's full width. Fix: halves at W/2, 1 um each.

**Magic DRC capm.11 next to Caz.** Metal 3 risers of the quad and the tracks above and below it ran
within 1.34 um of the MIM capacitor's layer. Fix: Caz moved to x = 6.7, y = 16.6 um, and the azd and
azd3 tracks lowered to 7.9 and 8.6 um.

**Metal notches under pads.** Via pads taller than the wires they sat on left m1 and m3 notches.
Fix: m3 tracks 0.34 um wide, gate vias on flat m1 pads, and m2 stubs as wide as their pads.

**Unequal loads on the latch's two sides.** The o2 track ran over the latch's vss rail. Fix: o2
moved to y = 14.9 um; o1 and o2 extract at 4.43 and 4.34 fF.

**Extracted, the decision comparator calls a 4 mV held difference "not worse" at ff_hot.** With
the drawn comparator extracted into every bench (CI run of 2026-12-21 on commit 37cb536, stopped
after 89 of 93 decision runs), samples 4, 13 and 14 at ff_hot decided the crossing case -1 to
7 mV "not worse" with rd_a - rd_b of 4.37, 3.80 and 4.22 mV held the right way, while the same
samples on the schematic decided every case; the missed "worse" kept the first calibration
running, so the second never started and five cases counted wrong. The drawn nets carry 7 to
26 fF where the schematic estimated 1 to 2 fF (inn 26 fF, 17 of it to vss around Caz; inn to out
3.4 fF). Neither of those two moved the threshold. comp_offset (nominal sample, ff_hot) read
-1.125 mV on the schematic without its wire loads and +0.875 mV extracted. Cause: five unequal
parasitics, each found by deleting it from a copy of the extracted netlist and rerunning
comp_offset, or a deck of the comparator alone with ideal drives (now the comp_alone bench):

| parasitic | drawn as before | threshold moved by (ff_hot) | mend | now |
|---|---|---|---|---|
| strb_b to o1 / o2 | 0.65 / 1.02 fF | +2.1 mV (alone) | strb_b's track midway between o1's and o2's | 1.10 / 1.13 fF |
| drain junction of p1 / p2 and x1 / x2 | 1.28 / 0.70 and 0.99 / 0.70 um2 | -1.7 mV (alone) | the inner halves' drains of the preamp and latch pairs as two diffusions, not one shared | equal |
| azd3 to inn | 0.215 fF | +1.4 mV (alone) | vss shield on m3 between the azd, azd3 tracks and inn's track, 4.5 um apart | 0.065 fF |
| azd, azd3 to inp | 0.39, 0.08 fF | +3.5 mV (comp_offset) | inp's bus track on m2, away from azd's | 0.07, 0.09 fF |
| azi_b / cmpd_b to inp | 0.34 / 0.36 fF | +1.5 mV (comp_offset) | the input gates' pmos gate vias outside the pair | 0.05 / 0.06 fF |

The first three act in the comparator itself: the strobe edge kicks o1 and o2 unequally, unequal
junctions load the preamp's and the latch's two sides unequally, and the dummy switch on inn
injects more than the half of the switch's charge it is sized for. The last two act through the
read path: inp floats between its two input gates, and charge that a drive edge puts on it while
it floats goes into rd_b when auto-zero starts and into rd_a when the compare starts. azd rises
while inp floats, just before inp joins rd_b; in the waveforms of one comp_offset frame at ff_hot,
rd_b held 2.4 mV more with that coupling than without it, before the auto-zero ended. The
extracted comparator with the mends, against the schematic without wire loads (nominal sample;
comp_offset at 0.125 mV resolution, comp_alone at 0.03 mV; layout of commit 82871de):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| comp_offset, schematic | -1.375 | -0.125 | -1.125 |
| comp_offset, extracted as before | | | +0.875 |
| comp_offset, extracted, mended | -1.625 | -0.875 | -1.125 |
| comp_alone, schematic | +0.031 | +0.094 | -0.156 |
| comp_alone, extracted, mended | +0.344 | +0.219 | +0.344 |

A mismatch sample is not the same circuit extracted and on the schematic, nor on two layouts: the
extracted netlist holds each pair as its drawn halves, each with its own mismatch draw, in an order
that follows the layout, so one seed draws other mismatch in each. The decision bench
(step_mv = 6) on the mended extracted comparator decides every case in the nominal sample at tt,
ss_cold and ff_hot (least held rd_a - rd_b 3.59, 3.37 and 3.83 mV). At ff_hot its held
differences lean further toward "worse" than on the schematic: half the difference of cases 1 and
2 is 1.37 mV, against 0.90 mV in the record of `make convergence` above (schematic with its wire
loads); not traced yet. comp_offset at tt reads -0.375, -1.375 and -1.375 mV in samples 1 to 3
extracted, and -0.875, -0.875 and -1.375 mV on the schematic without wire loads.
comp_alone misses the architecture's 0.3 mV at tt and ff_hot by 0.044 mV (signoff/pending),
mostly from p1's and p2's unequal coupling to the latch's tail, strb_b, x and o nodes (without
their wiring capacitance the extracted comparator reads 0.75 mV lower at ff_hot): their two
tracks run at two heights and pts's track passes beside p2's on one side.

**The mended comparator decides a 5.6 mV held difference wrong in one sample at ff_hot.** The
decision bench (step_mv = 6) on the layout of commit 82871de at ff_hot, nominal and samples 1
to 14 (`signoff sim`) and 15 to 30 (by hand from the bench's deck with each sample's seed):
every case in the nominal sample and in 29 of the 30 samples (least held rd_a - rd_b 2.87 mV,
sample 16; samples 4, 13 and 14, here other mismatch draws than the ones that failed before,
4.21, 4.61 and 4.07 mV); in sample 12 two cases count wrong, case 7 and case 8, which the
calibration that case 7 kept running never reached. In sample 12, case 7 (-7 to 1 mV, "not
worse") held rd_a - rd_b at -5.6 mV, the OTA and preamp turned that into 37 mV between p1 and p2
at the strobe, and the latch still resolved "worse": o1 led o2 by 86 mV 1 ns after the strobe and o2 overtook it 0.3 ns later. In
case 3 of the same run (48 mV between p1 and p2) o1 won. The comparator alone in that sample reads
+0.28 mV (comp_alone, ff_hot, 30 samples: -3.16 to +3.16 mV). Cause: moving strb_b's track
between o1's and o2's left o1 over the latch's vss rail and o2 over its p row, and o1 extracts at
4.55 fF against o2's 4.07 fF; in this sample's latch mismatch the heavier o1 loses the race. With
0.48 fF added from o2 to vss in the extracted netlist, or with o1's and o2's wiring capacitance
removed, sample 12 decides every case. A drawn vdd strip beside o2's track that brought o2 to
4.57 fF against o1's 4.61 fF moved comp_alone to +0.59, +0.28 and +1.47 mV at tt, ss_cold and
ff_hot, so it was not kept: the latch needs o1 and o2 drawn alike in each of their couplings, not
a dummy load. Open (signoff/pending), with the full row decision_6mv, which has not been rerun on
this layout at tt and ss_cold.

**The latch's and the preamp's pairs drawn as mirror images.** Cause of the race lost above,
and of most of comp_alone's 0.344 mV: each of the pairs o1 and o2, x1 and x2, p1 and p2 ran on
one m3 track each, the two at two heights all along, so each net of a pair had other neighbours
than its partner. Extracted (layout of commit cab1973), in fF, the couplings that differed most
between a net and its mirror partner (for o, the partner of r_b is s_b; for p1's gate net out
it is inn):

| pair | coupling | before | after |
|---|---|---|---|
| o1 / o2 | total | 4.55 / 4.07 | 4.73 / 4.77 |
| | vss | 1.28 / 0.97 | 1.24 / 1.29 |
| | own p net's lower track (o1-p1, o2-p2) | 0.23 / 0.01 | 0.23 / 0.22 |
| | own inverter's output (o1-r_b, o2-s_b) | 0.27 / 0.18 | 0.27 / 0.28 |
| | vdd | 0.49 / 0.64 | 0.49 / 0.57 |
| | own x net | 0.22 / 0.33 | 0.24 / 0.26 |
| | strb_b | 1.10 / 1.13 | 1.01 / 0.98 |
| | ts | 0.09 / 0.03 | 0.09 / 0.03 |
| x1 / x2 | total | 3.70 / 3.66 | 4.09 / 4.25 |
| | vdd | 0.87 / 1.03 | 0.94 / 0.94 |
| | own p net | 0.28 / 0.18 | 0.30 / 0.28 |
| | vss | 0.36 / 0.26 | 0.38 / 0.31 |
| | ts | 0.87 / 0.82 | 0.77 / 0.93 |
| p1 / p2 | total | 7.76 / 7.52 | 8.49 / 7.95 |
| | vdd | 1.23 / 1.48 | 1.24 / 1.34 |
| | pts | 0.64 / 0.78 | 0.45 / 0.44 |
| | ts | 0.17 / 0.07 | 0.13 / 0.13 |
| | own x net | 0.28 / 0.18 | 0.30 / 0.28 |
| | vss | 2.86 / 2.68 | 3.45 / 3.14 |
| | the other input (p1-inn, p2-out) | 0.21 / 0.07 | 0.20 / 0.03 |

Fix (layout of commit a6d8e80): each pair runs on two heights, each net low on one side of the
latch's axis and high on the other, and the two cross on the axis, one stepping on m3 and the
other passing over it on m4, so that one net's tracks are the other's mirrored about the axis.
strb_b's track lies above both o heights, with a gap over the crossing; it is fed by two risers
0.8 um either side of the axis, which meet on m1 at LT's gate. A vss shield on m3 lies between
the p tracks and pts's track, and pts's track runs on past PI1b's source, so that it crosses p1's
two drain drops as it crosses p2's. The five mends above stand. What stays unequal: LT has one
finger, its drain (ts) on LP1's side and its source (vdd) on LP2's, and its drain's riser runs
beside LI2a's drain drop (o1-ts and o2-vdd, x2-ts above); and p1 comes up a riser on the ring's
left side, beside the OTA's ring and the out and inn risers, p2 up one on the right beside the
vdd riser (p1-vss, p1-inn, p2-vdd). A first drawing that crossed o1 and o2 alone, with strb_b's
track split between their two heights, decided every case at ff_hot in the nominal and all 30
samples (least margin 3.03 mV, sample 16), but moved comp_alone at ff_hot to +0.53 mV; it was
not kept.

Runs on commit a6d8e80 (extracted comparator; `signoff sim`, one run folder each, 2026-12-21):
comp_alone (`signoff run signoff/comparator.toml`, which also passed DRC, LVS and the planted
fault) +0.219, +0.156 and +0.156 mV at tt, ss_cold and ff_hot, against +0.344, +0.219 and +0.344 mV
before. The decision bench (step_mv = 6) at ff_hot decides every case in the nominal sample and in
29 of the 30 samples (margin_mv, the least held rd_a - rd_b, 2.86 mV in sample 16 to 5.00 mV in
sample 29; sample 12 3.45 mV). Sample 20 gives no value: ngspice's second transient operating
point, which comes when the co-simulated logic's outputs change after the first, stops with
"timestep too small" in the sign comparator. Node sets that also hold both comparators' clocked
latches as the strobe's low phase does (o1, o2 low, r_b, s_b high) let sample 20 decide every case
(margin 3.84 mV), but sample 26 then stopped in the same way, so they were not kept: the second
operating point itself is what fails, in one sample or another. With the new layout the extracted
netlist lists its devices in another order, so each sample draws other mismatch than before: sample
20 here is not the circuit that sample 20 was. At tt and ss_cold the nominal sample decides every
case (margin_mv 3.51 and 3.68 mV, against 3.59 and 3.37 mV before). comp_offset at tt (nominal
sample) reads -1.375 mV, against -1.625 mV before and -1.375 mV on the schematic. Open
(signoff/pending): sample 20's operating point at ff_hot; the 30-sample runs at tt and ss_cold are
still to come.

**The auto-zero loop row on the drawn comparator waits for the bias layout.** The az_loop bench
feeds the comparator from the bias block, which has no layout, so its row az_phase_margin in the
comparator's own configuration is judged on a schematic and stays open (signoff/pending), though
the comparator in it is the extracted one: 90.0, 85.9 and 92.4 deg at tt, ss_cold and ff_hot.

## Decision threshold: read path and comparator

**comp_offset spreads 2.6 mV at ff_hot.** Over 30 samples on the extracted comparator (comp_offset
bench, commit 23c0cf2, `make mismatch`'s comp_offset group) the residual offset at the channel input
read sigma 2.64 mV at ff_hot (samples from -7.88 to +3.62 mV, six beyond +-3 mV) against 0.73 mV at
ss_cold, while the decision bench at ff_hot decided every 6 mV case in 30 of 30 samples with held
differences leaning the right way by 2.93 mV at least (CI run on commit 900133e). Part of the spread
was the bench, and most of it is the comparator.

The bench met a latch that the simulator held. Sample 12 at ff_hot (-7.875 mV, reproduced from its
run folder, decks of commit 23c0cf2 run by hand) was rerun with fixed "after" values in place of
the bisection: -2, -6.5, -12, -6.5, -2, -6.5, -12 and -6.5 mV. The held values carry little memory:
rd_a - rd_b read -4.19, -4.22, -4.10 and -3.88 mV in the four -6.5 mV frames (-4.15 mV after a -2
mV frame and -3.96 mV after a -12 mV one with reltol and chgtol tightened by ten), and Cb's sample
stayed 18.6 to 19.1 mV above vr. Yet those four frames decided "not worse", "worse", "worse", "not
worse". After the strobe the latch's outputs o1 and o2 sat together near 0.72 V, in one frame for
35 ns, and then fell either way: as nothing else moves then, the time step grows toward 5 ns, and
the trapezoidal integrator holds the latch at its unstable balance point. Device bypass off did not
change it. With reltol and chgtol tightened by ten (1e-5, 1e-16), or with the time step held near
0.1 ns for 10 ns from each strobe, every frame resolved within 2.5 ns of the strobe, and the
decision followed the OTA output against the held node at the strobe (out - inn): "worse" down to
-33.6 mV, "not worse" from -34.05 mV. The successive approximation counts on exactly such a
decision. At the configuration's settings it met a band about 1.3 mV wide at the comparator input
in which the decision fell either way, and walked through it: sample 12 said "worse" at held
differences down to -5.13 mV and ended at -7.875 mV.

Fix: the comp_offset bench sets breakpoints every 0.4 ns for 10 ns from each decision strobe (commit
b9de2df). Sample 12 at ff_hot then reads -6.625 mV, the same as the unmended deck with reltol and
chgtol tightened by ten (47 s against 244 s, one run each on a shared machine), and at ss_cold
-2.375 mV, as before. Sample 24 at ff_hot reads +0.625 mV (+2.125 mV before) and +1.125 mV with the
tightened settings, with or without the breakpoints, so the 0.5 mV left there at the configuration's
reltol is not the latch's. Over the 30 samples at ff_hot the mended bench reads sigma 2.40 mV (from
-6.625 to +4.125 mV, six beyond +-3 mV) against 2.64 mV before, on the same samples and extracted
netlist (signoff sim with -j 2: 12.9 minutes, 50 s of CPU a run). No sample moved by more than 1.5
mV. At tt the 30 samples read sigma 0.86 mV against 0.91 mV in the CI run on commit 900133e, with
the same mean (-1.18 mV); nine moved, by 0.5 mV at most (signoff sim with -j 2: 14.7 minutes, 57 s
of CPU a run). The crossings run's two samples 9.7 mV apart at ff, 125 C, 1.62 V (commit 7e93245)
predate the fix and were not rerun.

The comparator's own trip is large at ff_hot. In sample 12 (mended bench) the latch trips at p1 - p2
= +26 mV at ff_hot and between +18 and +27 mV at ss_cold, its own mismatch, but the preamp and the
OTA ahead of it divide that by 0.82 x 8.8 at ff_hot against 2.1 x 17 at ss_cold (slopes over the
run's frames of p1 - p2 against out - inn and of out - inn against rd_a - rd_b): 3.6 mV against 0.6
mV at the comparator input. The preamp pair is in triode at ff_hot. Its source (pts) sits 0.13 V
above its drains there (pts 1.13 V, p1 and p2 near 1.00 V, inputs at 0.61 V) against 0.37 V at
ss_cold, because the lvt pair's gate-source voltage is 0.52 V at 125 C while the long diode loads
(nfet 0.42/4 um) need 1.0 V of gate voltage. So the preamp's gain, near 4 in the design, is 0.8
there. The threshold also moves with the level of the read nodes: with the "before" value at 100 mV
in place of 11.1 mV (read nodes near 0.69 V) sample 12 reads -4.625 mV (mended bench).

That is why the decision bench passes. Its closest "better" case in sample 12 (|F-T| from 100 to 94
mV) holds rd_a - rd_b = -3.43 mV with the read nodes near 0.68 V, where the pair has 0.16 V and the
preamp's gain is about 1.6, so p1 - p2 reaches +35.4 mV (out - inn -30.8 mV), past the latch's +26
mV, and the comparator says "not worse" (decision deck of commit 900133e, ff_hot, sample 12, rerun
by hand with the same breakpoints at the strobes of its first four cases; -3.47 mV and the same
decision without them). Its margin_mv counts the held values only, so the comparator's offset takes
from it unseen: here about 0.7 mV of the 3.43 mV is left. The decision bench runs without the
breakpoints, so a case within about 1 mV of the trip may fall either way there too.

Proposed fix, not made: headroom for the preamp pair at ff_hot, so that its gain stays near its
design value, for example with lvt diode loads. A trial on sample 12's extracted netlist with the
two loads edited to nfet_01v8_lvt (so their mismatch draw is not the same) gave 0.23 V from pts to
the drains, a preamp gain of 1.8 and -3.125 mV at ff_hot. It needs the loads redrawn and the
comparator's rows, comp_offset at every corner and the decision bench rerun; open in
signoff/pending.

Trial of the fix: lvt diode loads (commit a6f3351). PL1 and PL2 are nfet_01v8_lvt, W = 1 um,
L = 6 um, in place of nfet_01v8 0.42/4; every other device is as it was. The preamp's gain is
gm_in/gm_load and the pair's headroom is pts less the loads' vgs, so for the same headroom a
lower threshold leaves more of vgs as overdrive, which lowers the load's gm. The kit's lvt nfet is
binned, and 1/6 is the least W/L that its bins allow (4 to 6 um long only at 1 um wide or more,
0.42 um wide only up to 1 um long): the most gain that a lvt diode gives, and 6 um2 of gate
against 1.68 um2 for matching. DC operating points of the preamp alone (tail mirror, pair and loads on the kit's
binned models, ib 5, 3.58 and 7.59 uA as from the bias block, both inputs at 0.3 VDD + 11 mV; a
deck run by hand, not kept) give the pair's source-drain voltage pts - p1 and the gain
d(p2 - p1)/d(out):

| loads | tt | ss_cold | ff_hot | ff, 125 C, 1.62 V |
|---|---|---|---|---|
| nfet_01v8 0.42/4 (before) | 0.30 V, 2.44 | 0.35 V, 2.53 | 0.18 V, 1.59 | 0.09 V, 0.49 |
| nfet_01v8_lvt 1/6 (taken) | 0.49 V, 1.95 | 0.56 V, 1.89 | 0.37 V, 2.04 | 0.23 V, 1.59 |
| nfet_01v8_lvt 1/5 | 0.51 V, 1.79 | 0.58 V, 1.74 | 0.41 V, 1.89 | 0.26 V, 1.60 |
| nfet_01v8_lvt 1/4 | 0.54 V, 1.61 | 0.60 V, 1.58 | 0.45 V, 1.70 | 0.30 V, 1.52 |
| nfet_01v8_lvt 1/2 | 0.61 V, 1.16 | 0.64 V, 1.16 | 0.55 V, 1.19 | 0.40 V, 1.13 |

The pair's vdsat is 0.19 V at the two fast corners, so 1/6 keeps it out of triode at ff, 125 C,
1.62 V with 40 mV to spare, where the old loads left it 0.15 V inside. The price is gain at tt and
ss_cold, about 1.9 against 2.5: there the latch's offset reaches the input about 1.3 times larger.
In the layout the two loads come from the kit's lvt nfet generator, centred 3.6 um either side
of the axis, so that their drains, the drops to p1's and p2's lower tracks and strb_b's riser
between them stay where they were; their sources come within 0.3 um of the ring's sides.

Runs on commit a6f3351, extracted comparator, `signoff sim` with one run folder each:

| bench | corner | samples | before | with lvt loads |
|---|---|---|---|---|
| comp_alone (mV) | tt, ss_cold, ff_hot | nominal | +0.219, +0.156, +0.156 (commit a6d8e80) | +0.156, +0.219, +0.094 |
| az_loop, least phase margin (deg) | every corner | nominal | 85.05 at ss_cold (CI run on commit d859ca8) | 85.11 at ss_cold (90.02 at tt, 92.37 at ff_hot) |
| comp_offset, sigma (mean; least, greatest) | ff_hot | 30 | 2.40 mV (-0.43; -6.625, +4.125), commit 87f1b8d | 1.74 mV (-0.31; -4.625, +3.125) |
| comp_offset | tt | 30 | 0.86 mV (-1.18; -3.125, +0.125), CI run on commit d859ca8 | 0.89 mV (-1.10; -3.625, +0.625) |
| comp_offset | ss_cold | 30 | 0.71 mV (-0.96; -2.375, +0.125), commit 87f1b8d | 0.95 mV (-0.84; -3.125, +1.375) |
| decision, step_mv = 6: wrong, margin_mv | tt, ss_cold, ff_hot | nominal | 0, 3.54 / 0, 3.68 / 0, 3.92 (`make steps` on commit 82b0156) | 0, 3.56 / 0, 3.67 / 0, 3.80 |
| decision, step_mv = 3: wrong, margin_mv | ff_hot | nominal | 0, 1.31 (the same run) | 0, 1.21 |
| decision, step_mv = 3: wrong (the bench's deck run by hand with each sample's seed) | ff_hot | samples 5, 8, 12, 16, 27 | wrong in each (`make mismatch`, commit fd53c96) | 0 in each; margin_mv 2.23, 0.70, 1.02, 0.79, 2.16 |
| decision, step_mv = 3: samples with a wrong case | ff_hot | 30 | 9 (`make mismatch`, commit fd53c96) | 3: samples 3, 10 and 18, with 3, 6 and 3 of eight wrong |
| decision, step_mv = 6: wrong, least margin_mv | ff_hot | 30 | 0 in 29 samples, 2.86 mV, sample 20 without a value (commit a6d8e80) | 0 in all 30, 2.90 mV (sample 2) |
| decision, step_mv = 6: wrong, least margin_mv | ss_cold | 30 | 0 in all 30 (CI run on commit d859ca8) | 0 in all 30, 3.27 mV (sample 11) |

The first two rows come from `signoff run signoff/comparator.toml`, which passed whole (DRC, LVS,
extraction, both rows and the planted LVS fault). In sample 12 at ff_hot (comp_offset's deck of
that run, rerun by hand with pts, p1, p2, out and inn saved), pts sat 0.33 to 0.35 V above p1 and
p2 1 ns before each of the seven strobes, against 0.13 V in the diagnosis above, and p1 - p2
followed out - inn with a slope of -1.99 over frames 3 to 7, against a gain of 0.82 there. The
sample read -1.375 mV.

A sample number does not name the same circuit before and after. The loads' new device type moved
them in the extracted netlist (PL2 from the 35th device to the 16th, PL1 from the 57th to the
35th), so every device between takes another mismatch draw: the 30 thresholds at tt correlate
with the old ones by -0.02. The five samples at 3 mV above are therefore five other circuits
than the five that failed, and the comparison is between the spreads. The three samples that
fail at 3 mV now are comp_offset's three below -2.8 mV at ff_hot (3, 10 and 18). The spread now
follows the sample across corners (sample 10 reads -3.625, -3.125 and -4.625 mV at tt, ss_cold and ff_hot,
sample 28 +0.625, +1.375 and +2.875 mV), as a fixed offset scaled by each corner's gains would.

CPU: comp_offset 51 s a run at ff_hot, 43 s at tt and 57 s at ss_cold (user time over 30 runs,
four at a time); a decision run 87 s at ff_hot (62 runs) and 84 s at ss_cold (31 runs), four at a time.

It helps at ff_hot and costs a little elsewhere. At ff_hot comp_offset's sigma falls from 2.40 to
1.74 mV, still above the stretch row's 1 mV, and the 3 mV decision fails in 3 samples of 30 in
place of 9. At ss_cold the sigma grows from 0.71 to 0.95 mV, about the ratio of the preamp gains
there (2.53 against 1.89), and at tt it stays near 0.9 mV, within the row. The 6 mV row holds at
ff_hot and ss_cold in all 30 samples. Not run on this layout: the decision bench over 30 samples
at tt (both rows) and at 3 mV at ss_cold, comp_offset at ff, 125 C, 1.62 V, and the whole
configuration.
Not taken yet: the design keeps the nfet_01v8 loads until the runs named above, and the whole
configuration in CI, have been made on the lvt loads.

**Read nodes above vr with nothing held.** With F = T the read nodes sit above vr once read, by
5.0 (rd_b) and 6.4 mV (rd_a) at tt, 2.1 and 3.3 mV at ss_cold and 10.2 and 11.0 mV at ff_hot
(read_offset bench, nominal sample, extracted comparator, commit 937ef4b), while Cb's plates
are 0.02 mV apart at the end of its track window: the charge arrives between track end and read.
Which switch puts it there was found on copies of the deck (commit 55e3682, schematic, tt, same
bench), each with one set of switches made ideal (ngspice sw, no channel charge):

| switches made ideal | rd_b - vr (mV) | rd_a - vr (mV) | rd_a - rd_b (mV) |
|---|---|---|---|
| none | 3.88 | 4.89 | 0.86 |
| Cb's and Ca's track switches | 7.81 | 9.00 | 1.36 |
| the rd_b and rd_a reset switches | 5.57 | 6.93 | 1.25 |
| the read switches (top plate to rd, bottom plate to vr) | -4.65 | -4.40 | -0.06 |

Neither the reset switches' charge nor the top plates' parasitics cause it: both pull the read
nodes down (the reset switch drops rd_b by 19.5 mV on its 27 fF as it opens; the top plate falls
from the track level toward vr at the read, and its parasitic capacitance draws charge from Cb).
The read switches do: as their nfets turn on (gate 0 to VDD with the channel at about 0.55 V, while
their pfets barely conduct there) the channel charge they draw lifts the read node and the top
plate together by about 8.5 mV at tt. It acts alike on rd_a and rd_b, so it leaves a common shift
of the comparator's inputs (within the 0.45 to 0.75 V range, rows comparator_cm_low and
comparator_cm_high), except for rd_a - rd_b: 0.86 mV at tt on the schematic and 1.20, 1.06 and
0.86 mV at tt, ss_cold and ff_hot on the extracted comparator, leaning toward "worse", nearly all
of it from the read switches. It is of the size of the read path's systematic part of the decision threshold in
the threshold table below (mean -0.79 mV at the channel input over 30 samples, schematic, CI run on
commit 62bc59f; there a negative threshold is a lean toward "worse"); its spread over samples is in the datasheet's mismatch table (row
mismatch_read_offset). Not mended: a read switch whose two devices cancel at 0.55 V would need a
pfet far larger than its nfet, or dummy halves; the error budget carries it instead.

**Threshold against the drive edges, at the converged settings.** With the half-phase enables'
edges at 0.1 ns in place of 1 ns, comp_offset's samples 1 to 8 at tt (schematic, from the
run folders of the CI run of 2026-12-21 on commit 6f18c27) read -1.125, -0.875, -1.125, -1.375,
-0.375, -1.375, -1.125 and -1.875 mV, against -1.125, -0.875, -1.375, -1.375, -0.125, -1.625,
-1.375 and -2.125 mV: 0.25 mV apart at most, two steps of its resolution. No order of the
auto-zero switch, the input switches and the strobe at a hand-over shows in the threshold at
that resolution.


**comp_offset and the decision bench on the same samples.** The decision bench's held differences
give the read path's part of the threshold, sample by sample, and comp_offset gives the whole of
it, which adds the decision comparator's own residual offset; both hold at the converged
settings. On the schematic comparator (CI run on commit 62bc59f) the two agreed on the mean over
the 30 samples at tt within 0.21 mV (-0.79 and -1.00 mV). On the extracted comparator with the
lean phase drivers (the table below, CI run on commit 900133e) the read path's part is -1.82 mV
(sigma 0.31 mV) and the whole -1.18 mV (sigma 0.91 mV): the comparator adds +0.64 mV on the mean,
against +0.22 mV for the comparator alone with ideal drives at tt (comp_alone, same run), and
spreads with a sigma of 0.88 mV, most of comp_offset's sample-to-sample spread. The read path's
part grew from -0.79 to -1.82 mV: its lean toward "worse" comes mostly from the read switches' charge (above,
"Read nodes above vr with nothing held"), 1.20 mV at tt on the present circuit against 0.86 mV on
the schematic of commit 55e3682.

<!-- begin threshold -->
Written by doc/threshold.py from the CI run of 2026-12-22 on commit 261ca52, tt, 30 mismatch samples. Read path: theta from the decision bench's held differences in the cases near +-100 mV (6 mV steps). Whole: comp_offset's threshold (0.125 mV resolution), which adds the decision comparator's own residual offset.

| | read path (mV) | whole (mV) | whole - read path (mV) |
|---|---|---|---|
| mean | +0.02 | +0.11 | +0.09 |
| sigma | +0.35 | +0.43 | +0.27 |

| sample | read path (mV) | whole (mV) | difference (mV) |
|---|---|---|---|
| 1 | -0.16 | +0.375 | +0.54 |
| 2 | -0.40 | -0.125 | +0.27 |
| 3 | +0.12 | -0.125 | -0.24 |
| 4 | +0.44 | +0.625 | +0.19 |
| 5 | +0.39 | +0.625 | +0.24 |
| 6 | -0.23 | -0.125 | +0.10 |
| 7 | -0.08 | -0.125 | -0.05 |
| 8 | -0.75 | -0.625 | +0.13 |
| 9 | -0.17 | -0.125 | +0.05 |
| 10 | -0.33 | +0.125 | +0.45 |
| 11 | -0.15 | -0.125 | +0.02 |
| 12 | -0.31 | +0.125 | +0.44 |
| 13 | +0.63 | +0.625 | -0.00 |
| 14 | +0.23 | +0.375 | +0.15 |
| 15 | +0.59 | +0.875 | +0.28 |
| 16 | +0.07 | +0.125 | +0.05 |
| 17 | +0.55 | +0.875 | +0.32 |
| 18 | -0.05 | -0.625 | -0.57 |
| 19 | -0.27 | -0.625 | -0.35 |
| 20 | -0.06 | -0.375 | -0.31 |
| 21 | -0.30 | +0.125 | +0.43 |
| 22 | -0.24 | -0.125 | +0.11 |
| 23 | +0.19 | +0.625 | +0.44 |
| 24 | -0.25 | -0.125 | +0.12 |
| 25 | +0.46 | +0.125 | -0.33 |
| 26 | +0.17 | +0.125 | -0.05 |
| 27 | +0.05 | -0.125 | -0.17 |
| 28 | -0.07 | +0.125 | +0.19 |
| 29 | +0.66 | +0.875 | +0.21 |
| 30 | -0.18 | -0.125 | +0.06 |
<!-- end threshold -->

**Read path leaning toward worse.** With nothing held rd_a read 1.25 mV above rd_b at tt, 1.06 mV
at ss_cold and 0.81 mV at ff_hot (read_offset bench, nominal sample, extracted comparator, commit
ed7beb8), and the decision bench's held differences put the read path's part of the threshold at
-1.95, -1.56 and -1.42 mV at the channel input (nominal sample, step_mv = 6, same commit; -1.81 mV
mean over 30 samples at tt in the table above). The read switches' channel charge lifts both read
nodes by 5 to 11 mV, alike, so it was not the cause. The order of events around the decision
comparator's input node (inp, inside the comparator) was. A copy of the read_offset deck at tt,
stepped at 0.1 ns with rd_b, rd_a, inp and the drives saved, showed:

- rd_b: the auto-zero switch joined rd_b 0.3 ns after its read, with inp 41 mV below vr, where the
  compare switch's opening at the frame's start had left it. rd_b settled 3.80 mV above vr and then
  crept up by 1.05 mV during auto-zero, as the OTA settled from its railed output and the input
  device's gate charge changed.
- rd_a: the compare switch joined rd_a 0.15 ns after its read, with the auto-zero switch still
  opening (the two switches overlapped by about 0.05 ns inside the comparator). rd_a settled
  6.34 mV above vr against 4.92 mV in a trial where inp was reset with it.

Trials on copies of that deck (tt, rd_a - rd_b with F = T and with F - T = 100 mV held on both):

| read sequence | nothing held (mV) | 100 mV held (mV) |
|---|---|---|
| as drawn (commit ed7beb8) | +1.25 | +1.25 |
| auto-zero from h1, so that inp is reset with rd_b | +1.04 | - |
| each comparator input joined during its read node's reset (auto-zero in halves 1 to 4, compare from a delayed h5) | +0.02 | -0.98 |
| the comparator's switches handed over just before each join | +0.65 | +0.36 |
| both comparator inputs on a node rdc, joined to rd_b and rd_a through gates alike; reads as drawn | +1.36 | +1.22 |
| reads mirrored (Ca read until h3); comparator as drawn | -0.63 | +0.48 |
| rdc and mirrored reads (taken) | +0.05 | -0.01 |
| rdc and mirrored reads, auto-zero in halves 2 to 5 as drawn | +0.57 | +0.29 |

Joining the comparator during each reset cancels the charge but rails the OTA: during rd_a's reset
it sees vr against the stored rd_b, and in compare mode its output recovers with a time constant
of about 14.5 ns, so with 100 mV held it was still 58 mV from balance at the strobe, about 4 mV at
the input toward "better". With rdc alone, rd_a's read switch opened at h0, before its gate left rdc,
so rdc carried rd_a's level less 25 mV into rd_b, while rd_b's capacitor was still read when its
gate left. With mirrored reads alone the comparator's own switches still joined each read node
differently. Only both together treat the two samples alike.

Fix (commit 644a75a): the decision comparator's two inputs are tied to rdc. rd_b and rd_a each
join rdc through a 0.42 um transmission gate of their own in the rectifier (slb, sla), driven by a
nor2 from their read drive's complement, so one gate after the read switch closes, and turned off
at the other read node's edge (h6 and h2). Cb is read in halves 2 to 6 and Ca in halves 6 to 2,
each with a nor3 and a nor2, so that each read node still holds its capacitor when its gate
leaves rdc. The comparator's auto-zero runs in halves 1 to 4 (it starts on rd_a of the frame before
and stores rd_b at h5) and compare from hd5 to h1, so its own switches move only while rdc sits on
a read node that is no longer needed; compare starts after the auto-zero's feedback switch has
opened. rd_b is read by the benches at the new end of auto-zero (1 ns before h5). The phase
drivers grew from 202 to 226 transistors and the rectifier by four.

Runs on commit 644a75a, extracted comparator, `signoff sim` one bench at a time:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| read_offset, rd_a - rd_b with nothing held (mV), before (commit ed7beb8) | +1.253 | +1.057 | +0.812 |
| the same, after | +0.020 | +0.131 | -0.125 |
| the same, reltol and chgtol tightened by ten | +0.006 | +0.048 | -0.038 |
| decision, read path's threshold theta (mV, step_mv = 6, nominal), before (commit ed7beb8) | -1.950 | -1.557 | -1.421 |
| the same, after; wrong decisions, least margin (mV) | -0.146; 0, 4.89 | -0.016; 0, 4.57 | -0.014; 0, 4.68 |
| the same, tightened by ten (`benches/convergence.py tt`) | -0.156 | - | - |
| rectifier_symmetry (mV) | 0.83 | 0.62 | 0.23 |
| phases_overlap, phases_outside | 0, 0 | 0, 0 | 0, 0 |

Over 30 samples at tt (`signoff sim ... decision --corner tt --at step_mv=6 -j 2`) the read path's
theta reads mean -0.06 mV, sigma 0.35 mV (least -0.86, greatest +0.70), against -1.81 and 0.30 mV
before; every decision is right, with at least 4.16 mV of held margin. read_offset over the same 30
samples reads mean -0.05 mV, sigma 0.19 mV (-0.45 to +0.39). comp_offset's whole threshold over
the 30 samples reads mean +0.39 mV, sigma 0.74 mV (-0.875 to +2.375), against -1.18 and 0.86 mV
in the table above, so the decision comparator's own part is +0.45 mV on the mean with a sigma of
0.75 mV (+0.64 and 0.85 mV before). At 3 mV the nominal sample decides every case right with at
least 2.45, 2.22 and 2.25 mV of held margin at tt, ss_cold and ff_hot (0.99 mV at tt and 1.31 mV
at ff_hot in `make steps` on commit 82b0156). Whole threshold at tt, nominal sample (comp_offset):
+0.125 mV against -1.375 mV before; agreement gap 0.30 mV (transistors +0.125 and
+0.375 mV near the null and near 100 mV, model +0.25 and +0.07). search at tt and +37 mV ends at
code 11 in seven decisions, comparator inputs 0.527 to 0.622 V; powerup at tt right with 4.92 mV
of margin. A decision run at tt took 47.2 s of CPU against 47.9 s before, the two decks run side by
side (10397 against 10270 time points).

What remains: rdc carries the level of the read node it leaves into the next one through its own
capacitance and the comparator's input, about 1.7% of the difference at tt. Where the decision
bench jumps from a 97 mV "after" value to a 4 mV "before" value (cases 3 and 7), that adds about
1.4 mV toward "better" (1.85 mV in the drive order before). In a search, a kept step leaves the next
"before" value equal to the last "after" value, and a reverted one differs from it by one step,
about 0.1 mV. Not run after the change: the decision at 3 mV over 30 samples at any corner, the
30-sample rows at ss_cold and ff_hot (comp_offset's among them), the search and powerup benches
at ss_cold and ff_hot, the crossings, and the whole configuration.

**The latch's offset reached the input through a gain of 7 at ff_hot.** comp_offset read sigma
2.40 mV at ff_hot (Mismatch, commit 87f1b8d). On the schematic with ideal drives (the comparator
alone, decks of the comp_gain kind run by hand outside signoff, 30 samples, strobe 48.5 ns after
compare) the comparator's own threshold read sigma 0.49, 0.39 and 1.05 mV at tt, ss_cold and
ff_hot, the gain ahead of the latch (OTA times preamp) was 50, 66 and 20, and the trip at the
latch's inputs (p1 - p2 at the threshold, the preamp's offset times its gain with the latch's own)
had a sigma of 15 to 17 mV. The preamp's offset was no more stored than the latch's.

Trials, each on the schematic, nominal and 30 samples at ff_hot unless named:

| trial | gain ahead of the latch, ff_hot | trip at the latch's inputs, sigma (mV) | threshold sigma, tt / ff_hot (mV) |
|---|---|---|---|
| as drawn | 20 | 16.2 | 0.49 / 1.05 |
| output offset storage (OOS): 50 fF capacitors from p1 and p2 to the latch pair's gates, those reset to vss in auto-zero | 20 | 67 to 101 | 2.71 / 3.52 |
| OOS, gates reset to pref, a replica of one preamp half (lvt diode loads 1/6 um) | 20 | 9.3 (tt) / 12.8 | 0.27 / 0.65 |
| the same, latch pair 4/0.7 um and its cross-coupled pairs doubled | 19 | 5.9 | - / 0.36 |
| OOS, replica, lvt diode loads with cross-coupled loads of 0.65 and 0.75 of them, L = 6 um | 45, 59 | 13.3 | - / 0.34, 0.26 |
| the same with short loads (0.42/2.5 um diode, 0.42/3.35 um cross): the long loads' 100 fF on p1 and p2 left the preamp unsettled at the strobe | 78 | 11.0 | 0.10 / 0.19 |

With the latch's gates reset to vss the latch pair runs with its gates at 0 V and decides far less
sharply. Output offset storage takes the preamp's offset out and leaves the latch's own, which
the cross-coupled loads then divide by a larger gain.

Extracted, that design (commit 817510d) read an OTA gain of 7.5 at ff_hot against 10.4 on the
schematic, even with a strobe 500 ns after compare. Part of it is 3.4 fF of wiring between inn and
out, which feeds the OTA's output back onto its held node: removed from a copy of the extracted
netlist it gives 8.2, and 8.7 with every wiring capacitance removed. The rest lies in the devices
as drawn (the quad's halves of 1 um where the schematic has one 2 um device, the extracted
junctions) and was not traced further. With the preamp's gain near 6, the latch's
share of the threshold (its trip over the gain ahead of it) read sigma 0.28 mV over 30 samples
at ff_hot (comp_gain, 48.5 ns), 0.25 mV with the decision comparator's 98.5 ns. The mirror at
L = 2 um with the same W/L gave no gain on the schematic (10.4 at ff_hot) and was not kept. The
latch pair at 6/1 um with 100 fF storage capacitors (commit 83b6a1e) brought the trip's
sigma from 13.8 to 8.3 mV and the share to 0.19 mV at ff_hot (storage switches still of
standard threshold in that run).

Two failures on the way. At ss_cold the storage switches, nfet_01v8 passing pref (0.73 V), were
off with their body effect, so the latch's gates kept the last strobe's kick: the threshold after
a decision high stood 0.81 mV above that after a decision low (comp_memory). The switches are lvt
(0.06 mV). And at ss_cold the sign comparator decided an "after" value of -4 mV wrong in samples 2
and 17 of 30 (the decision bench at step_mv = 3, case 8, held difference -3.9 and -4.1 mV): with
loads at 0.75 the preamp sat 100 mV from balance in auto-zero in sample 2, and its output was still
moving at the strobe, 48 ns after the sign comparator's compare starts. Loads at 0.70 failed
sample 17 still; at 0.65 (commit 75b05c6) both samples decide right, at the cost of a
lower gain ahead of the latch (table under Comparator offset in the datasheet).

The storage plates float whenever the auto-zero is off, also while the logic is in reset: the
decision bench's transient operating point at ff_hot found no solution in sample 16 (timestep too
small at the latch pair's drain). The benches that start the decision core from an operating point
set its storage plates near pref (0.37 VDD). With that, sample 22 at ff_hot found none. A ramp of
the supplies over the operating point's first 2 us solved all 93 operating points of the decision
bench, but the transient after it went wrong: in CI on commit afcdc70 86 of the 90 decision runs
at 6 mV were wrong, with held differences of tens of millivolts and changes in |F-T| of 4.7 mV in
place of 6 (the frames no longer where the bench expects them; not traced further). The
decision bench sets the plates at 0.4 VDD instead, under which all 93 operating points solve (as at
0.35 VDD, or at 0.37 VDD over 7 or 9 us: the operating point alone, by hand on the run folders of
the mismatch run).

A first planted fault for the storage, its switches' gates tied low so that they never close,
passed every row of the comparator's own configuration: each trial of comp_alone starts from an
operating point taken in auto-zero, which stores the offset once more. The fault is caught by the
comparator's memory of its last decision (comp_memory: 1.4 to 7.2 mV on the schematic with the
switches open, against 0.06 mV). Switches returning the plates to vss passed the spread of the
comparator's own threshold too (0.26 mV against the row's 0.3 mV) and were not kept as the fault.

## Search logic flow

**The final report stopped on an unknown flag.** The first run of the flow ended in its final
step with STA-0562: the corner script asked report_worst_slack for `-corner`, which this
OpenROAD's timer does not take (it names corners scenes). Fix: report_checks with `-scenes` for
each corner, one path a group, which also puts the worst path itself in the report.

**A rerun passed over the failed step.** After that fix, the flow's Makefile returned 0 in a few
seconds without running the final step again, and the corner report was still the broken one. The
flow writes each step's log through tee, so a failed step leaves its log, and the Makefile takes
that log for the finished target. Fix: the flow bench empties the flow's logs, objects, reports
and results before every run, and a test checks that a report left from before is removed.

**The hot ss view was not the slow corner.** The first flow took sky130_fd_sc_hd ss at 100 C,
1.60 V as its slow corner. Timed with the ss view at -40 C and the same voltage, its routed layout
read 1.82 ns of setup slack instead of 2.26 ns: at 1.60 V the binding paths are slower cold than
hot. Fix: the cold ss view as the slow corner, which the flow then repairs against (2.36 ns on
commit ba30080, where the hot view reads 2.63 ns).
