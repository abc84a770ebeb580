"""az_loop: phase margin of the comparator's auto-zero follower loop.

The comparator is held in auto-zero (az high, cmp and strb low) with both inputs at one level
through 1 kOhm and its bias current from the bias block, or, with --bias-ua, from ideal sinks of
the given currents in turn (the comparator on its own: the bias block's ib outputs span 3.58 uA at
ss_cold to 7.59 uA at ff_hot, 5.14 uA at tt, in the startup bench's nominal sample). The loop OTA output -> az switch ->
inn (Caz) -> OTA is broken at the az switch's terminal on inn, in a copy of the simulated
netlist, and the double injection of the general feedback theorem is put there: a voltage
source in series and a current source into inn, both zero at DC, so the operating point is the
closed loop's. Two ac runs give the voltage and current injection ratios, and their
combination gives the loop gain T exactly, loading included.

Figures:
  pm_deg    least phase margin, 180 deg plus the phase of T where |T| first falls through 1,
            over input levels of 0.45, 0.6 and 0.75 V (and over the bias currents given)
  ugf_mhz   unity-gain frequency of T at that level
  dc_gain   |T| at 10 kHz at that level
"""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from nevtrim.loop import add_probe, break_loop, loop_gain, phase_margin, read_ac  # noqa: E402

LEVELS = (0.45, 0.6, 0.75)

DECK = """* az loop at {level} V, {source}
.include "{header}"
.include "{cells}"
.param loop_uv=1 loop_ui=0
vdd vdd 0 {{vdd}}
{bias}
vin in_src 0 {level}
rin in_src ina 1k
xdut vdd 0 ina ina ib_sgn vdd 0 0 q comparator
.control
ac dec 40 10k 10G
wrdata {folder}/voltage_{tag}.txt v(xdut.loop_probe) v(xdut.inn)
alterparam loop_uv=0
alterparam loop_ui=1
reset
ac dec 40 10k 10G
wrdata {folder}/current_{tag}.txt i(v.xdut.vloop_z)
.endc
.end
"""


BLOCK = "xbias vdd 0 ib_sgn vdd vdd vcm vr bias"
SINK = "iib ib_sgn 0 dc {ua}u"


def sources(argv):
    """(name, deck line) of each bias source: the bias block, or ideal sinks from --bias-ua."""
    if not argv:
        return [("bias block", BLOCK)]
    if len(argv) != 2 or argv[0] != "--bias-ua":
        sys.exit("usage: az_loop.py [--bias-ua UA,UA,...]")
    try:
        currents = [float(word) for word in argv[1].split(",")]
    except ValueError:
        sys.exit(f"not a list of currents: {argv[1]}")
    if not currents or min(currents) <= 0:
        sys.exit(f"not a list of positive currents: {argv[1]}")
    return [(f"{ua:g} uA sink", SINK.format(ua=f"{ua:g}")) for ua in currents]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = folder / "cells_loop.spice"
    cells.write_text(add_probe(break_loop(netlist, "comparator", "out", "inn"), "comparator", "inn"))

    results = []
    cases = [(number, source, line, level) for number, (source, line) in enumerate(sources(sys.argv[1:]))
             for level in LEVELS]
    for number, source, line, level in cases:
        tag = f"{level}" if number == 0 else f"{level}_{number}"
        deck = folder / f"az_loop_{tag}.sp"
        deck.write_text(DECK.format(level=level, source=source, bias=line, header=os.environ["SIGNOFF_HEADER"],
                                    cells=cells, folder=folder, tag=tag))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
        (folder / f"az_loop_{tag}.log").write_text(done.stdout + done.stderr)
        if done.returncode or "rror" in done.stdout:
            sys.exit(f"ngspice failed at level {level}, {source}; see az_loop_{tag}.log")
        voltage = read_ac((folder / f"voltage_{tag}.txt").read_text())
        current = read_ac((folder / f"current_{tag}.txt").read_text())
        if [row[0] for row in voltage] != [row[0] for row in current]:
            sys.exit("the two ac runs have different frequencies")
        freq = [row[0] for row in voltage]
        # voltage injection: v(inn) = v(probe) + vz; current injection: 1 A into inn,
        # i(vloop_z) of it returning through the switch, the rest into the OTA input side
        ratio_v = [-row[1] / row[2] for row in voltage]
        ratio_i = [row[1] / (1 - row[1]) for row in current]
        gain = loop_gain(ratio_v, ratio_i)
        margin, crossing = phase_margin(freq, gain)
        results.append((margin, crossing, abs(gain[0]), level))
        print(f"level {level} V, {source}: pm {margin:.1f} deg, ugf {crossing / 1e6:.1f} MHz, "
              f"|T| {abs(gain[0]):.1f} at 10 kHz")

    margin, crossing, dc_gain, level = min(results)
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_mhz = {crossing / 1e6:.3f}")
    print(f"dc_gain = {dc_gain:.3f}")


if __name__ == "__main__":
    main()
