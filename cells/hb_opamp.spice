.subckt hb_opamp inp inn out ibias ph1 ph1b ph2 ph2b vdd vss

* bias diode and the mirror into the nfet reference, gm/id 14.6, l 2 to hold the mirror ratios
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16
xnsrc vcn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16

* nfet reference, one sink unit at gm/id 14 with the same 0.25 v degeneration
* xrcn lifts the folding cascode gate 0.22 v above vbn, which sets the sink vds
xrcn vcn vbn vss sky130_fd_pr__res_high_po w=0.69 l=44
xnref vbn vbn sref vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsref sref vss vss sky130_fd_pr__res_high_po w=0.69 l=45

* tail cascode gate, quarter unit, 0.2 v below the diode
xprep prep prep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrpc prep vpc vss sky130_fd_pr__res_high_po w=0.69 l=152
xpcsink vpc vbn spc vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrspc spc vss vss sky130_fd_pr__res_high_po w=0.69 l=180

* mirror cascode gate from a scaled replica of the load, quarter unit
* xrcp's drop grows with heat as the cascodes' vsg falls; l 200 leaves the diode-side cascode
* 35 mv beyond vdsat at ff, 85 c and the loads 60 mv at ff, -40 c
xrlrep vdd lrs vss sky130_fd_pr__res_high_po w=0.69 l=75.6
xlrep lrep lrep lrs vdd sky130_fd_pr__pfet_01v8_lvt w=3.33 l=1 nf=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xrcp lrep vcp vss sky130_fd_pr__res_high_po w=0.69 l=200
xcpsink vcp vbn scp vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrscp scp vss vss sky130_fd_pr__res_high_po w=0.69 l=180

* cascoded tail, 14 units for 150 uA at its low vds, gm/id 14.6
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1680 l=2 nf=42 ad=243.6 as=243.6 pd=1692.18 ps=1692.18
xcasc common vpc tail vdd sky130_fd_pr__pfet_01v8_lvt w=1680 l=2 nf=42 ad=243.6 as=243.6 pd=1692.18 ps=1692.18

* input chopper, straight in phase 1 and crossed in phase 2
* 46 ohm at tt and 73 at ss_cold, small for its charge, which the tap resistance turns into offset
xsi1 gp1 ph1 inp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsi2 gp2 ph1 inn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsi3 gp2 ph2 inp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsi4 gp1 ph2 inn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* gate-node dummies on the complementary phases, source and drain tied
* they put charge of the opposite sign on gp1 and gp2 at each phase change, against the input
* switches' own, which the chopper would otherwise pump between the inputs into the tap resistance
* w 18 puts the nominal x8 offset nearest zero at tt (none: +102 uv, w 12: +30, w 24: -37)
xdi1 gp1 ph1b gp1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdi2 gp2 ph1b gp2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdi3 gp2 ph2b gp2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdi4 gp1 ph2b gp1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* input pair, gm/id 14, 1.05 mS a side, 1560 um2 a side for flicker
* n-well on the tail node, 0.19 to 0.71 v above the common source: the body effect lifts the pair's
* vsg by 45 to 150 mv, most at ff, 85 c, where the lvt threshold is least, so the pair keeps 260 mv
* beyond vdsat against the fold nodes there
xin1a fold1 gp1 common tail sky130_fd_pr__pfet_01v8_lvt w=312 l=2.5 nf=4 ad=45.24 as=45.24 pd=313.16 ps=313.16
xin1b fold1 gp1 common tail sky130_fd_pr__pfet_01v8_lvt w=312 l=2.5 nf=4 ad=45.24 as=45.24 pd=313.16 ps=313.16
xin2a fold2 gp2 common tail sky130_fd_pr__pfet_01v8_lvt w=312 l=2.5 nf=4 ad=45.24 as=45.24 pd=313.16 ps=313.16
xin2b fold2 gp2 common tail sky130_fd_pr__pfet_01v8_lvt w=312 l=2.5 nf=4 ad=45.24 as=45.24 pd=313.16 ps=313.16

