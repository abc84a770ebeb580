# Nevtrim datasheet

Nevtrim nulls the offset of a bridge-sensor channel at start-up. It steps a 5-bit trim DAC from
mid-code and keeps a step only when |F-T| fell, F being the channel output and T its target
level. The decision core rectifies before it subtracts, so the difference stage's offset acts
alike on the two samples that each decision compares, and an auto-zeroed regenerative
comparator makes the decision. Supply 1.62 to 1.98 V, -40 to 125 C, 10 MHz clock. The comparator
is drawn, and every bench that holds it simulates its layout extracted with capacitance; the other
analog blocks are schematics, the search logic is RTL (and a routed sky130hd layout for its timing),
and the model is Python. Each figure names its source and the run that made it.

## Pins of nevtrim_core

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| f, t | in | channel output and target level, near VDD/2 |
| trim | out | trim DAC output, VDD (0.5 + (code - 16)/225), to the sensor's trim node |
| code4..code0 | in | trim code from the search logic |
| h0..h7 | in | half-phase enables from the search logic; h[i] is high in half-phases i and i+1 |
| sgn_b | in | sign of F - T before the step (1: F > T), from the search logic |
| sign_frame | in | high through the sign frame, in which Cb does not track |
| q_sign | out | sign of F - T after the step, latched at the start of ph3 |
| q_dec | out | 1 when the step made |F-T| worse, latched in the middle of ph4 |

The search logic (rtl/search.sv) runs the frames, steps the code and ends the search after the
second reversal or 24 decisions; its pins are clk, rst_n, start, worse (= q_dec), sgn
(= q_sign), code[4:0], h[7:0], sgn_b, busy, done, at_limit and sign_frame. A calibration starts with one
sign frame at code 16 and then takes one 400 ns frame per decision.

### Start-up

Start a calibration at least 12 us after the supply has passed 90% of its final value. The bias
starts within 0.2 us of that point, but the difference stage's bias comes up over several
microseconds and, while it does, pulls vcm and vr down ("Design failures", "The decision core is
not ready for microseconds after power-up"). The powerup bench ramps every supply from 0 V,
holds rst_n low through the ramp, raises start a fixed wait after the 90% point and runs a sign
frame and four decisions at 6 mV. From the 90% point, vcm, vr and the stage's output common mode
stay within 2 mV of their final values after (nominal sample, commit 6e2d2f6):

| supply ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 ns | 7.38 us | 7.82 us | 5.93 us |
| 1 us | 7.03 us | 7.84 us | 5.79 us |
| 10 us | 5.62 us | 7.42 us | 4.07 us |

With start 12 us after the 90% point every decision was right in all nine runs, with at least
3.59 mV of held margin. The wait is the slowest figure, 7.84 us, plus 2.1 us for the last 2 mV
to decay below 0.1 mV with ss_cold's time constant of 0.7 us, plus 2 us. The tolerance of 2 mV
clears the simulator's own wander of vcm and vr at reltol 1e-4. The same deck run by hand at tt
with reltol 1e-5 and no bypass put vcm and vr within 0.1 mV 8.06 us after the 90% point, 1.8 us
after vcm came within 2 mV. With a supply that ramps more slowly than 10 us, vcm (VDD/3) follows
the supply's last 10%, so the wait should be counted from the end of the ramp. Such ramps, the
crossings and mismatch samples were not run on this bench. The rows powerup_decision and
powerup_settling hold the 1 us ramp at every corner.

## One decision frame

Half-phases are 50 ns; ph1 starts at a rising clock edge.

| half | code | swap | sign comparator | Cb | Ca | decision comparator |
|---|---|---|---|---|---|---|
| 0 (ph1 hi) | k, reverted after a worse step | sgn_b | auto-zero | reset while the stage swings | read (frame before) | holds q_dec, input on rd_a |
| 1 (ph1 lo) | k | sgn_b | auto-zero | track; rd_b reset to vr | read | auto-zero, input on rd_a |
| 2 (ph2 hi) | k + d | crossed | auto-zero on vop crossed | read onto rd_b, then rdc joins rd_b | read | auto-zero on rd_b |
| 3 (ph2 lo) | k + d | straight | compare | read | hold | auto-zero |
| 4 (ph3 hi) | k + d | q_sign | strobe at the edge | read | reset while the stage swings | auto-zero |
| 5 (ph3 lo) | k + d | q_sign | holds q_sign | read | track; rd_a reset to vr | auto-zero ended at the edge; compare, input on rd_b |
| 6 (ph4 hi) | k + d | q_sign | - | read; rdc leaves rd_b at the edge | read onto rd_a, then rdc joins rd_a | compare on rd_a |
| 7 (ph4 lo) | k + d | q_sign | - | hold | read | strobe at the edge, holds q_dec |

Each switch enable is decoded from the logic's half-phase flops (half i is h[i] & ~h[i+1]), so no
decode can glitch at a clock edge. A switch that shares a node with the one before it starts on a
copy of its own h delayed by one kit delay cell and ends on the undelayed h of the next half-phase
through one nor gate; five delay cells serve the five edges that hand a node over. Cb's and Ca's
switches have the same driver cells into the same loads, so that the charge they leave on the two
held samples is alike. The decision comparator has both inputs on one node, rdc. rd_b and rd_a
each join rdc through a transmission gate of its own, drawn and driven alike, one gate after
their read switch closes, and leave it at the other read node's edge while their capacitor is
still read, so that rdc carries one read node's level into the other in the same way both ways.
The comparator's own switches (auto-zero in halves 1 to 4, compare from a delayed h5 through half
0) change only while rdc sits on a read node that is no longer needed. Cb is read in halves 2 to
6 and Ca in halves 6 to 2, mirrored (Design failures, "Read path leaning toward worse"). The straight and crossed swap switches have a cross-coupled drive with a
delay cell in each lock, because their select can change twice within a few ns at the ph3 edge. The
phase drivers are 226 transistors (202 before the read path was mended, 356 on commit 55e3682);
each bench of the decision core simulates them all. The least gap between two tg drives that share a node is 0.31 ns at tt, 0.60 ns
at ss_cold and 0.21 ns at ff_hot, and between the swap drives 0.04 to 0.15 ns in frames where the
sign turns (phases bench, commit 40e0ad2; the same on commit 644a75a, where the two
comparator-input gates are 0.59, 1.05 and 0.42 ns apart): under the plan's 1 ns ("Design failures", "Non-overlap
gaps under the planned 1 ns" and "Swap drives 0.04 to 0.15 ns apart when the sign turns").

## A calibration

The search bench at tt with a sensor offset of +37 mV (CI run of 2026-12-21 on commit d859ca8): the
first step up makes |F-T| worse and is reverted, the search then steps down one code a frame, and
it ends at code 11 (F - T = -3.3 mV, code error 0) after the second reversal, seven decisions in all. The spikes on
F - T are the swap switches' charge kicked back into the sensor's 1 kOhm at each hand-over.

