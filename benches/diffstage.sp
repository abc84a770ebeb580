* diffstage: dc transfer, headroom and common mode of the difference stage
*
* The stage runs from the bias block (vcm, ib_dif) and drives the rectifier, whose track
* switches hold Cb on vop/vom and whose straight or crossed swap feeds it from F and T. F and T
* come through 1 kOhm. Two sweeps:
*   symmetric  F = VDD/2 + v/2, T = VDD/2 - v/2, straight, v from -130 to 130 mV in 10 mV steps
*   rectifier  T = VDD/2, F = VDD/2 +- 70 mV and +- 250 mV (and 250.5 mV for the slope), swap
*              oriented as the rectifier does it: straight for F > T, crossed for F < T, so the
*              stage always sees +|F-T| but its input common mode differs by |F-T|
*
* Figures:
*   gain_err_pct      worst |G - 1| in percent, G = (out(v) - out(-v)) / (2 v) for each v of the
*                     symmetric sweep from 10 to 130 mV, out = vop - vom, v = v(inp) - v(inn)
*   gain_small        G at v = 10 mV
*   gain_250          (vop - vom) / (inp - inn) at F - T = +250 mV
*   sat_margin_mv     least vds - vdsat (magnitudes) of every stacked device, from the operating
*                     point of each symmetric point and of the +-70 mV rectifier points
*   sat_margin_250_mv the same at the +-250 mV rectifier points (the low input at VDD/2 - 250 mV)
*   cm_err_mv         worst |(vop + vom)/2 - VDD/3| over the symmetric sweep, through the bias
*                     block's own vcm
*   cm_load_mv        worst |(vop + vom)/2 - v(vcm)|, the part that the stage's load current makes
*   stage_asym_mv     (out(+250) - out(-250)) over the local slope d out / d(F-T) at +250 mV: the
*                     stage's share of the rectifier asymmetry, referred to the channel input
*   idd_ua            current into the stage's supply pin at v = 0, its ib diode included

vsup vdd 0 {vdd}
xbias vdd 0 ib_sgn ib_dec ib_dif vcm vr bias
vstage vdd vdd_s 0
xdut vdd_s 0 inp inn vop vom vcm ib_dif diffstage

* the other bias outputs load like the comparators' diodes
xls ib_sgn ib_sgn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xld ib_dec ib_dec vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sensor: vd is F - T; sym = 1 centres F and T on VDD/2, sym = 0 holds T at VDD/2
vd dn 0 0
vsym sym 0 1
bf fs 0 v = {vdd/2} + v(dn) * (1 - 0.5 * v(sym))
bt ts 0 v = {vdd/2} - 0.5 * v(dn) * v(sym)
rf fs f 1k
rt ts t 1k

* rectifier: Cb tracking, swap straight (sw = vdd) or crossed (sw = 0)
vsw sw 0 {vdd}
bswb swb 0 v = {vdd} - v(sw)
vhi hi 0 {vdd}
vlo lo 0 0
rsws sw sws 1k
rsws_b swb sws_b 1k
rswc swb swc 1k
rswc_b sw swc_b 1k
rtrk hi trk 1k
rtrk_b lo trk_b 1k
roff lo off 1k
roff_b hi off_b 1k
xrect vdd 0 f t inp inn vop vom vr rd_b rd_a sws sws_b swc swc_b off off_b trk trk_b off off_b
+ off off_b off off_b off off_b off off_b off off_b rdc off off_b off off_b rectifier

* no bypass: with it, Newton stalled at ss_cold and ngspice fell back to transient operating points
* that had not settled (the stage's supply current read 34 to 71 uA at such sweep points against
* 51.13 uA where it converged); without it every point converges, in less CPU
.option bypass=0

.control
set noaskquit
set pvds = "[vds]"
set pvdsat = "[vdsat]"
save v(inp) v(inn) v(vop) v(vom) v(vcm) v(vdd) i(vstage)
+ @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmt1c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmt1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xmt2c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmt2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xml1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xml1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xml2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xml2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xml1c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xml1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xml2c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xml2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmnpc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmnpc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmncc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmncc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmprc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmprc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmpl.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmpl.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* symmetric sweep
dc vd -0.13 0.131 0.01
let vsupply = v(vdd)[0]
set vsupply = $&vsupply
let out = v(vop) - v(vom)
let vin = v(inp) - v(inn)
let np = length(out)
let mid = (np - 1) / 2
let worst = 0
let k = 1
while k <= mid
  let g = (out[mid + k] - out[mid - k]) / (vin[mid + k] - vin[mid - k])
  if abs(g - 1) > worst
    let worst = abs(g - 1)
  end
  if k = 1
    let gain_small = g
  end
  let k = k + 1
