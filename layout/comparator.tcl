# Comparator layout in sky130A: the kit's device generators, placed and wired on explicit
# coordinates in um. Writes build/layout/comparator.mag and comparator.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set capm sky130_fd_pr__cap_mim_m3_1
set top comparator_draw

# ---- helpers

proc f {v} {return [format %.3f $v]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# wires centred on y (hw) or x (vw)
proc hw {layer y x1 x2 {w 0.14}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.14}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via1 with its m2 pad stretched vertically (m1 too, unless m1dir is h as on gate pads), so
# that pads on one device's drain and source stay 0.18 um apart
proc via1 {x y {m1dir v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    set a [expr {$m1dir eq "v" ? 0.13 : 0.16}]
    set b [expr {$m1dir eq "v" ? 0.16 : 0.13}]
    rect m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2 {x y} {
    box values [f [expr {$x - 0.14}]]um [f [expr {$y - 0.14}]]um [f [expr {$x + 0.14}]]um [f [expr {$y + 0.14}]]um
    sky130::via2_draw
}
proc via3 {x y} {
    box values [f [expr {$x - 0.16}]]um [f [expr {$y - 0.16}]]um [f [expr {$x + 0.16}]]um [f [expr {$y + 0.16}]]um
    sky130::via3_draw
}
proc vstack {x y} {via1 $x $y; via2 $x $y}
# an m3 landing large enough for its minimum area, under a via2 and via3 stack
proc m3pad {x y} {rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}

# m2 from a via1 at (x, y) to an m3 track at yt; a short one is as wide as its pads
proc stub {x y yt} {
    vw m2 $x $y $yt [expr {abs($yt - $y) < 0.6 ? 0.28 : 0.14}]
    via2 $x $yt
}
proc drop {pt yt {m1dir v}} {
    lassign $pt x y
    via1 $x $y $m1dir
    stub $x $y $yt
}
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vw m2 $x $y1 $y2
}
# m3 tracks as tall as a via2 pad, so that pads on them leave no notch
proc track {y x1 x2} {hw m3 $y $x1 $x2 0.34}

# The generators draw at the origin whatever the box, so each device is drawn in a cell of its
# own and placed with its diffusion centred on (x, y); the whole is flattened at the end.
# Pads go to T: d and s for each contact, gt and gb for each finger.
proc dev {name model x y w l args} {
    global T top
    set nf 1; set flip 0; set topc 1; set botc 1
    foreach {k v} $args {set $k $v}
    set p [sky130::${model}_defaults]
    foreach k {w l nf topc botc} {dict set p $k [set $k]}
    dict set p guard 0
    load dev_$name
    sky130::${model}_draw $p
    box values -50um -50um 50um 50um
    select area pdiff,ndiff
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set cx [magic::i2u [expr {($x1 + $x2) / 2}]]
    set cy [magic::i2u [expr {($y1 + $y2) / 2}]]
    load $top
    box values 0 0 0 0
    if {$flip} {
        getcell dev_$name h child [f [expr {-$cx}]]um [f $cy]um parent [f $x]um [f $y]um
    } else {
        getcell dev_$name child [f $cx]um [f $cy]um parent [f $x]um [f $y]um
    }
    set s [expr {$flip ? -1 : 1}]
    set pitch [expr {$l + 0.29}]
    set yg [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    foreach k {d s gt gb} {set T($name,$k) {}}
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x + $s * ($i - $nf / 2.0) * $pitch}]
        lappend T($name,[expr {$i % 2 ? "s" : "d"}]) [list $xc $y]
        if {$i == $nf} break
        set xg [expr {$xc + $s * $pitch / 2.0}]
        lappend T($name,gt) [list $xg [expr {$y + $yg}]]
        lappend T($name,gb) [list $xg [expr {$y - $yg}]]
    }
}
proc t {name term {i 0}} {global T; return [lindex $T($name,$term) $i]}
proc tx {name term {i 0}} {return [lindex [t $name $term $i] 0]}
proc ty {name term {i 0}} {return [lindex [t $name $term $i] 1]}

# devices in a row pair: n with its gate pad on top at yg, p with its gate pad below at yg
proc ndev {name model x w l flip yg} {
    dev $name $model $x [expr {$yg - $w / 2.0 - 0.275}] $w $l flip $flip topc 1 botc 0
}
proc pdev {name model x w l flip yg} {
    dev $name $model $x [expr {$yg + $w / 2.0 + 0.32}] $w $l flip $flip topc 0 botc 1
}
proc torail {name y} {vw m1 [tx $name s] $y [ty $name s] 0.23}
# drain line of a column, from the n drain to the p drain
proc dline {n p} {
    via1 [tx $n d] [ty $n d]
    via1 [tx $p d] [ty $p d]
    vw m2 [expr {([tx $n d] + [tx $p d]) / 2.0}] [ty $n d] [ty $p d]
}
# gate via beside a strap at x, west (side -1) or east (+1)
proc gvia {x side y} {
    set xv [expr {$x + $side * 0.3}]
    via1 $xv $y
    hw m1 $y $x $xv 0.32
    return $xv
}

