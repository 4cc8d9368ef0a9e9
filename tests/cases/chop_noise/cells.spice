* The cells of bench chop_noise
* hb_opamp, extracted by Magic
.subckt hb_opamp inp inn out ph1 ph1b ph2 ph2b ibias vdd vss
X0 fold1 gp1 common common sky130_fd_pr__pfet_01v8_lvt ad=3.77 pd=26.29 as=3.77 ps=26.29 w=26 l=2.5
X1 gp1 ph1 inp vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=4.35 ps=30.29 w=30 l=0.15
X2 fold1__3 vbn ns1 vss sky130_fd_pr__nfet_01v8 ad=2.552 pd=17.89 as=2.552 ps=17.89 w=17.6 l=8
X3 ns1 vss vss sky130_fd_pr__res_high_po_5p73 l=42.4
X4 first vcn cs1 vss sky130_fd_pr__nfet_01v8 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=5
X5 md1 mirror ls1 vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X6 vdd ls1 vss sky130_fd_pr__res_high_po_2p85 l=46.8
X7 fold2 gp2 common common sky130_fd_pr__pfet_01v8_lvt ad=3.77 pd=26.29 as=3.77 ps=26.29 w=26 l=2.5
X8 fold2 vbn ns2 vss sky130_fd_pr__nfet_01v8 ad=2.552 pd=17.89 as=2.552 ps=17.89 w=17.6 l=8
X9 md2 mirror ls2 vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
xfold fold1 fold2 cs1 cs2 ph1 ph2 vss hb_chop
R0 fold1 fold1__3 1.2
C0 fold1 vss 1.5e-13
.ends

* four switches of a chopper, phase 1 straight through and phase 2 crossed
.subckt hb_chop a b x y p q body
xa a p x body sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
xb b p y body sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
xc a q y body sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
xd b q x body sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends hb_chop
