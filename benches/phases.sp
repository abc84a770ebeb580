* phases: switch drives of the decision core from kit flip-flops, in place of the logic
*
* The eight half-phase enables come from a ring of transistor-level kit flip-flops
* (dfstp/dfrtp on the rising edge for h0, h2, h4, h6; dfrtn on the falling edge for h1,
* h3, h5, h7), reset with h0 set and clocked at 10 MHz through 1 kOhm with 1 ns edges and a
* kit clock buffer, so
* each h[i] is high for halves i and i+1 as the logic makes them. They drive the decision
* core, whose phase drivers feed the real rectifier and comparators. sgn_b toggles every
* other frame; q_sign is the sign comparator's own, with F - T = +20 mV in even frames and
* -20 mV in odd ones. Frames start at 425 ns + k 400 ns; the drives of frames 1 to 4 are
* written out and phases_check.py (nevtrim/phases.py) prints:
*   overlaps     spans where two drives that share a node are both above 0.1 VDD
*   min_gap_ns   least time between one such drive falling through 0.1 VDD and the other rising
*   outside_ns   time any drive spends above 0.1 VDD outside its half-phases, a fall being
*                allowed 2 ns past the end of its window
*
* The operating point is ngspice's transient one, 10 us from supplies at zero in steps of
* 10 ns, with node sets that start the bias, clear the comparators' output latches and put the
* ring in its reset state; Newton's and source stepping's attempts are skipped. At ss_cold it
* takes 10 s (this deck stopped at 1 ns, commit 40e0ad2); with the phase drivers of commit
* 55e3682, in steps of 100 ns and without node sets, it took 808 s.

.include $ROOT/spice/nevtrim_core.spice

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})
rrst rst_src rst_n 1k
vsgn sgn_src 0 pulse(0 {vdd} 425n 1n 1n 799n 1600n)
rsgn sgn_src sgn_b 1k

* half-phase ring, its clock through a kit clock buffer as a clock tree would give it, and each
* flop's data through a delay cell, as the flow's hold repair would leave it: at ff_hot a flop
* fed straight from its neighbour's output takes the new value (hold)
xck clk 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4
xg0 h6 0 0 vdd vdd g6 sky130_fd_sc_hd__dlygate4sd3_1
xg2 h0 0 0 vdd vdd g0 sky130_fd_sc_hd__dlygate4sd3_1
xg4 h2 0 0 vdd vdd g2 sky130_fd_sc_hd__dlygate4sd3_1
xg6 h4 0 0 vdd vdd g4 sky130_fd_sc_hd__dlygate4sd3_1
xf0 ck g6 rst_n 0 0 vdd vdd h0 sky130_fd_sc_hd__dfstp_1
xf2 ck g0 rst_n 0 0 vdd vdd h2 sky130_fd_sc_hd__dfrtp_1
xf4 ck g2 rst_n 0 0 vdd vdd h4 sky130_fd_sc_hd__dfrtp_1
xf6 ck g4 rst_n 0 0 vdd vdd h6 sky130_fd_sc_hd__dfrtp_1
xf1 ck h0 rst_n 0 0 vdd vdd h1 sky130_fd_sc_hd__dfrtn_1
xf3 ck h2 rst_n 0 0 vdd vdd h3 sky130_fd_sc_hd__dfrtn_1
xf5 ck h4 rst_n 0 0 vdd vdd h5 sky130_fd_sc_hd__dfrtn_1
xf7 ck h6 rst_n 0 0 vdd vdd h7 sky130_fd_sc_hd__dfrtn_1

* sensor
vt t_src 0 {vdd/2}
rt t_src t 1k
ve e 0 pwl(0 20m 425n 20m 429n -20m 825n -20m 829n 20m 1225n 20m 1229n -20m 1625n -20m 1629n 20m)
bf f_src 0 v='v(t_src) + v(e)'
rf f_src f 1k
cf f 0 7.96p

xdut vdd 0 f t h0 h1 h2 h3 h4 h5 h6 h7 sgn_b 0 q_sign q_dec nevtrim_decision

* operating point: the bias's and the stage's nodes near their working values, so that the
* transient operating point starts the bias, not its zero-current state, and both comparators'
* output latches low; the ring is held in reset, h0 set and the others clear
.nodeset v(xdut.xbias.vbn)=0.55 v(xdut.xbias.vbp)=0.7 v(xdut.xbias.x)=0 v(xdut.vcm)={vdd/3}
+ v(xdut.vr)={0.3*vdd} v(xdut.ib_dif)={vdd-0.6} v(xdut.xstage.nb)=0.59
+ v(xdut.xstage.pb)={vdd-1.3} v(xdut.xstage.vpc)={vdd-0.9}
.nodeset v(q_dec)=0 v(xdut.xdec.qb)={vdd} v(q_sign)=0 v(xdut.xsign.qb)={vdd}
.nodeset v(h0)={vdd} v(h1)=0 v(h2)=0 v(h3)=0 v(h4)=0 v(h5)=0 v(h6)=0 v(h7)=0
* the comparators' storage plates float while their auto-zero is off: started near pref
.nodeset v(xdut.xdec.g1)={0.37*vdd} v(xdut.xdec.g2)={0.37*vdd} v(xdut.xsign.g1)={0.37*vdd} v(xdut.xsign.g2)={0.37*vdd}

* trapezoidal integration lost edges of the kit flip-flops at ff_hot in this circuit
.options klu method=gear
.tran 0.5n 2025n
.save v(h0) v(h1) v(h2) v(h4) v(h6) v(clk) v(rst_n) v(vdd) v(sgn_b) v(q_sign) v(xdut.sws) v(xdut.swc) v(xdut.rstb) v(xdut.trkb) v(xdut.rdb)
+ v(xdut.rsta) v(xdut.trka) v(xdut.rda) v(xdut.az_s) v(xdut.cmp_s) v(xdut.az_d) v(xdut.strb_d) v(xdut.rrb) v(xdut.rra)
+ v(xdut.slb) v(xdut.sla) v(xdut.cmp_d)

.control
optran 0 0 0 10n 10u 0
run

wrdata phases_drives.txt v(vdd) v(sgn_b) v(q_sign) v(xdut.sws) v(xdut.swc) v(xdut.rstb) v(xdut.trkb) v(xdut.rdb) v(xdut.rsta) v(xdut.trka) v(xdut.rda) v(xdut.az_s) v(xdut.cmp_s) v(xdut.az_d) v(xdut.strb_d) v(xdut.rrb) v(xdut.rra) v(xdut.slb) v(xdut.sla) v(xdut.cmp_d)
wrdata phases_ring.txt v(h0) v(h1) v(h2) v(h4) v(h6) v(clk) v(rst_n)
.endc

.end
