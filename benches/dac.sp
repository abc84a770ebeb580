* trim dac: linearity, settling and supply current
*
* the dac drives the sensor's 0.2 pF trim node; its code bits come from kit buffers
* (sky130_fd_sc_hd__buf_2) fed from PWL sources through 1 kOhm, with 1 ns edges.
*
* inl_lsb      static transfer, one operating point per code from 0 to 31 (the limit of a slow
*              sweep): the largest |trim - vdd (0.5 + (k - 16)/225)| in LSB (vdd/225), with vdd
*              taken at the dac's supply pin. An operating point whose code inputs are more than
*              10 mV off their levels fails both figures
* settle_ns    transient: the code steps from 0 up to 31 and back down to 0, one code each 400 ns
*              (one decision), so every one-code step is made in both directions, 15->16 and
*              16->15 (every bit changes) among them. For each step, the time from the source edge
*              to the last time that trim is more than 0.1 LSB from the static value of the new
*              code; the worst step is printed. A step whose trim never left that band was not
*              made, and fails the figure
* settle_code  the code reached by that worst step
* idd_ua       mean supply current of the dac over the transient (the buffers are outside its
*              ammeter)

vsup sup 0 {vdd}
rsup sup vdd 10
vdac vdd vdd_dac 0
xdac vdd_dac 0 code4 code3 code2 code1 code0 trim dac
cload trim 0 0.2p

* code drivers. The PWL sources stay at 0 V until the transient; the static sweep sets the
* vstat sources in series instead. Where Newton and source stepping both fail, ngspice falls
* back to a transient operating point, which takes a PWL source's value at time 0, not its dc
* value: with the codes on the PWL sources' dc values that fallback gave the code-0 tap for
* codes 9, 21, 25 and 29 at ff, -40 C, 1.98 V. A plain dc source has one value in both.
vcode0 src0 0 dc 0 pwl
+ 0 0 400n 0 401n {vdd} 800n {vdd} 801n 0 1200n 0
+ 1201n {vdd} 1600n {vdd} 1601n 0 2000n 0 2001n {vdd} 2400n {vdd}
+ 2401n 0 2800n 0 2801n {vdd} 3200n {vdd} 3201n 0 3600n 0
+ 3601n {vdd} 4000n {vdd} 4001n 0 4400n 0 4401n {vdd} 4800n {vdd}
+ 4801n 0 5200n 0 5201n {vdd} 5600n {vdd} 5601n 0 6000n 0
+ 6001n {vdd} 6400n {vdd} 6401n 0 6800n 0 6801n {vdd} 7200n {vdd}
+ 7201n 0 7600n 0 7601n {vdd} 8000n {vdd} 8001n 0 8400n 0
+ 8401n {vdd} 8800n {vdd} 8801n 0 9200n 0 9201n {vdd} 9600n {vdd}
+ 9601n 0 10000n 0 10001n {vdd} 10400n {vdd} 10401n 0 10800n 0
+ 10801n {vdd} 11200n {vdd} 11201n 0 11600n 0 11601n {vdd} 12000n {vdd}
+ 12001n 0 12400n 0 12401n {vdd} 12800n {vdd} 12801n 0 13200n 0
+ 13201n {vdd} 13600n {vdd} 13601n 0 14000n 0 14001n {vdd} 14400n {vdd}
+ 14401n 0 14800n 0 14801n {vdd} 15200n {vdd} 15201n 0 15600n 0
+ 15601n {vdd} 16000n {vdd} 16001n 0 16400n 0 16401n {vdd} 16800n {vdd}
+ 16801n 0 17200n 0 17201n {vdd} 17600n {vdd} 17601n 0 18000n 0
+ 18001n {vdd} 18400n {vdd} 18401n 0 18800n 0 18801n {vdd} 19200n {vdd}
+ 19201n 0 19600n 0 19601n {vdd} 20000n {vdd} 20001n 0 20400n 0
+ 20401n {vdd} 20800n {vdd} 20801n 0 21200n 0 21201n {vdd} 21600n {vdd}
+ 21601n 0 22000n 0 22001n {vdd} 22400n {vdd} 22401n 0 22800n 0
+ 22801n {vdd} 23200n {vdd} 23201n 0 23600n 0 23601n {vdd} 24000n {vdd}
+ 24001n 0 24400n 0 24401n {vdd} 24800n {vdd} 24801n 0
vcode1 src1 0 dc 0 pwl
+ 0 0 800n 0 801n {vdd} 1600n {vdd} 1601n 0 2400n 0
+ 2401n {vdd} 3200n {vdd} 3201n 0 4000n 0 4001n {vdd} 4800n {vdd}
+ 4801n 0 5600n 0 5601n {vdd} 6400n {vdd} 6401n 0 7200n 0
+ 7201n {vdd} 8000n {vdd} 8001n 0 8800n 0 8801n {vdd} 9600n {vdd}
+ 9601n 0 10400n 0 10401n {vdd} 11200n {vdd} 11201n 0 12000n 0
+ 12001n {vdd} 13200n {vdd} 13201n 0 14000n 0 14001n {vdd} 14800n {vdd}
+ 14801n 0 15600n 0 15601n {vdd} 16400n {vdd} 16401n 0 17200n 0
+ 17201n {vdd} 18000n {vdd} 18001n 0 18800n 0 18801n {vdd} 19600n {vdd}
+ 19601n 0 20400n 0 20401n {vdd} 21200n {vdd} 21201n 0 22000n 0
+ 22001n {vdd} 22800n {vdd} 22801n 0 23600n 0 23601n {vdd} 24400n {vdd}
+ 24401n 0
vcode2 src2 0 dc 0 pwl
+ 0 0 1600n 0 1601n {vdd} 3200n {vdd} 3201n 0 4800n 0
+ 4801n {vdd} 6400n {vdd} 6401n 0 8000n 0 8001n {vdd} 9600n {vdd}
+ 9601n 0 11200n 0 11201n {vdd} 14000n {vdd} 14001n 0 15600n 0
+ 15601n {vdd} 17200n {vdd} 17201n 0 18800n 0 18801n {vdd} 20400n {vdd}
+ 20401n 0 22000n 0 22001n {vdd} 23600n {vdd} 23601n 0
vcode3 src3 0 dc 0 pwl
+ 0 0 3200n 0 3201n {vdd} 6400n {vdd} 6401n 0 9600n 0
+ 9601n {vdd} 15600n {vdd} 15601n 0 18800n 0 18801n {vdd} 22000n {vdd}
+ 22001n 0
vcode4 src4 0 dc 0 pwl
+ 0 0 6400n 0 6401n {vdd} 18800n {vdd} 18801n 0
vstat0 st0 src0 0
rcode0 st0 a0 1k
xbuf0 a0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
vstat1 st1 src1 0
rcode1 st1 a1 1k
xbuf1 a1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
vstat2 st2 src2 0
rcode2 st2 a2 1k
xbuf2 a2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
vstat3 st3 src3 0
rcode3 st3 a3 1k
xbuf3 a3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
vstat4 st4 src4 0
rcode4 st4 a4 1k
xbuf4 a4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2

