.subckt hb_opamp inp inn out ibias vdd vss

* bias diode and the mirror into the nfet reference, gm/id 14.6, l 2 to hold the mirror ratios
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16
xnsrc vcn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16

* nfet reference, one sink unit at gm/id 11 with the same 0.25 v degeneration
* xrcn lifts the folding cascode gate 0.22 v above vbn, which sets the sink vds
xrcn vcn vbn vss sky130_fd_pr__res_high_po w=0.69 l=40
xnref vbn vbn sref vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsref sref vss vss sky130_fd_pr__res_high_po w=0.69 l=45

* tail cascode gate, quarter unit, 0.2 v below the diode
xprep prep prep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrpc prep vpc vss sky130_fd_pr__res_high_po w=0.69 l=152
xpcsink vpc vbn spc vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrspc spc vss vss sky130_fd_pr__res_high_po w=0.69 l=180

* mirror cascode gate from a scaled replica of the load, quarter unit
xrlrep vdd lrs vss sky130_fd_pr__res_high_po w=0.69 l=75.6
xlrep lrep lrep lrs vdd sky130_fd_pr__pfet_01v8_lvt w=3.33 l=1 nf=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xrcp lrep vcp vss sky130_fd_pr__res_high_po w=0.69 l=200
xcpsink vcp vbn scp vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrscp scp vss vss sky130_fd_pr__res_high_po w=0.69 l=180

* cascoded tail, 14 units for 150 uA at its low vds, gm/id 14.6
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1680 l=2 nf=42 ad=243.6 as=243.6 pd=1692.18 ps=1692.18
xcasc common vpc tail vdd sky130_fd_pr__pfet_01v8_lvt w=1680 l=2 nf=42 ad=243.6 as=243.6 pd=1692.18 ps=1692.18

* input pair, gm/id 13, 0.98 mS a side, 1560 um2 a side for flicker
* n-well on the common source
xin1a fold1 inp common common sky130_fd_pr__pfet_01v8_lvt w=312 l=2.5 nf=4 ad=45.24 as=45.24 pd=313.16 ps=313.16
xin1b fold1 inp common common sky130_fd_pr__pfet_01v8_lvt w=312 l=2.5 nf=4 ad=45.24 as=45.24 pd=313.16 ps=313.16
xin2a fold2 inn common common sky130_fd_pr__pfet_01v8_lvt w=312 l=2.5 nf=4 ad=45.24 as=45.24 pd=313.16 ps=313.16
xin2b fold2 inn common common sky130_fd_pr__pfet_01v8_lvt w=312 l=2.5 nf=4 ad=45.24 as=45.24 pd=313.16 ps=313.16

* folding sinks, 8.8 units, 101 uA at gm/id 10.8
* l 8 and 2.5k of degeneration cut the sinks' own flicker at the folds; the kit models no flicker in
* res_high_po, so the resistors add their thermal noise only
xsink1 fold1 vbn ns1 vss sky130_fd_pr__nfet_01v8 w=211.2 l=8 nf=6 ad=30.624 as=30.624 pd=212.94 ps=212.94
xsink2 fold2 vbn ns2 vss sky130_fd_pr__nfet_01v8 w=211.2 l=8 nf=6 ad=30.624 as=30.624 pd=212.94 ps=212.94
xrs1 ns1 vss vss sky130_fd_pr__res_high_po w=5.73 l=42.4
xrs2 ns2 vss vss sky130_fd_pr__res_high_po w=5.73 l=42.4

* folding cascodes, gm/id 18 at 26 uA
xcn1 first vcn fold1 vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcn2 mirror vcn fold2 vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* pfet cascode mirror, load gm/id 9, cascode gm/id 17
* 5.5k source degeneration cuts the loads' own flicker, so the loads can stay short and keep the mirror doublet above the crossover
* the resistors add thermal noise only, since the kit models no flicker in res_high_po
xrl1 vdd ls1 vss sky130_fd_pr__res_high_po w=2.85 l=46.8
xrl2 vdd ls2 vss sky130_fd_pr__res_high_po w=2.85 l=46.8
xld1 lc1 mirror ls1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xld2 lc2 mirror ls2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcp1 mirror vcp lc1 vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=8 ad=46.4 as=46.4 pd=322.32 ps=322.32
xcp2 first vcp lc2 vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=8 ad=46.4 as=46.4 pd=322.32 ps=322.32

* second stage, 100 uA, load 8 units
* xdrive runs at gm/id 8.7 so its gate, the folded output, sits near 0.8 v with room for the folding cascode
xdrive out first vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=2 nf=24 ad=139.2 as=139.2 pd=966.96 ps=966.96

* miller compensation, 18 pF and 2.6k nulling
* sized for oa1 at x64, a near-unity follower, when the bias runs high with low-corner passives
* gm2 is close to gm1, so without xrzero the right-half-plane zero lands at the crossover
* 2.6k against 1/gm2 of 1.15k puts the zero about 6 MHz into the left half plane at tt, and its lead
* holds the margin at ss, 85 c with low-corner passives, where the loop crosses highest
xrzero first zero vss sky130_fd_pr__res_high_po w=1.41 l=10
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

.ends hb_opamp
