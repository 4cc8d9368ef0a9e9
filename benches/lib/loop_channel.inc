* the channel of hb_top, rebuilt from its leaves with each loop opened at a probe
* the phase lines are ports, so that a deck can drive them from hb_clkgen or tie them for one phase
.subckt loop_channel vinp vinn vout ref g64 vdd vss oa1_inn fb1 oa2_inn fb2 buf_fb ph1 ph1b ph2 ph2b
xbias vdd vss ib_oa1 ib_oa2 ib_buf hb_bias
xoa1 vinn oa1_inn v1 ib_oa1 ph1 ph1b ph2 ph2b vdd vss hb_opamp
xoa2 vinp oa2_inn vout ib_oa2 ph1 ph1b ph2 ph2b vdd vss hb_opamp
xlad ref v1 vout fb1 fb2 g64 vdd vss hb_ladder
xbuf ref buf_fb ib_buf vdd vss hb_refbuf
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
.ends loop_channel
xdut vinp vinn vout ref g64 vdd 0 oa1_inn fb1 oa2_inn fb2 buf_fb ph1 ph1b ph2 ph2b loop_channel

* tian probes, a series voltage source and a shunt current source at each break
vprobe1 oa1_inn fb1 dc 0 ac 0
iprobe1 0 oa1_inn dc 0 ac 0
vprobe2 oa2_inn fb2 dc 0 ac 0
iprobe2 0 oa2_inn dc 0 ac 0
vprobe3 buf_fb ref dc 0 ac 0
iprobe3 0 buf_fb dc 0 ac 0

.control
set num_threads=1
op
.endc
.include state.inc
.control
echo "g64_pin_v = $&v(g64)"

* oa1: voltage run, then current run
alter @vprobe1[acmag] = 1
ac dec 20 10 1g
wrdata loop_oa1_v.txt v(oa1_inn) v(fb1)
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 20 10 1g
wrdata loop_oa1_i.txt i(vprobe1)
alter @iprobe1[acmag] = 0

* oa2
alter @vprobe2[acmag] = 1
ac dec 20 10 1g
wrdata loop_oa2_v.txt v(oa2_inn) v(fb2)
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 20 10 1g
wrdata loop_oa2_i.txt i(vprobe2)
alter @iprobe2[acmag] = 0

* reference buffer
alter @vprobe3[acmag] = 1
ac dec 20 10 1g
wrdata loop_buf_v.txt v(buf_fb) v(ref)
alter @vprobe3[acmag] = 0
alter @iprobe3[acmag] = 1
ac dec 20 10 1g
wrdata loop_buf_i.txt i(vprobe3)
.endc
