hydrobridge-amp transistor channel through the bridge, x64 noise and response, x8 response
.include cells.inc
.include bridge.inc
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top
.param acd=1

.control
set num_threads=1
op
noise v(vout,ref) vsig dec 10 10 1meg
setplot noise1
wrdata channel_noise_x64.txt inoise_spectrum
ac dec 40 100 100meg
let gain = v(vout) - v(ref)
wrdata channel_ac_x64.txt gain
alterparam g64=0
reset
op
ac dec 40 100 100meg
let gain = v(vout) - v(ref)
wrdata channel_ac_x8.txt gain
echo "channel_done = 1"
.endc
.end
