.subckt hb_opamp inp inn out ibias vdd vss

* bias diode, one unit, gm/id 14
* ibias is taken 22k below the diode and drives the cascode gate, so the cascode tracks the diode and leaves the tail about 0.19 V
xdiode vbias vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrcasc vbias ibias vss sky130_fd_pr__res_high_po w=0.69 l=46

* cascoded tail, 15 units for 130 uA at 0.19 V, gm/id 14
xtail tail vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=750 l=1 nf=15 ad=116 as=116 pd=804.64 ps=804.64
xcasc common ibias tail vdd sky130_fd_pr__pfet_01v8_lvt w=750 l=1 nf=15 ad=116 as=116 pd=804.64 ps=804.64

* input pair, gm/id 12, 0.8 mS a side, 1560 um2 a side for 1/f
* n-well on the common source
xin1a first inp common common sky130_fd_pr__pfet_01v8_lvt w=260 l=3 nf=4 ad=37.7 as=37.7 pd=261.16 ps=261.16
xin1b first inp common common sky130_fd_pr__pfet_01v8_lvt w=260 l=3 nf=4 ad=37.7 as=37.7 pd=261.16 ps=261.16
xin2a mirror inn common common sky130_fd_pr__pfet_01v8_lvt w=260 l=3 nf=4 ad=37.7 as=37.7 pd=261.16 ps=261.16
xin2b mirror inn common common sky130_fd_pr__pfet_01v8_lvt w=260 l=3 nf=4 ad=37.7 as=37.7 pd=261.16 ps=261.16

* mirror load, gm/id 14, l 15 for 1/f
* the 1.5k source resistors take 0.1 V and give less mirror noise than a strong-inversion mirror that fits the same headroom under the pair
xmirin mirror mirror srcin vss sky130_fd_pr__nfet_01v8 w=480 l=15 nf=12 ad=69.6 as=69.6 pd=483.48 ps=483.48
xmirout first mirror srcout vss sky130_fd_pr__nfet_01v8 w=480 l=15 nf=12 ad=69.6 as=69.6 pd=483.48 ps=483.48
xrdegin srcin vss vss sky130_fd_pr__res_high_po w=5.73 l=25
xrdegout srcout vss vss sky130_fd_pr__res_high_po w=5.73 l=25

* second stage, gm/id 10, 1.6 mS
* drive width puts the first-stage output at the mirror voltage, which sets the systematic cmrr
xdrive out first vss vss sky130_fd_pr__nfet_01v8 w=34 l=1 nf=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
xload out vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=650 l=1 nf=13 ad=101.5 as=101.5 pd=704.06 ps=704.06

* miller compensation, 5.5 pF for 10 MHz above the mirror doublet, 1.4k nulling
xrzero first zero vss sky130_fd_pr__res_high_po w=1.41 l=5
xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcc2 zero out sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcc3 zero out sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcc4 zero out sky130_fd_pr__cap_mim_m3_1 w=26 l=26

.ends hb_opamp