# tap strip: diffusion, contacts (inset from the ends), li, mcon and a 0.48 um m1 rail
proc tap {kind x1 y1 x2 y2 {inset 0.15}} {
    if {$kind eq "n"} {set d nsd; set c nsc} else {set d psd; set c psc}
    rect $d $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        foreach {lay e} [list $c $inset li 0.07 mcon $inset] {
            rect $lay [expr {$x1 + $e}] [expr {$y - 0.085}] [expr {$x2 - $e}] [expr {$y + 0.085}]
        }
        hw m1 $y [expr {$x1 + 0.09}] [expr {$x2 - 0.09}] 0.48
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        foreach {lay e} [list $c $inset li 0.07 mcon $inset] {
            rect $lay [expr {$x - 0.085}] [expr {$y1 + $e}] [expr {$x + 0.085}] [expr {$y2 - $e}]
        }
        vw m1 $x [expr {$y1 + 0.09}] [expr {$y2 - 0.09}] 0.48
    }
}
proc taph {kind y x1 x2 {inset 0.15}} {tap $kind $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}] $inset}
# guard ring on the centre lines of a box; side contacts kept clear of the corners
proc ring {kind x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {taph $kind $y [expr {$x1 - 0.145}] [expr {$x2 + 0.145}]}
    foreach x [list $x1 $x2] {
        tap $kind [expr {$x - 0.145}] [expr {$y1 - 0.145}] [expr {$x + 0.145}] [expr {$y2 + 0.145}] 0.45
    }
}

load $top

# ---- drive rows at the bottom: az and cmp buffers, input gates, strobe buffer, output latch
# n row under p row; each column's gates are strapped across the channel between them.
set yng 1.9
set ypg 3.5
set ymid 2.7
set yvss 0.24
set yvdd 6.1

proc inv {n p x wn wp l flip} {
    global nfet pfet yng ypg yvss yvdd
    ndev $n $nfet $x $wn $l $flip $yng
    pdev $p $pfet $x $wp $l $flip $ypg
    vw m1 $x $yng $ypg 0.23
    dline $n $p
    torail $n $yvss
    torail $p $yvdd
}

# the input gates sit under the quad, so that inp rises straight into it
set xq 19.0
set c(1) [expr {$xq - 11.3}]
for {set i 2} {$i <= 6} {incr i} {set c($i) [expr {$c(1) + 1.6 * ($i - 1)}]}
set c(7) [expr {$xq - 1.3}]
set c(8) [expr {$xq + 1.3}]
set c(9) [expr {$c(8) + 2.0}]
for {set i 10} {$i <= 15} {incr i} {set c($i) [expr {$c(9) + 1.6 * ($i - 9)}]}

# az chain left to right, drains east, each output jogging to the next gate
inv XI1N XI1P $c(1) 0.42 0.84 0.15 1
inv XI2N XI2P $c(2) 0.42 0.84 0.15 1
inv XI3N XI3P $c(3) 0.42 0.84 0.15 1
inv XI4N XI4P $c(4) 0.42 0.42 0.5 1
inv XI5N XI5P $c(5) 0.42 0.42 0.5 1
inv XI6N XI6P $c(6) 0.42 0.84 0.15 1
foreach {a b} {1 2 2 3 3 4 4 5 5 6} {hw m2 $ymid [tx XI${a}N d] [gvia $c($b) -1 $ymid]}
set az_gate [gvia $c(1) -1 $ymid]

# input gates, mirror images of each other: ina and inb outside, inp joined between them
ndev XSIN $nlvt $c(7) 0.42 0.15 0 $yng
pdev XSIP $plvt $c(7) 0.42 0.35 0 $ypg
ndev XSCN $nlvt $c(8) 0.42 0.15 1 $yng
pdev XSCP $plvt $c(8) 0.42 0.35 1 $ypg
foreach {n p} {XSIN XSIP XSCN XSCP} {
    foreach k {d s} {
        via1 [tx $n $k] [ty $n $k]
        via1 [tx $p $k] [ty $p $k]
        vw m2 [tx $n $k] [ty $n $k] $ymid
        hw m2 $ymid [tx $n $k] [tx $p $k]
        vw m2 [tx $p $k] $ymid [ty $p $k]
    }
}
hw m2 $ymid [tx XSIN s] [tx XSCN s]
proc tgate {name side y} {
    set xv [expr {[tx $name gt] + $side * 0.7}]
    via1 $xv $y
    hw m1 $y [tx $name gt] $xv 0.23
    return $xv
}
set sin_g [tgate XSIN -1 $yng]
# every gate via outside the pair, so that the drives' risers run beside ina and inb, not beside
# inp, which floats between the two connections: with the pmos gate vias inside, azi_b and cmpd_b
# coupled 0.34 and 0.36 fF into inp, and inp carried those kicks into rd_b and rd_a (Design
# failures, Comparator layout)
set sip_g [tgate XSIP -1 $ypg]
set scn_g [tgate XSCN 1 $yng]
set scp_g [tgate XSCP 1 $ypg]
hw m2 $yng [tx XI6N d] $sin_g

# cmp and strobe buffers right to left, drains west
inv XI8N XI8P $c(9) 0.42 0.84 0.15 0
inv XI7N XI7P $c(10) 0.42 0.84 0.15 0
inv XI9N XI9P $c(11) 0.84 1.68 0.15 0
hw m2 $ymid [tx XI7N d] [gvia $c(9) 1 $ymid]
hw m2 $yng [tx XI8N d] $scn_g
set cmp_gate [gvia $c(10) 1 $ymid]
set strb_gate [gvia $c(11) 1 $ymid]

