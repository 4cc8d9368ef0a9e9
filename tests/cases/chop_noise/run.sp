* run at tt, 1.8 V, 25 C
.temp 25
.param vdd=1.8
.include cells.spice
.subckt hb_top vinp vinn vout ref g64 chop clk vdd vss
xoa1 vinn fb1 v1 ph1 ph1b ph2 ph2b ib_oa1 vdd vss hb_opamp
rfb v1 fb1 10k
.ends hb_top
vdd vdd 0 dc {vdd}
vg64 g64drive 0 {vdd}
rg64 g64drive g64 10k
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top
.control
op
let x1 = 1
echo "done"
.endc
.end
