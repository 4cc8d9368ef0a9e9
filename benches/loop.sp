hydrobridge-amp loop gains of oa1, oa2 and the reference buffer
.include lib/bridge.inc

* phases from hb_clkgen, held in phase 1 by the chop pin as in hb_top
xclk clk chop ph1 ph1b ph2 ph2b vdd 0 hb_clkgen

.include lib/loop_channel.inc

* klu, which solves the large sparse matrix of the rc-extracted op-amps several times faster
.option klu
.end