# nand latch q = nand(s_b, qb), qb = nand(r_b, q); stacked nfets share a strap
foreach {k i flip} {2 12 1 1 13 1 3 14 0 4 15 0} {
    ndev XQ${k}N $nfet $c($i) 0.84 0.15 $flip $yng
    pdev XQ${k}P $pfet $c($i) 0.84 0.15 $flip $ypg
    vw m1 $c($i) $yng $ypg 0.23
    torail XQ${k}P $yvdd
}
torail XQ2N $yvss
torail XQ4N $yvss
hw m1 [ty XQ2N d] [tx XQ2N d] [tx XQ1N s] 0.23
hw m1 [ty XQ4N d] [tx XQ3N s] [tx XQ4N d] 0.23
dline XQ1N XQ1P
dline XQ3N XQ3P
via1 [tx XQ2P d] [ty XQ2P d]
via1 [tx XQ4P d] [ty XQ4P d]
set qb_gate [gvia $c(12) -1 $ymid]
set sb_gate [gvia $c(13) -1 $ymid]
set rb_gate [gvia $c(14) 1 $ymid]
set q_gate [gvia $c(15) 1 $ymid]

# rails run the full width, to meet the supply risers at both ends
taph p $yvss -2.9 45.6
taph n $yvdd -2.9 45.6
rect nwell -3.3 3.05 46.0 6.6

# ---- OTA in a p+ ring: quad over its mirror, Caz left of them, bias row on top
set yA1 12.0
set yq1 17.2
set yq2 18.8
set L(inn) 13.1; set L(d1) 13.8; set L(inp) 14.5; set L(out) 15.2
set U(inn) 20.9; set U(d1) 21.6; set U(inp) 22.3; set U(out) 23.0
set ytail 24.6
set ypts 25.3
set ybg 26.7
set yAvdd 30.1
set Ax1 -1.0; set Ax2 28.0; set Ay1 10.6; set Ay2 31.0

# input quad: halves of M1 and of M2 on the diagonals, one shared source (tail)
dev XM1a $plvt [expr {$xq - 0.645}] $yq2 1 1 topc 1 botc 0
dev XM2a $plvt [expr {$xq + 0.645}] $yq2 1 1 topc 1 botc 0 flip 1
dev XM2b $plvt [expr {$xq - 0.645}] $yq1 1 1 topc 0 botc 1
dev XM1b $plvt [expr {$xq + 0.645}] $yq1 1 1 topc 0 botc 1 flip 1
vw m1 $xq $yq1 $yq2 0.23
# dummy gates at both ends of each row, on field: no device, so the schematic needs none
foreach y [list $yq1 $yq2] {
    foreach s {-1 1} {
        rect poly [expr {$xq + $s * 1.585}] [expr {$y - 0.63}] [expr {$xq + $s * 2.585}] [expr {$y + 0.63}]
    }
}
# the quad's own well, ringed and tied to tail
ring n [expr {$xq - 3.0}] 15.8 [expr {$xq + 3.0}] 20.2
rect nwell [expr {$xq - 3.4}] 15.4 [expr {$xq + 3.4}] 20.6
# top row up to the upper tracks, bottom row down to the lower ones
drop [t XM1a d] $U(d1)
drop [t XM1a gt] $U(inp) h
drop [t XM2a gt] $U(inn) h
drop [t XM2a d] $U(out)
drop [t XM2b d] $L(out)
drop [t XM2b gb] $L(inn) h
drop [t XM1b gb] $L(inp) h
drop [t XM1b d] $L(d1)

# mirror under the quad: ABBA halves, gates strapped to the two outer (d1) drains
dev XM3a $nfet [expr {$xq - 1.935}] $yA1 0.5 1 topc 1 botc 0
dev XM4a $nfet [expr {$xq - 0.645}] $yA1 0.5 1 topc 1 botc 0 flip 1
dev XM4b $nfet [expr {$xq + 0.645}] $yA1 0.5 1 topc 1 botc 0
dev XM3b $nfet [expr {$xq + 1.935}] $yA1 0.5 1 topc 1 botc 0 flip 1
set yg [ty XM3a gt]
hw m1 $yg [expr {[tx XM3a d] - 0.1}] [expr {[tx XM3b d] + 0.1}] 0.23
foreach n {XM3a XM3b} {
    vw m1 [tx $n d] $yA1 $yg 0.23
    torail $n $Ay1
    drop [t $n d] $L(d1)
}
drop [t XM4a d] $L(out)

# az switch between its two half-size dummies, beside the mirror on out and inn
set ysw 11.3
dev XSDO $nfet 24.2 [expr {$ysw + 0.485}] 0.42 0.15 topc 0 botc 1
dev XSAN $nfet 25.6 [expr {$ysw + 0.695}] 0.84 0.15 topc 0 botc 1
dev XSDN $nfet 27.0 [expr {$ysw + 0.485}] 0.42 0.15 topc 0 botc 1
foreach {n k net} {XSDO d out XSDO s out XSAN d out XSAN s inn XSDN d inn XSDN s inn} {
    drop [t $n $k] $L($net)
}

# inn and out tracks keep d1 or inp between them, and their risers 1 um apart
set rx(d1) 15.2; set rx(inp) 15.8; set rx(inn) 22.4; set rx(out) 23.4
foreach net {d1 inp inn out} {riser $rx($net) $L($net) $U($net)}
track $L(d1) $rx(d1) [tx XM3b d]
track $L(inp) $rx(inp) [tx XM1b gb]
track $L(inn) [tx XM2b gb] [tx XSDN s]
track $L(out) [tx XM2b d] [tx XSAN d]
track $U(d1) $rx(d1) [tx XM1a d]
track $U(inp) $rx(inp) [tx XM1a gt]
track $U(inn) 15.5 29.3
track $U(out) [tx XM2a d] 28.5