![a calibration at tt](calibration_tt.png)

### Calibration over offset

`make search-sweep` runs the search bench at tt over ten sensor offsets from -120 to +120 mV, two
runs at a time, and writes the table below. Each run's time follows its number of decisions. Every
run takes ngspice's transient operating point as the decision bench does, and solves it once or,
where the co-simulated logic's inputs change after the first, twice ("Design failures", "The search
bench's operating point ran for minutes at some offsets").

<!-- begin search_sweep -->
Written by doc/search_sweep.py from the search sweep of 2026-12-22 on commit d84f677 (`make search-sweep`): the search bench at each sensor offset, nominal sample. CPU is ngspice's analysis time and wall its elapsed time, each run on one thread, two at a time on a machine shared with other work; operating points counts ngspice's transient operating points. Median CPU 71 s; the longest run, 104 s at -120 mV (tt), is 1.47 times the median.

| corner | offset (mV) | final code | code error | decisions | F - T at the end (mV) | operating points | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|---|---|
| tt | -120 | 31 | 0 | 17 | -0.37 | 1 | 104 | 105 |
| tt | -100 | 28 | 1 | 14 | -4.14 | 1 | 87 | 88 |
| tt | -70 | 25 | 0 | 11 | 1.68 | 1 | 71 | 73 |
| tt | -37 | 21 | 0 | 7 | 2.67 | 2 | 43 | 45 |
| tt | 0 | 16 | 0 | 2 | -0.01 | 1 | 22 | 23 |
| tt | +20 | 14 | 1 | 4 | 3.77 | 1 | 33 | 34 |
| tt | +37 | 11 | 0 | 7 | -3.26 | 1 | 43 | 45 |
| tt | +70 | 7 | 0 | 11 | -2.30 | 1 | 70 | 72 |
| tt | +100 | 4 | 1 | 14 | 3.98 | 1 | 85 | 86 |
| tt | +120 | 1 | 0 | 17 | -0.17 | 1 | 94 | 95 |
<!-- end search_sweep -->

Every run ends within 1 LSB of the best code, and the longest takes 1.47 times the median. A
code error of 1 comes only where two codes tie: +-100 and +20 mV lie 12.5 and 2.5 steps from
mid-code at 1.8 V. The bench's 1 Ohm supply resistor puts the core 0.14 mV under 1.8 V, which
breaks each tie by 0.02 mV or less. So the final code 28 at -100 mV (F - T = -4.14 mV) reads a
code error of 1 against code 29, whose ideal error, +3.99 mV, is 0.016 mV smaller than code 28's.

### One calibration by hand

`make calibrate` runs one calibration of the search bench and prints the final code (with the best
code), the decisions, the code error and the mean supply current over the calibration. It draws
the calibration, as in the plot above, to build/calibrate/calibration_RUN.png, RUN being the run
folder's name. Its knobs:

| knob | default | accepted |
|---|---|---|
| OFFSET_MV | 37 | the sensor offset in mV, a plain number |
| CORNER | tt | a corner of signoff/nevtrim.toml: tt, ss_cold, ff_hot |
| VDD | the corner's own | 1.62 to 1.98 V |
| TEMP | the corner's own | -40 to 125 C |

Process and passives stay the corner's. A supply or temperature other than the corner's own goes
to `signoff sim` as `--at vdd=` or `--at temp=`, which the deck takes as its {vdd} and its .temp, on
the same deck and netlists as CI. An unknown corner, a supply or temperature outside its range, or
a word where a number goes stops the target before anything is built or simulated. For example,
`make calibrate OFFSET_MV=-100 CORNER=ss_cold TEMP=125` (ss, 1.62 V, 125 C, on commit d84f677)
printed final code 30 (best 30), code error 0, 16 decisions and 141.7 uA.

## Search logic

The search logic is checked in Icarus by two benches, run together as signoff's command bench
logic. The self-checking bench drives rtl/search.sv through its pins from a model of the loop.
The channel gives e(c) = offset + (c - 16) VDD/225 + INL(c). Cb holds e through the swap that
sgn_b sets at the end of half 1, and the sign comparator, with its own offset, strobes in the
middle of ph3. Ca holds e through the swap that q_sign sets at the end of half 5, and the decision
comparator strobes worse = held_a - held_b + v_os > 0 in the middle of ph4. Each comparator output
is right only for the 100 ns after its strobe. A reference search, written apart from the RTL,
replays the model's decisions. In every half-phase of every frame the bench compares code, h,
sgn_b, busy, done, at_limit and sign_frame with it, and monitors check that every h pulse lasts
100 ns from its own clock edge and that the other outputs move only at rising edges. For 25 cases
the final code and decision count are also worked out by hand.

| group | cases |
|---|---|
| offsets of both signs | +-37, +-100, +63, -85, +-120 mV |
| near zero | 0, +-3, +-5 mV, and +4 mV (two codes equally near) |
| ends of the code range, blocked steps | +128, +200, -130, -200 mV; +-120 mV at 1.62 V; +100 mV at 1.98 V |
| decision threshold error v_os | -20 and -9 mV (every step better, 24 decisions), -5, +5 mV, +20 mV (every step worse) |
| sign comparator offset | +6 mV at +3 mV, -6 mV at -3 mV, -10 mV at +37 mV, +10 mV at -37 mV |
| DAC INL | 0.5 LSB bow; -1.5 LSB at tap 20; -21 mV at tap 23 with v_os = -20 mV, where the 24th decision is also the second reversal |
| comparator noise | 2 mV rms at +37 and -100 mV, 10 mV rms at 0 mV, three fixed seeds each |
| start | dropped and raised again during a calibration; held high after done (no restart); dropped at the end and raised at once; high for one clock |
| reset | in each of the eight half-phases of a frame, briefly in the sign frame, in the last frame, and while done, each followed by a fresh calibration; reset state checked 1 ns after rst_n falls |
| back to back | calibrations follow one another without a reset, one of them at the first edge that start allows, two clocks after done |

The reset test starts with every input unknown, the clock and rst_n included. Eight times it
holds rst_n low for 0.6 to 1.3 us with the other inputs unknown or random, releases it between
clock edges and runs calibrations on random decisions for 20 us. Every flop resets
asynchronously, so the 18 output bits are sampled every 5 ns from 1 ns after rst_n falls; the
first reset comes with the clock stopped. The test counts the output bits that were ever unknown.
On a copy of the logic whose sgn_b flop is left out of the reset it counts 1 (tests/test_logic.py).

Both benches report zero: failures = 0 over 59 cases and unknown_outputs = 0 (`signoff sim
signoff/nevtrim.toml logic`, no corners, commit 27ad08f). The bench takes 2.8 s on one core, both
benches compiled and run. The planted fault search_decision_limit (the decision limit at 23) gave
failures = 122 in four cases, the three with every step better and the INL case at tap 23
(`signoff sim signoff/nevtrim.toml logic` on a copy of commit 27ad08f with the patch applied).

