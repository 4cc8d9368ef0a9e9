hydrobridge-amp -3 dB bandwidth through the bridge
.include ../cells/hb_top.spice
.include lib/bridge.inc

* klu, which solves the large sparse matrix of the rc-extracted op-amps several times faster
.option klu
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top
.param acd=1

.control
set num_threads=1
op
.endc
.include lib/state.inc
.control
save vout ref
ac dec 40 100 100meg
let bw_gain = abs(v(vout) - v(ref))
.endc
.include lib/bandwidth.inc
.end