# Caz, flipped so that its bottom plate contact faces the ring; m3 kept 1.34 um off the MIM
set xcz 6.7
set ycz 16.6
load cap_caz
set p [sky130::${capm}_defaults]
dict set p w 12
dict set p l 12
sky130::${capm}_draw $p
load $top
box values 0 0 0 0
getcell cap_caz h child 0 0 parent [f $xcz]um [f $ycz]um
# top plate (inn) on m4 from the quad side, bottom plate (vss) on m3 to the ring
via3 15.5 $U(inn)
vw m4 15.5 20.3 $U(inn) 0.4
hw m4 20.3 12.9 15.5 0.4
rect m3 [expr {$Ax1 - 0.2}] [expr {$ycz - 1.0}] 0 [expr {$ycz + 1.0}]
foreach dy {-0.6 0 0.6} {vstack $Ax1 [expr {$ycz + $dy}]}

# bias row: MB between its two mirrors, all L = 2, gates on one strap (ib)
set bx(PT) 6.2; set bx(MB) 11.4; set bx(MT) 19.0
dev XPT $plvt $bx(PT) [expr {$ybg + 1.07}] 1.5 2 nf 2 topc 0 botc 1
dev XMB $plvt $bx(MB) [expr {$ybg + 1.57}] 2.5 2 nf 2 topc 0 botc 1
dev XMT $plvt $bx(MT) [expr {$ybg + 1.32}] 2 2 nf 4 topc 0 botc 1
# PR, the replica's source, left of PT on the same strap; its drain (pref) goes up to m4
set bx(PR) 1.8
dev XPR $plvt $bx(PR) [expr {$ybg + 0.695}] 0.75 2 topc 0 botc 1
hw m1 $ybg [tx XPR gb] [expr {[tx XMT gb 3] + 0.98}] 0.23
vw m1 [tx XPR s] [ty XPR s] $yAvdd 0.23
vstack [tx XPR d] [ty XPR d]
via3 [tx XPR d] [ty XPR d]
m3pad [tx XPR d] [ty XPR d]
vw m4 [tx XPR d] [ty XPR d] 33.8 0.3
hw m4 33.8 [tx XPR d] 55.4 0.3
foreach i {0 1} {vw m1 [tx XMB d $i] $ybg [ty XMB d $i] 0.23}
foreach n {XPT XMB XMT} {
    foreach pt $T($n,s) {vw m1 [lindex $pt 0] [lindex $pt 1] $yAvdd 0.23}
}
foreach pt $T(XMT,d) {drop $pt $ytail}
track $ytail [tx XMT d 0] [tx XMT d 2]
# MT sits over the quad: tail drops straight to the shared source and the quad's ring
via1 $xq $yq2
vw m2 $xq $yq2 $ytail
via1 $xq 20.2
foreach pt $T(XPT,d) {drop $pt $ypts}
# pts runs on past PI1b's source to cross p1's two drain drops as it crosses p2's two
track $ypts [tx XPT d 0] 40.6
taph n $yAvdd 0.2 25.0
rect nwell -0.2 26.2 25.4 30.55

ring p $Ax1 $Ay1 $Ax2 $Ay2
# a vss shield on m3 over the ring's lower side, between the azd and azd3 tracks below it and inn's
# track above it: unshielded, those m3 tracks 4.5 um apart coupled 0.15 fF from azd3 into inn,
# whose rise as the dummies turn on moved the threshold by about 1.4 mV at ff_hot (Design
# failures, Comparator layout). It starts 2 um clear of Caz (capm.2b, capm.11) and takes vias
# between the m2 lines that cross it.
track $Ay1 15.2 [expr {$Ax2 + 0.17}]
foreach x {15.4 17.0 19.0 21.0 23.0 26.3} {vstack $x $Ay1}

# ---- preamp and latch in a p+ ring right of the OTA, mirrored about xb
set xb 37.2
set Bx1 29.8; set Bx2 44.6; set Rx2 58.2; set By2 33.2
set yBvss 12.0
set ybng 13.55
set ybpg 15.15
set ybm 14.35
set yBvdd1 17.0
set yLI 19.2
set yPI 26.6
set yBvdd2 30.0
# o1 and o2 run on two heights, lo beside the latch's vss rail and hi under strb_b's track. Each
# output runs lo on its own side of xb and hi on the other, and the two cross on the axis, so that
# o2's tracks are o1's mirrored about xb: with o1 lo and o2 hi all along (and strb_b between
# them), o1 took 0.31 fF more to vss and 0.21 fF more to p1's lower track, 4.55 fF against o2's
# 4.07 fF, and lost the latch's race against a 5.6 mV held difference at ff_hot (Design failures,
# Comparator layout). strb_b's track has a gap over the crossing, so that each output's hi track
# runs under it for the same length.
set B(lo) 12.65; set B(hi) 13.4; set B(strb_b) 14.15
# x1 and x2, and p1 and p2, cross on the axis in the same way, each pair on two heights: with
# p1's track and p2's at two heights all along, p1 and p2 took unequal shares of the latch's
# nodes, which held most of the comparator's own offset (0.34 mV at tt and ff_hot). A vss shield
# runs between the p tracks and pts's, which comes in from the left and ran beside p2's only.
set B(xlo) 17.65; set B(xhi) 18.35; set B(ts) 19.05
set B(glo) 21.8; set B(ghi) 22.45
set B(plo) 23.1; set B(phi) 23.8; set B(pshield) 24.5
# x1 (LI1's outer drains, LP1, LR3) runs hi left of xb and lo right of it, x2 the other way; p1 (PI1's
# outer drains, PL1, LI2's gates) runs lo left and hi right, p2 the other way
proc xy {net x} {
    global xb B
    set left [expr {$x < $xb}]
    switch $net {
        o1 {return [expr {$left ? $B(lo) : $B(hi)}]}
        o2 {return [expr {$left ? $B(hi) : $B(lo)}]}
        x1 {return [expr {$left ? $B(xhi) : $B(xlo)}]}
        x2 {return [expr {$left ? $B(xlo) : $B(xhi)}]}
        p1 {return [expr {$left ? $B(plo) : $B(phi)}]}
        p2 {return [expr {$left ? $B(phi) : $B(plo)}]}
        g1 {return [expr {$left ? $B(glo) : $B(ghi)}]}
        g2 {return [expr {$left ? $B(ghi) : $B(glo)}]}
    }
}
# a pair's crossing on the axis: the first net steps on m3 from its left height to its right one,
# the second passes over it on m4, with its m3 pieces ending 0.7 um either side of xb
proc cross {a b xa1 xa2 xb1 xb2} {
    global xb
    set l [expr {$xb - 0.7}]; set r [expr {$xb + 0.7}]
    track [xy $a $xa1] $xa1 $xb
    vw m3 $xb [xy $a $xa1] [xy $a $xa2] 0.34
    track [xy $a $xa2] $xb $xa2
    track [xy $b $xb1] $xb1 $l
    via3 $l [xy $b $xb1]
    hw m4 [xy $b $xb1] $l $xb 0.3
    vw m4 $xb [xy $b $xb1] [xy $b $xb2] 0.3
    hw m4 [xy $b $xb2] $xb $r 0.3
    via3 $r [xy $b $xb2]
    track [xy $b $xb2] $r $xb2
}
set B(out) 28.4; set B(inn) 29.3