## Model

The model (model/loop.py) follows one calibration frame by frame, as the logic runs it. The error
at the channel input is e(c) = offset + dac(c) - VDD/2 with the DAC's 32 taps. Cb holds the
difference stage's output with F and T fed straight or crossed as sgn_b sets them, and Ca the same
with the sign comparator's reading of the frame, so the stage's gain, its offset and the asymmetry
of the two paths are all in two tables of the stage output against F - T. Each read node is
rd = vr + g h + o, with its own gain g and offset o. The decision is worse when
rd_a - rd_b + n exceeds v_os, the decision comparator's residual threshold alone, and the sign
comparator's threshold v_sign is taken equal to it (the same cell, its inputs near vcm). The search is the logic's (first step
up from 16, a blocked step counts as worse, stop at the second reversal or the 24th decision).

| parameter | block run (model/blocks.py), at the bench's corner |
|---|---|
| dac taps | operating points of the dac at the 32 codes, into 0.2 pF |
| stage tables | dc sweeps of F - T from -260 to +260 mV in 10 mV steps through the swap gates, straight and crossed, into the difference stage loaded by Cb and Ca |
| v_os | the comparator alone with the bias block's current, inputs 10 mV above vr, bisected over eight 400 ns transients |
| g_b, g_a, o_b, o_a | the decision core with half-phase enables, F - T held at 0 and then at 100 mV for two frames each, read nodes at the strobe of the second |
| noise n | .noise of the comparator in auto-zero (the follower's noise at inn, integrated to 10 GHz), counted twice for auto-zero and compare, with kT/C of Cb and Ca through the read gain and of the read nodes shared onto Cb |

The noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in a
transient. The follower's noise at inn, integrated, is what Caz keeps when auto-zero ends (Caz's
kT/C with the OTA's own share), so Caz has no separate term; the hold and read capacitors' kT/C is
added by hand. It comes to about 0.65 mV rms at the comparator input at tt, 0.44 mV of it from the
auto-zero sample. The bench model runs its blocks at the corner, then 1000 start-ups with offsets
uniform over +-120 mV (fixed seed) and prints yield_pct, the share that ends within 1 LSB of the
code that minimises |F-T|, and residual_lsb. The bench agreement takes the decision threshold of
the transistors by comp_offset's successive approximation with the "before" level at 11.1 and
100 mV, and the model's for the same cases from its own block runs. The planted fault
read_cap_mismatch (Ca's read-node capacitor drawn 7 x 7 um) lowers Ca's read gain to 0.68 against
0.85, and the model's yield at tt falls to 61.2% (model bench on commit e3f5dc0's circuit with the
patch, run by hand).

Longer records run through the model outside CI (`make model-sweep`): offsets from -140 to
+140 mV at three corners and three supplies.

<!-- begin model_sweep -->
Written by doc/model_plots.py from the model sweep of 2026-12-21 on commit 7ab5181 (`make model-sweep`). Offsets from -140 to +140 mV in 0.5 mV steps, five noise draws each; the model's parameters from its block runs at the corner and supply.

| corner | supply (V) | within 1 LSB, +-120 mV (%) | within 1 LSB, +-140 mV (%) | largest code error | most decisions | longest calibration (us) |
|---|---|---|---|---|---|---|
| ff_hot | 1.62 | 100.00 | 100.00 | 1 | 18 | 7.6 |
| ff_hot | 1.8 | 100.00 | 100.00 | 1 | 18 | 7.6 |
| ff_hot | 1.98 | 100.00 | 100.00 | 1 | 18 | 7.6 |
| ss_cold | 1.62 | 100.00 | 100.00 | 1 | 18 | 7.6 |
| ss_cold | 1.8 | 100.00 | 100.00 | 1 | 18 | 7.6 |
| ss_cold | 1.98 | 100.00 | 100.00 | 1 | 18 | 7.6 |
| tt | 1.62 | 100.00 | 100.00 | 1 | 18 | 7.6 |
| tt | 1.8 | 100.00 | 100.00 | 1 | 18 | 7.6 |
| tt | 1.98 | 100.00 | 100.00 | 1 | 18 | 7.6 |
<!-- end model_sweep -->

Every start-up of the sweep ends within 1 LSB of the best code, at every corner and supply, in at
most 18 decisions: the longest calibration takes 7.6 us. Beyond the dac's range (-120 to +128 mV at
1.8 V, -108 to +115 mV at 1.62 V) the search ends at code 31 or 0, the best code there, and the
residual grows with the offset.

![model start-ups over offset](model_yield.png)

## Search logic, implemented

rtl/search.sv goes through OpenROAD-flow-scripts on the platform sky130hd (OpenROAD 26Q2, Yosys
0.69 with read_slang) by flow/config.mk and flow/search.sdc: synthesis, floorplan, placement,
clock tree, routing and the final report, one run on one thread. The flow times two corners
together in every step, slow (sky130_fd_sc_hd ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V),
and repairs hold to 0.1 ns above zero. The kit has no view of these cells at 1.62 or 1.98 V or at
125 C. At 1.60 V the cold ss view is the slower one on this logic, and at 1.95 V the cold ff view
the faster: on the layout below, ss at 100 C reads 2.626 ns of setup slack against 2.360 ns, and ff
at 100 C 0.253 ns of hold slack against 0.239 ns. The fast corner's 1.95 V is 30 mV under the top
of the supply range. The flow extracts the routed wires with the platform's one set of rules
(nominal wires) for both corners.

The 5% derate is set in the SDC (set_timing_derate -early 0.95 and -late 1.05, on cells and nets,
clock and data), because the flow has no variable for it. flow/corners.tcl reports the worst path
of each check at each corner after the final step's extraction, and the bench fails unless the
final SDC holds exactly these two derates. Timed again without them, the same layout reads
2.485 ns of setup slack at slow and 0.254 ns of hold slack at fast, against the 2.360 and
0.239 ns below.

| port | constraint | reason |
|---|---|---|
| clk | 100 ns, propagated through the built tree | 10 MHz bench clock; the ring's falling-edge flops give the paths into them half a period |
| worse, sgn | 1 to 30 ns after the falling edge, from a nand2_1 | the comparators' output latches change only after a strobe, and every strobe starts at a falling edge; 30 ns is left to the comparator to regenerate, 20 ns to the logic before the rising edge that samples them |
| rst_n, start | 1 to 20 ns after the rising edge, from a buf_2 | from the chip's start-up sequencer, registered on the rising edge; rst_n's release is held to recovery and removal |
| code[4:0] | settled 5 ns after the rising edge, 0.3 pF | the dac's tree of 16 transmission gates on code[0]; the dac has the rest of the half-phase to settle |
| h[7:0], sgn_b, busy, done, at_limit, sign_frame | settled 5 ns after their edge (falling for h[1], h[3], h[5], h[7]), 20 fF | the phase drivers take each enable as starting at its clock edge; one to four kit cells each |

