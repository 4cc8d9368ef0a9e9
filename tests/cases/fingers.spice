* small extraction for the finger merge test: three fingers of one device, one with its drain and
* source swapped, a device of another length on the same nets, a switch on another gate, and wiring
* hb_opamp, extracted by Magic
.subckt hb_opamp inp inn out ibias ph1 ph1b ph2 ph2b vdd vss
X0 fold1 gp1 common common sky130_fd_pr__pfet_01v8_lvt ad=3.77 pd=26.29 as=7.54 ps=52.58 w=26 l=2.5
X1 common gp1 fold1 common sky130_fd_pr__pfet_01v8_lvt ad=3.77 pd=26.29 as=3.77 ps=26.29 w=26 l=2.5
X2 fold1 gp1 common common sky130_fd_pr__pfet_01v8_lvt ad=3.77 pd=26.29 as=3.77 ps=26.29 w=26 l=2.5
X3 fold1 gp1 common common sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X4 gp1 ph1 inp vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=0.15
X5 gp1 ph2 inn vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=0.15
X6 zero out sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 fold1 vss 12.5f
Cw1 gp1 ph1 0.8f
Rtie0 inp inp 1m
.ends hb_opamp
