hydrobridge-amp offset and dc common-mode rejection
.include ../cells/hb_top.spice
.include lib/bridge.inc

* klu, which solves the large sparse matrix of the rc-extracted op-amps several times faster
.option klu
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

* common mode moved 50 mV down, then 50 mV up, through the bridge excitation
.control
set num_threads=1
alterparam dcm = -0.05
reset
op
.endc
.include lib/state.inc
.control
let step_out = v(vout) - v(ref)
let step_in1 = v(vinn) - v(xdut.fb1)
let step_v1 = v(xdut.v1)
set low_plot = $curplot
alterparam dcm = 0.05
reset
op
.endc
.include lib/state.inc
.control
let step_out = v(vout) - v(ref)
let step_in1 = v(vinn) - v(xdut.fb1)
let step_v1 = v(xdut.v1)
set high_plot = $curplot

* offset at zero input and nominal common mode, referred to the ref pin
alterparam dcm = 0
reset
op
.endc
.include lib/state.inc
.control
let range64 = v(g64) gt v(vdd)/2
let gain_ideal = 8 + 56*range64
let vos_signed_mv = 1000*(v(vout) - v(ref))/gain_ideal
let vos_mv = abs(vos_signed_mv)
echo "vos_mv = $&vos_mv"
echo "vos_signed_mv = $&vos_signed_mv"

* differences taken across the two plots at full precision, since six printed digits can round a tiny step to zero
let acm = abs({$high_plot}.step_out - {$low_plot}.step_out)/0.1
let cmrr_db = 20*log10(gain_ideal/max(acm, 1e-12))
echo "acm = $&acm"
echo "cmrr_db = $&cmrr_db"

* oa1's loaded gain, from its output and input moves over the same step
let oa1_out_step = abs({$high_plot}.step_v1 - {$low_plot}.step_v1)
let oa1_in_step = abs({$high_plot}.step_in1 - {$low_plot}.step_in1)
let a1_loaded_db = 20*log10(oa1_out_step/max(oa1_in_step, 1e-15))
echo "a1_loaded_db = $&a1_loaded_db"
.endc
.end
