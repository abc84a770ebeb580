* rectifier: symmetry of the full-wave rectifier, |F-T| held on Cb for F-T = +v and -v
*
* Holds the rectifier with the difference stage and the bias block; vop loads a sign comparator
* (ina = inb = vop) and rdc, which rd_b and then rd_a join, a decision comparator (ina = inb), as
* in the core. Sensor: T = VDD/2 through 1 kOhm, F = T + v through 1 kOhm and a 20 MHz pole. Every
* switch and comparator drive comes from a PWL source through 1 kOhm into a kit buffer (nmos gate)
* and a kit inverter (pmos gate), 1 ns edges; a rising enable starts 2 ns into its half-phase, a
* falling one ends it, and the swap moves 1 ns after the track switches open. Each 400 ns frame
* runs the core sequence over half-phases 0-7: rstb; trkb with rrb; rdb in 2-6, slb in 2-5; rsta;
* trka with rra; rda in 6-2, sla in 6-1; the decision comparator's az in 1-4, cmp in 5-0; swap by
* the sign in 0-1, crossed in 2-3, straight in 4, by the sign in 5-7, oriented as the loop would:
* straight when F > T. Cb tracks the frame's value; from half-phase 2 on, as when the code steps,
* F - T is 0 and Ca tracks that, so the read phase and both comparators run alike in every frame
* and the decision always finds rd_a < rd_b. rdc joins rd_b in the state that the frame before
* left on rd_a, so every measured frame follows one whose Cb held the same |F - T|. For v in 10,
* 30, 100 and 250 mV the frames are +v (not measured), +v, -v, +(v + 2 mV).
*
* Figures (out = rd_b - vr at the end of half-phase 4, where the decision comparator ends its
* auto-zero, in the frame whose Cb tracked the value):
*   asym_mv            worst ||out(+v)| - |out(-v)|| / slope(v) over v, referred to the channel
*                      input; slope(v) = (out(v + 2 mV) - out(v)) / 2 mV
*   asym10_mv ...      the same for each v, signed: (out(+v) - out(-v)) / slope(v)
*   slope              slope at v = 10 mV: read gain times stage gain; slope_250 at 250 mV
*   settled            least ratio of v(cbt) - v(cbb) at the end of the track window to vop - vom
*                      at the end of the reset half-phase before it (the stage without Cb)

vsup vdd 0 {vdd}
xbias vdd 0 ib_sgn ib_dec ib_dif vcm vr bias
xstage vdd 0 inp inn vop vom vcm ib_dif diffstage
xrect vdd 0 f t inp inn vop vom vr rd_b rd_a sws sws_b swc swc_b rstb rstb_b trkb trkb_b
+ rdb rdb_b trkb trkb_b rsta rsta_b trka trka_b rda rda_b trka trka_b rdc slb slb_b sla sla_b
+ rectifier
xsign vdd 0 vop vop ib_sgn azs cmps trka q_sign comparator
xdec vdd 0 rdc rdc ib_dec azd cmpd strbd q_dec comparator

* sensor
vv vin 0 pwl
+ 0n 0.01 100n 0.01 101n 0 400n 0 401n 0.01 500n 0.01 501n 0 800n 0 801n -0.01 900n -0.01
+ 901n 0 1200n 0 1201n 0.012 1300n 0.012 1301n 0 1600n 0 1601n 0.03 1700n 0.03 1701n 0 2000n 0
+ 2001n 0.03 2100n 0.03 2101n 0 2400n 0 2401n -0.03 2500n -0.03 2501n 0 2800n 0 2801n 0.032
+ 2900n 0.032 2901n 0 3200n 0 3201n 0.1 3300n 0.1 3301n 0 3600n 0 3601n 0.1 3700n 0.1 3701n 0
+ 4000n 0 4001n -0.1 4100n -0.1 4101n 0 4400n 0 4401n 0.102 4500n 0.102 4501n 0 4800n 0
+ 4801n 0.25 4900n 0.25 4901n 0 5200n 0 5201n 0.25 5300n 0.25 5301n 0 5600n 0 5601n -0.25
+ 5700n -0.25 5701n 0 6000n 0 6001n 0.252 6100n 0.252 6101n 0 6400n 0
bf fs 0 v = {vdd/2} + v(vin)
rf fs f 1k
cf f 0 7.96p
rt ts t 1k
vt ts 0 {vdd/2}

