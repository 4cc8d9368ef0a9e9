hydrobridge-amp op-amp output stage, out against first, from a slow ramp on the x8 channel's load line
.include cells.inc
.include params.inc

xbias vdd 0 ib1 ib2 ib3 hb_bias
xdiode ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vdd vdd 0 dc {vdd}

* followers of the ramps with the inverting input shifted down to the bridge common mode, so that
* the input pair stays at 0.5 v while the output sweeps
xoa1 cm inn1 out1 ib1 vdd 0 0 vdd vdd 0 hb_opamp
xoa2 cm inn2 out2 ib2 vdd 0 0 vdd vdd 0 hb_opamp
vcm cm 0 dc 0.5
bs1 inn1 0 v = v(cm) + v(out1) - v(ramp1)
bs2 inn2 0 v = v(cm) + v(out2) - v(ramp2)

* the ladder's thevenin load on each output, its source following the other op-amp as in the
* channel at x8 with a differential input
bth1 th1 0 v = {th1_a} + {th1_b}*v(out1)
bth2 th2 0 v = {th2_a} + {th2_b}*v(out2)
rth1 out1 th1 {rth1} noisy=0
rth2 out2 th2 {rth2} noisy=0

* up to the top of each range, then a 200 us fall to the bottom, which the curves are read from
vramp1 ramp1 0 dc {vo1} pwl(0 {vo1} 20u {top1} 30u {top1} 230u {bottom1})
vramp2 ramp2 0 dc {vo2} pwl(0 {vo2} 20u {top2} 30u {top2} 230u {bottom2})

.control
set num_threads=1
tran 0.2u 230u 30u
wrdata curve.txt v(xoa1.first) v(out1) v(xoa2.first) v(out2)
echo "curve_done = 1"
.endc
.end
