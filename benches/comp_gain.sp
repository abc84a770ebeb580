* comp_gain: the gain ahead of the comparator's latch and the latch's own trip, one sample a run
*
* The comparator alone, fed as in comp_alone (ib sinks 5 uA, ina and inb through 1 kOhm from
* vr + 11 mV), on the decision comparator's timing in the core: auto-zero to 300 ns, compare
* from 301.5 ns, strobe at 400 ns (the core's compare starts on a delayed h5, the strobe at h7),
* q read at 445 ns.
* Ten trials, each its own transient from the operating point, bisect the threshold dx over
* +-16 mV; two more at the threshold -+0.25 mV read, 0.5 ns before the strobe, the OTA's
* output against its held node (out - inn) and the latch pair's gates (g1 - g2).
*
* Figures:
*   offset_mv       threshold (0.03 mV resolution), as comp_alone's
*   ota_gain        d(out - inn)/d(dx) at the threshold
*   preamp_gain     d(g1 - g2)/d(out - inn), through the output offset storage
*   latch_trip_mv   g1 - g2 at the threshold: the latch's own offset with the kicks it sees
*   latch_share_mv  latch_trip_mv over the gain ahead of the latch: the latch's part of the
*                   comparator's threshold, referred to its input

.param level=11m dx=0
vdd vdd 0 {vdd}
iib ib 0 5u
va ina_s 0 {0.3*vdd + level}
ra ina_s ina 1k
vb inb_s 0 {0.3*vdd + level + dx}
rb inb_s inb 1k
vaz az 0 pulse({vdd} 0 300n 0.15n 0.15n 1 1)
vcmp cmp 0 pulse(0 {vdd} 301.5n 0.15n 0.15n 150n 1)
vstrb strb 0 pulse(0 {vdd} 400n 0.15n 0.15n 100n 1)
xdut vdd 0 ina inb ib az cmp strb q comparator
.nodeset v(q)=0
.options klu
.save v(q) v(xdut.out) v(xdut.inn) v(xdut.g1) v(xdut.g2)

.control
let lo = -16e-3
let hi = 16e-3
let trials = 0
while trials < 10
  let dxn = (lo + hi)/2
  alterparam dx = $&dxn
  reset
  tran 0.1n 450n
  meas tran qq find v(q) at=445n
  if qq gt 0.9
    let hi = dxn
  else
    let lo = dxn
  end
  destroy all
  let trials = trials + 1
end
let thr = (lo + hi)/2
let ov = vector(2)
let gv = vector(2)
let k = 0
foreach side -1 1
  let dxn = thr + $side*0.25e-3
  alterparam dx = $&dxn
  reset
  tran 0.1n 450n
  meas tran o1 find v(xdut.out) at=399.5n
  meas tran o2 find v(xdut.inn) at=399.5n
  meas tran l1 find v(xdut.g1) at=399.5n
  meas tran l2 find v(xdut.g2) at=399.5n
  let dov = o1 - o2
  let dgv = l1 - l2
  setplot const
  let ov[k] = tran1.dov
  let gv[k] = tran1.dgv
  destroy all
  let k = k + 1
end
let offset_mv = 1e3*thr
let ota_gain = (ov[1] - ov[0])/0.5e-3
let preamp_gain = (gv[1] - gv[0])/(ov[1] - ov[0])
let latch_trip_mv = 1e3*(gv[0] + gv[1])/2
let latch_share_mv = latch_trip_mv/(ota_gain*preamp_gain)
print offset_mv ota_gain preamp_gain latch_trip_mv latch_share_mv
.endc

.end
