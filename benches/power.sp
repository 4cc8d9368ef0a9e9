hydrobridge-amp idle supply power from a transient
.include ../cells/hb_top.spice
.include lib/bridge.inc
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top
.include lib/state_save.inc

.save vdd#branch

.control
set num_threads=1
tran 50n 60u
.endc
.include lib/state.inc
.control
meas tran idd_avg avg vdd#branch from=40u to=60u
meas tran vdd_avg avg v(vdd) from=40u to=60u
let p_mw = -1000*idd_avg*vdd_avg
let idd_ua = -1e6*idd_avg
echo "p_mw = $&p_mw"
echo "idd_ua = $&idd_ua"
.endc
.end
