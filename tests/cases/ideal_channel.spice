* ideal stand-in for hb_top with known figures, for the tests of the benches' own arithmetic
* gain 7.92 at x8 (1% low) and 63.04 at x64 (1.5% low), 0.5 mV input offset, common-mode gain 0.01,
* oa1's loaded gain 1e4, ref 10 mV below vdd/2, 1.07 mA from vdd (1 mA in rload, 70 uA in the stand-in devices)
.subckt hb_top vinp vinn vout ref g64 chop clk vdd vss
xbias vdd vss hb_bias_standin
xoa1 vdd vss hb_opamp_standin
xoa2 vdd vss hb_opamp_standin
bref ref vss v = v(vdd)/2 - 0.01
bv1 v1 vss v = v(vinn)
bfb1 fb1 vss v = v(vinn) - v(v1)/10000
bfb2 fb2 vss v = v(vinp)
bout vout vss v = v(ref) + (v(g64) > v(vdd)/2 ? 63.04 : 7.92)*(v(vinp) - v(vinn) + 0.5m) + 0.01*((v(vinp) + v(vinn))/2 - 0.5)
rload vdd vss 1.8k
.ends hb_top

* bias outputs of exactly 10 uA on the devices that the benches probe, start-up device off
.subckt hb_bias_standin vdd vss
i1 vdd d1 10u
i2 vdd d2 10u
i3 vdd d3 10u
xo1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu d1 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hb_bias_standin

* the signal-path devices whose headroom the headroom bench prints, as diodes sharing 10 uA a polarity
.subckt hb_opamp_standin vdd vss
ip pd vss 10u
in vdd nd 10u
xtail pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasc pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin1a pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin1b pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin2a pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin2b pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xld1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xld2 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcp1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcp2 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink2 nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcn1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcn2 nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends hb_opamp_standin