# preamp pair at the top, next to out and inn: PI1 outer, PI2 inner, sources (pts) shared. The
# inner halves' drains are two diffusions 0.31 um apart, not one shared one, so that p2 carries as
# much drain junction as p1 (two end diffusions each): a shared inner drain left p2 0.58 um2 short
# (and x2, below, 0.29 um2), which with x2 moved the threshold by about 1.7 mV at ff_hot (Design
# failures, Comparator layout)
set dsp 0.3
dev XPI1a $plvt [expr {$xb - 1.935 - $dsp}] $yPI 2 1 topc 1 botc 0
dev XPI2a $plvt [expr {$xb - 0.645 - $dsp}] $yPI 2 1 topc 1 botc 0 flip 1
dev XPI2b $plvt [expr {$xb + 0.645 + $dsp}] $yPI 2 1 topc 1 botc 0
dev XPI1b $plvt [expr {$xb + 1.935 + $dsp}] $yPI 2 1 topc 1 botc 0 flip 1
hw m1 [ty XPI2a gt] [tx XPI2a gt] [tx XPI2b gt] 0.23
drop [t XPI1a gt] $B(out) h
drop [t XPI1b gt] $B(out) h
drop [list $xb [ty XPI2a gt]] $B(inn) h
foreach n {XPI1a XPI1b} {drop [t $n d] [xy p1 [tx $n d]]}
foreach n {XPI2a XPI2b} {drop [t $n d] [xy p2 [tx $n d]]}
drop [t XPI1a s] $ypts
drop [t XPI1b s] $ypts
track $B(out) 28.5 [tx XPI1b gt]
track $B(inn) 29.3 $xb

# latch input pair under it, same pattern: LI1 outer (gate g2), LI2 inner (gate g1), on the stored
# nodes; its inner drains too are two diffusions, here 2 um apart, so that their drops to x2
# clear LT's drain riser on the axis
set dli 1.0
set pli 1.29
dev XLI1a $plvt [expr {$xb - 1.5 * $pli - $dli}] $yLI 3 1 topc 1 botc 0
dev XLI2a $plvt [expr {$xb - 0.5 * $pli - $dli}] $yLI 3 1 topc 1 botc 0 flip 1
dev XLI2b $plvt [expr {$xb + 0.5 * $pli + $dli}] $yLI 3 1 topc 1 botc 0
dev XLI1b $plvt [expr {$xb + 1.5 * $pli + $dli}] $yLI 3 1 topc 1 botc 0 flip 1
hw m1 [ty XLI2a gt] [tx XLI2a gt] [tx XLI2b gt] 0.23
foreach n {XLI1a XLI1b} {drop [t $n gt] [xy g2 [tx $n gt]] h}
# LI2's gate strap rises to g1 at two points 1 um either side of the axis, clear of the crossing
foreach dx {-1.0 1.0} {
    set x [expr {$xb + $dx}]
    drop [list $x [ty XLI2a gt]] [xy g1 $x] h
}
drop [t XLI1b d] [xy x1 [tx XLI1b d]]
foreach n {XLI2a XLI2b} {drop [t $n d] [xy x2 [tx $n d]]}
drop [t XLI1a s] $B(ts)
drop [t XLI1b s] $B(ts)
# p1's and p2's tracks, and g1's and g2's, cross on the axis and run on into the storage bay
# right of the latch; p1 starts as far left of the axis as p2 runs right of it inside the ring
cross p2 p1 [tx XPI1a d] 55.5 30.5 55.5
cross g2 g1 [tx XLI1a gt] 48.8 [expr {$xb - 1.6}] 48.2
# the shield over the p tracks, tied to the ring at both ends
track $B(pshield) $Bx1 $Bx2
vstack $Bx1 $B(pshield)

