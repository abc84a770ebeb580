* carry: the trim dac's output while the co-simulated search logic steps its code across the carries
*
* The search logic (search_bridge, the Verilator library between kit inverters, as in the search
* bench) drives the dac's code pins, and the dac drives the sensor's 0.2 pF trim node. The logic
* leaves reset at the operating point; worse is driven so that three calibrations pass every
* carry that a calibration can make between codes 7 and 24:
*   1: 17 worse, 16, 15 (16->15), 14 ... 8, 7 (8->7) worse: done at 8 (7->8)
*   2: 17 ... 23, 24 (23->24) worse, 23 (24->23), 22 worse: done at 23
*   3: 17 worse, 16, 15 (16->15) worse: done at 16 (15->16)
* worse changes 1 ns after the falling edge that strobes the decision comparator, as q_dec does.
* The deck writes the run out and carry_check.py (nevtrim/carry.py) prints, over every code
* change (the code pins read at VDD/2; crossings within 20 ns of each other are one change):
*   glitch_lsb   how far trim goes outside the span between the settled values of the old and
*                the new code, in LSB (VDD/225); a monotonic step reads 0
*   peak_mv      the largest |trim - settled value of the new code| after the change
*   half_ns      from the first code pin's crossing to the last time trim is more than 0.5 LSB
*                from the new code's settled value
*   settle_ns    the same to 0.1 LSB
*   changes      the code changes found, which must be those listed above
* A settled value is trim's mean over the last 10 ns before the next change (the end of the run
* for the last). Each figure is the worst change's, and a line per change names it.

.include $ROOT/spice/search_bridge.spice

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vddl vddl 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})
rrst rst_src rst_n 1k

* launches at the rising edges at 225, 4825 and 9025 ns; start drops for the clock after each done
vstart start_src 0 pwl(0 0 160n 0 161n {vdd} 4660n {vdd} 4661n 0 4760n 0 4761n {vdd}
+ 8860n {vdd} 8861n 0 8960n 0 8961n {vdd})
rstart start_src start 1k

* worse high over the frame ends at 1025, 4625, 8425, 8825, 9825 and 10225 ns
vworse worse_src 0 pwl(0 0
+ 976n 0 977n {vdd} 1076n {vdd} 1077n 0
+ 4576n 0 4577n {vdd} 4676n {vdd} 4677n 0
+ 8376n 0 8377n {vdd} 8476n {vdd} 8477n 0
+ 8776n 0 8777n {vdd} 8876n {vdd} 8877n 0
+ 9776n 0 9777n {vdd} 9876n {vdd} 9877n 0
+ 10176n 0 10177n {vdd} 10276n {vdd} 10277n 0)
rworse worse_src worse 1k
vsgn sgn_src 0 0
rsgn sgn_src sgn 1k

xdac vdd 0 code4 code3 code2 code1 code0 trim dac
cw_trim trim 0 10f
ctrim trim 0 0.2p

xlogic vddl 0 clk rst_n start worse sgn code4 code3 code2 code1 code0
+ h0 h1 h2 h3 h4 h5 h6 h7 sgn_b busy done at_limit sign_frame search_bridge

* the phase drivers' gates on h and sgn_b, one or two kit cells each
cl_h0 h0 0 10f
cl_h1 h1 0 10f
cl_h2 h2 0 10f
cl_h3 h3 0 10f
cl_h4 h4 0 10f
cl_h5 h5 0 10f
cl_h6 h6 0 10f
cl_h7 h7 0 10f
cl_sgn_b sgn_b 0 10f

.options klu
.tran 0.1n 10400n 0 1n
.save v(vdd) v(trim) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)

.control
run
wrdata carry_run.txt v(vdd) v(trim) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
rusage trantime
.endc

.end
