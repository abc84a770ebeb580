v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -1540 0 0 {name=p3 lab=f}
C {ipin.sym} -200 -1510 0 0 {name=p4 lab=t}
C {opin.sym} -80 -1480 0 0 {name=p5 lab=inp}
C {opin.sym} -80 -1450 0 0 {name=p6 lab=inn}
C {ipin.sym} -200 -1420 0 0 {name=p7 lab=vop}
C {ipin.sym} -200 -1390 0 0 {name=p8 lab=vom}
C {ipin.sym} -200 -1360 0 0 {name=p9 lab=vr}
C {opin.sym} -80 -1330 0 0 {name=p10 lab=rd_b}
C {opin.sym} -80 -1300 0 0 {name=p11 lab=rd_a}
C {ipin.sym} -200 -1270 0 0 {name=p12 lab=sws}
C {ipin.sym} -200 -1240 0 0 {name=p13 lab=sws_b}
C {ipin.sym} -200 -1210 0 0 {name=p14 lab=swc}
C {ipin.sym} -200 -1180 0 0 {name=p15 lab=swc_b}
C {ipin.sym} -200 -1150 0 0 {name=p16 lab=rstb}
C {ipin.sym} -200 -1120 0 0 {name=p17 lab=rstb_b}
C {ipin.sym} -200 -1090 0 0 {name=p18 lab=trkb}
C {ipin.sym} -200 -1060 0 0 {name=p19 lab=trkb_b}
C {ipin.sym} -200 -1030 0 0 {name=p20 lab=rdb}
C {ipin.sym} -200 -1000 0 0 {name=p21 lab=rdb_b}
C {ipin.sym} -200 -970 0 0 {name=p22 lab=rrb}
C {ipin.sym} -200 -940 0 0 {name=p23 lab=rrb_b}
C {ipin.sym} -200 -910 0 0 {name=p24 lab=rsta}
C {ipin.sym} -200 -880 0 0 {name=p25 lab=rsta_b}
C {ipin.sym} -200 -850 0 0 {name=p26 lab=trka}
C {ipin.sym} -200 -820 0 0 {name=p27 lab=trka_b}
C {ipin.sym} -200 -790 0 0 {name=p28 lab=rda}
C {ipin.sym} -200 -760 0 0 {name=p29 lab=rda_b}
C {ipin.sym} -200 -730 0 0 {name=p30 lab=rra}
C {ipin.sym} -200 -700 0 0 {name=p31 lab=rra_b}
T {swap: straight (sws) f to inp, t to inn; crossed (swc) t to inp, f to inn} 140 -1630 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1600 0 0 {name=MNSF
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 220 -1630 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 -1600 0 0 {name=l2 sig_type=std_logic lab=sws}
C {lab_pin.sym} 220 -1570 0 1 {name=l3 sig_type=std_logic lab=f}
C {lab_pin.sym} 220 -1600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {swap tg: drives only the pair gates} 140 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -1600 0 0 {name=MPSF
L=0.35
W=4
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
C {lab_pin.sym} 640 -1570 0 1 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 -1600 0 0 {name=l6 sig_type=std_logic lab=sws_b}
C {lab_pin.sym} 640 -1630 0 1 {name=l7 sig_type=std_logic lab=f}
C {lab_pin.sym} 640 -1600 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 560 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -1600 0 0 {name=MNST
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 1060 -1630 0 1 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 -1600 0 0 {name=l10 sig_type=std_logic lab=sws}
C {lab_pin.sym} 1060 -1570 0 1 {name=l11 sig_type=std_logic lab=t}
C {lab_pin.sym} 1060 -1600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {swap tg: drives only the pair gates} 980 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -1600 0 0 {name=MPST
L=0.35
W=4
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
C {lab_pin.sym} 1480 -1570 0 1 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1440 -1600 0 0 {name=l14 sig_type=std_logic lab=sws_b}
C {lab_pin.sym} 1480 -1630 0 1 {name=l15 sig_type=std_logic lab=t}
C {lab_pin.sym} 1480 -1600 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 1400 -1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1340 0 0 {name=MNCT
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 220 -1370 0 1 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 -1340 0 0 {name=l18 sig_type=std_logic lab=swc}
C {lab_pin.sym} 220 -1310 0 1 {name=l19 sig_type=std_logic lab=t}
C {lab_pin.sym} 220 -1340 0 1 {name=l20 sig_type=std_logic lab=vss}
T {swap tg: same size as straight} 140 -1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -1340 0 0 {name=MPCT
L=0.35
W=4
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
C {lab_pin.sym} 640 -1310 0 1 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 -1340 0 0 {name=l22 sig_type=std_logic lab=swc_b}
C {lab_pin.sym} 640 -1370 0 1 {name=l23 sig_type=std_logic lab=t}
C {lab_pin.sym} 640 -1340 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 560 -1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -1340 0 0 {name=MNCF
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 1060 -1370 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 -1340 0 0 {name=l26 sig_type=std_logic lab=swc}
C {lab_pin.sym} 1060 -1310 0 1 {name=l27 sig_type=std_logic lab=f}
C {lab_pin.sym} 1060 -1340 0 1 {name=l28 sig_type=std_logic lab=vss}
T {swap tg: same size as straight} 980 -1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -1340 0 0 {name=MPCF
L=0.35
W=4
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
C {lab_pin.sym} 1480 -1310 0 1 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1440 -1340 0 0 {name=l30 sig_type=std_logic lab=swc_b}
C {lab_pin.sym} 1480 -1370 0 1 {name=l31 sig_type=std_logic lab=f}
C {lab_pin.sym} 1480 -1340 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 1400 -1295 0 0 0.2 0.2 {}
T {hold capacitor cb: reset, track, read; read node rd_b} 140 -1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1080 0 0 {name=CB model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -1110 0 0 {name=l33 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 200 -1050 0 0 {name=l34 sig_type=std_logic lab=cbb}
T {0.26 pF: kt/c 0.13 mV rms; 2 (rl + r_tg) c < 10 ns} 140 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -1080 0 0 {name=CRDB model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -1110 0 0 {name=l35 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 620 -1050 0 0 {name=l36 sig_type=std_logic lab=vss}
T {27 fF, ch/9.5: read gain about 0.9, set by matched mim} 560 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -1080 0 0 {name=MNRSB
L=0.15
W=1
nf=1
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
C {lab_pin.sym} 1060 -1110 0 1 {name=l37 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 1020 -1080 0 0 {name=l38 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1060 -1050 0 1 {name=l39 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 1060 -1080 0 1 {name=l40 sig_type=std_logic lab=vss}
T {reset: shorts the plates} 980 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -1080 0 0 {name=MPRSB
L=0.35
W=2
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
C {lab_pin.sym} 1480 -1050 0 1 {name=l41 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 1440 -1080 0 0 {name=l42 sig_type=std_logic lab=rstb_b}
C {lab_pin.sym} 1480 -1110 0 1 {name=l43 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 1480 -1080 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 1400 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -820 0 0 {name=MNTTB
L=0.15
W=4
nf=1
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
C {lab_pin.sym} 220 -850 0 1 {name=l45 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 180 -820 0 0 {name=l46 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 220 -790 0 1 {name=l47 sig_type=std_logic lab=vop}
C {lab_pin.sym} 220 -820 0 1 {name=l48 sig_type=std_logic lab=vss}
T {track: about 0.4k at ss_cold} 140 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -820 0 0 {name=MPTTB
L=0.35
W=8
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
C {lab_pin.sym} 640 -790 0 1 {name=l49 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 600 -820 0 0 {name=l50 sig_type=std_logic lab=trkb_b}
C {lab_pin.sym} 640 -850 0 1 {name=l51 sig_type=std_logic lab=vop}
C {lab_pin.sym} 640 -820 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 560 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -820 0 0 {name=MNTBB
L=0.15
W=4
nf=1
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
C {lab_pin.sym} 1060 -850 0 1 {name=l53 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 1020 -820 0 0 {name=l54 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1060 -790 0 1 {name=l55 sig_type=std_logic lab=vom}
C {lab_pin.sym} 1060 -820 0 1 {name=l56 sig_type=std_logic lab=vss}
T {track: about 0.4k at ss_cold} 980 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -820 0 0 {name=MPTBB
L=0.35
W=8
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
C {lab_pin.sym} 1480 -790 0 1 {name=l57 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 1440 -820 0 0 {name=l58 sig_type=std_logic lab=trkb_b}
C {lab_pin.sym} 1480 -850 0 1 {name=l59 sig_type=std_logic lab=vom}
C {lab_pin.sym} 1480 -820 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 1400 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -560 0 0 {name=MNRBB
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 220 -590 0 1 {name=l61 sig_type=std_logic lab=vr}
C {lab_pin.sym} 180 -560 0 0 {name=l62 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 220 -530 0 1 {name=l63 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 220 -560 0 1 {name=l64 sig_type=std_logic lab=vss}
T {read: bottom plate to vr} 140 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -560 0 0 {name=MPRBB
L=0.35
W=4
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
C {lab_pin.sym} 640 -530 0 1 {name=l65 sig_type=std_logic lab=vr}
C {lab_pin.sym} 600 -560 0 0 {name=l66 sig_type=std_logic lab=rdb_b}
C {lab_pin.sym} 640 -590 0 1 {name=l67 sig_type=std_logic lab=cbb}
C {lab_pin.sym} 640 -560 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 560 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -560 0 0 {name=MNRTB
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 1060 -590 0 1 {name=l69 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 1020 -560 0 0 {name=l70 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 1060 -530 0 1 {name=l71 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 1060 -560 0 1 {name=l72 sig_type=std_logic lab=vss}
T {read: top plate to the read node} 980 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -560 0 0 {name=MPRTB
L=0.35
W=4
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
C {lab_pin.sym} 1480 -530 0 1 {name=l73 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 1440 -560 0 0 {name=l74 sig_type=std_logic lab=rdb_b}
C {lab_pin.sym} 1480 -590 0 1 {name=l75 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 1480 -560 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 1400 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MNRRB
L=0.15
W=1
nf=1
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
C {lab_pin.sym} 220 -330 0 1 {name=l77 sig_type=std_logic lab=vr}
C {lab_pin.sym} 180 -300 0 0 {name=l78 sig_type=std_logic lab=rrb}
C {lab_pin.sym} 220 -270 0 1 {name=l79 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 220 -300 0 1 {name=l80 sig_type=std_logic lab=vss}
T {read-node reset to vr} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -300 0 0 {name=MPRRB
L=0.35
W=2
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
C {lab_pin.sym} 640 -270 0 1 {name=l81 sig_type=std_logic lab=vr}
C {lab_pin.sym} 600 -300 0 0 {name=l82 sig_type=std_logic lab=rrb_b}
C {lab_pin.sym} 640 -330 0 1 {name=l83 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 640 -300 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 560 -255 0 0 0.2 0.2 {}
T {hold capacitor ca: reset, track, read; read node rd_a} 140 -70 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 0 0 {name=CA model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -70 0 0 {name=l85 sig_type=std_logic lab=cat}
C {lab_pin.sym} 200 -10 0 0 {name=l86 sig_type=std_logic lab=cab}
T {0.26 pF: kt/c 0.13 mV rms; 2 (rl + r_tg) c < 10 ns} 140 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -40 0 0 {name=CRDA model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l87 sig_type=std_logic lab=rd_a}
C {lab_pin.sym} 620 -10 0 0 {name=l88 sig_type=std_logic lab=vss}
T {27 fF, ch/9.5: read gain about 0.9, set by matched mim} 560 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -40 0 0 {name=MNRSA
L=0.15
W=1
nf=1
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
C {lab_pin.sym} 1060 -70 0 1 {name=l89 sig_type=std_logic lab=cab}
C {lab_pin.sym} 1020 -40 0 0 {name=l90 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 1060 -10 0 1 {name=l91 sig_type=std_logic lab=cat}
C {lab_pin.sym} 1060 -40 0 1 {name=l92 sig_type=std_logic lab=vss}
T {reset: shorts the plates} 980 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -40 0 0 {name=MPRSA
L=0.35
W=2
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
C {lab_pin.sym} 1480 -10 0 1 {name=l93 sig_type=std_logic lab=cab}
C {lab_pin.sym} 1440 -40 0 0 {name=l94 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 1480 -70 0 1 {name=l95 sig_type=std_logic lab=cat}
C {lab_pin.sym} 1480 -40 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 1400 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 220 0 0 {name=MNTTA
L=0.15
W=4
nf=1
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
C {lab_pin.sym} 220 190 0 1 {name=l97 sig_type=std_logic lab=cat}
C {lab_pin.sym} 180 220 0 0 {name=l98 sig_type=std_logic lab=trka}
C {lab_pin.sym} 220 250 0 1 {name=l99 sig_type=std_logic lab=vop}
C {lab_pin.sym} 220 220 0 1 {name=l100 sig_type=std_logic lab=vss}
T {track: about 0.4k at ss_cold} 140 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 220 0 0 {name=MPTTA
L=0.35
W=8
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
C {lab_pin.sym} 640 250 0 1 {name=l101 sig_type=std_logic lab=cat}
C {lab_pin.sym} 600 220 0 0 {name=l102 sig_type=std_logic lab=trka_b}
C {lab_pin.sym} 640 190 0 1 {name=l103 sig_type=std_logic lab=vop}
C {lab_pin.sym} 640 220 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 560 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 220 0 0 {name=MNTBA
L=0.15
W=4
nf=1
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
C {lab_pin.sym} 1060 190 0 1 {name=l105 sig_type=std_logic lab=cab}
C {lab_pin.sym} 1020 220 0 0 {name=l106 sig_type=std_logic lab=trka}
C {lab_pin.sym} 1060 250 0 1 {name=l107 sig_type=std_logic lab=vom}
C {lab_pin.sym} 1060 220 0 1 {name=l108 sig_type=std_logic lab=vss}
T {track: about 0.4k at ss_cold} 980 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 220 0 0 {name=MPTBA
L=0.35
W=8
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
C {lab_pin.sym} 1480 250 0 1 {name=l109 sig_type=std_logic lab=cab}
C {lab_pin.sym} 1440 220 0 0 {name=l110 sig_type=std_logic lab=trka_b}
C {lab_pin.sym} 1480 190 0 1 {name=l111 sig_type=std_logic lab=vom}
C {lab_pin.sym} 1480 220 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 1400 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 480 0 0 {name=MNRBA
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 220 450 0 1 {name=l113 sig_type=std_logic lab=vr}
C {lab_pin.sym} 180 480 0 0 {name=l114 sig_type=std_logic lab=rda}
C {lab_pin.sym} 220 510 0 1 {name=l115 sig_type=std_logic lab=cab}
C {lab_pin.sym} 220 480 0 1 {name=l116 sig_type=std_logic lab=vss}
T {read: bottom plate to vr} 140 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 480 0 0 {name=MPRBA
L=0.35
W=4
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
C {lab_pin.sym} 640 510 0 1 {name=l117 sig_type=std_logic lab=vr}
C {lab_pin.sym} 600 480 0 0 {name=l118 sig_type=std_logic lab=rda_b}
C {lab_pin.sym} 640 450 0 1 {name=l119 sig_type=std_logic lab=cab}
C {lab_pin.sym} 640 480 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 560 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 480 0 0 {name=MNRTA
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 1060 450 0 1 {name=l121 sig_type=std_logic lab=rd_a}
C {lab_pin.sym} 1020 480 0 0 {name=l122 sig_type=std_logic lab=rda}
C {lab_pin.sym} 1060 510 0 1 {name=l123 sig_type=std_logic lab=cat}
C {lab_pin.sym} 1060 480 0 1 {name=l124 sig_type=std_logic lab=vss}
T {read: top plate to the read node} 980 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 480 0 0 {name=MPRTA
L=0.35
W=4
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
C {lab_pin.sym} 1480 510 0 1 {name=l125 sig_type=std_logic lab=rd_a}
C {lab_pin.sym} 1440 480 0 0 {name=l126 sig_type=std_logic lab=rda_b}
C {lab_pin.sym} 1480 450 0 1 {name=l127 sig_type=std_logic lab=cat}
C {lab_pin.sym} 1480 480 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 1400 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 740 0 0 {name=MNRRA
L=0.15
W=1
nf=1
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
C {lab_pin.sym} 220 710 0 1 {name=l129 sig_type=std_logic lab=vr}
C {lab_pin.sym} 180 740 0 0 {name=l130 sig_type=std_logic lab=rra}
C {lab_pin.sym} 220 770 0 1 {name=l131 sig_type=std_logic lab=rd_a}
C {lab_pin.sym} 220 740 0 1 {name=l132 sig_type=std_logic lab=vss}
T {read-node reset to vr} 140 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 740 0 0 {name=MPRRA
L=0.35
W=2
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
C {lab_pin.sym} 640 770 0 1 {name=l133 sig_type=std_logic lab=vr}
C {lab_pin.sym} 600 740 0 0 {name=l134 sig_type=std_logic lab=rra_b}
C {lab_pin.sym} 640 710 0 1 {name=l135 sig_type=std_logic lab=rd_a}
C {lab_pin.sym} 640 740 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 560 785 0 0 0.2 0.2 {}
T {estimated wire loads} 140 970 0 0 0.4 0.4 {}
C {capa.sym} 200 1000 0 0 {name=Cwf
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 970 0 0 {name=l137 sig_type=std_logic lab=f}
C {lab_pin.sym} 200 1030 0 0 {name=l138 sig_type=std_logic lab=vss}
T {f route from the channel} 140 1045 0 0 0.2 0.2 {}
C {capa.sym} 620 1000 0 0 {name=Cwt
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 620 970 0 0 {name=l139 sig_type=std_logic lab=t}
C {lab_pin.sym} 620 1030 0 0 {name=l140 sig_type=std_logic lab=vss}
T {t route from the channel} 560 1045 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=Cwinp
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 970 0 0 {name=l141 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1040 1030 0 0 {name=l142 sig_type=std_logic lab=vss}
T {swap to pair gate} 980 1045 0 0 0.2 0.2 {}
C {capa.sym} 1460 1000 0 0 {name=Cwinn
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1460 970 0 0 {name=l143 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1460 1030 0 0 {name=l144 sig_type=std_logic lab=vss}
T {swap to pair gate} 1400 1045 0 0 0.2 0.2 {}
C {capa.sym} 200 1260 0 0 {name=Cwvop
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 1230 0 0 {name=l145 sig_type=std_logic lab=vop}
C {lab_pin.sym} 200 1290 0 0 {name=l146 sig_type=std_logic lab=vss}
T {stage to both caps and the sign comparator} 140 1305 0 0 0.2 0.2 {}
C {capa.sym} 620 1260 0 0 {name=Cwvom
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 620 1230 0 0 {name=l147 sig_type=std_logic lab=vom}
C {lab_pin.sym} 620 1290 0 0 {name=l148 sig_type=std_logic lab=vss}
T {stage to both caps} 560 1305 0 0 0.2 0.2 {}
C {capa.sym} 1040 1260 0 0 {name=Cwrdb
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 1230 0 0 {name=l149 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 1040 1290 0 0 {name=l150 sig_type=std_logic lab=vss}
T {read node to its comparator switch, drawn like rd_a} 980 1305 0 0 0.2 0.2 {}
C {capa.sym} 1460 1260 0 0 {name=Cwrda
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1460 1230 0 0 {name=l151 sig_type=std_logic lab=rd_a}
C {lab_pin.sym} 1460 1290 0 0 {name=l152 sig_type=std_logic lab=vss}
T {read node to its comparator switch, drawn like rd_b} 1400 1305 0 0 0.2 0.2 {}
C {opin.sym} -80 -670 0 0 {name=p32 lab=rdc}
C {ipin.sym} -200 -640 0 0 {name=p33 lab=slb}
C {ipin.sym} -200 -610 0 0 {name=p34 lab=slb_b}
C {ipin.sym} -200 -580 0 0 {name=p35 lab=sla}
C {ipin.sym} -200 -550 0 0 {name=p36 lab=sla_b}
T {comparator input: rd_b then rd_a onto rdc, each after its read, through the same tg} 140 1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1460 0 0 {name=MNSLB
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 220 1430 0 1 {name=l153 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 180 1460 0 0 {name=l154 sig_type=std_logic lab=slb}
C {lab_pin.sym} 220 1490 0 1 {name=l155 sig_type=std_logic lab=rdc}
C {lab_pin.sym} 220 1460 0 1 {name=l156 sig_type=std_logic lab=vss}
T {joins rd_b to the comparator input} 140 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1460 0 0 {name=MPSLB
L=0.35
W=0.42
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
C {lab_pin.sym} 640 1490 0 1 {name=l157 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 600 1460 0 0 {name=l158 sig_type=std_logic lab=slb_b}
C {lab_pin.sym} 640 1430 0 1 {name=l159 sig_type=std_logic lab=rdc}
C {lab_pin.sym} 640 1460 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 560 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1460 0 0 {name=MNSLA
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 1060 1430 0 1 {name=l161 sig_type=std_logic lab=rd_a}
C {lab_pin.sym} 1020 1460 0 0 {name=l162 sig_type=std_logic lab=sla}
C {lab_pin.sym} 1060 1490 0 1 {name=l163 sig_type=std_logic lab=rdc}
C {lab_pin.sym} 1060 1460 0 1 {name=l164 sig_type=std_logic lab=vss}
T {joins rd_a to the comparator input} 980 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1460 0 0 {name=MPSLA
L=0.35
W=0.42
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
C {lab_pin.sym} 1480 1490 0 1 {name=l165 sig_type=std_logic lab=rd_a}
C {lab_pin.sym} 1440 1460 0 0 {name=l166 sig_type=std_logic lab=sla_b}
C {lab_pin.sym} 1480 1430 0 1 {name=l167 sig_type=std_logic lab=rdc}
C {lab_pin.sym} 1480 1460 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {lvt pfet at its least length} 1400 1505 0 0 0.2 0.2 {}
C {capa.sym} 200 1600 0 0 {name=Cwrdc
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 1570 0 0 {name=l169 sig_type=std_logic lab=rdc}
C {lab_pin.sym} 200 1630 0 0 {name=l170 sig_type=std_logic lab=vss}
T {comparator input route} 140 1645 0 0 0.2 0.2 {}