* drives: pwl through 1 kOhm into a buffer (enable) and an inverter (its complement)
vsws psws 0 pwl
+ 0n {vdd} 101n {vdd} 102n 0 203n 0 204n {vdd} 501n {vdd} 502n 0 603n 0 604n {vdd} 801n {vdd}
+ 802n 0 1003n 0 1004n {vdd} 1301n {vdd} 1302n 0 1403n 0 1404n {vdd} 1701n {vdd} 1702n 0
+ 1803n 0 1804n {vdd} 2101n {vdd} 2102n 0 2203n 0 2204n {vdd} 2401n {vdd} 2402n 0 2603n 0
+ 2604n {vdd} 2901n {vdd} 2902n 0 3003n 0 3004n {vdd} 3301n {vdd} 3302n 0 3403n 0 3404n {vdd}
+ 3701n {vdd} 3702n 0 3803n 0 3804n {vdd} 4001n {vdd} 4002n 0 4203n 0 4204n {vdd} 4501n {vdd}
+ 4502n 0 4603n 0 4604n {vdd} 4901n {vdd} 4902n 0 5003n 0 5004n {vdd} 5301n {vdd} 5302n 0
+ 5403n 0 5404n {vdd} 5601n {vdd} 5602n 0 5803n 0 5804n {vdd} 6101n {vdd} 6102n 0 6203n 0
+ 6204n {vdd} 6400n {vdd}
rsws psws dsws 1k
xbsws dsws 0 0 vdd vdd sws sky130_fd_sc_hd__buf_2
xisws dsws 0 0 vdd vdd sws_b sky130_fd_sc_hd__inv_2
vswc pswc 0 pwl
+ 0n 0 103n 0 104n {vdd} 201n {vdd} 202n 0 503n 0 504n {vdd} 601n {vdd} 602n 0 803n 0
+ 804n {vdd} 1001n {vdd} 1002n 0 1303n 0 1304n {vdd} 1401n {vdd} 1402n 0 1703n 0 1704n {vdd}
+ 1801n {vdd} 1802n 0 2103n 0 2104n {vdd} 2201n {vdd} 2202n 0 2403n 0 2404n {vdd} 2601n {vdd}
+ 2602n 0 2903n 0 2904n {vdd} 3001n {vdd} 3002n 0 3303n 0 3304n {vdd} 3401n {vdd} 3402n 0
+ 3703n 0 3704n {vdd} 3801n {vdd} 3802n 0 4003n 0 4004n {vdd} 4201n {vdd} 4202n 0 4503n 0
+ 4504n {vdd} 4601n {vdd} 4602n 0 4903n 0 4904n {vdd} 5001n {vdd} 5002n 0 5303n 0 5304n {vdd}
+ 5401n {vdd} 5402n 0 5603n 0 5604n {vdd} 5801n {vdd} 5802n 0 6103n 0 6104n {vdd} 6201n {vdd}
+ 6202n 0 6400n 0
rswc pswc dswc 1k
xbswc dswc 0 0 vdd vdd swc sky130_fd_sc_hd__buf_2
xiswc dswc 0 0 vdd vdd swc_b sky130_fd_sc_hd__inv_2
vrstb prstb 0 pwl
+ 0n {vdd} 50n {vdd} 51n 0 402n 0 403n {vdd} 450n {vdd} 451n 0 802n 0 803n {vdd} 850n {vdd}
+ 851n 0 1202n 0 1203n {vdd} 1250n {vdd} 1251n 0 1602n 0 1603n {vdd} 1650n {vdd} 1651n 0
+ 2002n 0 2003n {vdd} 2050n {vdd} 2051n 0 2402n 0 2403n {vdd} 2450n {vdd} 2451n 0 2802n 0
+ 2803n {vdd} 2850n {vdd} 2851n 0 3202n 0 3203n {vdd} 3250n {vdd} 3251n 0 3602n 0 3603n {vdd}
+ 3650n {vdd} 3651n 0 4002n 0 4003n {vdd} 4050n {vdd} 4051n 0 4402n 0 4403n {vdd} 4450n {vdd}
+ 4451n 0 4802n 0 4803n {vdd} 4850n {vdd} 4851n 0 5202n 0 5203n {vdd} 5250n {vdd} 5251n 0
+ 5602n 0 5603n {vdd} 5650n {vdd} 5651n 0 6002n 0 6003n {vdd} 6050n {vdd} 6051n 0 6400n 0
rrstb prstb drstb 1k
xbrstb drstb 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xirstb drstb 0 0 vdd vdd rstb_b sky130_fd_sc_hd__inv_2
vtrkb ptrkb 0 pwl
+ 0n 0 52n 0 53n {vdd} 100n {vdd} 101n 0 452n 0 453n {vdd} 500n {vdd} 501n 0 852n 0 853n {vdd}
+ 900n {vdd} 901n 0 1252n 0 1253n {vdd} 1300n {vdd} 1301n 0 1652n 0 1653n {vdd} 1700n {vdd}
+ 1701n 0 2052n 0 2053n {vdd} 2100n {vdd} 2101n 0 2452n 0 2453n {vdd} 2500n {vdd} 2501n 0
+ 2852n 0 2853n {vdd} 2900n {vdd} 2901n 0 3252n 0 3253n {vdd} 3300n {vdd} 3301n 0 3652n 0
+ 3653n {vdd} 3700n {vdd} 3701n 0 4052n 0 4053n {vdd} 4100n {vdd} 4101n 0 4452n 0 4453n {vdd}
+ 4500n {vdd} 4501n 0 4852n 0 4853n {vdd} 4900n {vdd} 4901n 0 5252n 0 5253n {vdd} 5300n {vdd}
+ 5301n 0 5652n 0 5653n {vdd} 5700n {vdd} 5701n 0 6052n 0 6053n {vdd} 6100n {vdd} 6101n 0
+ 6400n 0
rtrkb ptrkb dtrkb 1k
xbtrkb dtrkb 0 0 vdd vdd trkb sky130_fd_sc_hd__buf_2
xitrkb dtrkb 0 0 vdd vdd trkb_b sky130_fd_sc_hd__inv_2
vrdb prdb 0 pwl
+ 0n 0 102n 0 103n {vdd} 350n {vdd} 351n 0 502n 0 503n {vdd} 750n {vdd} 751n 0 902n 0 903n {vdd}
+ 1150n {vdd} 1151n 0 1302n 0 1303n {vdd} 1550n {vdd} 1551n 0 1702n 0 1703n {vdd} 1950n {vdd}
+ 1951n 0 2102n 0 2103n {vdd} 2350n {vdd} 2351n 0 2502n 0 2503n {vdd} 2750n {vdd} 2751n 0
+ 2902n 0 2903n {vdd} 3150n {vdd} 3151n 0 3302n 0 3303n {vdd} 3550n {vdd} 3551n 0 3702n 0
+ 3703n {vdd} 3950n {vdd} 3951n 0 4102n 0 4103n {vdd} 4350n {vdd} 4351n 0 4502n 0 4503n {vdd}
+ 4750n {vdd} 4751n 0 4902n 0 4903n {vdd} 5150n {vdd} 5151n 0 5302n 0 5303n {vdd} 5550n {vdd}
+ 5551n 0 5702n 0 5703n {vdd} 5950n {vdd} 5951n 0 6102n 0 6103n {vdd} 6350n {vdd} 6351n 0
+ 6400n 0
rrdb prdb drdb 1k
xbrdb drdb 0 0 vdd vdd rdb sky130_fd_sc_hd__buf_2
xirdb drdb 0 0 vdd vdd rdb_b sky130_fd_sc_hd__inv_2
vrsta prsta 0 pwl
+ 0n 0 202n 0 203n {vdd} 250n {vdd} 251n 0 602n 0 603n {vdd} 650n {vdd} 651n 0 1002n 0
+ 1003n {vdd} 1050n {vdd} 1051n 0 1402n 0 1403n {vdd} 1450n {vdd} 1451n 0 1802n 0 1803n {vdd}
+ 1850n {vdd} 1851n 0 2202n 0 2203n {vdd} 2250n {vdd} 2251n 0 2602n 0 2603n {vdd} 2650n {vdd}
+ 2651n 0 3002n 0 3003n {vdd} 3050n {vdd} 3051n 0 3402n 0 3403n {vdd} 3450n {vdd} 3451n 0
+ 3802n 0 3803n {vdd} 3850n {vdd} 3851n 0 4202n 0 4203n {vdd} 4250n {vdd} 4251n 0 4602n 0
+ 4603n {vdd} 4650n {vdd} 4651n 0 5002n 0 5003n {vdd} 5050n {vdd} 5051n 0 5402n 0 5403n {vdd}
+ 5450n {vdd} 5451n 0 5802n 0 5803n {vdd} 5850n {vdd} 5851n 0 6202n 0 6203n {vdd} 6250n {vdd}
+ 6251n 0 6400n 0
rrsta prsta drsta 1k
xbrsta drsta 0 0 vdd vdd rsta sky130_fd_sc_hd__buf_2
xirsta drsta 0 0 vdd vdd rsta_b sky130_fd_sc_hd__inv_2
vtrka ptrka 0 pwl
+ 0n 0 252n 0 253n {vdd} 300n {vdd} 301n 0 652n 0 653n {vdd} 700n {vdd} 701n 0 1052n 0
+ 1053n {vdd} 1100n {vdd} 1101n 0 1452n 0 1453n {vdd} 1500n {vdd} 1501n 0 1852n 0 1853n {vdd}
+ 1900n {vdd} 1901n 0 2252n 0 2253n {vdd} 2300n {vdd} 2301n 0 2652n 0 2653n {vdd} 2700n {vdd}
+ 2701n 0 3052n 0 3053n {vdd} 3100n {vdd} 3101n 0 3452n 0 3453n {vdd} 3500n {vdd} 3501n 0
+ 3852n 0 3853n {vdd} 3900n {vdd} 3901n 0 4252n 0 4253n {vdd} 4300n {vdd} 4301n 0 4652n 0
+ 4653n {vdd} 4700n {vdd} 4701n 0 5052n 0 5053n {vdd} 5100n {vdd} 5101n 0 5452n 0 5453n {vdd}
+ 5500n {vdd} 5501n 0 5852n 0 5853n {vdd} 5900n {vdd} 5901n 0 6252n 0 6253n {vdd} 6300n {vdd}
+ 6301n 0 6400n 0
rtrka ptrka dtrka 1k
xbtrka dtrka 0 0 vdd vdd trka sky130_fd_sc_hd__buf_2
xitrka dtrka 0 0 vdd vdd trka_b sky130_fd_sc_hd__inv_2
vrda prda 0 pwl
+ 0n 0 302n 0 303n {vdd} 550n {vdd} 551n 0 702n 0 703n {vdd} 950n {vdd} 951n 0 1102n 0
+ 1103n {vdd} 1350n {vdd} 1351n 0 1502n 0 1503n {vdd} 1750n {vdd} 1751n 0 1902n 0 1903n {vdd}
+ 2150n {vdd} 2151n 0 2302n 0 2303n {vdd} 2550n {vdd} 2551n 0 2702n 0 2703n {vdd} 2950n {vdd}
+ 2951n 0 3102n 0 3103n {vdd} 3350n {vdd} 3351n 0 3502n 0 3503n {vdd} 3750n {vdd} 3751n 0
+ 3902n 0 3903n {vdd} 4150n {vdd} 4151n 0 4302n 0 4303n {vdd} 4550n {vdd} 4551n 0 4702n 0
+ 4703n {vdd} 4950n {vdd} 4951n 0 5102n 0 5103n {vdd} 5350n {vdd} 5351n 0 5502n 0 5503n {vdd}
+ 5750n {vdd} 5751n 0 5902n 0 5903n {vdd} 6150n {vdd} 6151n 0 6302n 0 6303n {vdd} 6400n {vdd}
rrda prda drda 1k
xbrda drda 0 0 vdd vdd rda sky130_fd_sc_hd__buf_2
xirda drda 0 0 vdd vdd rda_b sky130_fd_sc_hd__inv_2
vazs pazs 0 pwl
+ 0n 0 102n 0 103n {vdd} 200n {vdd} 201n 0 502n 0 503n {vdd} 600n {vdd} 601n 0 902n 0
+ 903n {vdd} 1000n {vdd} 1001n 0 1302n 0 1303n {vdd} 1400n {vdd} 1401n 0 1702n 0 1703n {vdd}
+ 1800n {vdd} 1801n 0 2102n 0 2103n {vdd} 2200n {vdd} 2201n 0 2502n 0 2503n {vdd} 2600n {vdd}
+ 2601n 0 2902n 0 2903n {vdd} 3000n {vdd} 3001n 0 3302n 0 3303n {vdd} 3400n {vdd} 3401n 0
+ 3702n 0 3703n {vdd} 3800n {vdd} 3801n 0 4102n 0 4103n {vdd} 4200n {vdd} 4201n 0 4502n 0
+ 4503n {vdd} 4600n {vdd} 4601n 0 4902n 0 4903n {vdd} 5000n {vdd} 5001n 0 5302n 0 5303n {vdd}
+ 5400n {vdd} 5401n 0 5702n 0 5703n {vdd} 5800n {vdd} 5801n 0 6102n 0 6103n {vdd} 6200n {vdd}
+ 6201n 0 6400n 0
razs pazs dazs 1k
xbazs dazs 0 0 vdd vdd azs sky130_fd_sc_hd__buf_2
vcmps pcmps 0 pwl
+ 0n 0 202n 0 203n {vdd} 300n {vdd} 301n 0 602n 0 603n {vdd} 700n {vdd} 701n 0 1002n 0
+ 1003n {vdd} 1100n {vdd} 1101n 0 1402n 0 1403n {vdd} 1500n {vdd} 1501n 0 1802n 0 1803n {vdd}
+ 1900n {vdd} 1901n 0 2202n 0 2203n {vdd} 2300n {vdd} 2301n 0 2602n 0 2603n {vdd} 2700n {vdd}
+ 2701n 0 3002n 0 3003n {vdd} 3100n {vdd} 3101n 0 3402n 0 3403n {vdd} 3500n {vdd} 3501n 0
+ 3802n 0 3803n {vdd} 3900n {vdd} 3901n 0 4202n 0 4203n {vdd} 4300n {vdd} 4301n 0 4602n 0
+ 4603n {vdd} 4700n {vdd} 4701n 0 5002n 0 5003n {vdd} 5100n {vdd} 5101n 0 5402n 0 5403n {vdd}
+ 5500n {vdd} 5501n 0 5802n 0 5803n {vdd} 5900n {vdd} 5901n 0 6202n 0 6203n {vdd} 6300n {vdd}
+ 6301n 0 6400n 0
rcmps pcmps dcmps 1k
xbcmps dcmps 0 0 vdd vdd cmps sky130_fd_sc_hd__buf_2
vazd pazd 0 pwl
+ 0n 0 52n 0 53n {vdd} 250n {vdd} 251n 0 452n 0 453n {vdd} 650n {vdd} 651n 0 852n 0 853n {vdd}
+ 1050n {vdd} 1051n 0 1252n 0 1253n {vdd} 1450n {vdd} 1451n 0 1652n 0 1653n {vdd} 1850n {vdd}
+ 1851n 0 2052n 0 2053n {vdd} 2250n {vdd} 2251n 0 2452n 0 2453n {vdd} 2650n {vdd} 2651n 0
+ 2852n 0 2853n {vdd} 3050n {vdd} 3051n 0 3252n 0 3253n {vdd} 3450n {vdd} 3451n 0 3652n 0
+ 3653n {vdd} 3850n {vdd} 3851n 0 4052n 0 4053n {vdd} 4250n {vdd} 4251n 0 4452n 0 4453n {vdd}
+ 4650n {vdd} 4651n 0 4852n 0 4853n {vdd} 5050n {vdd} 5051n 0 5252n 0 5253n {vdd} 5450n {vdd}
+ 5451n 0 5652n 0 5653n {vdd} 5850n {vdd} 5851n 0 6052n 0 6053n {vdd} 6250n {vdd} 6251n 0
+ 6400n 0
razd pazd dazd 1k
xbazd dazd 0 0 vdd vdd azd sky130_fd_sc_hd__buf_2
vstrbd pstrbd 0 pwl
+ 0n 0 352n 0 353n {vdd} 400n {vdd} 401n 0 752n 0 753n {vdd} 800n {vdd} 801n 0 1152n 0
+ 1153n {vdd} 1200n {vdd} 1201n 0 1552n 0 1553n {vdd} 1600n {vdd} 1601n 0 1952n 0 1953n {vdd}
+ 2000n {vdd} 2001n 0 2352n 0 2353n {vdd} 2400n {vdd} 2401n 0 2752n 0 2753n {vdd} 2800n {vdd}
+ 2801n 0 3152n 0 3153n {vdd} 3200n {vdd} 3201n 0 3552n 0 3553n {vdd} 3600n {vdd} 3601n 0
+ 3952n 0 3953n {vdd} 4000n {vdd} 4001n 0 4352n 0 4353n {vdd} 4400n {vdd} 4401n 0 4752n 0
+ 4753n {vdd} 4800n {vdd} 4801n 0 5152n 0 5153n {vdd} 5200n {vdd} 5201n 0 5552n 0 5553n {vdd}
+ 5600n {vdd} 5601n 0 5952n 0 5953n {vdd} 6000n {vdd} 6001n 0 6352n 0 6353n {vdd} 6400n {vdd}
rstrbd pstrbd dstrbd 1k
xbstrbd dstrbd 0 0 vdd vdd strbd sky130_fd_sc_hd__buf_2
vcmpd pcmpd 0 pwl
+ 0n 0 253n 0 254n {vdd} 450n {vdd} 451n 0 653n 0 654n {vdd} 850n {vdd} 851n 0 1053n 0
+ 1054n {vdd} 1250n {vdd} 1251n 0 1453n 0 1454n {vdd} 1650n {vdd} 1651n 0 1853n 0 1854n {vdd}
+ 2050n {vdd} 2051n 0 2253n 0 2254n {vdd} 2450n {vdd} 2451n 0 2653n 0 2654n {vdd} 2850n {vdd}
+ 2851n 0 3053n 0 3054n {vdd} 3250n {vdd} 3251n 0 3453n 0 3454n {vdd} 3650n {vdd} 3651n 0
+ 3853n 0 3854n {vdd} 4050n {vdd} 4051n 0 4253n 0 4254n {vdd} 4450n {vdd} 4451n 0 4653n 0
+ 4654n {vdd} 4850n {vdd} 4851n 0 5053n 0 5054n {vdd} 5250n {vdd} 5251n 0 5453n 0 5454n {vdd}
+ 5650n {vdd} 5651n 0 5853n 0 5854n {vdd} 6050n {vdd} 6051n 0 6253n 0 6254n {vdd} 6400n {vdd}
rcmpd pcmpd dcmpd 1k
xbcmpd dcmpd 0 0 vdd vdd cmpd sky130_fd_sc_hd__buf_2
vslb pslb 0 pwl
+ 0n 0 103n 0 104n {vdd} 300n {vdd} 301n 0 503n 0 504n {vdd} 700n {vdd} 701n 0 903n 0 904n {vdd}
+ 1100n {vdd} 1101n 0 1303n 0 1304n {vdd} 1500n {vdd} 1501n 0 1703n 0 1704n {vdd} 1900n {vdd}
+ 1901n 0 2103n 0 2104n {vdd} 2300n {vdd} 2301n 0 2503n 0 2504n {vdd} 2700n {vdd} 2701n 0
+ 2903n 0 2904n {vdd} 3100n {vdd} 3101n 0 3303n 0 3304n {vdd} 3500n {vdd} 3501n 0 3703n 0
+ 3704n {vdd} 3900n {vdd} 3901n 0 4103n 0 4104n {vdd} 4300n {vdd} 4301n 0 4503n 0 4504n {vdd}
+ 4700n {vdd} 4701n 0 4903n 0 4904n {vdd} 5100n {vdd} 5101n 0 5303n 0 5304n {vdd} 5500n {vdd}
+ 5501n 0 5703n 0 5704n {vdd} 5900n {vdd} 5901n 0 6103n 0 6104n {vdd} 6300n {vdd} 6301n 0
+ 6400n 0
rslb pslb dslb 1k
xbslb dslb 0 0 vdd vdd slb sky130_fd_sc_hd__buf_2
xislb dslb 0 0 vdd vdd slb_b sky130_fd_sc_hd__inv_2
vsla psla 0 pwl
+ 0n 0 303n 0 304n {vdd} 500n {vdd} 501n 0 703n 0 704n {vdd} 900n {vdd} 901n 0 1103n 0
+ 1104n {vdd} 1300n {vdd} 1301n 0 1503n 0 1504n {vdd} 1700n {vdd} 1701n 0 1903n 0 1904n {vdd}
+ 2100n {vdd} 2101n 0 2303n 0 2304n {vdd} 2500n {vdd} 2501n 0 2703n 0 2704n {vdd} 2900n {vdd}
+ 2901n 0 3103n 0 3104n {vdd} 3300n {vdd} 3301n 0 3503n 0 3504n {vdd} 3700n {vdd} 3701n 0
+ 3903n 0 3904n {vdd} 4100n {vdd} 4101n 0 4303n 0 4304n {vdd} 4500n {vdd} 4501n 0 4703n 0
+ 4704n {vdd} 4900n {vdd} 4901n 0 5103n 0 5104n {vdd} 5300n {vdd} 5301n 0 5503n 0 5504n {vdd}
+ 5700n {vdd} 5701n 0 5903n 0 5904n {vdd} 6100n {vdd} 6101n 0 6303n 0 6304n {vdd} 6400n {vdd}
rsla psla dsla 1k
xbsla dsla 0 0 vdd vdd sla sky130_fd_sc_hd__buf_2
xisla dsla 0 0 vdd vdd sla_b sky130_fd_sc_hd__inv_2

