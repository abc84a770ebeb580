* comp_offset: residual offset of the decision, one mismatch sample a run
*
* Holds the decision core (bias, difference stage, rectifier with its read nodes, both
* comparators, phase drivers), fed by half-phase enables (pulses through 1 kOhm, 1 ns edges)
* with sgn_b high. Sensor: T = VDD/2 through 1 kOhm, F = T + e through 1 kOhm and a 20 MHz
* pole. A first frame with e = 11.1 mV throughout leaves every node as the loop would; in the
* second, e = 11.1 mV while Cb tracks (rd_b near vr + 10 mV) and 11.1 mV + dx from the ph2 edge
* on. The decision comparator says "worse" when Ca's sample reads above Cb's; the bench
* bisects dx in 5 steps from +-4 mV (0.25 mV) to the point where it changes its mind. A sample
* whose decision never changes inside +-4 mV ends the run with an error, since its threshold
* lies outside the bracket.
* Figures, at the channel input:
*   offset_mv      the dx at which the decision turns: the comparator's residual offset and
*                  the read path's asymmetry together
*   vr_step_mv     vr at the decision strobe less vr at the end of auto-zero, second frame

.include $ROOT/spice/nevtrim_core.spice

.param level=11.1m dx=0

vdd vdd 0 {vdd}

* half-phase enables: h[i] high from 25 + 50 i ns for 100 ns, every 400 ns
vh0 h0s 0 pulse(0 {vdd} 25n 1n 1n 99n 400n)
vh1 h1s 0 pulse(0 {vdd} 75n 1n 1n 99n 400n)
vh2 h2s 0 pulse(0 {vdd} 125n 1n 1n 99n 400n)
vh3 h3s 0 pulse(0 {vdd} 175n 1n 1n 99n 400n)
vh4 h4s 0 pulse(0 {vdd} 225n 1n 1n 99n 400n)
vh5 h5s 0 pulse(0 {vdd} 275n 1n 1n 99n 400n)
vh6 h6s 0 pulse(0 {vdd} 325n 1n 1n 99n 400n)
vh7 h7s 0 pulse(0 {vdd} 375n 1n 1n 99n 400n)
rh0 h0s h0 1k
rh1 h1s h1 1k
rh2 h2s h2 1k
rh3 h3s h3 1k
rh4 h4s h4 1k
rh5 h5s h5 1k
rh6 h6s h6 1k
rh7 h7s h7 1k

* sensor
vt t_src 0 {vdd/2}
rt t_src t 1k
vx x 0 pwl(0 {level} 525n {level} 529n {level+dx})
bf f_src 0 v='v(t_src) + v(x)'
rf f_src f 1k
cf f 0 7.96p

xdut vdd 0 f t h0 h1 h2 h3 h4 h5 h6 h7 vdd 0 q_sign q_dec nevtrim_decision

.options klu
.tran 5n 830n
.save v(q_dec) v(xdut.vr)

.control
let lo = -4m
let hi = 4m
let k = 0
while k < 5
  let mid = (lo + hi)/2
  alterparam dx = $&mid
  reset
  run
  meas tran q find v(q_dec) at=820n
  meas tran vaz find v(xdut.vr) at=724n
  meas tran vst find v(xdut.vr) at=774n
  if q gt 0.9
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
if (lo le -4m) or (hi ge 4m)
  echo "error: the decision does not change inside +-4 mV"
end
let offset_mv = 1e3*(lo + hi)/2
let vr_step_mv = 1e3*(vst - vaz)
print offset_mv vr_step_mv
.endc

.end