| figure | slow | fast |
|---|---|---|
| worst setup slack | 2.360 ns (busy, against its 5 ns output budget) | 4.137 ns (code[4]) |
| worst hold slack | 0.815 ns | 0.239 ns (rise_q[0] to rise_q[1] of the ring) |
| violations left by the detailed router | 0 | |
| standard-cell area, fill aside | 2196 um2 in a die of 69.2 x 69.2 um | |
| cells, fill and well taps aside | 189 (33 flip-flops, 112 gates, 29 port and repair buffers, 8 clock-tree cells, 7 inverters) | |
| power | 67.0 uW at slow, with the timer's default switching activity (no activity from a simulation of the calibration) | |

Figures from `signoff sim signoff/nevtrim.toml flow` (no corners, commit ba30080); `make flow` on
the same sources, and the bench again on commit 377785a, printed the same. The run took 215 s of
wall time and 212 s of CPU on one core (277 s and 272 s in the run on commit 377785a), most of it in the router's pin access, which global routing runs (51 s) and detailed routing runs
again. Timing comes from the flow's own extraction and libraries. signoff's timing check of kind
block, which extracts again and reads the SDC with its own port budgets, is not run on this logic.

![search logic layout](search_layout.png)

The routed search logic (`$PYTHON_EXE doc/layout_png.py` on the 6_final.gds of that run, commit
ba30080): code[4:0], h[5] and h[7] on the right edge, clk and done on the left,
the other pins along the bottom, and the power straps over the rows. The flow placed the pins.

## Blocks

| cell | what | supply current at tt |
|---|---|---|
| comparator (two) | pfet lvt OTA with a 0.29 pF auto-zero capacitor and an nmos switch with half-size dummies; preamp with lvt diode and cross-coupled loads (0.75 of the diode), its output offset stored on two 0.1 pF MIM capacitors reset to a replica load's level in auto-zero; StrongARM latch with a weak tail; NAND latch | 16 uA each, and 0.75 uA in the replica |
| diffstage | source-degenerated lvt nmos pair (bodies on their sources), folded through lvt pmos cascodes into 15.3 kOhm res_high_po loads at VDD/3, current-source level shift | 75 uA |
| rectifier | lvt transmission gates, two 0.26 pF flying MIM capacitors, read nodes with 27 fF MIM each, one 0.42 um gate from each read node to the decision comparator's input | - |
| dac | 5-bit res_high_po string, lvt transmission-gate tree in Gray order, 11 pF at the ends of the tap section; Gray decode, glitch filters and matched select drivers on the code pins | 11.1 uA |
| bias | beta multiplier with start-up, three 5 uA sinks, res_high_po ladder for vcm = VDD/3 and vr = 0.3 VDD (22 pF on vr) | 23 uA |
| phases | kit standard cells: half-phase decode, one delay cell per hand-over, switch drivers (226 transistors) | (in the total) |

### Comparator offset

The auto-zero stores the OTA's offset on its 0.29 pF capacitor with the OTA as a unity follower.
The preamp behind it is then balanced, and whatever it still delivers (its own offset times its
gain) is stored on two 0.1 pF capacitors between the preamp's outputs and the latch pair's gates:
in auto-zero the latch-side plates sit on pref, the level of a replica of one preamp half, through
two lvt switches that open with az, one gate delay before the OTA's feedback switch. The latch's
own offset is not stored; it reaches the input divided by the OTA's gain and the preamp's, which
the preamp's cross-coupled loads (0.65 of its diode loads) raise to 4 to 5 extracted. The table gives both gains, their product, the
latch's own trip at its inputs, and its share of the threshold at the comparator's input, over 30
mismatch samples of the extracted comparator alone with ideal drives on the decision comparator's
timing (bench comp_gain). The comparator's own configuration holds that share at tt (row
comparator_latch_share, sigma at most 0.2 mV), the memory of the last decision (comparator_memory,
within 0.25 mV at every corner) and the spread of its own threshold (comparator_own_offset_sigma).

