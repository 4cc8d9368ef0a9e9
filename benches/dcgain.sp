hydrobridge-amp dc gain over full scale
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
let gain_ideal = 8 + 56*range64
let full_scale = 0.04 - 0.036*range64
let sweep_low = -full_scale
let sweep_step = full_scale/10
set full_scale = "$&full_scale" gain_ideal = "$&gain_ideal" sweep_low = "$&sweep_low"
save vout ref
dc vsig $&sweep_low $&full_scale $&sweep_step
let out = v(vout) - v(ref)
let last = length(out) - 1
let gain_meas = (out[last] - out[0])/(2*$full_scale)
let err_pct = 100*abs(gain_meas/$gain_ideal - 1)
let out_low_v = v(vout)[0]
let out_high_v = v(vout)[last]
echo "gain_meas = $&gain_meas"
echo "err_pct = $&err_pct"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
.endc
.end
