* read_offset: where the read nodes sit with nothing held, one mismatch sample a run
*
* Holds the decision core (bias, difference stage, rectifier with its read nodes, both
* comparators, phase drivers), fed by half-phase enables (pulses through 1 kOhm, 1 ns edges)
* with sgn_b high, as comp_offset does. Sensor: F = T = VDD/2, each through 1 kOhm, so the flying
* capacitors track only the difference stage's own offset, alike in both paths. Frames start at
* 25 ns + k 400 ns; frame 2 (825 to 1225 ns) is read, after two frames that leave every node as
* the loop would.
*
* The operating point is ngspice's transient one, 10 us from supplies at zero in steps of
* 10 ns, with node sets that start the bias (in steps of 100 ns it failed at tt).
*
* Figures, in mV:
*   rdb_mv        rd_b - vr at the end of the decision comparator's auto-zero (Cb read)
*   rda_mv        rd_a - vr at the decision strobe (Ca read)
*   read_diff_mv  rd_a - rd_b there: what the comparator sees with nothing held, the read
*                 path's part of the decision threshold (positive leans to "worse")
*   cb_track_mv   Cb's top less bottom plate at the end of its track window
*   cb_read_mv    the same once Cb is read: the charge that Cb took between the two
*   stage_mv      vop - vom at the end of Cb's track window (the stage's offset, held by both)

.include $ROOT/spice/nevtrim_core.spice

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

* sensor: F = T = VDD/2
vt t_src 0 {vdd/2}
rt t_src t 1k
rf t_src f 1k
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
.tran 5n 1225n
.save v(xdut.vr) v(xdut.rd_b) v(xdut.rd_a) v(xdut.xrect.cbt) v(xdut.xrect.cbb) v(xdut.vop) v(xdut.vom)

.control
optran 0 0 0 10n 10u 0
run
* frame 2 starts at 825 ns: Cb tracks until 924 ns, the comparator's auto-zero ends at 1074 ns,
* the strobe rises at 1174 ns
meas tran rb find v(xdut.rd_b) at=1073n
meas tran ra find v(xdut.rd_a) at=1173n
meas tran vrb find v(xdut.vr) at=1073n
meas tran vra find v(xdut.vr) at=1173n
meas tran tk find v(xdut.xrect.cbt) at=923n
meas tran bk find v(xdut.xrect.cbb) at=923n
meas tran tr find v(xdut.xrect.cbt) at=1073n
meas tran br find v(xdut.xrect.cbb) at=1073n
meas tran sp find v(xdut.vop) at=923n
meas tran sm find v(xdut.vom) at=923n
let rdb_mv = 1e3*(rb - vrb)
let rda_mv = 1e3*(ra - vra)
let read_diff_mv = 1e3*(ra - rb)
let cb_track_mv = 1e3*(tk - bk)
let cb_read_mv = 1e3*(tr - br)
let stage_mv = 1e3*(sp - sm)
print rdb_mv rda_mv read_diff_mv cb_track_mv cb_read_mv stage_mv
.endc

.end
