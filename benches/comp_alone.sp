* comp_alone: the comparator's own threshold, one mismatch sample a run
*
* The comparator alone, fed as in the decision core but from ideal sources: ib sinks 5 uA (the
* bias block's share), ina and inb come through 1 kOhm from vr + 11 mV (vr = 0.3 VDD, the lowest
* level a decision sees) and that level + dx. az is high for 300 ns and falls with a 0.15 ns edge,
* cmp rises 1.5 ns later, strb 50 ns after that (the decision core's order: auto-zero, compare,
* strobe at the compare phase's middle); q is read 45 ns after the strobe. Each trial is its
* own transient from the operating point in auto-zero, with q's latch cleared, and nine trials
* bisect dx over +-16 mV. So this threshold holds the comparator's residual offset after
* auto-zero alone: no read path, no charge shared with a held capacitor, no history.
*
* Figures:
*   offset_mv   the centre of the last interval (0.03 mV resolution): the inb - ina at which q
*               turns to 1, positive when the comparator needs inb above the held value
*   trials      the number of trials (9), a check that the bisection ran

.param level=11m dx=0
vdd vdd 0 {vdd}
iib ib 0 5u
va ina_s 0 {0.3*vdd + level}
ra ina_s ina 1k
vb inb_s 0 {0.3*vdd + level + dx}
rb inb_s inb 1k
vaz az 0 pulse({vdd} 0 300n 0.15n 0.15n 1 1)
vcmp cmp 0 pulse(0 {vdd} 301.5n 0.15n 0.15n 100n 1)
vstrb strb 0 pulse(0 {vdd} 350n 0.15n 0.15n 100n 1)
xdut vdd 0 ina inb ib az cmp strb q comparator
.nodeset v(q)=0
.options klu
.save v(q)

.control
let lo = -16e-3
let hi = 16e-3
let trials = 0
while trials < 9
  let dxn = (lo + hi)/2
  alterparam dx = $&dxn
  reset
  tran 0.1n 400n
  meas tran qq find v(q) at=395n
  if qq gt 0.9
    let hi = dxn
  else
    let lo = dxn
  end
  destroy all
  let trials = trials + 1
end
let offset_mv = 1e3*(lo + hi)/2
print offset_mv trials
.endc

.end
