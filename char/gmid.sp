gm/Id characterisation of the channel's devices at tt, 25 C

* the kit's tt section, written by make gmid from PDK_ROOT
.include kit.spice

* nmos at vds 0.6 V, pmos at vsd 0.6 V
vg g 0 0.5
vd d 0 0.6
vs s 0 1.8
eg gp 0 s g 1
ed dp 0 s d 1
xn1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
xn4 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4
xn15 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=15
xp1 dp gp s s sky130_fd_pr__pfet_01v8 w=10 l=1
xp4 dp gp s s sky130_fd_pr__pfet_01v8 w=10 l=4
xl2 dp gp s s sky130_fd_pr__pfet_01v8_lvt w=10 l=2
xl4 dp gp s s sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xl8 dp gp s s sky130_fd_pr__pfet_01v8_lvt w=10 l=8

.control
set num_threads=1
save @m.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[gds] @m.xn4.msky130_fd_pr__nfet_01v8[gm] @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[gds] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xp1.msky130_fd_pr__pfet_01v8[gm] @m.xp1.msky130_fd_pr__pfet_01v8[id] @m.xp1.msky130_fd_pr__pfet_01v8[gds] @m.xp4.msky130_fd_pr__pfet_01v8[gm] @m.xp4.msky130_fd_pr__pfet_01v8[id] @m.xp4.msky130_fd_pr__pfet_01v8[gds] @m.xl2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xl4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xl8.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl8.msky130_fd_pr__pfet_01v8_lvt[gds]
dc vg 0.05 1.3 0.01
wrdata gmid.out @m.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[gds] @m.xn4.msky130_fd_pr__nfet_01v8[gm] @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[gds] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xp1.msky130_fd_pr__pfet_01v8[gm] @m.xp1.msky130_fd_pr__pfet_01v8[id] @m.xp1.msky130_fd_pr__pfet_01v8[gds] @m.xp4.msky130_fd_pr__pfet_01v8[gm] @m.xp4.msky130_fd_pr__pfet_01v8[id] @m.xp4.msky130_fd_pr__pfet_01v8[gds] @m.xl2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xl4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xl8.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl8.msky130_fd_pr__pfet_01v8_lvt[gds]
.endc
.end
