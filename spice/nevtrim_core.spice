* nevtrim core: the decision core (bias, difference stage, rectifier, two comparators and the
* phase drivers) and the trim dac. Leaf cells come from xschem/; the search logic sits outside.

* phase drivers. h[i] is high in half-phases i and i+1, so half-phase i is h[i] & ~h[i+1].
* A drive that shares a node with the drive before it starts on a copy of its own h delayed by
* one clkdlybuf4s50_1 (the kit's slowest delay cell for its eight transistors) and ends on the
* undelayed h of the next half-phase through a single nor gate: it rises about one delay cell
* after the drive before it has fallen. One delay serves every drive that starts at that edge,
* five in all. Every transistor here is simulated in each bench of the decision core, so the
* drivers use the fewest cells that keep this order.
* cmp_d stays on through each strobe: opening the input tg then would kick the ota output.
.subckt phases vdd vss h0 h1 h2 h3 h4 h5 h6 h7 sgn_b q_sign sign_frame
+ sws sws_b swc swc_b rstb rstb_b trkb trkb_b rrb rrb_b rdb rdb_b rsta rsta_b trka trka_b rra rra_b
+ rda rda_b az_s cmp_s az_d strb_d slb slb_b sla sla_b cmp_d

* delayed copies of the h that start a hand-over (h0: Cb reset, h1: Cb track and rd_b reset,
* h2: Cb read, h5: Ca track, rd_a reset and the comparator's compare input, h6: Ca read),
* inverted where a nor takes them
xhd0 h0 vss vss vdd vdd hd0 sky130_fd_sc_hd__clkdlybuf4s50_1
xhd1 h1 vss vss vdd vdd hd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xhd2 h2 vss vss vdd vdd hd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xhd5 h5 vss vss vdd vdd hd5 sky130_fd_sc_hd__clkdlybuf4s50_1
xhd6 h6 vss vss vdd vdd hd6 sky130_fd_sc_hd__clkdlybuf4s50_1
xhn0 hd0 vss vss vdd vdd hn0 sky130_fd_sc_hd__inv_1
xhn1 hd1 vss vss vdd vdd hn1 sky130_fd_sc_hd__inv_1
xhn5 hd5 vss vss vdd vdd hn5 sky130_fd_sc_hd__inv_1
xh4n h4 vss vss vdd vdd h4n sky130_fd_sc_hd__inv_1

* swap: sgn_b in ph1, crossed in ph2 hi, straight in ph2 lo, then the new sign. Each hold
* capacitor's reset half-phase is the one in which the swap takes its orientation, so the stage
* has swung before either track window opens. The sign term starts with ph2 lo (h3), so the
* hand-over from d3 at the ph3 edge can't glitch while the old sign is straight.
xd3 h3 h4n vss vss vdd vdd d3 sky130_fd_sc_hd__and2_1
xh346 h3 h4 h6 vss vss vdd vdd h346 sky130_fd_sc_hd__or3_1
xsel h0 sgn_b h346 q_sign d3 vss vss vdd vdd straight sky130_fd_sc_hd__a221o_1
xnsel straight vss vss vdd vdd crossed sky130_fd_sc_hd__inv_1
* each side rises only once the other is low and has been low through a delay cell, so a select
* that changes twice within a few ns (the sign resolving after the ph3 edge) can't make the
* straight and crossed switches overlap. The delay cell takes the other side's complement, so
* that the lock waits on its rising edge, the slower of the two (0.9 against 0.7 ns at ss_cold).
* nor3_1 drives the two 2 um nfets of its side directly.
xns crossed swc swc_d vss vss vdd vdd sws sky130_fd_sc_hd__nor3_1
xnc straight sws sws_d vss vss vdd vdd swc sky130_fd_sc_hd__nor3_1
xis sws vss vss vdd vdd sws_b sky130_fd_sc_hd__inv_1
xic swc vss vss vdd vdd swc_b sky130_fd_sc_hd__inv_1
xds sws_b vss vss vdd vdd sws_bd sky130_fd_sc_hd__clkdlybuf4s50_1
xdc swc_b vss vss vdd vdd swc_bd sky130_fd_sc_hd__clkdlybuf4s50_1
xdsn sws_bd vss vss vdd vdd sws_d sky130_fd_sc_hd__inv_1
xdcn swc_bd vss vss vdd vdd swc_d sky130_fd_sc_hd__inv_1

* hold capacitors: cb reset, track, rd_b reset, read; the same for ca. Each nor ends its drive
* on the h that starts the next half-phase, one gate after the clock's flop. cb's and ca's
* drives are the same cells into the same loads, so that the charge their switches leave on the
* held samples is alike: a track drive is a nor3_1 (cb's third input is the sign frame, ca's is
* tied low) with an inv_2, a read node's reset a nor2_1 with an inv_1. ca's reset follows its
* read by 50 ns, so it starts undelayed. In the sign frame cb does not track: its orientation
* is not known yet, and a wrong one would put rd_b 100 mV below vr.
xrstb h1 hn0 vss vss vdd vdd rstb sky130_fd_sc_hd__nor2_1
xrrb h2 hn1 vss vss vdd vdd rrb sky130_fd_sc_hd__nor2_1
xtrkb h2 hn1 sign_frame vss vss vdd vdd trkb sky130_fd_sc_hd__nor3_1
* reads, mirrored: Cb in halves 2 to 6 from hd2, Ca in halves 6 to 2 from hd6, each with a
* nor3 and a nor2, so that each read node still holds its capacitor when its comparator
* switch opens. Ca stays read into the next frame (off while the ring idles).
xrdbn hd2 h4 h6 vss vss vdd vdd rdbn sky130_fd_sc_hd__nor3_1
xrdb h7 rdbn vss vss vdd vdd rdb sky130_fd_sc_hd__nor2_1
xrsta h5 h4n vss vss vdd vdd rsta sky130_fd_sc_hd__nor2_1
xtrka h6 hn5 vss vss vss vdd vdd trka sky130_fd_sc_hd__nor3_1
xrra h6 hn5 vss vss vdd vdd rra sky130_fd_sc_hd__nor2_1
xrdan hd6 h0 h2 vss vss vdd vdd rdan sky130_fd_sc_hd__nor3_1
xrda h3 rdan vss vss vdd vdd rda sky130_fd_sc_hd__nor2_1
* complements: inv_2 where the tg's pmos gates are 2 x 8 um (track), inv_1 for 2 x 4 um or less
xirstb rstb vss vss vdd vdd rstb_b sky130_fd_sc_hd__inv_1
xitrkb trkb vss vss vdd vdd trkb_b sky130_fd_sc_hd__inv_2
xirrb rrb vss vss vdd vdd rrb_b sky130_fd_sc_hd__inv_1
xirdb rdb vss vss vdd vdd rdb_b sky130_fd_sc_hd__inv_1
xirsta rsta vss vss vdd vdd rsta_b sky130_fd_sc_hd__inv_1
xitrka trka vss vss vdd vdd trka_b sky130_fd_sc_hd__inv_2
xirra rra vss vss vdd vdd rra_b sky130_fd_sc_hd__inv_1
xirda rda vss vss vdd vdd rda_b sky130_fd_sc_hd__inv_1

* sign comparator: az in ph1 and ph2 hi, compare in ph2 lo and ph3 hi, strobe at ph3 (with rsta)
xazs h0 h1 vss vss vdd vdd az_s sky130_fd_sc_hd__or2_1
xcmps h3 vss vss vdd vdd cmp_s sky130_fd_sc_hd__buf_1

* decision comparator: both inputs on rdc, which slb joins to rd_b (halves 2 to 5) and sla to
* rd_a (halves 6 to 1), each through a nor from its read drive's complement, so after its read,
* and off at the other read node's edge. The comparator's own switches move only while rdc sits
* on a read node that is no longer needed, which takes up their charge: az_d (halves 1 to 4)
* starts on rd_a of the frame before and ends on rd_b once its feedback switch has stored it;
* cmp_d (halves 5 to 0) starts on hd5, after that feedback switch has opened. Strobe at h7.
xazdn h1 h3 vss vss vdd vdd azdn sky130_fd_sc_hd__nor2_1
xazd h5 azdn vss vss vdd vdd az_d sky130_fd_sc_hd__nor2_1
xcmpn hd5 h7 vss vss vdd vdd cmpn sky130_fd_sc_hd__nor2_1
xcmpd h1 cmpn vss vss vdd vdd cmp_d sky130_fd_sc_hd__nor2_1
xslb h6 rdb_b vss vss vdd vdd slb sky130_fd_sc_hd__nor2_1
xsla h2 rda_b vss vss vdd vdd sla sky130_fd_sc_hd__nor2_1
xislb slb vss vss vdd vdd slb_b sky130_fd_sc_hd__inv_1
xisla sla vss vss vdd vdd sla_b sky130_fd_sc_hd__inv_1
xstrbd h0 h7 vss vss vdd vdd strb_d sky130_fd_sc_hd__and2b_1
.ends phases

* decision core, without the dac
.subckt nevtrim_decision vdd vss f t h0 h1 h2 h3 h4 h5 h6 h7 sgn_b sign_frame q_sign q_dec
xbias vdd vss ib_sgn ib_dec ib_dif vcm vr bias
xstage vdd vss inp inn vop vom vcm ib_dif diffstage
xrect vdd vss f t inp inn vop vom vr rd_b rd_a sws sws_b swc swc_b rstb rstb_b trkb trkb_b
+ rdb rdb_b rrb rrb_b rsta rsta_b trka trka_b rda rda_b rra rra_b rdc slb slb_b sla sla_b rectifier
xsign vdd vss vop vop ib_sgn az_s cmp_s rsta q_sign comparator
xdec vdd vss rdc rdc ib_dec az_d cmp_d strb_d q_dec comparator
xphases vdd vss h0 h1 h2 h3 h4 h5 h6 h7 sgn_b q_sign sign_frame
+ sws sws_b swc swc_b rstb rstb_b trkb trkb_b rrb rrb_b rdb rdb_b rsta rsta_b trka trka_b rra rra_b
+ rda rda_b az_s cmp_s az_d strb_d slb slb_b sla sla_b cmp_d phases

* wire load estimates between blocks (the rectifier carries those of vop, vom, inp and inn)
cw_vcm vcm vss 10f
cw_vr vr vss 20f
.ends nevtrim_decision

* whole core
.subckt nevtrim_core vdd vss f t trim code4 code3 code2 code1 code0 h0 h1 h2 h3 h4 h5 h6 h7
+ sgn_b sign_frame q_sign q_dec
xdecision vdd vss f t h0 h1 h2 h3 h4 h5 h6 h7 sgn_b sign_frame q_sign q_dec nevtrim_decision
xdac vdd vss code4 code3 code2 code1 code0 trim dac
cw_trim trim vss 10f
.ends nevtrim_core
