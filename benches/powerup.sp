* powerup: the decision core from a supply ramp to the first calibration's decisions
*
* Holds nevtrim_decision and the co-simulated search logic, with the decision bench's sensor.
* Every supply, the clock's high level and T (= VDD/2) follow one ramp from 0 V to {vdd} in
* ramp_us. The transient starts from the operating point with every source at zero (no node
* sets, no transient operating point, which would start from settled references), so the
* bias, the ladder, the stage and both comparators come up from 0 V on their own. rst_n is
* held low until the ramp has ended; start rises wait_us after the supply passes 90%, and the
* clock is placed so that the launch edge follows start by 65 ns. The logic then runs the
* decision bench's first calibration: a sign frame at +100 mV and four decisions at step_mv,
* with the same expected answers. After done, e returns to its value before start, and the
* mean over the last microsecond of the run, from 2 to 3 us after done in the same idle state
* as before start, is taken as each node's final value.
*
* Below vdd/2 on the logic's pins the bridge's fixed threshold reads every input high, so the
* co-simulated logic may launch during the ramp; rst_n takes it back as the pins pass vdd/2.
*
* Tolerances: at reltol 1e-4 with bypass, vcm and vr wander by about +-0.4 mV and the stage's
* output common mode by about +-0.7 mV over microseconds once settled (tens of microamps meet
* at vcm, a node of some 80 kOhm), and the final values read from the tail carry up to 0.3 mV
* of that wander, so a settling time to 0.1 or 1 mV would time the wander. All three are timed
* to 2 mV. At reltol 1e-5 without bypass the wander is gone, and at tt vcm reaches 0.1 mV
* 1.8 us after 2 mV (a time constant near 0.6 us); the start wait carries that tail.
*
* Figures:
*   wrong            decisions that differ from the expected one, read as the decision bench
*                    reads them; a frame the logic never ran counts as wrong
*   margin_mv        least signed rd_a - rd_b over the four cases
*   sign_wrong       1 when q_sign after the sign frame is not the sign of F - T
*   wait_us          start at vdd/2 less the supply (v(vdd)) at 90% of its final value
*   vcm_settle_us    last time before the launch edge that vcm is 2 mV from its final value,
*                    less the supply's 90% time; no crossing fails the measure, and a node that
*                    is out at the launch edge adds the run's length after the 90% point
*   vr_settle_us     the same for vr, 2 mV
*   cm_settle_us     the same for the stage's output common mode (vop + vom)/2, 2 mV
*   settle_us        the latest of the three
*   nb_settle_us     the same for the stage's bias node nb, 1 mV (not judged)

.include $ROOT/spice/nevtrim_core.spice
.include $ROOT/spice/search_bridge.spice

.param ramp_us=1 wait_us=12
.param step_mv=6
.param s='step_mv*1m' big=0.1

* timing: start, launch edge, reset release on the same clock phase at or after the ramp's end
.param t90={0.9*ramp_us*1u}
.param tstart={wait_us*1u + t90}
.param tl={tstart + 65n}
.param trst={tstart - 100n*floor((wait_us - 0.1*ramp_us)*10 + 1e-6)}
.param clk_td={tl - 100n*floor(tl/100n + 1e-6)}
.param sh={tl - 225n}
.param tend={tl + 5000n}
.csparam tl={tl}

* supplies: the core and the logic's pins, ramped from zero
vdd vdd_src 0 pwl(0 0 {ramp_us*1u} {vdd})
rdd vdd_src vdd 1
vddl vddl 0 pwl(0 0 {ramp_us*1u} {vdd})

* clock at the logic's supply level: rising edges at tl - k 100 ns
vclku clk_u 0 pulse(0 1 {clk_td} 1n 1n 49n 100n)
bclk clk_src 0 v='v(clk_u)*v(vddl)'
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart + 1n} {vdd})
rstart start_src start 1k

* sensor: T = VDD/2 through 1 kOhm, F = T + e through 1 kOhm and a 20 MHz pole
bt t_src 0 v='v(vdd_src)/2'
rt t_src t 1k
ve e 0 pwl(
+ 0 0 {ramp_us*1u} {big}
+ {sh + 625n} {big} {sh + 629n} {big-s} {sh + 725n} {big-s} {sh + 729n} {big}
+ {sh + 1025n} {big} {sh + 1029n} {big} {sh + 1125n} {big} {sh + 1129n} {big-s}
+ {sh + 1425n} {big-s} {sh + 1429n} {s+1m} {sh + 1525n} {s+1m} {sh + 1529n} {-1m}
+ {sh + 1825n} {-1m} {sh + 1829n} {-1m} {sh + 1925n} {-1m} {sh + 1929n} {1m+s}
+ {sh + 2225n} {1m+s} {sh + 2229n} {big} )
bf f_src 0 v='v(t_src) + v(e)'
rf f_src f 1k
cf f 0 7.96p