# regeneration columns at pitch 1.4: LT on the axis, then LP/LN, LR1/LR2, S1/S2, LR3/LR4
for {set i -4} {$i <= 4} {incr i} {set bc($i) [expr {$xb + 1.4 * $i}]}
# cross-coupled pairs with drains facing the axis, output inverters with drains facing out
foreach {n p i wn ln flip} {XLN1 XLP1 -1 0.5 0.15 1 XLN2 XLP2 1 0.5 0.15 0
                            XS1N XS1P -3 0.42 0.3 0 XS2N XS2P 3 0.42 0.3 1} {
    ndev $n $nfet $bc($i) $wn $ln $flip $ybng
    pdev $p $pfet $bc($i) 1 0.15 $flip $ybpg
    vw m1 $bc($i) $ybng $ybpg 0.23
    dline $n $p
    torail $n $yBvss
}
torail XS1P $yBvdd1
torail XS2P $yBvdd1
set g(-3) [gvia $bc(-3) 1 $ybm]
set g(-1) [gvia $bc(-1) -1 $ybm]
set g(1) [gvia $bc(1) 1 $ybm]
set g(3) [gvia $bc(3) -1 $ybm]
drop [t XLN1 d] [xy o1 [tx XLN1 d]]
stub $g(1) $ybm [xy o1 $g(1)]
stub $g(-3) $ybm [xy o1 $g(-3)]
drop [t XLN2 d] [xy o2 [tx XLN2 d]]
stub $g(-1) $ybm [xy o2 $g(-1)]
stub $g(3) $ybm [xy o2 $g(3)]

pdev XLT $pfet $bc(0) 0.42 0.5 0 $ybpg
torail XLT $yBvdd1
drop [t XLT d] $B(ts)
track $B(ts) [tx XLI1a s] [tx XLI1b s]
# strb_b comes up the axis, through the gap between PL1 and PL2, and forks under the latch into two
# risers 0.8 um either side of it, which feed the two halves of its track and meet again on m1 at
# LT's gate, so that the axis stays free for o1's and o2's crossing
set xsl [expr {$xb - 0.8}]; set xsr [expr {$xb + 0.8}]
set ysf $yBvss
vw m2 $xb $ysf 7.2
hw m2 $ysf $xsl $xsr
foreach x [list $xsl $xsr] {
    vw m2 $x $ysf [ty XLT gb]
    via2 $x $B(strb_b)
    via1 $x [ty XLT gb]
}
hw m1 [ty XLT gb] $xsl $xsr 0.23

# resets, gate vias lifted above the gate pad, clear of the drain line
proc lr {name x flip side} {
    global nfet ybng yBvss B
    ndev $name $nfet $x 0.42 0.15 $flip $ybng
    torail $name $yBvss
    set xv [expr {$x + $side * 0.3}]
    set yv [expr {$ybng + 0.45}]
    rect m1 [expr {min($x, $xv) - 0.145}] [expr {$ybng - 0.115}] [expr {max($x, $xv) + 0.145}] [expr {$yv + 0.16}]
    via1 $xv $yv
    stub $xv $yv $B(strb_b)
}
lr XLR3 $bc(-4) 1 -1
lr XLR1 $bc(-2) 1 -1
lr XLR2 $bc(2) 0 1
lr XLR4 $bc(4) 0 1
drop [t XLR1 d] [xy o1 [tx XLR1 d]]
drop [t XLR2 d] [xy o2 [tx XLR2 d]]
drop [t XLR3 d] [xy x1 [tx XLR3 d]]
drop [t XLR4 d] [xy x2 [tx XLR4 d]]
# LP1's source is too near LI1's drain for two pads: it joins that pad on m2
set y [xy x1 [tx XLP1 s]]
via1 [tx XLP1 s] [ty XLP1 s]
vw m2 [tx XLP1 s] [ty XLP1 s] $y
hw m2 $y [tx XLP1 s] [tx XLI1a d] 0.38
via1 [tx XLI1a d] [ty XLI1a d]
stub [tx XLI1a d] [ty XLI1a d] $y
drop [t XLP2 s] [xy x2 [tx XLP2 s]]
cross o1 o2 $g(-3) $g(1) $g(-1) $g(3)
track $B(strb_b) [expr {$bc(-4) - 0.3}] $xsl
track $B(strb_b) $xsr [expr {$bc(4) + 0.3}]
cross x1 x2 [tx XLR3 d] [tx XLI1b d] [tx XLI1a d] [tx XLR4 d]

# ---- storage bay right of the latch, inside its ring: the preamp's loads and replica load in two
# n rows over a vss tap, then CO2 and CO1 (bottom plates p2 and p1 on m3, top plates g2 and g1
# on m4), the storage switches beside them
set yN1 11.75; set yNt 12.75; set yN2 13.75
dev XPX1 $nlvt 48.6 $yN1 0.42 3.85 topc 0 botc 1
dev XPX2 $nlvt 54.0 $yN1 0.42 3.85 topc 0 botc 1 flip 1
dev XPL1 $nlvt 47.8 $yN2 0.42 2.5 topc 1 botc 0
dev XPL2 $nlvt 51.6 $yN2 0.42 2.5 topc 1 botc 0 flip 1
dev XPRD $nlvt 55.5 $yN2 0.42 3.0 topc 1 botc 0
taph p $yNt 45.9 [expr {$Rx2 + 0.145}]
foreach n {XPX1 XPX2 XPL1 XPL2 XPRD} {vw m1 [tx $n s] [ty $n s] $yNt 0.23}
# diodes: gate pad to drain on m1
foreach n {XPL1 XPL2 XPRD} {
    vw m1 [tx $n d] [ty $n d] [ty $n gt] 0.23
    hw m1 [ty $n gt] [tx $n d] [tx $n gt] 0.23
}
# p1 down the bay's left edge, p2 down between the caps' plates and the switches
set xp1 [tx XPL1 d]
set xp2 53.3
via2 $xp1 $B(phi)
vw m2 $xp1 10.3 $B(phi)
via2 $xp2 $B(plo)
vw m2 $xp2 10.95 $B(plo)
via1 [tx XPL1 d] $yN2
via1 [tx XPX1 d] $yN1
hw m2 $yN1 $xp1 [tx XPX1 d] 0.32
via1 [tx XPL2 d] $yN2
hw m2 $yN2 [tx XPL2 d] $xp2 0.32
via1 [tx XPX2 d] $yN1
hw m2 $yN1 $xp2 [tx XPX2 d] 0.32
# the cross-coupled gates on m3 under the rows: PX1's from p2, PX2's from p1
via1 [tx XPX1 gb] [ty XPX1 gb] h
vw m2 [tx XPX1 gb] [ty XPX1 gb] 10.95
via2 [tx XPX1 gb] 10.95
via2 $xp2 10.95
hw m3 10.95 [tx XPX1 gb] $xp2 0.3
via1 [tx XPX2 gb] [ty XPX2 gb] h
vw m2 [tx XPX2 gb] [ty XPX2 gb] 10.3
via2 [tx XPX2 gb] 10.3
via2 $xp1 10.3
hw m3 10.3 $xp1 [tx XPX2 gb] 0.3

