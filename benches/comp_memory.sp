* comp_memory: the comparator's memory of its last decision, nominal sample
*
* The comparator alone, fed as in comp_alone (ib sinks 5 uA, ina and inb through 1 kOhm from
* vr + 11 mV), over two frames of 500 ns. Frame 1: auto-zero to 300 ns, then inb steps by pre
* (+50 or -50 mV) and the strobe at 350 ns decides it. Frame 2: auto-zero from 500 to 800 ns,
* then inb = vr + 11 mV + dx and the strobe at 850 ns; q is read 45 ns later. Nine trials, each
* its own transient from the operating point, bisect dx over +-16 mV after each sign of pre.
* The output offset storage resets the latch's input plates in every auto-zero, so the second
* threshold must not depend on the first decision; plates left floating keep the charge that
* the first strobe kicked onto them.
*
* Figures:
*   after_high_mv  threshold of frame 2 after a frame decided high (0.03 mV resolution)
*   after_low_mv   the same after a frame decided low
*   memory_mv      after_high_mv - after_low_mv: positive when the comparator leans toward
*                  its last decision

.param level=11m dx=0 pre=50m
vdd vdd 0 {vdd}
iib ib 0 5u
va ina_s 0 {0.3*vdd + level}
ra ina_s ina 1k
vb inb_s 0 pwl(0 {0.3*vdd + level} 301n {0.3*vdd + level} 302n {0.3*vdd + level + pre}
+ 460n {0.3*vdd + level + pre} 461n {0.3*vdd + level} 801n {0.3*vdd + level}
+ 802n {0.3*vdd + level + dx})
rb inb_s inb 1k
vaz az 0 pulse({vdd} 0 300n 0.15n 0.15n 200n 500n)
vcmp cmp 0 pulse(0 {vdd} 301.5n 0.15n 0.15n 150n 500n)
vstrb strb 0 pulse(0 {vdd} 350n 0.15n 0.15n 100n 500n)
xdut vdd 0 ina inb ib az cmp strb q comparator
.nodeset v(q)=0
.options klu
.save v(q)

.control
let res = vector(2)
let k = 0
foreach p 50e-3 -50e-3
  alterparam pre = $p
  let lo = -16e-3
  let hi = 16e-3
  let trials = 0
  while trials < 9
    let dxn = (lo + hi)/2
    alterparam dx = $&dxn
    reset
    tran 0.1n 900n
    meas tran qq find v(q) at=895n
    if qq gt 0.9
      let hi = dxn
    else
      let lo = dxn
    end
    destroy all
    let trials = trials + 1
  end
  let res[k] = (lo + hi)/2
  let k = k + 1
end
let after_high_mv = 1e3*res[0]
let after_low_mv = 1e3*res[1]
let memory_mv = after_high_mv - after_low_mv
print after_high_mv after_low_mv memory_mv
.endc

.end
