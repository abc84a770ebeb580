v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ina}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inb}
C {ipin.sym} -200 160 0 0 {name=p5 lab=ib}
C {ipin.sym} -200 200 0 0 {name=p6 lab=az}
C {ipin.sym} -200 240 0 0 {name=p7 lab=cmp}
C {ipin.sym} -200 280 0 0 {name=p8 lab=strb}
C {opin.sym} -200 320 0 0 {name=p9 lab=q}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB W=5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bias diode for the 5 uA from the bias block; lvt keeps ib above the sink knee at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MT W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {tail 8 uA: az time constant caz/gm near 6 ns; 0.3 V headroom at 0.75 V in, 1.62 V} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=tail}
T {small gate (20 fF) keeps charge sharing on rd low; offset is auto-zeroed} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=tail}
T {matched to M1; L=1 doubles gain over L=0.5} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M3 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {mirror load, long for output resistance} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M4 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=out}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {mirror load} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CAZ W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l25 lab=inn}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=vss}
T {0.29 pF: injection 0.3 mV at ff_hot, kT/C 0.12 mV, az settles in 100 ns} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=SAN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l27 lab=out}
C {lab_pin.sym} 340 200 0 0 {name=l28 lab=azd}
C {lab_pin.sym} 380 230 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 380 200 0 1 {name=l30 lab=vss}
T {az switch: nmos only, standard vt for low leakage at 125 C} 400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=SDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l31 lab=inn}
C {lab_pin.sym} 700 200 0 0 {name=l32 lab=azd3}
C {lab_pin.sym} 740 230 0 1 {name=l33 lab=inn}
C {lab_pin.sym} 740 200 0 1 {name=l34 lab=vss}
T {half-size dummy, turns on after the switch opens} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=SDO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l35 lab=out}
C {lab_pin.sym} 1060 200 0 0 {name=l36 lab=azd3}
C {lab_pin.sym} 1100 230 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1100 200 0 1 {name=l38 lab=vss}
T {half-size dummy on the ota side: its charge would take 40 ns to recover} 1120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 200 0 0 {name=SIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l39 lab=ina}
C {lab_pin.sym} 1420 200 0 0 {name=l40 lab=azi}
C {lab_pin.sym} 1460 230 0 1 {name=l41 lab=inp}
C {lab_pin.sym} 1460 200 0 1 {name=l42 lab=vss}
T {input tg in az, lvt for mid-rail levels, minimum size} 1480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=SIP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l43 lab=ina}
C {lab_pin.sym} 1780 200 0 0 {name=l44 lab=azi_b}
C {lab_pin.sym} 1820 170 0 1 {name=l45 lab=inp}
C {lab_pin.sym} 1820 200 0 1 {name=l46 lab=vdd}
T {input tg in az, lvt minimum length} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=SCN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=inb}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=cmpd}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=inp}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=vss}
T {input tg in compare, drawn as the az one} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 400 0 0 {name=SCP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 430 0 1 {name=l51 lab=inb}
C {lab_pin.sym} 340 400 0 0 {name=l52 lab=cmpd_b}
C {lab_pin.sym} 380 370 0 1 {name=l53 lab=inp}
C {lab_pin.sym} 380 400 0 1 {name=l54 lab=vdd}
T {input tg in compare, drawn as the az one} 400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=I1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l55 lab=azd_b}
C {lab_pin.sym} 700 400 0 0 {name=l56 lab=az}
C {lab_pin.sym} 740 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l58 lab=vdd}
T {az buffer} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=I1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l59 lab=azd_b}
C {lab_pin.sym} 1060 400 0 0 {name=l60 lab=az}
C {lab_pin.sym} 1100 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l62 lab=vss}
T {az buffer} 1120 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=I2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 430 0 1 {name=l63 lab=azd}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=azd_b}
C {lab_pin.sym} 1460 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1460 400 0 1 {name=l66 lab=vdd}
T {az switch drive} 1480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=I2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l67 lab=azd}
C {lab_pin.sym} 1780 400 0 0 {name=l68 lab=azd_b}
C {lab_pin.sym} 1820 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l70 lab=vss}
T {az switch drive} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=I3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=azd3}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=azd}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l74 lab=vdd}
T {dummy drive, one gate after the switch} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=I3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l75 lab=azd3}
C {lab_pin.sym} 340 600 0 0 {name=l76 lab=azd}
C {lab_pin.sym} 380 630 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l78 lab=vss}
T {dummy drive} 400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=I4P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l79 lab=az4}
C {lab_pin.sym} 700 600 0 0 {name=l80 lab=azd3}
C {lab_pin.sym} 740 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 740 600 0 1 {name=l82 lab=vdd}
T {slow stage: input tg opens after caz is isolated} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=I4N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l83 lab=az4}
C {lab_pin.sym} 1060 600 0 0 {name=l84 lab=azd3}
C {lab_pin.sym} 1100 630 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l86 lab=vss}
T {slow stage} 1120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=I5P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l87 lab=azi_b}
C {lab_pin.sym} 1420 600 0 0 {name=l88 lab=az4}
C {lab_pin.sym} 1460 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1460 600 0 1 {name=l90 lab=vdd}
T {slow stage} 1480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=I5N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l91 lab=azi_b}
C {lab_pin.sym} 1780 600 0 0 {name=l92 lab=az4}
C {lab_pin.sym} 1820 630 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l94 lab=vss}
T {slow stage} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=I6P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l95 lab=azi}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=azi_b}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l98 lab=vdd}
T {input tg drive} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=I6N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l99 lab=azi}
C {lab_pin.sym} 340 800 0 0 {name=l100 lab=azi_b}
C {lab_pin.sym} 380 830 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l102 lab=vss}
T {input tg drive} 400 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=I7P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l103 lab=cmpd_b}
C {lab_pin.sym} 700 800 0 0 {name=l104 lab=cmp}
C {lab_pin.sym} 740 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l106 lab=vdd}
T {compare buffer} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=I7N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l107 lab=cmpd_b}
C {lab_pin.sym} 1060 800 0 0 {name=l108 lab=cmp}
C {lab_pin.sym} 1100 830 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l110 lab=vss}
T {compare buffer} 1120 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=I8P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 830 0 1 {name=l111 lab=cmpd}
C {lab_pin.sym} 1420 800 0 0 {name=l112 lab=cmpd_b}
C {lab_pin.sym} 1460 770 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1460 800 0 1 {name=l114 lab=vdd}
T {compare tg drive} 1480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=I8N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l115 lab=cmpd}
C {lab_pin.sym} 1780 800 0 0 {name=l116 lab=cmpd_b}
C {lab_pin.sym} 1820 830 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l118 lab=vss}
T {compare tg drive} 1840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=I9P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l119 lab=strb_b}
C {lab_pin.sym} -20 1000 0 0 {name=l120 lab=strb}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l122 lab=vdd}
T {strobe buffer, drives the latch tail and resets} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=I9N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l123 lab=strb_b}
C {lab_pin.sym} 340 1000 0 0 {name=l124 lab=strb}
C {lab_pin.sym} 380 1030 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l126 lab=vss}
T {strobe buffer} 400 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1000 0 0 {name=PT W=3 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l127 lab=pts}
C {lab_pin.sym} 700 1000 0 0 {name=l128 lab=ib}
C {lab_pin.sym} 740 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 740 1000 0 1 {name=l130 lab=vdd}
T {preamp tail 3 uA} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1000 0 0 {name=PI1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 1 {name=l131 lab=p1}
C {lab_pin.sym} 1060 1000 0 0 {name=l132 lab=out}
C {lab_pin.sym} 1100 970 0 1 {name=l133 lab=pts}
C {lab_pin.sym} 1100 1000 0 1 {name=l134 lab=vdd}
T {preamp: gives the latch two alike, low-impedance inputs, so its kick is common mode} 1120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1000 0 0 {name=PI2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 1 {name=l135 lab=p2}
C {lab_pin.sym} 1420 1000 0 0 {name=l136 lab=inn}
C {lab_pin.sym} 1460 970 0 1 {name=l137 lab=pts}
C {lab_pin.sym} 1460 1000 0 1 {name=l138 lab=vdd}
T {preamp pair, matched to PI1} 1480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=PL1 W=0.42 L=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l139 lab=p1}
C {lab_pin.sym} 1780 1000 0 0 {name=l140 lab=p1}
C {lab_pin.sym} 1820 1030 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l142 lab=vss}
T {lvt diode load beside the cross-coupled pair: headroom at ff, 125 C, 1.62 V} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=PL2 W=0.42 L=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l143 lab=p2}
C {lab_pin.sym} -20 1200 0 0 {name=l144 lab=p2}
C {lab_pin.sym} 20 1230 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l146 lab=vss}
T {diode load} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=LT W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1230 0 1 {name=l147 lab=ts}
C {lab_pin.sym} 340 1200 0 0 {name=l148 lab=strb_b}
C {lab_pin.sym} 380 1170 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 380 1200 0 1 {name=l150 lab=vdd}
T {weak latch tail: slow first phase, small kick} 400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1200 0 0 {name=LI1 W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1230 0 1 {name=l151 lab=x1}
C {lab_pin.sym} 700 1200 0 0 {name=l152 lab=g2}
C {lab_pin.sym} 740 1170 0 1 {name=l153 lab=ts}
C {lab_pin.sym} 740 1200 0 1 {name=l154 lab=vdd}
T {latch pair on the stored nodes, large for its own offset; divided by the gain ahead} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1200 0 0 {name=LI2 W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 1 {name=l155 lab=x2}
C {lab_pin.sym} 1060 1200 0 0 {name=l156 lab=g1}
C {lab_pin.sym} 1100 1170 0 1 {name=l157 lab=ts}
C {lab_pin.sym} 1100 1200 0 1 {name=l158 lab=vdd}
T {latch pair} 1120 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=LP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 1 {name=l159 lab=o1}
C {lab_pin.sym} 1420 1200 0 0 {name=l160 lab=o2}
C {lab_pin.sym} 1460 1170 0 1 {name=l161 lab=x1}
C {lab_pin.sym} 1460 1200 0 1 {name=l162 lab=vdd}
T {cross-coupled pmos} 1480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=LP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l163 lab=o2}
C {lab_pin.sym} 1780 1200 0 0 {name=l164 lab=o1}
C {lab_pin.sym} 1820 1170 0 1 {name=l165 lab=x2}
C {lab_pin.sym} 1820 1200 0 1 {name=l166 lab=vdd}
T {cross-coupled pmos} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=LN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l167 lab=o1}
C {lab_pin.sym} -20 1400 0 0 {name=l168 lab=o2}
C {lab_pin.sym} 20 1430 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l170 lab=vss}
T {cross-coupled nmos} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1400 0 0 {name=LN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l171 lab=o2}
C {lab_pin.sym} 340 1400 0 0 {name=l172 lab=o1}
C {lab_pin.sym} 380 1430 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 380 1400 0 1 {name=l174 lab=vss}
T {cross-coupled nmos} 400 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=LR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l175 lab=o1}
C {lab_pin.sym} 700 1400 0 0 {name=l176 lab=strb_b}
C {lab_pin.sym} 740 1430 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l178 lab=vss}
T {reset} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1400 0 0 {name=LR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 1 {name=l179 lab=o2}
C {lab_pin.sym} 1060 1400 0 0 {name=l180 lab=strb_b}
C {lab_pin.sym} 1100 1430 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1100 1400 0 1 {name=l182 lab=vss}
T {reset} 1120 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1400 0 0 {name=LR3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l183 lab=x1}
C {lab_pin.sym} 1420 1400 0 0 {name=l184 lab=strb_b}
C {lab_pin.sym} 1460 1430 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1460 1400 0 1 {name=l186 lab=vss}
T {reset} 1480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=LR4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l187 lab=x2}
C {lab_pin.sym} 1780 1400 0 0 {name=l188 lab=strb_b}
C {lab_pin.sym} 1820 1430 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l190 lab=vss}
T {reset} 1840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=S1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l191 lab=r_b}
C {lab_pin.sym} -20 1600 0 0 {name=l192 lab=o1}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l194 lab=vdd}
T {high threshold: ignores the common rise of o1, o2} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1600 0 0 {name=S1N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l195 lab=r_b}
C {lab_pin.sym} 340 1600 0 0 {name=l196 lab=o1}
C {lab_pin.sym} 380 1630 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 380 1600 0 1 {name=l198 lab=vss}
T {weak pull-down for the high threshold} 400 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=S2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1630 0 1 {name=l199 lab=s_b}
C {lab_pin.sym} 700 1600 0 0 {name=l200 lab=o2}
C {lab_pin.sym} 740 1570 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 740 1600 0 1 {name=l202 lab=vdd}
T {high threshold} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1600 0 0 {name=S2N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 1 {name=l203 lab=s_b}
C {lab_pin.sym} 1060 1600 0 0 {name=l204 lab=o2}
C {lab_pin.sym} 1100 1630 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1100 1600 0 1 {name=l206 lab=vss}
T {weak pull-down} 1120 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1600 0 0 {name=Q1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1630 0 1 {name=l207 lab=q}
C {lab_pin.sym} 1420 1600 0 0 {name=l208 lab=s_b}
C {lab_pin.sym} 1460 1570 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1460 1600 0 1 {name=l210 lab=vdd}
T {nand sr latch holds q between strobes} 1480 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=Q2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 1 {name=l211 lab=q}
C {lab_pin.sym} 1780 1600 0 0 {name=l212 lab=qb}
C {lab_pin.sym} 1820 1570 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1820 1600 0 1 {name=l214 lab=vdd}
T {nand sr latch} 1840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Q1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l215 lab=q}
C {lab_pin.sym} -20 1800 0 0 {name=l216 lab=s_b}
C {lab_pin.sym} 20 1830 0 1 {name=l217 lab=nq}
C {lab_pin.sym} 20 1800 0 1 {name=l218 lab=vss}
T {nand sr latch} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1800 0 0 {name=Q2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1770 0 1 {name=l219 lab=nq}
C {lab_pin.sym} 340 1800 0 0 {name=l220 lab=qb}
C {lab_pin.sym} 380 1830 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 380 1800 0 1 {name=l222 lab=vss}
T {nand sr latch} 400 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1800 0 0 {name=Q3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1830 0 1 {name=l223 lab=qb}
C {lab_pin.sym} 700 1800 0 0 {name=l224 lab=r_b}
C {lab_pin.sym} 740 1770 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 740 1800 0 1 {name=l226 lab=vdd}
T {nand sr latch} 760 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1800 0 0 {name=Q4P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1830 0 1 {name=l227 lab=qb}
C {lab_pin.sym} 1060 1800 0 0 {name=l228 lab=q}
C {lab_pin.sym} 1100 1770 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1100 1800 0 1 {name=l230 lab=vdd}
T {nand sr latch} 1120 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1800 0 0 {name=Q3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l231 lab=qb}
C {lab_pin.sym} 1420 1800 0 0 {name=l232 lab=r_b}
C {lab_pin.sym} 1460 1830 0 1 {name=l233 lab=nqb}
C {lab_pin.sym} 1460 1800 0 1 {name=l234 lab=vss}
T {nand sr latch} 1480 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=Q4N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l235 lab=nqb}
C {lab_pin.sym} 1780 1800 0 0 {name=l236 lab=q}
C {lab_pin.sym} 1820 1830 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l238 lab=vss}
T {nand sr latch} 1840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=PX1 W=0.42 L=3.85 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l239 lab=p1}
C {lab_pin.sym} -20 2000 0 0 {name=l240 lab=p2}
C {lab_pin.sym} 20 2030 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l242 lab=vss}
T {cross-coupled load, 0.65 of the diode: gain 4 to 6 extracted, settled in 50 ns at ss_cold} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 2000 0 0 {name=PX2 W=0.42 L=3.85 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1970 0 1 {name=l243 lab=p2}
C {lab_pin.sym} 340 2000 0 0 {name=l244 lab=p1}
C {lab_pin.sym} 380 2030 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 380 2000 0 1 {name=l246 lab=vss}
T {cross-coupled load} 400 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2000 0 0 {name=CO1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l247 lab=g1}
C {lab_pin.sym} 720 2030 0 1 {name=l248 lab=p1}
T {output offset storage: 100 fF against the latch pair's 50 fF} 760 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 2000 0 0 {name=CO2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 1970 0 1 {name=l249 lab=g2}
C {lab_pin.sym} 1080 2030 0 1 {name=l250 lab=p2}
T {output offset storage} 1120 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2000 0 0 {name=SG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l251 lab=g1}
C {lab_pin.sym} 1420 2000 0 0 {name=l252 lab=az}
C {lab_pin.sym} 1460 2030 0 1 {name=l253 lab=pref}
C {lab_pin.sym} 1460 2000 0 1 {name=l254 lab=vss}
T {lvt: pref with its body effect at ss_cold; opens with az, before the az switch} 1480 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2000 0 0 {name=SG2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l255 lab=g2}
C {lab_pin.sym} 1780 2000 0 0 {name=l256 lab=az}
C {lab_pin.sym} 1820 2030 0 1 {name=l257 lab=pref}
C {lab_pin.sym} 1820 2000 0 1 {name=l258 lab=vss}
T {storage switch} 1840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=PR W=0.75 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l259 lab=pref}
C {lab_pin.sym} -20 2200 0 0 {name=l260 lab=ib}
C {lab_pin.sym} 20 2170 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l262 lab=vdd}
T {replica of one preamp half at half its current} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 2200 0 0 {name=PRD W=0.42 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2170 0 1 {name=l263 lab=pref}
C {lab_pin.sym} 340 2200 0 0 {name=l264 lab=pref}
C {lab_pin.sym} 380 2230 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 380 2200 0 1 {name=l266 lab=vss}
T {replica load: pref near p1 and p2 at balance} 400 2240 0 0 0.2 0.2 {}
