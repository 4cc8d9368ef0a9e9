hydrobridge-amp op-amp alone as a unity-gain follower driving 3 pF
.include ../cells/hb_bias.spice
.include lib/bias_design.inc

* klu, which solves the large sparse matrix of the rc-extracted op-amps several times faster
.option klu

* the op-amp with the bias block, whose two other outputs sink into diodes like the op-amp's own
.subckt unity_fixture inp inn out vdd vss
xbias vdd vss ib_amp ib_spare1 ib_spare2 hb_bias
* continuous mode, phases tied for phase 1
xamp inp inn out ib_amp vdd vss vss vdd vdd vss hb_opamp
xspare1 ib_spare1 ib_spare1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16
xspare2 ib_spare2 ib_spare2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16
.ends unity_fixture
xdut inp inn out vdd 0 unity_fixture
vdd vdd 0 dc {vdd}

* bridge common mode through the bridge's own 2.5 kohm
vcm cm 0 dc 0.5
rsource cm inp 2.5k

* 3 pF load, two kit mim units
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* tian probe between the output and the inverting input
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
op
.endc
.include lib/state_bias.inc
.control
echo "out_v = $&v(out)"

* from 0.1 hz, since the follower's open-loop pole lies near 15 hz at ss, -40 c, and the probe
* check wants the loop's phase near 0 at the first point
alter @vprobe[acmag] = 1
ac dec 20 0.1 1g
wrdata loop_unity_v.txt v(inn) v(out)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 1g
wrdata loop_unity_i.txt i(vprobe)
.endc
.end
