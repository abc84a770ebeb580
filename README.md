# Nevtrim

Nevtrim is the start-up offset-trim loop of a SKY130 bridge-sensor interface. At power-up it
steps a 5-bit trim DAC up or down from mid-code and keeps a step only when |F-T| fell, F being
the channel output and T its target level. Each decision takes four 100 ns phases of the
10 MHz clock. The rectifier comes before the subtraction: transmission gates steered by a sign
comparator feed F and T straight or crossed into one difference stage, so the stage always
sees +|F-T| and its offset acts alike on the "before" and "after" samples. Two flying MIM
capacitors hold the samples, and an auto-zeroed regenerative comparator compares them. The
decision core follows the polarity circuit of "Mixed Signal CMOS High Precision Circuits for
on Chip Learning" (Vidal-Verdu, Navas, Rodriguez-Vazquez), section 3, Fig. 3(b).

```
          +------------- rectifier (TGs, Cb, Ca) -------------+
  F --+   |  swap       +-----------+ vop   hold / read        | rd_b +------------+ q_dec
      +-->| straight /  | diffstage |--+--> Cb --> rd_b -------+----->| comparator |------+
  T --+   | crossed --->|  G = 1    |  | vom Ca --> rd_a -------+----->| "decision" |      |
          |   ^         +-----------+  |                        | rd_a +------------+      v
          +---+------------------------+------------------------+              +-----------------+
              | sgn_b / q_sign         +-- vop --> comparator "sign" -- q_sign ->| search (SV)     |
  sensor <-- dac (5 b) <------------ code[4:0] ----------------------------------| FSM + 8 half-   |
  (bench)    bias: currents; vcm = VDD/3; vr = 0.3 VDD                          | phase flops     |
             phases: kit cells, decode, non-overlap, switch drives <------------+-----------------+
```

## Results

Every circuit figure below is from a CI run. The comparator is drawn (layout/comparator.tcl, built
by `make layout`) and every bench that holds it simulates its layout extracted with capacitance;
the other blocks are schematics. signoff's status reads "on the schematic" wherever a bench holds
a block that is not drawn, as every bench of the whole circuit does, comparator included; the
comparator's own configuration, whose benches hold only the drawn comparator, reads "met". The model,
logic and flow rows come from Python, Icarus and OpenROAD, and read "met". The rows of the
specification come first, then the project's own rows for the start-up, the phases and the block
budgets. In the CI run below every row is met; the misses beyond these rows (budgets, mismatch
beyond the locked rows, CPU) are listed in `signoff/pending`, which CI prints, and in the
datasheet's "Misses and open items".

<!-- begin results -->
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
<!-- end results -->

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

## Use

Nevtrim needs the sky130A kit under `$PDK_ROOT`, ngspice 45, xschem, Magic (the comparator's layout), Verilator (for ngspice's
d_cosim through `vlnggen`), Icarus Verilog, OpenROAD-flow-scripts with its platform sky130hd in
`$FLOW_HOME` (with OpenROAD, KLayout, and Yosys with read_slang built in on the PATH), GNU make and
Python 3 with the packages in
`requirements.txt`. Its sign-off is the machine's `signoff` command: the project builds and
simulates, and `signoff` judges. Only a run whose last line is SIGNOFF PASS is signed off.

One calibration at the typical corner, from a fresh clone:

    make calibrate

prints the final code, the decisions, the code error and the supply current, and draws the
calibration under build/calibrate. `make calibrate OFFSET_MV=-100 CORNER=ss_cold VDD=1.98 TEMP=125`
sets the sensor offset, the corner, and a supply and temperature in place of the corner's own; a
bad value stops it before anything is simulated (datasheet, "One calibration by hand").
`make search-sweep` runs the search bench at tt over ten offsets from -120 to +120 mV, two at a
time, outside CI, and writes the datasheet's table of final codes, decisions and run times.

The project's tests (measurement code, the logic's benches in Icarus, the co-simulation):

    make test

The search logic has two Icarus benches, run together by signoff's command bench logic (rows
logic_bench and logic_reset): a self-checking bench around a model of the loop
(benches/logic_tb.sv) and a reset test (benches/logic_reset_tb.sv). By hand:

    make logic

compiles both into build/logic, prints one line a case and then `failures` and
`unknown_outputs`; `python3 benches/logic.py --rtl FILE --out FOLDER` runs them on another copy
of the logic. The planted fault tests/faults/search_decision_limit.patch (the decision limit at 23)
must fail logic_bench. signoff's fault check runs it in CI, after a clean run of every row; to see
it alone, apply the patch to a copy of the project and run `signoff sim signoff/nevtrim.toml
logic` there.

The search logic also goes through OpenROAD-flow-scripts on sky130hd, run by signoff's command
bench flow (rows flow_setup_slack, flow_hold_slack and flow_route_violations). By hand:

    make flow

