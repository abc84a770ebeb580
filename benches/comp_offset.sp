* comp_offset: residual offset of the decision, one mismatch sample a run
*
* Holds the decision core (bias, difference stage, rectifier with its read nodes, both
* comparators, phase drivers), fed by half-phase enables (pulses through 1 kOhm, 1 ns edges)
* with sgn_b high. Sensor: T = VDD/2 through 1 kOhm, F = T + e through 1 kOhm and a 20 MHz
* pole. Frames start at 25 ns + k 400 ns. Frame 0 holds e = 11.1 mV throughout and leaves every
* node as the loop would. In each of the seven frames after it, e = 11.1 mV while Cb tracks
* (rd_b near vr + 10 mV) and 11.1 mV + dx_k from the ph2 edge to the frame's end. The decision
* comparator says "worse" when Ca's sample reads above Cb's. The run bisects dx from the
* +-16 mV bracket as a successive approximation within one transient: dx_1 = 0, and
* dx_k+1 = dx_k -+ 16 mV / 2^k for a "worse" / "not worse" q_dec, read 5 ns before frame k
* ends (its latch holds it through ph4 lo). The bench's own sample-and-holds (one ideal switch
* and capacitor per frame, outside the IP) keep each q_dec for the source of e. A sample whose
* seven decisions all agree has its threshold outside the bracket: the run says so and prints
* no offset.
* The operating point is ngspice's transient one, 10 us from supplies at zero in steps of
* 10 ns, with node sets that start the bias; Newton's and source stepping's attempts fail on
* this circuit in every run and are skipped. In steps of 100 ns it did not finish in 13 minutes
* at ff_hot in four of six samples (the lean phase drivers, extracted comparator).
*
* Figures, at the channel input:
*   offset_mv      the centre of the last interval, dx_8: where the decision turns, with the
*                  comparator's residual offset and the read path's asymmetry together
*                  (0.125 mV resolution)
*   applied_err_uv largest difference between the after-value that frame k should apply
*                  (11.1 mV + dx_k) and v(f) - v(t) at its track end, a check of the bench itself
*   vr_step_mv     vr at the decision strobe less vr at the end of auto-zero, last frame

.include $ROOT/spice/nevtrim_core.spice

.param level=11.1m span=16m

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

* successive approximation: q_dec buffered, held on b_k from 385 ns into frame k
eq qb 0 q_dec 0 1
.model hold sw vt={vdd/2} vh=0 ron=100 roff=1e13
s1 qb b1 c1 0 hold
s2 qb b2 c2 0 hold
s3 qb b3 c3 0 hold
s4 qb b4 c4 0 hold
s5 qb b5 c5 0 hold
s6 qb b6 c6 0 hold
s7 qb b7 c7 0 hold
cb1 b1 0 1p
cb2 b2 0 1p
cb3 b3 0 1p
cb4 b4 0 1p
cb5 b5 0 1p
cb6 b6 0 1p
cb7 b7 0 1p
vs1 c1 0 pulse(0 {vdd} 810n 1n 1n 4n 1)
vs2 c2 0 pulse(0 {vdd} 1210n 1n 1n 4n 1)
vs3 c3 0 pulse(0 {vdd} 1610n 1n 1n 4n 1)
vs4 c4 0 pulse(0 {vdd} 2010n 1n 1n 4n 1)
vs5 c5 0 pulse(0 {vdd} 2410n 1n 1n 4n 1)
vs6 c6 0 pulse(0 {vdd} 2810n 1n 1n 4n 1)
vs7 c7 0 pulse(0 {vdd} 3210n 1n 1n 4n 1)

