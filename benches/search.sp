* search: one calibration of the whole core with the co-simulated search logic
*
* Holds nevtrim_core (decision core and trim dac) and the search logic. Bench sensor:
* F = T + offset + trim - VDD/2 through 1 kOhm and a 20 MHz pole, T = VDD/2 through 1 kOhm,
* the dac's trim node loaded with 0.2 pF. The logic leaves reset at the operating point
* and launches at the rising edge at 225 ns; frames are 400 ns. The run stops 300 ns after done
* rises (or at 10.3 us, 25 frames after launch, when it never does).
*
* The operating point is the decision bench's: ngspice's transient one, 8 us in steps of 10 ns,
* with node sets that start the bias and clear both comparators' output latches, and Newton's and
* source stepping's attempts skipped. Without them the run fell back to ngspice's default
* transient operating point (10 us in steps of 100 ns), which at some offsets took many times
* the rest of the run, and was solved again where the latches came up set and the logic's inputs
* changed (doc/failures.md, Benches). The deck writes the run out
* and search_check.py (nevtrim/search.py) prints:
*   code_error_lsb   |final code - the code that minimises |F-T||, from the code pins just
*                    after done rises; the best code is that of the ideal ratiometric dac
*                    (tap k = VDD (0.5 + (k-16)/225)), the lower error of two tied codes
*   decisions        frames from launch to done, less the sign frame
*   final_error_mv   v(f) - v(t) at the end of the run, with the final code
*   idd_ua           mean current of the core's supply from launch to done (the logic's
*                    pins have their own supply)
*   cm_min_v, cm_max_v  lowest and highest input of either comparator at its auto-zero end
*                    and at its strobe, over every frame of the calibration

.include $ROOT/spice/nevtrim_core.spice
.include $ROOT/spice/search_bridge.spice

.param offset_mv=37

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vddl vddl 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 160n 0 161n {vdd})
rstart start_src start 1k

* sensor
vt t_src 0 {vdd/2}
rt t_src t 1k
* F = T + offset + trim - VDD/2, with T at VDD/2
bf f_src 0 v='{offset_mv*1e-3} + v(trim)'
rf f_src f 1k
cf f 0 7.96p
ctrim trim 0 0.2p

xdut vdd 0 f t trim code4 code3 code2 code1 code0 h0 h1 h2 h3 h4 h5 h6 h7 sgn_b sign_frame q_sign q_dec nevtrim_core
xlogic vddl 0 clk rst_n start q_dec q_sign code4 code3 code2 code1 code0
+ h0 h1 h2 h3 h4 h5 h6 h7 sgn_b busy done at_limit sign_frame search_bridge

* operating point: the bias's and the stage's nodes near their working values, so that the
* transient operating point starts the bias, not its zero-current state
.nodeset v(xdut.xdecision.xbias.vbn)=0.55 v(xdut.xdecision.xbias.vbp)=0.7 v(xdut.xdecision.xbias.x)=0
+ v(xdut.xdecision.vcm)={vdd/3} v(xdut.xdecision.vr)={0.3*vdd} v(xdut.xdecision.ib_dif)={vdd-0.6}
+ v(xdut.xdecision.xstage.nb)=0.59 v(xdut.xdecision.xstage.pb)={vdd-1.3} v(xdut.xdecision.xstage.vpc)={vdd-0.9}
* and both comparators' output latches low, as the logic's reset leaves its own inputs
.nodeset v(q_dec)=0 v(xdut.xdecision.xdec.qb)={vdd} v(q_sign)=0 v(xdut.xdecision.xsign.qb)={vdd}
* the comparators' storage plates float while their auto-zero is off: started near pref
.nodeset v(xdut.xdecision.xdec.g1)={0.37*vdd} v(xdut.xdecision.xdec.g2)={0.37*vdd} v(xdut.xdecision.xsign.g1)={0.37*vdd} v(xdut.xdecision.xsign.g2)={0.37*vdd}

.options klu
.tran 5n 10300n
.save v(vdd) i(vdd) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(f) v(t)
+ v(xdut.xdecision.vop) v(xdut.xdecision.rd_b) v(xdut.xdecision.rd_a)

.control
optran 0 0 0 10n 8u 0
* done is high from its edge on; the dac and the sensor settle within the 300 ns after it
stop when v(done) > 0.8
run
let tdone = time[length(time) - 1] + 300e-9
if tdone < 10.3e-6
  delete all
  stop when time > $&tdone
  resume
end
wrdata search_run.txt v(vdd) i(vdd) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(f) v(t) v(xdut.xdecision.vop) v(xdut.xdecision.rd_b) v(xdut.xdecision.rd_a)
* cpu and wall time of the run, for the search sweep's table
rusage
.endc

.end