runs the flow's Makefile in `$FLOW_HOME` with flow/config.mk and flow/search.sdc into build/flow
(synthesis from rtl/search.sv through read_slang, floorplan, placement, clock tree, routing and
the final report, on one thread) and prints the worst setup and hold slack over the slow and fast
corners, the router's violations, and the logic's area, cells and power. Each run starts from an
empty folder. `python3 benches/flow.py --out FOLDER` does the same into another folder. The
flow's log is build/flow/flow.log and its reports are under build/flow/reports. The run takes
about 4 minutes on one core (212 s of CPU on commit ba30080, 272 s in a run on commit 377785a).

The model (model/) runs as the bench model at each corner: its own block runs through signoff's
netlist, then 1000 start-ups. The bench agreement compares its decision threshold with the
transistors' at tt. Longer records run through the model outside CI:

    make model-sweep

runs offsets from -140 to +140 mV at three corners and three supplies and writes the datasheet's
model table and doc/model_yield.png. `make steps` runs the decision bench's nominal sample at
step sizes from 1 to 8 mV at three corners and writes the datasheet's margin table and
doc/margin_steps.png; `make mismatch` and `make crossings` write the mismatch and crossing tables (`make mismatch` also runs the comparator's comp_gain bench over 30 samples at three corners and five crossings, for the datasheet's table of the latch's share). The planted fault tests/faults/read_cap_mismatch.patch (Ca's
read-node capacitor drawn four times too large) must fail model_yield.

The whole landing check, as CI runs it: `bash .ci/run`.

Every bench runs at reltol = 1e-4 with device bypass ([spice] in `signoff/nevtrim.toml`). `make
convergence` runs the decision bench at those settings and with reltol and chgtol tightened by
ten at the three corners (about an hour on one core); its record is in doc/failures.md.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: comparator, diffstage, rectifier, dac, bias (netlisted by `make`) |
| layout/ | the comparator's layout, a Magic script on the kit's device generators (`make layout`) |
| spice/ | nevtrim_core.spice (decision core, phase drivers, core with the DAC); search_bridge.spice (the co-simulated logic) |
| rtl/ | search.sv and its co-simulation wrapper |
| flow/ | the search logic's OpenROAD flow: configuration, SDC, and the final report's corner script |
| benches/ | ngspice decks, one per figure group, and their measurement scripts; the search logic's Icarus benches and its flow bench |
| nevtrim/ | measurement code used by the benches, and the reader of the flow's reports |
| model/ | the loop's model (loop.py), its block runs (blocks.py), the bench model and the sweep |
| tests/ | tests of the measurement code; tests/cases holds the co-simulation deck and excerpts of flow reports, tests/faults the planted faults |
| signoff/ | nevtrim.toml (configuration), the locked limits, pending |
| doc/ | datasheet, design review, design failures, and the scripts that write the result tables and plots |

## CPU time

<!-- begin cpu -->
CPU time of each bench in CI run of 2026-12-22 on commit 261ca52: the wall time of each single-threaded ngspice run, summed over the bench's runs. The whole `.ci/run` took 22.7 minutes and 158 core-minutes (user and system time of all its processes).

| bench | runs | core-minutes | mean run (s) | longest run (s) |
|---|---|---|---|---|
| decision | 93 | 83.4 | 54 | 67 |
| comp_offset | 30 | 14.0 | 28 | 33 |
| search | 9 | 13.1 | 87 | 133 |
| comp_gain (comparator alone) | 30 | 10.2 | 20 | 25 |
| comp_alone (comparator alone) | 33 | 7.8 | 14 | 19 |
| rectifier | 3 | 5.3 | 107 | 112 |
| phases | 3 | 3.2 | 64 | 64 |
| comp_memory (comparator alone) | 3 | 3.0 | 59 | 61 |
| powerup | 3 | 2.7 | 54 | 60 |
| model | 3 | 2.2 | 44 | 54 |
| flow | 1 | 2.1 | 128 | 128 |
| agreement | 1 | 1.7 | 105 | 105 |
| dac | 3 | 1.7 | 34 | 38 |
| carry | 3 | 1.5 | 31 | 31 |
| az_loop (comparator alone) | 3 | 0.2 | 4 | 5 |
| diffstage | 3 | 0.1 | 3 | 5 |
| az_loop | 3 | 0.1 | 2 | 2 |
| startup | 6 | 0.1 | 1 | 1 |
| logic | 1 | 0.0 | 1 | 1 |
<!-- end cpu -->

The tables above are written by `doc/results.py` from the output folder of a CI run. That run,
`bash .ci/run` on a fresh clone of commit 261ca52 with an empty HOME on eight cores, printed real
22m41s, user 156m50s and sys 1m32s from `time`: 158 core-minutes, within CI's budget of 240, or
about 176 times its mean decision run (54 s). Both configurations ended in SIGNOFF PASS: every row of
signoff/nevtrim.toml was met and its three planted faults were caught, as were the comparator
configuration's two (the layout fault and the storage switches that never close). The whole
decision bench's 90 mismatch runs at 6 mV held at least 4.28, 4.09 and 3.22 mV of held margin at tt,
ss_cold and ff_hot. A single-threaded ngspice run slows down when every core is busy, by a varying
amount, and CI's core-minutes count that too; machines here differ in speed by up to 2.6 times,
which the multiple of the mean decision run does not. The project's budgets are 90 s for one
decision run and 5 minutes for one search run on one core.
