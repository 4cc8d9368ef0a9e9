hydrobridge-amp 1 kHz full-scale bridge signal through the channel
.include ../cells/hb_top.spice
.include lib/bridge.inc
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top
.include lib/state_save.inc

.save v(vout) v(g64)

.control
set num_threads=1
op
let range64 = v(g64) gt v(vdd)/2
let gain_ideal = 8 + 56*range64
let full_scale = 0.04 - 0.036*range64
set full_scale = "$&full_scale" gain_ideal = "$&gain_ideal"
alterparam va = $full_scale
reset
tran 1u 2.5m
.endc
.include lib/state.inc
.control

* gain from the swing of the last two periods
let out = v(vout) - v(ref)
meas tran swing_pp pp out from=0.5m to=2.5m
meas tran out_max max v(vout) from=0.5m to=2.5m
meas tran out_min min v(vout) from=0.5m to=2.5m
let gain = swing_pp/(2*$full_scale)
let gain_err_pct = 100*abs(gain/$gain_ideal - 1)
echo "gain = $&gain"
echo "gain_err_pct = $&gain_err_pct"
echo "out_max_v = $&out_max"
echo "out_min_v = $&out_min"
.endc
.end