The latch's share stays under 0.2 mV (sigma) at tt, ss_cold and every crossing but the fast and hot
ones: 0.24 mV at ff_hot, 0.33 mV at ff, 125 C, 1.62 V and 0.21 mV at ff_hot with the passives high,
where the OTA's gain falls to 6 to 8. There the latch also trips about 13 mV off balance in the
mean, which puts -0.4 mV on the comparator's own threshold. With cross-coupled loads at 0.75 of the
diode the share was 0.19 mV at ff_hot, but the sign comparator's preamp, which has 48 ns from its
compare to its strobe, no longer settled at ss_cold (Design failures, "The latch's offset reached
the input through a gain of 7 at ff_hot"). Listed in signoff/pending.

<!-- begin latch -->
Written by doc/latch_share.py from the comp_gain runs of the mismatch run of 2026-12-22 on commit 75b05c6: the comparator alone, extracted, with ideal drives on the decision comparator's timing. Per corner over its mismatch samples: mean gains, the gain ahead of the latch (their product), the latch's own trip at its inputs (sigma), its share of the threshold at the comparator's input (trip over gain; mean and sigma) and the whole threshold (mean and sigma).

| corner | samples | ota gain | preamp gain | gain ahead of the latch | latch trip sigma (mV) | latch share mean (mV) | latch share sigma (mV) | threshold mean (mV) | threshold sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 14.9 | 5.0 | 74 | 6.1 | -0.10 | 0.08 | -0.04 | 0.15 |
| ss_cold | 30 | 17.3 | 5.3 | 91 | 6.4 | -0.03 | 0.07 | +0.06 | 0.12 |
| ff_hot | 30 | 7.9 | 4.2 | 33 | 7.8 | -0.41 | 0.24 | -0.43 | 0.27 |
| ss_hot | 30 | 11.1 | 4.6 | 51 | 6.7 | -0.15 | 0.13 | -0.07 | 0.17 |
| ff_hot_low | 30 | 6.3 | 3.7 | 23 | 7.4 | -0.47 | 0.33 | -0.36 | 0.37 |
| ff_cold_high | 30 | 15.9 | 5.0 | 80 | 6.5 | -0.11 | 0.08 | -0.16 | 0.16 |
| ss_cold_passives_low | 30 | 15.7 | 5.0 | 78 | 6.4 | -0.04 | 0.08 | +0.07 | 0.15 |
| ff_hot_passives_high | 30 | 8.4 | 4.5 | 38 | 7.8 | -0.36 | 0.21 | -0.37 | 0.23 |
<!-- end latch -->

## Trim node at a code step

The dac's tree is ordered by the Gray code of the trim code: leaf j holds the tap of the code
whose Gray code is j, and tree level k is switched by Gray bit k (code[k] xor code[k+1], code[4]
at the top). A one-code step then moves one level of the tree, and the branch that it selects
already sits at the new code's tap. The code pins stay binary. Each pin sees one small inverter
and two gate inputs of the dac's own Gray decode, so the five pins carry nearly equal loads. Each
Gray bit leaves its decode gate (an aoi22, the same gate for bit 4 with its inputs tied) through
20 kOhm and 40 fF, which keeps the short pulses of a carry whose code bits arrive apart far below
the next inverter's threshold. A pass gate and an inverter of about the same delay split it into
true and complement, and each select line is driven through a res_high_po resistor sized to its
gate load (12 to 62 kOhm), so that the two lines of a level move as mirror images and their sum
stays near VDD while the level hands over. Every transmission gate of the tree has an nfet and a
pfet of equal gate area (lvt 5/0.15 and 2.14/0.35 um), so the channel charge that one gate
releases and the other absorbs cancels at trim. The code path adds 100
transistors, 15 resistors and five 4 x 4 um MIM capacitors to the dac. In the carry bench below
(the same netlist with these nodes saved) the first select line crosses VDD/2 1.2 to 3.8 ns after
the first code pin, the select edges take 1.0 to 3.9 ns from 10 to 90% (level 4 to level 0), and
at a carry the filtered node of a Gray bit that must not change moves by at most 0.11 V
(ff_hot).

The carry bench (benches/carry.sp) drives the dac's code pins from the co-simulated search logic,
as the search bench does, and loads trim with the bench sensor's 0.2 pF. Three calibrations, steered
by the worse input, make every carry that a calibration makes between codes 7 and 24 in both
directions, and 27 one-code steps in all. For each step the bench takes the settled values of the
old and the new code (trim's mean over the 10 ns before the next change) and prints how far trim
leaves the span between them (the glitch), its largest distance from the new value (a clean step
reads 1 LSB, 7.2 to 8.8 mV), and the time from the first code pin's crossing of VDD/2 until trim
stays within 0.5 LSB and 0.1 LSB of the new value. Nominal sample, commit 9fa4be2 (the step's
worst occurrence where the calibrations make it twice):

| step | tt: glitch, peak, 0.5 / 0.1 LSB | ss_cold | ff_hot |
|---|---|---|---|
| 15 -> 16 | 0.02 LSB, 8.0 mV, 3.3 / 8.6 ns | 0.07 LSB, 7.6 mV, 6.2 / 15.4 ns | 0.19 LSB, 10.3 mV, 2.5 / 7.3 ns |
| 16 -> 15 | 0.21 LSB, 9.7 mV, 3.3 / 8.5 ns | 0.19 LSB, 8.6 mV, 7.3 / 16.6 ns | 0.18 LSB, 10.3 mV, 2.5 / 6.3 ns |
| 23 -> 24 | 0.00 LSB, 8.0 mV, 4.1 / 9.2 ns | 0.06 LSB, 7.6 mV, 9.6 / 27.0 ns | 0.00 LSB, 8.8 mV, 3.0 / 7.3 ns |
| 24 -> 23 | 0.23 LSB, 9.7 mV, 4.0 / 8.3 ns | 0.27 LSB, 9.1 mV, 11.4 / 27.2 ns | 0.20 LSB, 10.4 mV, 2.9 / 6.0 ns |
| 7 -> 8 | 0.16 LSB, 9.2 mV, 3.3 / 7.2 ns | 0.23 LSB, 8.8 mV, 5.8 / 10.7 ns | 0.16 LSB, 10.0 mV, 2.6 / 6.4 ns |
| 8 -> 7 | 0.14 LSB, 9.1 mV, 3.4 / 6.8 ns | 0.11 LSB, 8.0 mV, 6.0 / 11.3 ns | 0.10 LSB, 9.6 mV, 2.7 / 5.1 ns |
| 16 -> 17 (code[0] alone) | 0.01 LSB, 7.8 mV, 5.2 / 11.9 ns | 0.02 LSB, 7.3 mV, 9.6 / 16.5 ns | 0.09 LSB, 9.5 mV, 4.4 / 13.4 ns |
| worst of the 27 steps | 0.26 LSB (23 -> 22) | 0.27 LSB (24 -> 23) | 0.28 LSB (23 -> 22) |
| slowest to 0.1 LSB | 13.3 ns (16 -> 17) | 30.1 ns (23 -> 22) | 14.3 ns (16 -> 17) |

The rows trim_glitch_lsb (at most 0.5 LSB) and trim_step_settle (0.1 LSB within 50 ns, the dac's
settling budget) are met at the three corners. With reltol and chgtol tightened by ten the same
runs read 0.250, 0.272 and 0.282 LSB, and 13.3, 30.1 and 14.4 ns (tt, ss_cold, ff_hot), within
2.3% of the figures above. The jump to code 16 at a launch leaves the span by at most 0.31 LSB
(8 -> 16 at ss_cold) and settles to 0.1 LSB within 32.9 ns (23 -> 16 at ss_cold). Every step
settles before the next track window opens (50 ns after a code change at the earliest, after a
revert). With the binary tree of commit 382804f the worst steps read 3.00, 1.29 and 4.87 LSB;
"Design failures", "Trim node jumps at a code step", has the causes and the trials.

The dac bench on commit 9fa4be2, nominal sample:

| corner | inl_lsb | settle_ns | idd_ua |
|---|---|---|---|
| tt | 0.0171 | 14.4 | 11.07 |
| ss_cold | 0.0506 | 40.2 | 9.05 |
| ff_hot | 0.0989 | 15.2 | 13.48 |

Against the binary tree (the same bench on commit d955db1: 10.84 and 13.18 uA, 37.6 ns at ss_cold)
the supply current rises by 0.23 uA at tt and 0.30 uA at ff_hot, and the settling at ss_cold
lengthens to 40.2 ns (code 31, where the smaller pfets carry the top taps). At ss_cold the bench's static sweep finds three of its operating
points by ngspice's transient fallback, with the code inputs on their levels. The estimated area
(Area, below) grows from 21382 to 24420 um2. The search bench at tt with +37 mV (commit 9fa4be2)
ends on code 11 with a code error of 0 after 7 decisions, and reads 143.78 uA during calibration
(143.61 uA in the CI run on commit 0d51a29).

## Figures

Every row of signoff/nevtrim.toml, from the last CI run: the specification's rows first, then the
project's own. The source of each figure is in its row: extracted where the comparator is held
(every bench of the decision core; signoff reads "on the schematic" because the other blocks are
schematics), the model for model_yield, the RTL in Icarus for the logic rows, and the routed
sky130hd layout for the flow rows.

<!-- begin figures -->
Figures of CI run of 2026-12-22 on commit 261ca52, from `signoff run signoff/nevtrim.toml`. "Worst" is the worst value over the corners and samples of the row, at the corner named.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| Wrong decisions for changes in \|F-T\| of at least 6 mV at the channel input, in each of 30 mismatch samples at every corner (extracted comparator) | at most 0 | 0 |  | tt step_mv=6 sample 1 | met on the schematic |
| Wrong decisions for changes in \|F-T\| of 3 mV at the channel input, every corner (extracted comparator) | at most 0 | 0 |  | tt step_mv=3 | met on the schematic (stretch) |
| Rectifier symmetry \|\|+v\| - \|-v\|\| for F-T = +-v, v from 10 to 250 mV, referred to the channel input (schematic) | at most 2 | 0.77264 | mV | ss_cold | met on the schematic |
| Phase margin of the comparator's auto-zero follower loop (extracted) | at least 55 | 86.066 | deg | ss_cold | met on the schematic |
| Bias generator start-up: from the supply at 90% to the bias current at half its typical value, for supply ramps of 0.1 and 100 us | at most 5 | 0.16789 | us | ss_cold ramp_us=0.1 | met on the schematic |
| Residual comparator offset sigma after auto-zero, 30 mismatch samples (extracted) | at most 1 | 0.43018 | mV | tt, sigma of 30 samples | met on the schematic (stretch) |
| Final code within 1 LSB of the code that minimises \|F-T\|, +37 mV sensor offset, typical corner | at most 1 | 0 |  | tt offset_mv=37 | met on the schematic |
| Final code within 1 LSB of the code that minimises \|F-T\|, sensor offsets -100, +37, +100 mV | at most 1 | 1 |  | tt offset_mv=100 | met on the schematic |
| Decisions taken until the search ends, sensor offsets -100, +37, +100 mV | at most 24 | 16 |  | ss_cold offset_mv=-100 | met on the schematic |
| Average supply current during calibration, from the transient, typical corner | at most 200 | 145.95 | uA | tt offset_mv=37 | met on the schematic |
| Lowest input of either comparator at its auto-zero end and at its strobe, over the calibration | at least 0.45 | 0.47337 | V | ss_cold offset_mv=37 | met on the schematic |
| Highest input of either comparator at its auto-zero end and at its strobe, over the calibration | at most 0.75 | 0.71641 | V | ff_hot offset_mv=100 | met on the schematic |
| Model start-ups that end within 1 LSB of the code that minimises \|F-T\|, of 1000 with offsets uniform over +-120 mV; parameters from block runs at the same corner | at least 99 | 100 | % | tt | met on the schematic |
| Model decision threshold against the transistors', worst absolute difference near the null and near 100 mV | at most 1 | 0.1573 | mV | tt | met on the schematic |
| Failures of the self-checking search bench around the model | at most 0 | 0 |  | tt | met |
| Output bits unknown after reset, in Icarus | at most 0 | 0 |  | tt | met |
| Worst setup slack of the routed search logic at the slow and fast corners, 5% derate | at least 0 | 2.36 | ns | tt | met |
| Worst hold slack of the routed search logic at the slow and fast corners, 5% derate | at least 0 | 0.239 | ns | tt | met |
| Violations left by the detailed router | at most 0 | 0 |  | tt | met |
| Decision cases near +-100 mV whose sgn_b, while Cb tracks, is not the sign of the "before" F - T | at most 0 | 0 |  | tt step_mv=3 | met on the schematic |
| Wrong decisions of the first calibration after a 1 us supply ramp from 0 V, start 12 us after the supply's 90% point, changes of 6 mV in \|F-T\| | at most 0 | 0 |  | tt ramp_us=1 wait_us=12 | met on the schematic |
| Settling after a 1 us supply ramp from 0 V, from the supply's 90% point: vcm, vr and the difference stage's output common mode to 2 mV (against the 12 us start wait) | at most 12 | 7.8597 | us | ss_cold ramp_us=1 wait_us=12 | met on the schematic |
| Spans where two switch drives that share a node are both on, drives from kit flip-flops | at most 0 | 0 |  | tt | met on the schematic |
| Time a switch drive is on outside its half-phases (a fall may lag by 2 ns) | at most 0 | 0 | ns | tt | met on the schematic |
| Trim node outside the span of the two codes' settled values at a one-code step of a calibration, codes from the co-simulated logic, 0.2 pF (project row) | at most 0.5 | 0.2778 | LSB | ff_hot | met on the schematic |
| Trim node settling to 0.1 LSB after each one-code step of a calibration, codes from the co-simulated logic, 0.2 pF (block budget) | at most 50 | 30.06 | ns | ss_cold | met on the schematic |
| Difference stage gain error \|G - 1\| over +-130 mV (block budget) | at most 10 | 5.43 | % | ff_hot | met on the schematic |
| Least margin from triode of any stacked device of the difference stage, inputs at VDD/2 +- 70 mV (block budget) | at least 50 | 54.847 | mV | ff_hot | met on the schematic |
| Least margin from triode of any stacked device of the difference stage, T at VDD/2 and F at VDD/2 +- 250 mV through the rectifier's swap (block budget) | at least 50 | 53.72 | mV | ss_cold | met on the schematic |
| Difference stage output common mode against VDD/3 (block budget) | at most 20 | 2.5009 | mV | ss_cold | met on the schematic |
| Trim dac integral non-linearity (block budget) | at most 0.5 | 0.098918 | LSB | ff_hot | met on the schematic |
| Trim dac settling to 0.1 LSB after a one-code step into 0.2 pF (block budget) | at most 50 | 40.2 | ns | ss_cold | met on the schematic |
<!-- end figures -->

The drawn comparator on its own (signoff/comparator.toml: DRC, LVS and extraction of its layout,
the auto-zero loop's phase margin, its own residual offset and that offset's spread over 30
samples, the latch's share of it, the memory of its last decision, the planted layout fault, and
the planted fault of storage switches that never close, which the memory row must catch):

<!-- begin comparator -->
Figures of CI run of 2026-12-22 on commit 261ca52, from `signoff run signoff/comparator.toml`. "Worst" is the worst value over the corners and samples of the row, at the corner named.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| Phase margin of the comparator's auto-zero follower loop (extracted) | at least 55 | 85.226 | deg | ss_cold | met |
| Comparator threshold after auto-zero with ideal drives, nominal sample, inputs at vr + 11 mV (block budget for the systematic residual offset) | at least -0.3, at most 0.3 | -0.21875 | mV | ff_hot | met |
| Comparator threshold after a decision high less that after a decision low (50 mV inputs), nominal sample, ideal drives | at least -0.25, at most 0.25 | 0.0625 | mV | ss_cold | met |
| Comparator threshold after auto-zero with ideal drives, sigma of 30 mismatch samples, inputs at vr + 11 mV (block budget for the residual offset's spread) | at most 0.3 | 0.16076 | mV | tt, sigma of 30 samples | met |
| The latch's own trip over the gain ahead of it (OTA and preamp through the output offset storage), sigma of 30 mismatch samples, ideal drives | at most 0.2 | 0.084619 | mV | tt, sigma of 30 samples | met |
<!-- end comparator -->

## Decision margin against step size

The decision bench's eight cases at step sizes from 1 to 8 mV, nominal sample: the least held
difference rd_a - rd_b, signed toward the right decision. The specification's row is 6 mV (binding)
and 3 mV (stretch).

<!-- begin steps -->
Written by doc/steps.py from the steps run of 2026-12-21 on commit 82b0156 (`make steps`): the decision bench's nominal sample at each step size, the least held difference signed toward the right decision (mV) and, in brackets, the wrong decisions of eight.

| corner | 1 mV | 2 mV | 3 mV | 4 mV | 6 mV | 8 mV |
|---|---|---|---|---|---|---|
| ff_hot | -1.87 (6) | 0.46 (0) | 1.31 (0) | 2.17 (0) | 3.92 (0) | 5.55 (0) |
| ss_cold | -2.78 (6) | 0.45 (0) | 1.23 (0) | 2.06 (0) | 3.68 (0) | 5.22 (0) |
| tt | -3.70 (6) | 0.13 (0) | 0.99 (0) | 1.86 (0) | 3.54 (0) | 5.28 (0) |
<!-- end steps -->

At 2 mV every case is still decided right in the nominal sample at every corner. At 1 mV the
four "better" cases are decided "worse" while the four "worse" ones stay right: the residual
threshold, about -1 mV at the channel input (Design failures, "Decision threshold: read path and
comparator"), leans every decision toward "worse". The count of six wrong includes the frames that
the search, ended early by those reversals, never ran.

![decision margin against step size](margin_steps.png)

## Crossings

The specification's crossings of process, supply, temperature and passives, run outside CI by
`make crossings`: slow and hot at low supply, fast and hot at low supply, fast and cold at high
supply, and passives against transistors (slow at -40 C with resistors and capacitors low, fast at
125 C with them high).

<!-- begin crossings -->
Written by doc/crossings.py from the crossings run of 2026-12-21 on commit 7e93245 (`make crossings`; the comparator extracted, the other blocks schematics). Each cell holds every value printed at that crossing; the last column is signoff's verdict over the crossings.

| row | unit | ss_hot | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high | verdict |
|---|---|---|---|---|---|---|---|
| decision_6mv |  | 0 (step_mv=6 sample 1), 0 (step_mv=6 sample 2) | 0 (step_mv=6 sample 1), 0 (step_mv=6 sample 2) | 0 (step_mv=6 sample 1), 0 (step_mv=6 sample 2) | 0 (step_mv=6 sample 1), 0 (step_mv=6 sample 2) | 0 (step_mv=6 sample 1), 0 (step_mv=6 sample 2) | met on the schematic |
| decision_3mv |  | 0 (step_mv=3) | 0 (step_mv=3) | 0 (step_mv=3) | 0 (step_mv=3) | 0 (step_mv=3) | met on the schematic (stretch) |
| rectifier_symmetry | mV | 0.3651 | 0.09503 | 1.325 | 0.3093 | 0.3461 | met on the schematic |
| az_phase_margin | deg | 89.68 | 91.95 | 89.87 | 84.26 | 92.98 | met on the schematic |
| bias_startup | us | 0.1542 (ramp_us=0.1), 0 (ramp_us=100) | 0.116 (ramp_us=0.1), 0 (ramp_us=100) | 0.0586 (ramp_us=0.1), 0 (ramp_us=100) | 0.1683 (ramp_us=0.1), 0 (ramp_us=100) | 0.0649 (ramp_us=0.1), 0 (ramp_us=100) | met on the schematic |
| comparator_offset_sigma | mV | 1.237 (sigma of 2 samples) | 6.894 (sigma of 2 samples) | 0.7071 (sigma of 2 samples) | 0.7071 (sigma of 2 samples) | 1.591 (sigma of 2 samples) | missed on the schematic (stretch) |
| decision_sign_order |  | 0 (step_mv=3) | 0 (step_mv=3) | 0 (step_mv=3) | 0 (step_mv=3) | 0 (step_mv=3) | met on the schematic |
| stage_gain | % | 3.62 | 3.754 | 5.405 | 1.696 | 5.866 | met on the schematic |
| stage_headroom | mV | 46.47 | 53.99 | 73.1 | 54.41 | 62.71 | missed on the schematic |
| stage_headroom_250 | mV | 43.94 | 52.56 | 71.04 | 40.78 | 62.83 | missed on the schematic |
| stage_common_mode | mV | 1.785 | 2.055 | 0.04126 | 3.555 | 1.377 | met on the schematic |
| dac_inl | LSB | 0.1608 | 0.08516 | 0.1188 | 0.1196 | 0.1587 | met on the schematic |
| dac_settling | ns | 27.8 | 22 | 15.4 | 35.6 | 21.6 | met on the schematic |
| search_tt |  | not run | 0 (offset_mv=37.0) | not run | not run | not run | met on the schematic |
| search_all |  | not run | 0 (offset_mv=37.0) | not run | not run | not run | met on the schematic |
| search_decisions |  | not run | 7 (offset_mv=37.0) | not run | not run | not run | met on the schematic |
| supply_current | uA | not run | 189.7 (offset_mv=37.0) | not run | not run | not run | met on the schematic |
| comparator_cm_low | V | not run | 0.4565 (offset_mv=37.0) | not run | not run | not run | met on the schematic |
| comparator_cm_high | V | not run | 0.5595 (offset_mv=37.0) | not run | not run | not run | met on the schematic |
<!-- end crossings -->

The comparator's inputs come nearest their 0.45 V floor at ff, 125 C, 1.62 V: 0.4565 V in the
calibration above. comp_offset's two samples at ff, 125 C, 1.62 V lie 9.7 mV apart (sigma of two,
6.89 mV), where the decisions at that crossing are right: the same unexplained spread as at ff_hot
(Mismatch, below). In the crossings run on commit 30bc34e the dac read 29.12 LSB and 400 ns at
ff_cold_high; that came from the bench, not the circuit: its static sweep took a false operating
point for four codes (Design failures, Bias and dac: "DAC read 29 LSB"). With the bench mended and
the circuit unchanged, the dac bench reads at the nominal
sample (commit fe31240):

| corner | inl_lsb | settle_ns | idd_ua |
|---|---|---|---|
| tt | 0.0172 | 19.6 | 10.84 |
| ss_cold | 0.0508 | 37.6 | 8.83 |
| ff_hot | 0.0831 | 19.0 | 13.18 |
| ss_hot | 0.1609 | 27.8 | 8.16 |
| ff_hot_low | 0.0852 | 22.0 | 10.79 |
| ff_cold_high | 0.1188 | 15.4 | 14.28 |
| ss_cold_passives_low | 0.1196 | 35.6 | 11.71 |
| ff_hot_passives_high | 0.1587 | 21.6 | 9.97 |

The stage's headroom misses at ss_hot and ss_cold_passives_low are open (signoff/pending).

## Mismatch

Mismatch beyond the locked rows, run outside CI by `make mismatch` (benches/mismatch.toml): 30
samples of the rectifier's symmetry, the difference stage's output common mode and the
comparator's residual offset at ss_cold and ff_hot, and of the decision at 3 mV at every corner.

<!-- begin mismatch -->
Written by doc/mismatch.py from the mismatch run of 2026-12-22 on commit 75b05c6 (the decision at 3 mV with the operating point's supplies switched on at once; comp_offset and read_offset with the storage plates' node sets) (`make mismatch`). Per corner: samples, mean, sigma (n - 1), least and greatest of the per-sample values; the last column is signoff's verdict on the row.

| row | unit | corner | samples | mean | sigma | least | greatest | verdict |
|---|---|---|---|---|---|---|---|---|
| Rectifier symmetry \|\|+v\| - \|-v\|\| for F-T = +-v, v from 10 to 250 mV, in each of 30 mismatch samples | mV | - | 0 | not run | | | | not run |
| Difference stage output common mode against VDD/3, in each of 30 mismatch samples (block budget) | mV | - | 0 | not run | | | | not run |
| Residual comparator offset sigma after auto-zero, 30 mismatch samples | mV | ff_hot | 30 | -0.142 | 0.873 | -1.62 | 2.12 | met on the schematic |
| Residual comparator offset sigma after auto-zero, 30 mismatch samples | mV | ss_cold | 30 | 0.325 | 0.324 | -0.375 | 1.12 | met on the schematic |
| Wrong decisions for changes in \|F-T\| of 3 mV at the channel input, in each of 30 mismatch samples |  | ff_hot | 29 (1 without a value) | 0 | 0 | 0 | 0 | not measured |
| Wrong decisions for changes in \|F-T\| of 3 mV at the channel input, in each of 30 mismatch samples |  | ss_cold | 30 | 0 | 0 | 0 | 0 | not measured |
| Wrong decisions for changes in \|F-T\| of 3 mV at the channel input, in each of 30 mismatch samples |  | tt | 30 | 0 | 0 | 0 | 0 | not measured |
| Read nodes with nothing held: rd_a - rd_b at the strobe, in each of 30 mismatch samples | mV | tt | 30 | -0.0975 | 0.225 | -0.545 | 0.402 | met on the schematic |
<!-- end mismatch -->

In these runs the comparator was extracted and carried its output offset storage. The decision at
3 mV is right in every sample at tt and ss_cold and in 29 of 30 at ff_hot, with at least 1.85, 1.91
and 0.93 mV of held margin; sample 22 at ff_hot found no operating point in that run. Rerun by hand
with the operating point taken over 5 us it decides every case right with 1.58 mV of margin; the
decision bench now starts the storage plates at 0.4 VDD in place of 0.37 VDD, under which all 93
operating points of the configuration solve (benches/decision.sp). comp_offset, the whole threshold with the read path,
reads mean +0.33 mV and sigma 0.32 mV at ss_cold, mean -0.14 mV and sigma 0.87 mV at ff_hot (sigma
2.40 mV before). At ff_hot most of that spread is the read path's: the decision bench's held
differences put the read path's threshold at sigma 0.66 mV there (0.36 mV at tt, 0.14 mV at ss_cold,
same runs), and the comparator's own part of comp_offset at 0.38 mV. The rectifier's symmetry and
the difference stage's common mode were not rerun on this commit; their last runs (commits 43587f8
and 90d380f) read 2.13 mV at worst (ss_cold sample 24, at 250 mV) and 17.8 mV at worst.

## Misses and open items

Each item below stands in signoff/pending, which CI prints, with its figures and the run that made
them.

| item | figure | where it is recorded |
|---|---|---|
| non-overlap between switch drives that share a node | least gap 0.31 ns at tt, 0.60 ns at ss_cold, 0.21 ns at ff_hot against the plan's 1 ns; the swap pair 0.04 to 0.15 ns when the sign turns; no overlap | One decision frame; Design failures, "Non-overlap gaps under the planned 1 ns" |
| difference stage headroom at two crossings | 46.5 and 43.9 mV at ss, 125 C, 1.62 V and 40.8 mV at ss, -40 C with passives low, against the 50 mV budget | Crossings; Design failures, Difference stage and rectifier |
| difference stage current | 75 uA at tt against its 60 uA budget | Blocks |
| the latch's share of the comparator's threshold at the fast and hot corners | sigma 0.24 mV at ff_hot, 0.33 mV at ff, 125 C, 1.62 V, 0.21 mV at ff_hot with passives high, against 0.2 mV; met at the other corners and crossings | Comparator offset |
| comp_offset's spread at ff_hot | sigma 0.87 mV against the 0.5 mV aimed at, most of it the read path's (0.66 mV); met at tt and ss_cold | Mismatch |
| the search bench with tolerances tightened by ten | stops at +70 and -70 mV (timestep too small) where the configuration's settings end within 1 LSB | One calibration by hand; Design failures, Benches |
| rectifier symmetry in one mismatch sample | 2.13 mV at ss_cold, sample 24, at 250 mV (the row is met at every corner on the nominal sample) | Mismatch; Design failures, "One mismatch sample of the rectifier at 2.13 mV" |

Not run: signoff's timing check of kind block on the search logic (the flow's own timing stands in),
the flow's LVS, supply ramps slower than 10 us, and the crossings on the power-up bench.

