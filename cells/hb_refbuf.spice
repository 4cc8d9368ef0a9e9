.subckt hb_refbuf ref fb ibias vdd vss

* divider, 8 x 25 kohm for 9 ua at 1.8 v
xrtop1 vdd top1 vss sky130_fd_pr__res_high_po w=1.41 l=108
xrtop2 top1 top2 vss sky130_fd_pr__res_high_po w=1.41 l=108
xrtop3 top2 top3 vss sky130_fd_pr__res_high_po w=1.41 l=108
xrtop4 top3 mid vss sky130_fd_pr__res_high_po w=1.41 l=108
xrbot1 mid bot1 vss sky130_fd_pr__res_high_po w=1.41 l=108
xrbot2 bot1 bot2 vss sky130_fd_pr__res_high_po w=1.41 l=108
xrbot3 bot2 bot3 vss sky130_fd_pr__res_high_po w=1.41 l=108
xrbot4 bot3 vss vss sky130_fd_pr__res_high_po w=1.41 l=108

* bias diode, gm/id 12 at 10 ua
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, 26 diode fingers, 300 ua from the 11.5 ua that hb_bias gives at tt
* rb is about 1/gm of the pair, near 400 ohm, and the supply power sets the limit
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=520 l=1 nf=26 ad=75.4 as=75.4 pd=527.54 ps=527.54

* input pair, gm/id 18, about 2.7 ms a side at 150 ua
* l is kept at 0.5 because lvt loses gm/id quickly with length
xinp mirror mid tail vdd sky130_fd_pr__pfet_01v8_lvt w=3200 l=0.5 nf=160 ad=464 as=464 pd=3246.4 ps=3246.4
xinn ref fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=3200 l=0.5 nf=160 ad=464 as=464 pd=3246.4 ps=3246.4

* mirror load, gm/id 5.5, l 4 for 1/f
* the diode's vgs stays near 0.8 v while ref follows vdd/2, so the pair drains match only at the low supply.
* they are 7 mv apart at ss_cold, 70 mv at tt and 166 mv at ff_cold, and the pair's gds turns that into systematic offset on ref.
xmirin mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xmirout ref mirror vss vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32

* decoupling, 20 pf makes ref the dominant pole
xdecap ref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends hb_refbuf
