hydrobridge-amp input-referred noise at 10 kHz
.include ../cells/hb_top.spice
.include lib/bridge.inc
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

.control
set num_threads=1
op
.endc
.include lib/state.inc
.control
echo "g64_pin_v = $&v(g64)"

* one frequency, referred to vinp - vinn
noise v(vout,ref) vsig lin 1 10k 10k 1
setplot noise1
let en_10k_nv = 1e9*inoise_spectrum
echo "en_10k_nv = $&en_10k_nv"
let gain_10k = onoise_spectrum/inoise_spectrum
echo "gain_10k = $&gain_10k"
.endc
.end
