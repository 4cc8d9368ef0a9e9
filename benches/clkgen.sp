hydrobridge-amp chopper phase generator into the switch gates of two op-amps
.include ../cells/hb_clkgen.spice

* switch gates of both op-amps on the four phase lines, channels at their operating voltages
.subckt switch_load ph1 ph1b ph2 ph2b vdd input fold mirror
xoa1in1a input ph1 input 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xoa1in1b input ph1 input 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xoa1fold1a fold ph1 fold 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoa1fold1b fold ph1 fold 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoa1mir1a mirror ph1b mirror vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16
xoa1mir1b mirror ph1b mirror vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16
xoa1in2a input ph2 input 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xoa1in2b input ph2 input 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xoa1fold2a fold ph2 fold 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoa1fold2b fold ph2 fold 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoa1mir2a mirror ph2b mirror vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16
xoa1mir2b mirror ph2b mirror vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16
xoa2in1a input ph1 input 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xoa2in1b input ph1 input 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xoa2fold1a fold ph1 fold 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoa2fold1b fold ph1 fold 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoa2mir1a mirror ph1b mirror vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16
xoa2mir1b mirror ph1b mirror vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16
xoa2in2a input ph2 input 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xoa2in2b input ph2 input 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xoa2fold2a fold ph2 fold 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoa2fold2b fold ph2 fold 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoa2mir2a mirror ph2b mirror vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16
xoa2mir2b mirror ph2b mirror vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16

* wire estimate for the phase bundle to both op-amps
cwire1 ph1 0 80f
cwire1b ph1b 0 80f
cwire2 ph2 0 80f
cwire2b ph2b 0 80f
.ends switch_load

* supply ramps, a separate one for the second copy so that each supply current is its own
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vddstart vddstart 0 dc {vdd} pwl(0 0 2u {vdd})

* clk at 2 MHz and 40% duty through the source's 1 kohm
vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n 199n 500n)
rclk clk_source clk 1k

* chop low through the ramp, raised between clk edges, dropped in phase 2 at 14.85 us
vchop chop_source 0 pwl(0 0 4.35u 0 4.351u {vdd} 14.85u {vdd} 14.851u 0)
rchop chop_source chop 10k

* the mirror channel ramps with the supply so that the switches' wells never forward-bias
vinput input 0 0.5
vfold fold 0 0.4
vmirror mirror 0 pwl(0 0 2u {vdd - 0.5})

xdut clk chop ph1 ph1b ph2 ph2b vdd 0 hb_clkgen
xload ph1 ph1b ph2 ph2b vdd input fold mirror switch_load

* second copy with chop strapped high from power-up, clk shared
rchopstart vddstart start_chop 10k
xstart clk start_chop start_ph1 start_ph1b start_ph2 start_ph2b vddstart 0 hb_clkgen
xstartload start_ph1 start_ph1b start_ph2 start_ph2b vddstart input fold mirror switch_load

* trapezoidal integration rings in the switch gates' currents after each edge, so gear is used
.option method=gear
.save v(vdd) v(clk) v(chop) v(ph1) v(ph1b) v(ph2) v(ph2b) vdd#branch
.save v(vddstart) v(start_ph1) v(start_ph1b) v(start_ph2) v(start_ph2b)

.control
set num_threads=1
tran 0.1n 18u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clkgen_phases.txt v(vdd) v(clk) v(chop) v(ph1) v(ph1b) v(ph2) v(ph2b) vdd#branch v(vddstart) v(start_ph1) v(start_ph1b) v(start_ph2) v(start_ph2b)
.endc
.end