* 0.1 LSB is 0.8 mV, as large as the default reltol of 1e-3 on 0.9 V
.option reltol=1e-4
.save v(sup) v(trim) v(vdd_dac) i(vdac) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
op
let level = v(sup)
set high = $&level
set code = 0
set statics = ( )
set inl = 0
set wrong = 0
while $code < 32
  let level0 = ($code % 2)*$high
  let level1 = (floor($code/2) % 2)*$high
  let level2 = (floor($code/4) % 2)*$high
  let level3 = (floor($code/8) % 2)*$high
  let level4 = (floor($code/16) % 2)*$high
  alter vstat0 dc = $&level0
  alter vstat1 dc = $&level1
  alter vstat2 dc = $&level2
  alter vstat3 dc = $&level3
  alter vstat4 dc = $&level4
  set in0 = $&level0
  set in1 = $&level1
  set in2 = $&level2
  set in3 = $&level3
  set in4 = $&level4
  op
  let off = abs(v(code0) - $in0) + abs(v(code1) - $in1) + abs(v(code2) - $in2)
  let off = off + abs(v(code3) - $in3) + abs(v(code4) - $in4)
  if off > 10m
    echo code $code: operating point with the dac inputs off their levels by $&off V
    set wrong = 1
  end
  let tap = v(trim)
  let supply = v(vdd_dac)
  let error = abs(tap - supply*(0.5 + ($code - 16)/225))/(supply/225)
  if error > $inl
    set inl = $&error
  end
  set statics = ( $statics $&tap )
  let next = $code + 1
  set code = $&next
end
foreach source vstat0 vstat1 vstat2 vstat3 vstat4
  alter $source dc = 0
end

tran 0.2n 25.2u 0 2n
linearize v(trim) v(vdd_dac) i(vdac)
compose statics values $statics
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
let period = 400n
let lsb = mean(v(vdd_dac))/225
let settle = 0
let settle_code = -1
let missed = 0
let k = 1
while k < length(codes)
  let t_from = k*period
  let window = (time ge t_from) and (time lt t_from + period)
  let code = codes[k]
  let target = statics[code]
  let outside = abs(v(trim) - target) gt 0.1*lsb
  let late = vecmax(outside*window*time) - t_from
  if late < 0
    let missed = missed + 1
  end
  if late > settle
    let settle = late
    let settle_code = code
  end
  let k = k + 1
end
let inl_lsb = $inl
let settle_ns = settle/1n
let idd_ua = mean(i(vdac))/1u
print settle_code idd_ua
if $wrong > 0
  echo inl_lsb = failed
  echo settle_ns = failed
else
  print inl_lsb
  if missed > 0
    echo settle_ns = failed
  else
    print settle_ns
  end
end
rusage trantime
.endc
.end
