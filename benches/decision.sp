* decision: the decision core with the search logic, cases of step_mv in |F-T|
*
* Holds nevtrim_decision (bias, difference stage, rectifier, both comparators, phase
* drivers) and the co-simulated search logic. The sensor's trim gain is 0: the bench
* drives F = T + e(t) itself, T = VDD/2 through 1 kOhm, F through 1 kOhm and a 20 MHz
* pole. The logic leaves reset at the operating point and runs two calibrations of one
* sign frame and four decisions each, ten frames in all. Within each frame e is the
* "before" value in ph1 (Cb tracks) and the "after" value from the ph2 edge on (the
* sign comparator, then Ca); that is when the code steps. Each case changes |F-T| by
* exactly step_mv, at every corner:
*   calibration 1: sign +100; 100-s to 100 (worse); 100 to 100-s; s+1 to -1; -1 to 1+s (worse)
*   calibration 2: sign -100; the mirror of calibration 1
* The order keeps every large "before" value on the side of sgn_b, which the logic took
* from a sign of at least 94 mV; only a 1 mV "before" value may follow a 1 mV sign.
*
* The operating point is ngspice's transient one, 8 us in steps of 10 ns, with node sets that
* start the bias and clear the comparators' output latches; Newton's and source stepping's
* attempts are skipped. vr, the slowest reference (0.7 us at ss_cold), is then within 10 uV.
* With steps of 100 ns the event-driven logic's second operating point failed in some samples,
* and over 10 us it failed in one sample at ff_hot where 5, 8 and 20 us solved it: the
* comparators' inputs and the hold capacitors float there with every switch open, so which
* sample needs a second operating point varies with the length (doc/failures.md). The same holds
* for the comparators' storage plates, which float in reset: set at 0.37 VDD, sample 22 at ff_hot
* found no solution (timestep too small); at 0.35 and 0.4 VDD, and at 0.37 VDD over 7 or 9 us,
* every one of the configuration's 93 operating points solved.
*
* Figures:
*   wrong            decisions that differ from the expected one, read from q_dec just
*                    before the logic samples it; a frame the logic never ran counts as wrong
*   min_change_mv    least | |F-T| after - |F-T| before | over the cases, each value read at
*                    the channel input (v(f) - v(t)) at the end of its track window
*   margin_mv        least signed rd_a - rd_b over the cases (rd_b at the end of auto-zero,
*                    rd_a at the strobe), positive when the held values lean the right way
*   case1_mv ...     that signed rd_a - rd_b for each case, in the order listed above
*   stage_offset_mv  the difference stage's output offset, (vop - vom) crossed plus straight,
*                    halved, in the first sign frame
*   sign_wrong       sign frames whose q_sign is not the sign of F - T
*   stale_sign       cases with a "before" F - T near +-100 mV whose sgn_b, while Cb tracks, is
*                    not its sign (the case order keeps it so)
*   cross_sign_wrong the same for the cases across zero, whose 1 mV "before" value takes its
*                    sign from the sign comparator's reading of the frame before; a wrong one
*                    holds -1 mV on Cb and adds 2 mV to that case's held difference

.include $ROOT/spice/nevtrim_core.spice
.include $ROOT/spice/search_bridge.spice

.param step_mv=6
.param s='step_mv*1m' big=0.1

* supplies: the core and the logic's pins each from {vdd}
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vddl vddl 0 {vdd}

* clock: rising edges at 25 ns + k 100 ns; reset released between edges
vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 160n 0 161n {vdd} 2250n {vdd} 2251n 0 2375n 0 2376n {vdd})
rstart start_src start 1k

* sensor: T = VDD/2 through 1 kOhm, F = T + e through 1 kOhm and a 20 MHz pole
vt t_src 0 {vdd/2}
rt t_src t 1k
ve e 0 pwl(
+ 0 {big}
+ 625n {big} 629n {big-s} 725n {big-s} 729n {big}
+ 1025n {big} 1029n {big} 1125n {big} 1129n {big-s}
+ 1425n {big-s} 1429n {s+1m} 1525n {s+1m} 1529n {-1m}
+ 1825n {-1m} 1829n {-1m} 1925n {-1m} 1929n {1m+s}
+ 2225n {1m+s} 2229n {-big}
+ 2825n {-big} 2829n {s-big} 2925n {s-big} 2929n {-big}
+ 3225n {-big} 3229n {-big} 3325n {-big} 3329n {s-big}
+ 3625n {s-big} 3629n {-s-1m} 3725n {-s-1m} 3729n {1m}
+ 4025n {1m} 4029n {1m} 4125n {1m} 4129n {-1m-s} )
bf f_src 0 v='v(t_src) + v(e)'
rf f_src f 1k
cf f 0 7.96p

