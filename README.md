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

Every circuit figure below is from the schematic. The comparator is drawn (layout/comparator.tcl,
built by `make layout`) but not yet extracted into the benches. The rows of the
specification come first, then the project's own rows for the block budgets. Misses and parts
not built yet are listed in `signoff/pending`, which CI prints.

<!-- begin results -->
<!-- end results -->

## Use

Nevtrim needs the sky130A kit under `$PDK_ROOT`, ngspice 45, xschem, Verilator (for ngspice's
d_cosim through `vlnggen`), Icarus Verilog, GNU make and Python 3 with the packages in
`requirements.txt`. Its sign-off is the machine's `signoff` command: the project builds and
simulates, and `signoff` judges. Only a run whose last line is SIGNOFF PASS is signed off.

One calibration at the typical corner, from a fresh clone:

    make calibrate

The project's tests (measurement code, the logic's self-check in Icarus, the co-simulation):

    make test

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
| benches/ | ngspice decks, one per figure group, and their measurement scripts |
| nevtrim/ | measurement code used by the benches |
| tests/ | tests of the measurement code; tests/cases holds the logic's self-check and the co-simulation deck |
| signoff/ | nevtrim.toml (configuration), the locked limits, pending |
| doc/ | datasheet, design review, design failures, and the scripts that write the result tables and plots |

## CPU time

<!-- begin cpu -->
<!-- end cpu -->

The tables above are written by `doc/results.py` from the output folder of a CI run. The
project's budgets are 90 s for one decision run and 5 minutes for one search run on one core, and
240 core-minutes for the whole of CI; the decision runs and CI are over theirs, which stands in
signoff/pending with the three attempts recorded in doc/failures.md.
