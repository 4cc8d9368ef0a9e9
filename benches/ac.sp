hydrobridge-amp -3 dB bandwidth through the bridge
.include ../cells/hb_top.spice
.include lib/bridge.inc
xdut vinp vinn vout ref g64 vdd 0 hb_top
.param acd=1

.control
set num_threads=1
op
.endc
.include lib/state.inc
.control
save vout ref
ac dec 40 100 100meg
let gain = abs(v(vout) - v(ref))
let gain_db = db(gain)
meas ac g_lf_db find gain_db at=100
let g_cut_db = g_lf_db - 3
meas ac f_cut when gain_db = g_cut_db fall=1
meas ac peak_db max gain_db
let bw_khz = f_cut/1000
let peaking_db = peak_db - g_lf_db
echo "bw_khz = $&bw_khz"
echo "peaking_db = $&peaking_db"
.endc
.end