xdut vdd 0 f t h0 h1 h2 h3 h4 h5 h6 h7 sgn_b sign_frame q_sign q_dec nevtrim_decision
xlogic vddl 0 clk rst_n start q_dec q_sign code4 code3 code2 code1 code0
+ h0 h1 h2 h3 h4 h5 h6 h7 sgn_b busy done at_limit sign_frame search_bridge

.options klu
.tran 5n {tend}
.save v(f) v(t) v(q_dec) v(q_sign) v(h0) v(h7) v(vdd) v(start) v(done)
+ v(xdut.rd_b) v(xdut.rd_a) v(xdut.vop) v(xdut.vom) v(xdut.vcm) v(xdut.vr) v(xdut.xstage.nb)

.control
run
let tend = time[length(time) - 1]
let tfin = tend - 1e-6
meas tran vddv find v(vdd) at=$&tfin
let v90 = 0.9*vddv
let vhalf = vddv/2
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran t_start when v(start)=$&vhalf rise=1
meas tran t_launch when v(h0)=$&vhalf rise=1 td=$&t_start
let wait_us = (t_start - t90)/1u

* first calibration: sign frame at tl, cases from tl + 400 ns
let eft = v(f) - v(t)
compose expect values 1 0 0 1
let wrong = 0
let margin_mv = 1e3
let i = 0
while i < 4
  let t0 = tl + 400e-9*(i + 1)
  let tq = t0 + 395e-9
  let th = t0 + 375e-9
  let tz = t0 + 249e-9
  let ts = t0 + 349e-9
  meas tran q find v(q_dec) at=$&tq
  meas tran hv find v(h7) at=$&th
  meas tran rb find v(xdut.rd_b) at=$&tz
  meas tran ra find v(xdut.rd_a) at=$&ts
  let said = q gt vhalf
  let ran = hv gt vhalf
  let wrong = wrong + ((said ne expect[i]) or (ran eq 0))
  let lean = 1e3*(ra - rb)*(2*expect[i] - 1)
  let margin_mv = (margin_mv + lean - abs(margin_mv - lean))/2
  let i = i + 1
end
let tqs = tl + 245e-9
meas tran qs find v(q_sign) at=$&tqs
let sign_wrong = qs lt vhalf

* settling before the launch edge, against the mean of the run's last microsecond
let vocm = (v(xdut.vop) + v(xdut.vom))/2
meas tran vcm_fin avg v(xdut.vcm) from=$&tfin to=$&tend
meas tran vr_fin avg v(xdut.vr) from=$&tfin to=$&tend
meas tran cm_fin avg vocm from=$&tfin to=$&tend
meas tran nb_fin avg v(xdut.xstage.nb) from=$&tfin to=$&tend
let vcm_err = abs(v(xdut.vcm) - vcm_fin)
let vr_err = abs(v(xdut.vr) - vr_fin)
let cm_err = abs(vocm - cm_fin)
let nb_err = abs(v(xdut.xstage.nb) - nb_fin)
meas tran t_vcm when vcm_err=2e-3 cross=last from=$&t90 to=$&t_launch
meas tran t_vr when vr_err=2e-3 cross=last from=$&t90 to=$&t_launch
meas tran t_cm when cm_err=2e-3 cross=last from=$&t90 to=$&t_launch
meas tran t_nb when nb_err=1e-3 cross=last from=$&t90 to=$&t_launch
meas tran vcm_out find vcm_err at=$&t_launch
meas tran vr_out find vr_err at=$&t_launch
meas tran cm_out find cm_err at=$&t_launch
meas tran nb_out find nb_err at=$&t_launch

* a node that is out at the launch edge reads the run's length after the 90% point
let late = (tend - t90)/1u
let vcm_settle_us = (t_vcm - t90)/1u + (vcm_out gt 2e-3)*late
let vr_settle_us = (t_vr - t90)/1u + (vr_out gt 2e-3)*late
let cm_settle_us = (t_cm - t90)/1u + (cm_out gt 2e-3)*late
let nb_settle_us = (t_nb - t90)/1u + (nb_out gt 1e-3)*late
let settle_us = (vcm_settle_us + vr_settle_us + abs(vcm_settle_us - vr_settle_us))/2
let settle_us = (settle_us + cm_settle_us + abs(settle_us - cm_settle_us))/2
let launch_us = (t_launch - t_start)/1u
print wrong margin_mv sign_wrong wait_us settle_us vcm_settle_us vr_settle_us cm_settle_us nb_settle_us
print launch_us vcm_fin vr_fin cm_fin nb_fin
.endc

.end
