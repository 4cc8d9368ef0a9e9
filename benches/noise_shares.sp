hydrobridge-amp noise shares of each block and device at 10 kHz
.include ../cells/hb_top.spice
.include lib/bridge.inc
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

.control
set num_threads=1
op
.endc
.include lib/state.inc
.control

* one frequency with per-device contributions, listed for benches/lib/noise_shares.py
noise v(vout,ref) vsig lin 1 10k 10k 1
setplot noise1
let en_10k_nv = 1e9*inoise_spectrum
echo "en_10k_nv = $&en_10k_nv"
print all > noise_devices.txt
.endc
.end