* folding sinks, 10.8 units, 125 uA: the pair's 75 uA and 50 uA for the cascode
* w 520 at gm/id 14 keeps vdsat to 0.17 v at ff, 85 c, which lowers the fold nodes for the
* folding cascodes there while the sinks keep 88 mv beyond vdsat at every corner
* l 8 and 2k of degeneration cut the sinks' own flicker at the folds; the kit models no flicker in
* res_high_po, so the resistors add their thermal noise only
xsink1 fold1 vbn ns1 vss sky130_fd_pr__nfet_01v8 w=520 l=8 nf=20 ad=75.4 as=75.4 pd=525.8 ps=525.8
xsink2 fold2 vbn ns2 vss sky130_fd_pr__nfet_01v8 w=520 l=8 nf=20 ad=75.4 as=75.4 pd=525.8 ps=525.8
xrs1 ns1 vss vss sky130_fd_pr__res_high_po w=5.73 l=34
xrs2 ns2 vss vss sky130_fd_pr__res_high_po w=5.73 l=34

* fold chopper, between the fold nodes and the cascode sources
* 16 ohm at tt, 51 at ss 85 c with low-corner passives, under 5% of the cascodes' 1/gm at every corner
xsf1 fold1 ph1 cs1 vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xsf2 fold2 ph1 cs2 vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xsf3 fold1 ph2 cs2 vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xsf4 fold2 ph2 cs1 vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16

* folding cascodes, 400 um2 at 50 uA
* they sit outside the choppers, so their flicker reaches the input times g_fold/gm1, which the
* operating point puts at 1/109 at tt and 1/105 at ss 85 c with low-corner passives
xcn1 first vcn cs1 vss sky130_fd_pr__nfet_01v8 w=160 l=2.5 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
xcn2 mirror vcn cs2 vss sky130_fd_pr__nfet_01v8 w=160 l=2.5 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32

* pfet cascode mirror at 50 uA a side
* 2.9k of source degeneration cuts the loads' flicker in the continuous mode, and the wide loads
* lift the mirror node for the folding cascode at ss 85 c
* the resistors add thermal noise only, since the kit models no flicker in res_high_po
xrl1 vdd ls1 vss sky130_fd_pr__res_high_po w=2.85 l=24
xrl2 vdd ls2 vss sky130_fd_pr__res_high_po w=2.85 l=24
xld1 md1 mirror ls1 vdd sky130_fd_pr__pfet_01v8_lvt w=92 l=1 nf=4 ad=13.34 as=13.34 pd=93.16 ps=93.16
xld2 md2 mirror ls2 vdd sky130_fd_pr__pfet_01v8_lvt w=92 l=1 nf=4 ad=13.34 as=13.34 pd=93.16 ps=93.16

* mirror chopper, pfet because its nodes sit at 1.1 to 1.6 v
xsm1 md1 ph1b lc1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsm2 md2 ph1b lc2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsm3 md1 ph2b lc2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsm4 md2 ph2b lc1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* mirror cascodes, wide for their own flicker, which the choppers do not reach
* l 2 gives gm/gds above 100 at tt and twice the area, so their two sources, outside the mirror chopper,
* differ by 1.3 to 1.6 mv on average at tt with 0.35 mv one sigma, which the loads turn into part
* of the chopped residual offset
xcp1 mirror vcp lc1 vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=2 nf=12 ad=69.6 as=69.6 pd=483.48 ps=483.48
xcp2 first vcp lc2 vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=2 nf=12 ad=69.6 as=69.6 pd=483.48 ps=483.48

* second stage, 125 uA, load 10 units
* xdrive runs at gm/id 8.7 so its gate, the folded output, sits near 0.8 v with room for the folding cascode
xdrive out first vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=2 nf=30 ad=174 as=174 pd=1208.7 ps=1208.7

* miller compensation, 11 units of 1.8 pF and 2.1k nulling
* sized for oa1 at x64, a near-unity follower, when the bias runs high with low-corner passives
* gm2 is close to gm1, so without xrzero the right-half-plane zero lands at the crossover
* 2.1k against 1/gm2 puts the zero into the left half plane, and its lead
* holds the margin at ss, 85 c with low-corner passives, where the loop crosses highest
xrzero first zero vss sky130_fd_pr__res_high_po w=1.41 l=8
xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc7 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc9 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc10 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc11 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends hb_opamp