.control
set noaskquit
save v(rd_b) v(vr) v(vop) v(vom) v(xrect.cbt) v(xrect.cbb)
tran 0.2n 6400n
rusage time
linearize v(rd_b) v(vr) v(vop) v(vom) v(xrect.cbt) v(xrect.cbb)
let out = v(rd_b) - v(vr)
let cap = v(xrect.cbt) - v(xrect.cbb)
let stage = v(vop) - v(vom)
let settled = 1
let o0 = out[3245]
let ratio = cap[2497] / stage[2245]
if ratio < settled
  let settled = ratio
end
let o1 = out[5245]
let ratio = cap[4497] / stage[4245]
if ratio < settled
  let settled = ratio
end
let o2 = out[7245]
let ratio = cap[6498] / stage[6245]
if ratio < settled
  let settled = ratio
end
let o3 = out[11245]
let ratio = cap[10498] / stage[10245]
if ratio < settled
  let settled = ratio
end
let o4 = out[13245]
let ratio = cap[12498] / stage[12245]
if ratio < settled
  let settled = ratio
end
let o5 = out[15245]
let ratio = cap[14498] / stage[14245]
if ratio < settled
  let settled = ratio
end
let o6 = out[19245]
let ratio = cap[18498] / stage[18245]
if ratio < settled
  let settled = ratio
