"""Block runs that give the model its parameters, at the corner of $SIGNOFF_HEADER.

Each block is a short ngspice deck of its own, written into the run folder and simulated on the
netlist of $SIGNOFF_NETLIST (the comparator extracted where it is drawn). Nothing is cached and
nothing is read from another bench's run.

    dac         operating points at the 32 codes: the taps
    stage       dc sweeps of F - T through the swap gates, straight and crossed, into the difference
                stage loaded by Cb: the stage tables
    comparator  the decision comparator alone, inputs near vr, bias from the bias block, bisected
                over 8 transients: the residual threshold, taken for the sign comparator too
    read        the decision core with half-phase enables, F - T held at 0 and at 100 mV: the read
                nodes at the strobe, and the hold and read capacitances
    noise       .noise of the comparator in auto-zero: the noise sampled on Caz
"""

import math
import os
import pathlib
import re
import subprocess

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BOLTZMANN = 1.380649e-23
READ_LEVEL = 0.1
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nset xtrtol=7\n"
GRID = numpy.round(numpy.arange(-0.26, 0.26 + 1e-9, 0.01), 4)


class BlockError(RuntimeError):
    pass


def corner(header_text):
    """(vdd, temperature in C) from the header's .param vdd and .temp lines."""
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.M)
    temp = re.search(r"^\.temp\s+([0-9.eE+-]+)", header_text, re.M)
    if not vdd or not temp:
        raise BlockError("the header has no .param vdd or no .temp line")
    return float(vdd.group(1)), float(temp.group(1))


def kit_cells(names, library):
    """The subcircuits of the named standard cells, taken from the kit's library file."""
    text = library.read_text()
    found = {}
    for block in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I):
        if block.group(1) in names:
            found[block.group(1)] = block.group(0)
    missing = sorted(set(names) - set(found))
    if missing:
        raise BlockError(f"not in {library}: {', '.join(missing)}")
    return "\n\n".join(found[name] for name in sorted(found)) + "\n"


def values(log, names):
    """name = value lines of an ngspice log; every name must appear once, as a number."""
    result = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if len(hits) != 1:
            raise BlockError(f"{name}: {len(hits)} values in the log")
        try:
            result[name] = float(hits[0])
        except ValueError:
            raise BlockError(f"{name} = {hits[0]} is not a number") from None
    return result


class Runner:
    def __init__(self, folder, header, netlist, pdk_root):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.vdd, self.temp = corner(self.header.read_text())
        self.pdk_root = pathlib.Path(pdk_root)

    @classmethod
    def from_environment(cls):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
            if not os.environ.get(name):
                raise BlockError(f"${name} is not set")
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.environ["PDK_ROOT"])

    def run(self, name, body):
        # one thread a run, and the kit's models read as HSPICE writes them
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        deck = self.folder / f"model_{name}.sp"
        deck.write_text(f"* model block: {name}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"
                        f"{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=self.folder)
        log = done.stdout + done.stderr
        (self.folder / f"model_{name}.log").write_text(log)
        if done.returncode or re.search(r"^Error|run simulation\(s\) aborted|Timestep too small", log, re.M | re.I):
            raise BlockError(f"ngspice failed in block {name}; see model_{name}.log")
        return log

    def core(self):
        """The decision core's SPICE level and the kit cells its phase drivers use."""
        text = (ROOT / "spice" / "nevtrim_core.spice").read_text()
        names = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)))
        cells = self.folder / "model_kit_cells.spice"
        cells.write_text(kit_cells(names, self.pdk_root / KIT_CELLS))
        return f".include \"{cells}\"\n.include \"{ROOT / 'spice' / 'nevtrim_core.spice'}\"\n"

    def dac(self):
        body = DAC_DECK
        log = self.run("dac", body)
        taps = values(log, [f"tap{code}" for code in range(32)])
        return numpy.array([taps[f"tap{code}"] for code in range(32)])

    def stage(self):
        log = self.run("stage", STAGE_DECK.format(lo=GRID[0], hi=GRID[-1], step=0.01))
        tables = {}
        for path in ("straight", "crossed"):
            rows = numpy.loadtxt(self.folder / f"model_stage_{path}.txt", ndmin=2)
            if rows.shape != (len(GRID), 2) or not numpy.allclose(rows[:, 0], GRID, atol=1e-6):
                raise BlockError(f"stage table {path} does not cover the grid")
            tables[path] = rows[:, 1]
        del log
        return GRID.copy(), tables["straight"], tables["crossed"]

    def comparator(self, reference):
        """Input difference inb - ina at which the comparator's q turns, inputs near `reference`."""
        log = self.run(f"comparator_{reference}", COMPARATOR_DECK.format(reference=reference))
        return values(log, ["threshold_mv"])["threshold_mv"] * 1e-3

    def read(self):
        log = self.run("read", self.core() + READ_DECK.format(level=READ_LEVEL))
        found = values(log, ["rb0", "ra0", "vr0", "rb1", "ra1", "vr1", "c_hold", "c_read"])
        return found

    def noise(self):
        log = self.run("noise", NOISE_DECK)
        return values(log, ["az_noise_uv"])["az_noise_uv"] * 1e-6

    def kt_over_c(self, capacitance):
        return BOLTZMANN * (self.temp + 273.15) / capacitance