xdut vdd 0 f t h0 h1 h2 h3 h4 h5 h6 h7 sgn_b sign_frame q_sign q_dec nevtrim_decision
xlogic vddl 0 clk rst_n start q_dec q_sign code4 code3 code2 code1 code0
+ h0 h1 h2 h3 h4 h5 h6 h7 sgn_b busy done at_limit sign_frame search_bridge

* operating point: the bias's and the stage's nodes near their working values, so that the
* transient operating point starts the bias, not its zero-current state
.nodeset v(xdut.xbias.vbn)=0.55 v(xdut.xbias.vbp)=0.7 v(xdut.xbias.x)=0 v(xdut.vcm)={vdd/3}
+ v(xdut.vr)={0.3*vdd} v(xdut.ib_dif)={vdd-0.6} v(xdut.xstage.nb)=0.59
+ v(xdut.xstage.pb)={vdd-1.3} v(xdut.xstage.vpc)={vdd-0.9}
* and both comparators' output latches low, as the logic's reset leaves its own inputs, so that
* the event-driven logic finds nothing new after the first operating point
.nodeset v(q_dec)=0 v(xdut.xdec.qb)={vdd} v(q_sign)=0 v(xdut.xsign.qb)={vdd}
* the comparators' storage plates float while their auto-zero is off: started near pref
.nodeset v(xdut.xdec.g1)={0.4*vdd} v(xdut.xdec.g2)={0.4*vdd} v(xdut.xsign.g1)={0.4*vdd} v(xdut.xsign.g2)={0.4*vdd}

.options klu
.tran 5n 4430n
.save v(f) v(t) v(q_dec) v(q_sign) v(sgn_b) v(h7) v(vdd) v(xdut.rd_b) v(xdut.rd_a) v(xdut.vop) v(xdut.vom)

.control
optran 0 0 0 10n 8u 0
run
let eft = v(f) - v(t)
let dvo = v(xdut.vop) - v(xdut.vom)
meas tran vddv find v(vdd) at=100n
compose starts values 625e-9 1025e-9 1425e-9 1825e-9 2825e-9 3225e-9 3625e-9 4025e-9
compose expect values 1 0 0 1 1 0 0 1
let wrong = 0
let stale_sign = 0
let cross_sign_wrong = 0
let min_change_mv = 1e3
let margin_mv = 1e3
let i = 0
while i < 8
  let t0 = starts[i]
  let tq = t0 + 395e-9
  let th = t0 + 375e-9
  let tb = t0 + 99e-9
  let ta = t0 + 299e-9
  let tz = t0 + 249e-9
  let ts = t0 + 349e-9
  meas tran q find v(q_dec) at=$&tq
  meas tran hv find v(h7) at=$&th
  meas tran eb find eft at=$&tb
  meas tran sb find v(sgn_b) at=$&tb
  meas tran ea find eft at=$&ta
  meas tran rb find v(xdut.rd_b) at=$&tz
  meas tran ra find v(xdut.rd_a) at=$&ts
  let said = q gt vddv/2
  let ran = hv gt vddv/2
  let wrong = wrong + ((said ne expect[i]) or (ran eq 0))
  let turned = (sb gt vddv/2) ne (eb gt 0)
  let stale_sign = stale_sign + (turned and (abs(eb) gt 50m))
  let cross_sign_wrong = cross_sign_wrong + (turned and (abs(eb) lt 50m))
  let change = 1e3*abs(abs(ea) - abs(eb))
  let min_change_mv = (min_change_mv + change - abs(min_change_mv - change))/2
  let lean = 1e3*(ra - rb)*(2*expect[i] - 1)
  let margin_mv = (margin_mv + lean - abs(margin_mv - lean))/2
  let i = i + 1
  let case{$&i}_mv = lean
end
meas tran dx find dvo at=374e-9
meas tran ds find dvo at=424e-9
let stage_offset_mv = 1e3*(dx + ds)/2
meas tran qs1 find v(q_sign) at=470e-9
meas tran qs2 find v(q_sign) at=2670e-9
let sign_wrong = (qs1 lt vddv/2) + (qs2 gt vddv/2)
print wrong min_change_mv margin_mv stage_offset_mv sign_wrong stale_sign cross_sign_wrong
print case1_mv case2_mv case3_mv case4_mv case5_mv case6_mv case7_mv case8_mv
.endc

.end
