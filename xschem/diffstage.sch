v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -1540 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -1510 0 0 {name=p4 lab=inn}
C {opin.sym} -80 -1480 0 0 {name=p5 lab=vop}
C {opin.sym} -80 -1450 0 0 {name=p6 lab=vom}
C {ipin.sym} -200 -1420 0 0 {name=p7 lab=vcm}
C {ipin.sym} -200 -1390 0 0 {name=p8 lab=ib}
T {bias: ib port, nb and pb references, cascode gate vpc} 140 -1630 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1600 0 0 {name=MPB
L=2
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -1570 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 -1600 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -1630 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {5 uA port diode; lvt keeps ib within vdd - 0.9 V} 140 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -1600 0 0 {name=MPL
L=2
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 -1570 0 1 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 -1600 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 -1630 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -1600 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {copies ib into the nb reference} 560 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1600 0 0 {name=MNB
L=8
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -1630 0 1 {name=l9 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 1020 -1600 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 -1570 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -1600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {nb reference diode, 5 uA; 30/8 a finger per 2.5 uA, long for matching} 980 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -1600 0 0 {name=MNBC
L=0.5
W=80
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1480 -1630 0 1 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1440 -1600 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 -1570 0 1 {name=l15 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 1480 -1600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lvt cascode on nb: its vgs below nb holds the sink at about 0.15 V} 1400 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -1600 0 0 {name=MNP
L=8
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1900 -1630 0 1 {name=l17 sig_type=std_logic lab=tnp}
C {lab_pin.sym} 1860 -1600 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1900 -1570 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -1600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {feeds the pfet reference, 5 uA; 30/8 a finger per 2.5 uA, long for matching} 1820 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -1600 0 0 {name=MNPC
L=0.5
W=80
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2320 -1630 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2280 -1600 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2320 -1570 0 1 {name=l23 sig_type=std_logic lab=tnp}
C {lab_pin.sym} 2320 -1600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {lvt cascode on nb: its vgs below nb holds the sink at about 0.15 V} 2240 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1340 0 0 {name=MPR
L=8
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -1310 0 1 {name=l25 sig_type=std_logic lab=xr}
C {lab_pin.sym} 180 -1340 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -1370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {pb reference, 10/8 a finger per 2.5 uA} 140 -1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -1340 0 0 {name=MPRC
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 -1310 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 600 -1340 0 0 {name=l30 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 640 -1370 0 1 {name=l31 sig_type=std_logic lab=xr}
C {lab_pin.sym} 640 -1340 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {replica cascode: xr sits at the fold level} 560 -1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -1340 0 0 {name=RC
W=1
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -1370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -1310 0 0 {name=l34 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1020 -1340 0 0 {name=l35 sig_type=std_logic lab=vss}
T {65k x 5 uA: 0.33 V across the top pfets} 980 -1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -1340 0 0 {name=MPD
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1480 -1310 0 1 {name=l36 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1440 -1340 0 0 {name=l37 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1480 -1370 0 1 {name=l38 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1480 -1340 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {lvt diode: tracks the cascode vsg} 1400 -1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -1340 0 0 {name=MNC
L=8
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1900 -1370 0 1 {name=l40 sig_type=std_logic lab=tnc}
C {lab_pin.sym} 1860 -1340 0 0 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1900 -1310 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -1340 0 1 {name=l43 sig_type=std_logic lab=vss}
T {vpc branch, 5 uA; 30/8 a finger per 2.5 uA, long for matching} 1820 -1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -1340 0 0 {name=MNCC
L=0.5
W=80
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2320 -1370 0 1 {name=l44 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2280 -1340 0 0 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2320 -1310 0 1 {name=l46 sig_type=std_logic lab=tnc}
C {lab_pin.sym} 2320 -1340 0 1 {name=l47 sig_type=std_logic lab=vss}
T {lvt cascode on nb: its vgs below nb holds the sink at about 0.15 V} 2240 -1295 0 0 0.2 0.2 {}
T {input pair and degeneration} 140 -1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1080 0 0 {name=M1
L=1
W=640
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -1110 0 1 {name=l48 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 -1080 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -1050 0 1 {name=l50 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 -1080 0 1 {name=l51 sig_type=std_logic lab=s1}
T {640/1 lvt in 20/1 fingers, deep weak inversion: its low vgs keeps the tail cascode saturated at 0.56 V in; body on source (isolated p-well)} 140 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -1080 0 0 {name=M2
L=1
W=640
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 -1110 0 1 {name=l52 sig_type=std_logic lab=f2}
C {lab_pin.sym} 600 -1080 0 0 {name=l53 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 -1050 0 1 {name=l54 sig_type=std_logic lab=s2}
C {lab_pin.sym} 640 -1080 0 1 {name=l55 sig_type=std_logic lab=s2}
T {as M1; body on source: no body-effect asymmetry when the input common mode moves} 560 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -1080 0 0 {name=RS
W=1
L=66
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -1110 0 0 {name=l56 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1040 -1050 0 0 {name=l57 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 -1080 0 0 {name=l58 sig_type=std_logic lab=vss}
T {degeneration 21.8k: gain 2 rl / (rs + 2/gm) = 1} 980 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1080 0 0 {name=MT1
L=8
W=120
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 -1110 0 1 {name=l59 sig_type=std_logic lab=tt1}
C {lab_pin.sym} 1440 -1080 0 0 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 -1050 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -1080 0 1 {name=l62 sig_type=std_logic lab=vss}
T {tail 10 uA; 30/8 a finger per 2.5 uA, long for matching} 1400 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -1080 0 0 {name=MT1C
L=0.5
W=160
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1900 -1110 0 1 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1860 -1080 0 0 {name=l64 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1900 -1050 0 1 {name=l65 sig_type=std_logic lab=tt1}
C {lab_pin.sym} 1900 -1080 0 1 {name=l66 sig_type=std_logic lab=vss}
T {lvt cascode on nb: its vgs below nb holds the sink at about 0.15 V} 1820 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1080 0 0 {name=MT2
L=8
W=120
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 -1110 0 1 {name=l67 sig_type=std_logic lab=tt2}
C {lab_pin.sym} 2280 -1080 0 0 {name=l68 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2320 -1050 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -1080 0 1 {name=l70 sig_type=std_logic lab=vss}
T {tail 10 uA; 30/8 a finger per 2.5 uA, long for matching} 2240 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -820 0 0 {name=MT2C
L=0.5
W=160
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -850 0 1 {name=l71 sig_type=std_logic lab=s2}
C {lab_pin.sym} 180 -820 0 0 {name=l72 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 -790 0 1 {name=l73 sig_type=std_logic lab=tt2}
C {lab_pin.sym} 220 -820 0 1 {name=l74 sig_type=std_logic lab=vss}
T {lvt cascode on nb: its vgs below nb holds the sink at about 0.15 V} 140 -775 0 0 0.2 0.2 {}
T {folded cascode, level shift, loads} 140 -590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MP1
L=8
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -530 0 1 {name=l75 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 -560 0 0 {name=l76 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -590 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -560 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {25 uA: tail plus level shift} 140 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -560 0 0 {name=MP2
L=8
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -530 0 1 {name=l79 sig_type=std_logic lab=f2}
C {lab_pin.sym} 600 -560 0 0 {name=l80 sig_type=std_logic lab=pb}
C {lab_pin.sym} 640 -590 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -560 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {25 uA: tail plus level shift} 560 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -560 0 0 {name=MC1
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 -530 0 1 {name=l83 sig_type=std_logic lab=vom}
C {lab_pin.sym} 1020 -560 0 0 {name=l84 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1060 -590 0 1 {name=l85 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1060 -560 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {cascode, 15 uA at balance} 980 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -560 0 0 {name=MC2
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1480 -530 0 1 {name=l87 sig_type=std_logic lab=vop}
C {lab_pin.sym} 1440 -560 0 0 {name=l88 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1480 -590 0 1 {name=l89 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1480 -560 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {cascode, 15 uA at balance} 1400 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -560 0 0 {name=ML1
L=8
W=180
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1900 -590 0 1 {name=l91 sig_type=std_logic lab=tl1}
C {lab_pin.sym} 1860 -560 0 0 {name=l92 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1900 -530 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -560 0 1 {name=l94 sig_type=std_logic lab=vss}
T {level shift 15 uA: 1.5 tails, the cascodes never starve; 30/8 a finger per 2.5 uA, long for matching} 1820 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -560 0 0 {name=ML1C
L=0.5
W=240
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2320 -590 0 1 {name=l95 sig_type=std_logic lab=vom}
C {lab_pin.sym} 2280 -560 0 0 {name=l96 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2320 -530 0 1 {name=l97 sig_type=std_logic lab=tl1}
C {lab_pin.sym} 2320 -560 0 1 {name=l98 sig_type=std_logic lab=vss}
T {lvt cascode on nb: its vgs below nb holds the sink at about 0.15 V} 2240 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=ML2
L=8
W=180
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l99 sig_type=std_logic lab=tl2}
C {lab_pin.sym} 180 -300 0 0 {name=l100 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 -270 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l102 sig_type=std_logic lab=vss}
T {level shift 15 uA: 1.5 tails, the cascodes never starve; 30/8 a finger per 2.5 uA, long for matching} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -300 0 0 {name=ML2C
L=0.5
W=240
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 -330 0 1 {name=l103 sig_type=std_logic lab=vop}
C {lab_pin.sym} 600 -300 0 0 {name=l104 sig_type=std_logic lab=nb}
C {lab_pin.sym} 640 -270 0 1 {name=l105 sig_type=std_logic lab=tl2}
C {lab_pin.sym} 640 -300 0 1 {name=l106 sig_type=std_logic lab=vss}
T {lvt cascode on nb: its vgs below nb holds the sink at about 0.15 V} 560 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -300 0 0 {name=RL1
W=1
L=46
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -330 0 0 {name=l107 sig_type=std_logic lab=vom}
C {lab_pin.sym} 1040 -270 0 0 {name=l108 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 -300 0 0 {name=l109 sig_type=std_logic lab=vss}
T {load 15.3k: 2 (rl + r_tg) ch < 10 ns at ss_cold} 980 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -300 0 0 {name=RL2
W=1
L=46
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 -330 0 0 {name=l110 sig_type=std_logic lab=vop}
C {lab_pin.sym} 1460 -270 0 0 {name=l111 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1440 -300 0 0 {name=l112 sig_type=std_logic lab=vss}
T {load 15.3k, carries signal current only} 1400 -255 0 0 0.2 0.2 {}