end
let o7 = out[21245]
let ratio = cap[20497] / stage[20245]
if ratio < settled
  let settled = ratio
end
let o8 = out[23245]
let ratio = cap[22498] / stage[22245]
if ratio < settled
  let settled = ratio
end
let o9 = out[27245]
let ratio = cap[26497] / stage[26245]
if ratio < settled
  let settled = ratio
end
let o10 = out[29245]
let ratio = cap[28497] / stage[28245]
if ratio < settled
  let settled = ratio
end
let o11 = out[31245]
let ratio = cap[30497] / stage[30245]
if ratio < settled
  let settled = ratio
end
let asym_mv = 0
let slope10 = (o2 - o0) / 0.002
let asym10_mv = 1000 * (abs(o0) - abs(o1)) / slope10
if abs(asym10_mv) > asym_mv
  let asym_mv = abs(asym10_mv)
end
let slope30 = (o5 - o3) / 0.002
let asym30_mv = 1000 * (abs(o3) - abs(o4)) / slope30
if abs(asym30_mv) > asym_mv
  let asym_mv = abs(asym30_mv)
end
let slope100 = (o8 - o6) / 0.002
let asym100_mv = 1000 * (abs(o6) - abs(o7)) / slope100
if abs(asym100_mv) > asym_mv
  let asym_mv = abs(asym100_mv)
end
let slope250 = (o11 - o9) / 0.002
let asym250_mv = 1000 * (abs(o9) - abs(o10)) / slope250
if abs(asym250_mv) > asym_mv
  let asym_mv = abs(asym250_mv)
end
let slope = slope10
let slope_250 = slope250
echo "asym_mv = $&asym_mv"
echo "asym10_mv = $&asym10_mv"
echo "asym30_mv = $&asym30_mv"
echo "asym100_mv = $&asym100_mv"
echo "asym250_mv = $&asym250_mv"
echo "slope = $&slope"
echo "slope_250 = $&slope_250"
echo "settled = $&settled"
.endc