## Area

The comparator is drawn, 49.3 x 32.4 um: 1597 um2 in `signoff run signoff/comparator.toml` on the
layout of commit a6d8e80, whose DRC, LVS and extraction passed. The other blocks are not drawn
yet: their areas below are estimates from their devices, dominated by the MIM capacitors (the vr
and vcm decoupling in the bias block and the dac's 22 pF). The search logic, placed and routed by
the flow, takes a die of 69.2 x 69.2 um with 2196 um2 of standard cells (Search logic,
implemented).

<!-- begin area -->
Written by doc/area.py. The comparator's area is drawn (signoff run signoff/comparator.toml on commit 75b05c6); the others are estimates: their device footprints plus 26.5 um2 a device, what the drawn comparator adds to each of its devices.

| block | devices | device footprints (um2) | area (um2) | source |
|---|---|---|---|---|
| comparator (two) | 68 | 436 | 2236 each | drawn |
| diffstage | 29 | 12645 | 13413 | estimate |
| rectifier | 40 | 432 | 1491 | estimate |
| dac | 293 | 17998 | 25754 | estimate |
| bias | 44 | 20355 | 21520 | estimate |
| phases | 50 kit cells | 256 (cell outlines) | 427 | estimate |
| analog core, without the search logic | | | 67077 | estimate |
<!-- end area -->

![comparator layout](comparator_layout.png)

The comparator's layout (doc/layout_png.py, layout of commit a6d8e80): left, the OTA in its p+
ring, with the bias row on top, the input pair as a common-centroid quad with poly dummies over its
nfet mirror, and Caz beside them; right, the preamp and latch in their own ring, mirrored about
one axis, on which the tracks of o1 and o2, x1 and x2, p1 and p2 cross; along the bottom, the
drive rows (auto-zero and compare buffers, input gates, strobe buffer, output latch).