end
let gain_err_pct = 100 * worst
let cm = (v(vop) + v(vom)) / 2
let cm_err_mv = 1000 * vecmax(abs(cm - v(vdd) / 3))
let cm_load_mv = 1000 * vecmax(abs(cm - v(vcm)))
let idd_ua = 1e6 * i(vstage)[mid]
let devs = ( 0 )
let m = 1
foreach dev xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xmt1.msky130_fd_pr__nfet_01v8 xmt2.msky130_fd_pr__nfet_01v8 xmt1c.msky130_fd_pr__nfet_01v8_lvt xmt2c.msky130_fd_pr__nfet_01v8_lvt xml1.msky130_fd_pr__nfet_01v8 xml2.msky130_fd_pr__nfet_01v8 xml1c.msky130_fd_pr__nfet_01v8_lvt xml2c.msky130_fd_pr__nfet_01v8_lvt xmp1.msky130_fd_pr__pfet_01v8 xmp2.msky130_fd_pr__pfet_01v8 xmc1.msky130_fd_pr__pfet_01v8_lvt xmc2.msky130_fd_pr__pfet_01v8_lvt xmnp.msky130_fd_pr__nfet_01v8 xmnpc.msky130_fd_pr__nfet_01v8_lvt xmnc.msky130_fd_pr__nfet_01v8 xmncc.msky130_fd_pr__nfet_01v8_lvt xmnb.msky130_fd_pr__nfet_01v8 xmpr.msky130_fd_pr__pfet_01v8 xmprc.msky130_fd_pr__pfet_01v8_lvt xmpl.msky130_fd_pr__pfet_01v8_lvt
  set nm = "@m.xdut.$dev"
  let mm = vecmin(abs(v("$nm$pvds")) - abs(v("$nm$pvdsat")))
  if mm < m
    let m = mm
  end
end
let sat_margin_mv = 1000 * m
set r_gain_err = $&gain_err_pct
set r_gain_small = $&gain_small
set r_cm_err = $&cm_err_mv
set r_cm_load = $&cm_load_mv
set r_idd = $&idd_ua
set r_sat = $&sat_margin_mv

* rectifier points: +-70 mV, then +-250 mV (and 250.5 mV for the slope); scalars are kept in
* variables because every op opens a new plot
alter vsym dc = 0
set m70 = 1
set m250 = 1
foreach vv 0.07 -0.07 0.25 -0.25 0.2505
  alter vd dc = $vv
  if $vv > 0
    alter vsw dc = $vsupply
  else
    alter vsw dc = 0
  end
  op
  let m = 1
  foreach dev xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xmt1.msky130_fd_pr__nfet_01v8 xmt2.msky130_fd_pr__nfet_01v8 xmt1c.msky130_fd_pr__nfet_01v8_lvt xmt2c.msky130_fd_pr__nfet_01v8_lvt xml1.msky130_fd_pr__nfet_01v8 xml2.msky130_fd_pr__nfet_01v8 xml1c.msky130_fd_pr__nfet_01v8_lvt xml2c.msky130_fd_pr__nfet_01v8_lvt xmp1.msky130_fd_pr__pfet_01v8 xmp2.msky130_fd_pr__pfet_01v8 xmc1.msky130_fd_pr__pfet_01v8_lvt xmc2.msky130_fd_pr__pfet_01v8_lvt
    set nm = "@m.xdut.$dev"
    let mm = abs(v("$nm$pvds")) - abs(v("$nm$pvdsat"))
    if mm < m
      let m = mm
    end
  end
  let m70v = $m70
  let m250v = $m250
  if abs($vv) < 0.1
    if m < m70v
      set m70 = $&m
    end
  else
    if m < m250v
      set m250 = $&m
    end
  end
  let o = v(vop) - v(vom)
  if $vv = 0.25
    set out_p = $&o
    let vin = v(inp) - v(inn)
    set in_p = $&vin
  end
  if $vv = -0.25
    set out_n = $&o
  end
  if $vv = 0.2505
    let slope = (o - $out_p) / 0.0005
    let gain_250 = $out_p / $in_p
    let stage_asym_mv = 1000 * ($out_p - $out_n) / slope
  end
end
let sat_margin_mv = $r_sat
if 1000 * $m70 < sat_margin_mv
  let sat_margin_mv = 1000 * $m70
end
let sat_margin_250_mv = 1000 * $m250

echo "gain_err_pct = $r_gain_err"
echo "gain_small = $r_gain_small"
echo "gain_250 = $&gain_250"
echo "sat_margin_mv = $&sat_margin_mv"
echo "sat_margin_250_mv = $&sat_margin_250_mv"
echo "cm_err_mv = $r_cm_err"
echo "cm_load_mv = $r_cm_load"
echo "stage_asym_mv = $&stage_asym_mv"
echo "idd_ua = $r_idd"
.endc