DAC_DECK = """
vsup vdd 0 {vdd}
xdac vdd 0 code4 code3 code2 code1 code0 trim dac
cload trim 0 0.2p
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
.control
op
let level = v(vdd)
set high = $&level
set code = 0
while $code < 32
  let b0 = ($code % 2)*$high
  let b1 = (floor($code/2) % 2)*$high
  let b2 = (floor($code/4) % 2)*$high
  let b3 = (floor($code/8) % 2)*$high
  let b4 = (floor($code/16) % 2)*$high
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  op
  let tap = v(trim)
  echo tap$code = $&tap
  let next = $code + 1
  set code = $&next
end
.endc
"""

# swap gates static (sw high: straight), Cb and Ca tracking and the read nodes held at vr, so that
# no node floats; the comparators' bias inputs loaded by diode-connected devices of their input size
STAGE_DECK = """
vsup vdd 0 {{vdd}}
xbias vdd 0 ib_sgn ib_dec ib_dif vcm vr bias
xdut vdd 0 inp inn vop vom vcm ib_dif diffstage
xls ib_sgn ib_sgn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1
xld ib_dec ib_dec vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1
vd dn 0 0
bf fs 0 v = {{vdd/2}} + v(dn)
rf fs f 1k
rt ts t 1k
vt ts 0 {{vdd/2}}
vsw sw 0 {{vdd}}
bswb swb 0 v = {{vdd}} - v(sw)
vhi hi 0 {{vdd}}
vlo lo 0 0
xrect vdd 0 f t inp inn vop vom vr rd_b rd_a sw swb swb sw lo hi hi lo
+ lo hi hi lo lo hi hi lo lo hi hi lo rdc hi lo lo hi rectifier
.option bypass=0
.control
dc vd {lo} {hi} {step}
let out = v(vop) - v(vom)
wrdata model_stage_straight.txt out
alter vsw dc = 0
dc vd {lo} {hi} {step}
let out = v(vop) - v(vom)
wrdata model_stage_crossed.txt out
.endc
"""

# ina held in auto-zero, inb compared: q turns where inb - ina equals the threshold
COMPARATOR_DECK = """
.param dx=0
vsup vdd 0 {{vdd}}
xbias vdd 0 ib_sgn ib_dec ib_dif vcm vr bias
xdif ib_dif ib_dif vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1
xother ib_sgn ib_sgn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1
ba ina_s 0 v = v({reference}) + 10m
ra ina_s ina 1k
bb inb_s 0 v = v({reference}) + 10m + dx
rb inb_s inb 1k
vaz az 0 pulse({{vdd}} 0 300n 0.15n 0.15n 1 1)
vcmp cmp 0 pulse(0 {{vdd}} 301.5n 0.15n 0.15n 100n 1)
vstrb strb 0 pulse(0 {{vdd}} 350n 0.15n 0.15n 100n 1)
xdut vdd 0 ina inb ib_dec az cmp strb q comparator
.nodeset v(q)=0 v(xbias.vbn)=0.55 v(xbias.vbp)=0.7 v(vcm)={{vdd/3}} v(vr)={{0.3*vdd}}
.options klu
.save v(q)
.control
let lo = -16e-3
let hi = 16e-3
let trials = 0
let turned = 0
while trials < 8
  let dxn = (lo + hi)/2
  alterparam dx = $&dxn
  reset
  tran 0.1n 400n
  meas tran qq find v(q) at=395n
  if qq gt 0.9
    let hi = dxn
    let turned = turned + 1
  else
    let lo = dxn
  end
  destroy all
  let trials = trials + 1
end
if (turned eq 0) or (turned eq 8)
  echo error: the comparator does not turn inside +-16 mV
else
  let threshold_mv = 1e3*(lo + hi)/2
  print threshold_mv
end
.endc
"""