* after-window: from the ph2 edge of frames 1 to 7 to the end of each, 4 ns ramps; dx moves
* only while it is closed (b_k is taken 385 ns into frame k, dx_k+1 applies from 10 ns into
* frame k+1, the window reopens 100 ns into it)
vw w 0 pulse(0 1 525n 4n 4n 296n 400n)
bdx dx 0 v='{span}*(u(time-835n)*(1-2*u(v(b1)-{vdd/2}))/2 + u(time-1235n)*(1-2*u(v(b2)-{vdd/2}))/4
+ + u(time-1635n)*(1-2*u(v(b3)-{vdd/2}))/8 + u(time-2035n)*(1-2*u(v(b4)-{vdd/2}))/16
+ + u(time-2435n)*(1-2*u(v(b5)-{vdd/2}))/32 + u(time-2835n)*(1-2*u(v(b6)-{vdd/2}))/64
+ + u(time-3235n)*(1-2*u(v(b7)-{vdd/2}))/128)'

* decision latch: breakpoints every 0.4 ns for 10 ns from each strobe (375 ns into every frame)
* keep the time step near 0.1 ns while it regenerates. With the steps that the tolerances alone
* allow, the integrator holds it at its balance point for tens of ns when its input is within
* about 1 mV of the trip point, and it then falls either way (ff_hot, sample 12).
vlim lim 0 pwl(0 0 0.4n 1 0.8n 0 1.2n 1 1.6n 0 2n 1 2.4n 0 2.8n 1 3.2n 0 3.6n 1 4n 0 4.4n 1
+ 4.8n 0 5.2n 1 5.6n 0 6n 1 6.4n 0 6.8n 1 7.2n 0 7.6n 1 8n 0 8.4n 1 8.8n 0 9.2n 1 9.6n 0 10n 1
+ 10.4n 0 400n 0) td=375n r=0
rlim lim 0 1meg

* sensor
vt t_src 0 {vdd/2}
rt t_src t 1k
bf f_src 0 v='v(t_src) + {level} + v(w)*v(dx)'
rf f_src f 1k
cf f 0 7.96p

xdut vdd 0 f t h0 h1 h2 h3 h4 h5 h6 h7 vdd 0 q_sign q_dec nevtrim_decision

* operating point: the bias's and the stage's nodes near their working values, so that the
* transient operating point starts the bias, not its zero-current state
.nodeset v(xdut.xbias.vbn)=0.55 v(xdut.xbias.vbp)=0.7 v(xdut.xbias.x)=0 v(xdut.vcm)={vdd/3}
+ v(xdut.vr)={0.3*vdd} v(xdut.ib_dif)={vdd-0.6} v(xdut.xstage.nb)=0.59
+ v(xdut.xstage.pb)={vdd-1.3} v(xdut.xstage.vpc)={vdd-0.9}
* the comparators' storage plates float while their auto-zero is off: started near pref
.nodeset v(xdut.xdec.g1)={0.37*vdd} v(xdut.xdec.g2)={0.37*vdd} v(xdut.xsign.g1)={0.37*vdd} v(xdut.xsign.g2)={0.37*vdd}

.options klu
.tran 5n 3230n
.save v(q_dec) v(xdut.vr) v(f) v(t) v(dx)

.control
optran 0 0 0 10n 10u 0
run
let eft = v(f) - v(t)
let dxn = 0
let step = 16e-3
let worse = 0
let applied_err_uv = 0
let k = 1
while k < 8
  let tq = 25e-9 + 400e-9*k + 395e-9
  let ta = 25e-9 + 400e-9*k + 299e-9
  meas tran q find v(q_dec) at=$&tq
  meas tran ea find eft at=$&ta
  let dev = 1e6*abs(ea - 11.1e-3 - dxn)
  let applied_err_uv = (applied_err_uv + dev + abs(applied_err_uv - dev))/2
  let step = step/2
  if q gt 0.9
    let dxn = dxn - step
    let worse = worse + 1
  else
    let dxn = dxn + step
  end
  let k = k + 1
end
meas tran vaz find v(xdut.vr) at=3074n
meas tran vst find v(xdut.vr) at=3174n
let vr_step_mv = 1e3*(vst - vaz)
if (worse eq 0) or (worse eq 7)
  echo "error: the decision does not change inside +-16 mV"
else
  let offset_mv = 1e3*dxn
  print offset_mv
end
print applied_err_uv vr_step_mv
.endc

.end