set xco 51.2; set yco2 16.7; set yco1 28.85
foreach {name y} [list co2 $yco2 co1 $yco1] {
    load cap_$name
    set p [sky130::${capm}_defaults]
    dict set p w 7
    dict set p l 7
    sky130::${capm}_draw $p
    load $top
    box values 0 0 0 0
    getcell cap_$name child 0 0 parent [f $xco]um [f $y]um
}
# bottom plates: p1 steps up into CO1's, p2 down into CO2's
vw m3 55.5 $B(phi) [expr {$yco1 - 3.6}] 0.34
vw m3 55.5 $B(plo) [expr {$yco2 + 3.6}] 0.34
# top plates: g1 up into CO1's m4, g2 down into CO2's
via3 48.2 $B(ghi)
vw m4 48.2 $B(ghi) [expr {$yco1 - 3.1}] 0.3
via3 48.8 $B(glo)
vw m4 48.8 $B(glo) [expr {$yco2 + 3.1}] 0.3

# storage switches, source (pref) west, drain (g) east; g comes on m4 round the bottom plates'
# m4 strips, az on m2 from the east to the gate pads above
set xsg 57.0
set ysg2 [expr {$yco2 + 4.9}]
set ysg1 [expr {$yco1 - 3.65}]
dev XSG2 $nlvt $xsg $ysg2 0.42 0.15 topc 1 botc 0 flip 1
dev XSG1 $nlvt $xsg $ysg1 0.42 0.15 topc 1 botc 0 flip 1
foreach {n y0} [list XSG2 [expr {$yco2 + 3.1}] XSG1 [expr {$yco1 - 3.1}]] {
    set yd [ty $n d]
    set yy [expr {$yd - 0.6}]
    vw m4 50.0 $y0 $yy 0.3
    hw m4 $yy 50.0 [tx $n d] 0.3
    via1 [tx $n d] $yd
    vw m2 [tx $n d] $yd $yy 0.26
    via2 [tx $n d] $yy
    via3 [tx $n d] $yy
    m3pad [tx $n d] $yy
    set yy $yd
    via1 [tx $n s] $yy
    hw m2 $yy 55.4 [tx $n s]
    via1 [tx $n gt] [ty $n gt] h
    hw m2 [ty $n gt] [tx $n gt] 58.9
}
# pref: the switches' sources, PRD's drain, and up over the rings on m4 to PR in the bias row
vw m2 55.4 $ysg2 33.8
via1 [tx XPRD d] $yN2
vw m2 [tx XPRD d] $yN2 15.0
hw m2 15.0 [tx XPRD d] 55.4
vw m2 55.4 15.0 $ysg2
via2 55.4 33.8
via3 55.4 33.8
m3pad 55.4 33.8

# out and inn cross between the rings
riser 28.5 $U(out) $B(out)
riser 29.3 $U(inn) $B(inn)

taph p $yBvss $Bx1 $Bx2 0.45
taph n $yBvdd1 32.4 42.0
taph n $yBvdd2 32.4 42.0
rect nwell 32.2 14.75 42.2 30.35
ring p $Bx1 $Ay1 $Rx2 $By2
hw m1 12.0 $Ax2 $Bx1 0.48

# ---- bus between the drive rows and the rings, then supplies
set X(inp) 7.2; set X(strb_b) 7.2; set X(azd) 7.9; set X(r_b) 7.9; set X(azd3) 8.6; set X(s_b) 8.6

# inp rises on m2 at xq, jogs on m2 to the mirror's shared source column and rises there to its
# lower track. Its m3 track under azd's (0.7 um pitch) had made 0.39 fF from azd to inp: azd rises
# at the start of auto-zero while inp floats, and inp then shares that charge with rd_b (2.4 mV
# on the held "before" sample at ff_hot; Design failures, Comparator layout). Now 0.07 fF.
set xinp [tx XM3a s]
vw m2 $xq $ymid $X(inp)
hw m2 $X(inp) $xinp $xq
vw m2 $xinp $X(inp) $L(inp)
via2 $xinp $L(inp)

stub [tx XI9P d] [ty XI9P d] $X(strb_b)
via2 $xb $X(strb_b)
track $X(strb_b) [tx XI9P d] $xb

stub $rb_gate $ymid $X(r_b)
set xr [expr {([tx XS1N d] + [tx XS1P d]) / 2.0}]
stub $xr [ty XS1N d] $X(r_b)
track $X(r_b) $rb_gate $xr
stub $sb_gate $ymid $X(s_b)
set xs [expr {([tx XS2N d] + [tx XS2P d]) / 2.0}]
stub $xs [ty XS2N d] $X(s_b)
track $X(s_b) $sb_gate $xs