# half-phase enables as in the decision core's frames, sgn_b high; F - T = 0 in frames 0 and 1 and
# {level} from frame 2 (825 ns); each level is read in the second of its frames
READ_DECK = """
vdd vdd 0 {{vdd}}
vh0 h0s 0 pulse(0 {{vdd}} 25n 1n 1n 99n 400n)
vh1 h1s 0 pulse(0 {{vdd}} 75n 1n 1n 99n 400n)
vh2 h2s 0 pulse(0 {{vdd}} 125n 1n 1n 99n 400n)
vh3 h3s 0 pulse(0 {{vdd}} 175n 1n 1n 99n 400n)
vh4 h4s 0 pulse(0 {{vdd}} 225n 1n 1n 99n 400n)
vh5 h5s 0 pulse(0 {{vdd}} 275n 1n 1n 99n 400n)
vh6 h6s 0 pulse(0 {{vdd}} 325n 1n 1n 99n 400n)
vh7 h7s 0 pulse(0 {{vdd}} 375n 1n 1n 99n 400n)
rh0 h0s h0 1k
rh1 h1s h1 1k
rh2 h2s h2 1k
rh3 h3s h3 1k
rh4 h4s h4 1k
rh5 h5s h5 1k
rh6 h6s h6 1k
rh7 h7s h7 1k
vt t_src 0 {{vdd/2}}
rt t_src t 1k
ve e 0 pwl(0 0 825n 0 829n {level})
bf f_src 0 v = v(t_src) + v(e)
rf f_src f 1k
cf f 0 7.96p
xdut vdd 0 f t h0 h1 h2 h3 h4 h5 h6 h7 vdd 0 q_sign q_dec nevtrim_decision
.nodeset v(xdut.xbias.vbn)=0.55 v(xdut.xbias.vbp)=0.7 v(xdut.xbias.x)=0 v(xdut.vcm)={{vdd/3}}
+ v(xdut.vr)={{0.3*vdd}} v(xdut.ib_dif)={{vdd-0.6}} v(xdut.xstage.nb)=0.59
+ v(xdut.xstage.pb)={{vdd-1.3}} v(xdut.xstage.vpc)={{vdd-0.9}}
.options klu
.tran 5n 1630n
.save v(xdut.rd_b) v(xdut.rd_a) v(xdut.vr)
.control
optran 0 0 0 10n 10u 0
run
meas tran rb0 find v(xdut.rd_b) at=673n
meas tran ra0 find v(xdut.rd_a) at=773n
meas tran vr0 find v(xdut.vr) at=673n
meas tran rb1 find v(xdut.rd_b) at=1473n
meas tran ra1 find v(xdut.rd_a) at=1573n
meas tran vr1 find v(xdut.vr) at=1473n
let c_hold = @c.xdut.xrect.xcb.c1[capacitance]
let c_read = @c.xdut.xrect.xcrdb.c1[capacitance]
print c_hold c_read
.endc
"""

# auto-zero: the follower's output noise at inn, integrated, is what Caz keeps when az opens
NOISE_DECK = """
vsup vdd 0 {vdd}
xbias vdd 0 ib_sgn ib_dec ib_dif vcm vr bias
xdif ib_dif ib_dif vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1
xother ib_sgn ib_sgn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1
vin ina_s 0 dc {0.3*vdd} ac 1
ra ina_s ina 1k
xdut vdd 0 ina ina ib_dec vdd 0 0 q comparator
.nodeset v(xbias.vbn)=0.55 v(xbias.vbp)=0.7 v(vcm)={vdd/3} v(vr)={0.3*vdd}
.control
noise v(xdut.inn) vin dec 20 1k 10G 1
setplot noise2
let az_noise_uv = 1e6*onoise_total
print az_noise_uv
.endc
"""


def measure(runner):
    """Every parameter of the model at the runner's corner, with the figures behind them."""
    from model.loop import Params

    taps = runner.dac()
    grid, straight, crossed = runner.stage()
    # the sign comparator is the same cell; its inputs sit near vcm, 0.06 V above vr at 1.8 V
    v_os = runner.comparator("vr")
    v_sign = v_os
    read = runner.read()
    az = runner.noise()

    held0 = float(numpy.interp(0.0, grid, straight))
    held1 = float(numpy.interp(READ_LEVEL, grid, straight))
    gain_b = (read["rb1"] - read["vr1"] - read["rb0"] + read["vr0"]) / (held1 - held0)
    gain_a = (read["ra1"] - read["vr1"] - read["ra0"] + read["vr0"]) / (held1 - held0)
    read_b = read["rb0"] - read["vr0"] - gain_b * held0
    read_a = read["ra0"] - read["vr0"] - gain_a * held0

    # decision noise (an estimate: ngspice has no periodic noise analysis): the auto-zero sample and
    # the compare phase alike, the track noise of Cb and Ca through the read gain, and the read
    # nodes' reset noise shared onto the held charge
    hold = 2 * runner.kt_over_c(read["c_hold"]) * ((gain_a + gain_b) / 2) ** 2
    share = read["c_read"] / (read["c_read"] + read["c_hold"])
    reset = 2 * runner.kt_over_c(read["c_read"]) * share ** 2
    sigma_n = math.sqrt(2 * az ** 2 + hold + reset)

    params = Params(vdd=runner.vdd, taps=taps, grid=grid, straight=straight, crossed=crossed,
                    gain_b=gain_b, gain_a=gain_a, read_b=read_b, read_a=read_a, v_os=v_os,
                    v_sign=v_sign, sigma_n=sigma_n)
    figures = {"az_noise_uv": az * 1e6, "c_hold_ff": read["c_hold"] * 1e15, "c_read_ff": read["c_read"] * 1e15}
    return params, figures
