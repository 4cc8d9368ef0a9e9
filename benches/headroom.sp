hydrobridge-amp op-amp headroom at both ends of full scale
.include ../cells/hb_top.spice
.include lib/bridge.inc

* klu, which solves the large sparse matrix of the rc-extracted op-amps several times faster
.option klu
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

.control
set num_threads=1
op
.endc
.include lib/state.inc
.control

* range from the pin: x64 takes 4 mV full scale, x8 40 mV
let range64 = v(g64) gt v(vdd)/2
let full_scale = 0.04 - 0.036*range64
let sweep_low = -full_scale
let sweep_step = full_scale/10
let sweep_back = -sweep_step
set full_scale = "$&full_scale" sweep_low = "$&sweep_low" sweep_back = "$&sweep_back"

* the device listing reads the sweep's last point, so sweep up for +full scale and back down for -full scale
save vout ref
dc vsig $sweep_low $full_scale $&sweep_step
.endc
.include lib/headroom.inc
.control
echo "headroom_pos_oa1_mv = $&headroom_oa1_mv"
echo "headroom_pos_oa2_mv = $&headroom_oa2_mv"
dc vsig $full_scale $sweep_low $sweep_back
.endc
.include lib/headroom.inc
.control
echo "headroom_neg_oa1_mv = $&headroom_oa1_mv"
echo "headroom_neg_oa2_mv = $&headroom_oa2_mv"
.endc
.end
