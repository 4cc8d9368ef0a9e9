.subckt hb_top vinp vinn vout ref g64 chop clk vdd vss

* bias
xbias vdd vss ib_oa1 ib_oa2 ib_buf hb_bias

* chopper phases, held in phase 1 while chop is low
xclk clk chop ph1 ph1b ph2 ph2b vdd vss hb_clkgen

* input op-amps, oa1 drives the ladder centre, oa2 the output
xoa1 vinn fb1 v1 ib_oa1 ph1 ph1b ph2 ph2b vdd vss hb_opamp
xoa2 vinp fb2 vout ib_oa2 ph1 ph1b ph2 ph2b vdd vss hb_opamp

* gain ladder with kelvin-sensed range switches
xlad ref v1 vout fb1 fb2 g64 vdd vss hb_ladder

* reference buffer, sensed at the ladder's ref end
xbuf ref ref ib_buf vdd vss hb_refbuf

* wire loads, estimates until the channel is drawn
cw_v1 v1 vss 60f
cw_vout vout vss 80f
cw_ref ref vss 80f
cw_fb1 fb1 vss 15f
cw_fb2 fb2 vss 15f
cw_ib1 ib_oa1 vss 30f
cw_ib2 ib_oa2 vss 30f
cw_ib3 ib_buf vss 30f
cw_ph1 ph1 vss 100f
cw_ph1b ph1b vss 100f
cw_ph2 ph2 vss 100f
cw_ph2b ph2b vss 100f
.ends hb_top
