.subckt hb_bias vdd vss ib_oa1 ib_oa2 ib_buf

* pmos mirror, gm/id 8 at 5.7 ua, l 8 for ro
xp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16

* beta multiplier 1:8, weak inversion (gm/id 21 and 24)
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xn2 dn vn vs vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=32 ad=27.84 as=27.84 pd=201.28 ps=201.28

* cascode on xn2, gm/id 22
* it holds the drain of xn2 near 0.3 v, so the supply no longer reaches the core through dibl of the l 1 device.
xn3 vp vc dn vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16

* 12.4 kohm, n ut ln(8) across it, 71 mv at tt with n about 1.33
* the current is ptat over the res_high_po resistance, so it spreads unevenly over the corners, from 8.5 ua at ss_cold to 15.8 ua at ss_hot_passives_low (11.5 ua at tt).
xr1 vs vss vss sky130_fd_pr__res_high_po w=1 l=37

* output reference, two pmos units
xp3 vg vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xp4 vg vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16

* mirror mains gm/id 9 at l 4, cascodes gm/id 14
xc0 vg vc d0 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm0 d0 vg vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias, gm/id 4 diode, mains at vds 0.27 v
xp5 vc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xb1 vc vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
xo1 ib_oa1 vc d1 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1 d1 vg vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo2 ib_oa2 vc d2 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 d2 vg vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo3 ib_buf vc d3 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3 d3 vg vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up, weak pull-up of 0.6 ua
* xsn senses vc, not vn, because the injected current lifts vn on its own and would stop the start-up before xn3 conducts.
xsp1 sp vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 su vss sp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn su vc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu vp su vn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
