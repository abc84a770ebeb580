"""Nevtrim's trim loop as equations: the DAC, the held values, the decision and the search.

Every voltage is in volts. The parameters come from block runs at one corner (model/blocks.py).

    e(c)      = offset + dac(c) - VDD/2                         error at the channel input
    h(e, s)   = straight(e) if s else crossed(e)                stage output held on Cb or Ca,
                                                                swap set by the sign bit s
    r_x       = vr + g_x h + o_x                                read node of Cb (x = b) or Ca (x = a)
    worse     = r_a - r_b + n > v_os                            n ~ N(0, sigma_n), one draw a decision
    sign      = straight(e) - crossed(e) + n_s > v_sign         sign comparator on vop

straight() and crossed() are the difference stage's output with F and T fed straight or crossed,
tabulated over F - T, so the stage's gain, its offset and the two paths' asymmetry are all in
them. The read gains g_b, g_a and offsets o_b, o_a are those of the read nodes at the strobe.
"""

from dataclasses import dataclass

import numpy
from scipy.optimize import brentq

CODES = 32
MID = 16
MAX_DECISIONS = 24


@dataclass
class Params:
    vdd: float
    taps: numpy.ndarray        # dac output at codes 0 to 31
    grid: numpy.ndarray        # F - T of the stage tables, ascending
    straight: numpy.ndarray    # vop - vom, F and T straight, over grid
    crossed: numpy.ndarray     # vop - vom, F and T crossed, over grid
    gain_b: float              # read gain of Cb's path, rd_b over the held stage output
    gain_a: float
    read_b: float              # rd_b - vr with the stage output at zero
    read_a: float
    v_os: float                # decision comparator: q high when inb - ina exceeds it
    v_sign: float              # sign comparator's threshold on straight - crossed
    sigma_n: float             # decision noise, rms at the comparator input (an estimate)

    def error(self, offset, code):
        return offset + self.taps[code] - self.vdd / 2

    def held(self, error, sign):
        table = self.straight if sign else self.crossed
        if not self.grid[0] <= error <= self.grid[-1]:
            raise ValueError(f"F - T = {error * 1e3:.1f} mV is outside the stage table")
        return float(numpy.interp(error, self.grid, table))

    def read_difference(self, before, sign_before, after, sign_after):
        """rd_a - rd_b at the strobe."""
        return (self.gain_a * self.held(after, sign_after) + self.read_a
                - self.gain_b * self.held(before, sign_before) - self.read_b)

    def sign(self, error, noise=0.0):
        return self.held(error, True) - self.held(error, False) + noise > self.v_sign

    def threshold(self, before, span=0.03):
        """Change dx of F - T, from `before` on the straight path, at which the decision turns."""
        def lean(dx):
            return self.read_difference(before, True, before + dx, True) - self.v_os
        return brentq(lean, -span, span, xtol=1e-7)


def best_code(params, offset):
    errors = [abs(params.error(offset, code)) for code in range(CODES)]
    return int(numpy.argmin(errors))


def search(params, offset, rng=None):
    """One calibration, frame by frame as rtl/search.sv runs it: (final code, decisions).

    The sign frame reads the sign at mid-code. Each decision frame steps the code from base (held
    on Cb, oriented by sgn_b) to the trial (held on Ca, oriented by the sign read in the same
    frame). A blocked step at 0 or 31 counts as worse. Worse reverts the code, turns the direction
    and counts a reversal; the second reversal or the 24th decision ends the search.
    """
    draw = (lambda: rng.normal(0.0, params.sigma_n)) if rng is not None else (lambda: 0.0)
    base, down, reversed_, decisions = MID, False, False, 0
    sgn_b = params.sign(params.error(offset, base), draw())
    while True:
        blocked = base == (0 if down else CODES - 1)
        trial = base if blocked else base + (-1 if down else 1)
        before, after = params.error(offset, base), params.error(offset, trial)
        sgn = params.sign(after, draw())
        worse = params.read_difference(before, sgn_b, after, sgn) + draw() > params.v_os
        decisions += 1
        reject = worse or blocked
        if reject:
            last = reversed_
            down, reversed_ = not down, True
        else:
            base, sgn_b = trial, sgn
            last = False
        if last or decisions == MAX_DECISIONS:
            return base, decisions


def startups(params, offsets, seed):
    """Code error against the best code, residual |e| in LSB and decisions of each start-up."""
    rng = numpy.random.default_rng(seed)
    lsb = params.vdd / 225
    rows = []
    for offset in offsets:
        code, decisions = search(params, offset, rng)
        error = abs(code - best_code(params, offset))
        rows.append((error, abs(params.error(offset, code)) / lsb, decisions))
    return numpy.array(rows)