stub [tx XI2P d] [ty XI2P d] $X(azd)
drop [t XSAN gb] $X(azd) h
track $X(azd) [tx XI2P d] [tx XSAN gb]
stub [tx XI3P d] [ty XI3P d] $X(azd3)
drop [t XSDO gb] $X(azd3) h
drop [t XSDN gb] $X(azd3) h
track $X(azd3) [tx XI3P d] [tx XSDN gb]

# drive row tracks: azi_b and cmpd_b over the p row, q and qb over the n row
stub [tx XI5P d] [ty XI5P d] 5.0
stub $sip_g $ypg 5.0
track 5.0 [tx XI5P d] $sip_g
stub [tx XI7P d] [ty XI7P d] 5.5
stub $scp_g $ypg 5.5
track 5.5 $scp_g [tx XI7P d]
stub [tx XQ2P d] [ty XQ2P d] 1.2
stub [tx XQ1N d] [ty XQ1N d] 1.2
stub $q_gate $ymid 1.2
track 1.2 [tx XQ2P d] $q_gate
stub $qb_gate $ymid 0.5
stub [tx XQ3N d] [ty XQ3N d] 0.5
stub [tx XQ4P d] [ty XQ4P d] 0.5
track 0.5 $qb_gate [tx XQ4P d]

# input pins on m3 pads along the bottom edge
set ypin -0.8
proc pinpad {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
foreach x [list $az_gate $cmp_gate $strb_gate] {
    stub $x $ymid $ypin
    pinpad $x $ypin
}
# az also runs under the pads on m3 and up the east side on m2 to the storage switches
vw m3 $az_gate $ypin -1.6 0.3
hw m3 -1.6 $az_gate 58.9 0.3
via2 58.9 -1.6
vw m2 58.9 -1.6 [ty XSG1 gt]
foreach n {XSIN XSCN} {
    vw m2 [tx $n d] [ty $n d] $ypin
    pinpad [tx $n d] $ypin
}

# supply risers outside the rings: vss up the left side into the OTA ring (the latch ring
# is strapped to it), vdd up both sides to the upper rails
set xl_vss -2.6; set xl_vdd -1.8; set xr_vdd 45.3
via1 $xl_vss $yvss
vw m2 $xl_vss $yvss $Ay1 0.4
via2 $xl_vss $Ay1
track $Ay1 $xl_vss $Ax1
vstack $Ax1 $Ay1
via1 $xl_vdd $yvdd
vw m2 $xl_vdd $yvdd $yAvdd 0.4
via2 $xl_vdd $yAvdd
track $yAvdd $xl_vdd 3.5
vstack 3.5 $yAvdd
via1 $xr_vdd $yvdd
vw m2 $xr_vdd $yvdd $yBvdd2 0.4
foreach y [list $yBvdd1 $yBvdd2] {
    via2 $xr_vdd $y
    track $y 41.5 $xr_vdd
    vstack 41.5 $y
}

# ---- one flat cell; ports on metal in the schematic's order, internal nets named too
flatten comparator
load comparator
proc name {net layer x y} {
    box values [f [expr {$x - 0.05}]]um [f [expr {$y - 0.05}]]um [f [expr {$x + 0.05}]]um [f [expr {$y + 0.05}]]um
    label $net c $layer
}
set i 0
foreach {net layer x y} [list \
        vdd metal1 0.0 $yvdd \
        vss metal1 0.0 $yvss \
        ina metal3 [tx XSIN d] $ypin \
        inb metal3 [tx XSCN d] $ypin \
        ib metal1 $bx(MB) $ybg \
        az metal3 $az_gate $ypin \
        cmp metal3 $cmp_gate $ypin \
        strb metal3 $strb_gate $ypin \
        q metal3 $q_gate 1.2] {
    name $net $layer $x $y
    port make [incr i]
}
foreach {net layer x y} [list \
        tail metal2 $xq 24.0 \
        d1 metal3 16.5 $U(d1) \
        inp metal3 17.0 $L(inp) \
        inn metal3 25.0 $U(inn) \
        out metal3 25.0 $U(out) \
        pts metal3 10.0 $ypts \
        g1 metal3 46.0 $B(ghi) \
        g2 metal3 46.0 $B(glo) \
        pref metal4 20.0 33.8 \
        p1 metal3 33.0 [xy p1 33.0] \
        p2 metal3 41.4 [xy p2 41.4] \
        x1 metal3 33.0 [xy x1 33.0] \
        x2 metal3 40.0 [xy x2 40.0] \
        ts metal3 $xb $B(ts) \
        o1 metal3 34.0 $B(lo) \
        o2 metal3 40.4 $B(lo) \
        strb_b metal3 30.0 $X(strb_b) \
        r_b metal3 31.5 $X(r_b) \
        s_b metal3 35.0 $X(s_b) \
        azd metal3 15.0 $X(azd) \
        azd3 metal3 15.0 $X(azd3) \
        azi_b metal3 16.0 5.0 \
        cmpd_b metal3 21.0 5.5 \
        qb metal3 29.0 0.5 \
        azd_b metal1 [tx XI1N d] [ty XI1N d] \
        az4 metal1 [tx XI4N d] [ty XI4N d] \
        azi metal1 [tx XI6N d] [ty XI6N d] \
        cmpd metal1 [tx XI8N d] [ty XI8N d] \
        nq metal1 [tx XQ2N d] [ty XQ2N d] \
        nqb metal1 [tx XQ4N d] [ty XQ4N d]] {
    name $net $layer $x $y
}

# signoff checks and extracts the GDS
cd $out
save comparator
gds write comparator.gds
quit -noprompt
