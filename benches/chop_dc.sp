hydrobridge-amp chopped mode at plus and minus full scale, then at zero input
.include ../cells/hb_top.spice
.include lib/bridge.inc

xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

* full supply at t = 0, chop raised at once and the clock running from 20 ns
* the input starts at +full scale, steps to -full scale at 20 us and to zero at 40 us
.param vdd_start=1 chop=1 clk_start=20n
.param full_scale={0.04 - 0.036*g64}
.param step0={full_scale} tstep1={clk_start + 20u} step1={-full_scale} tstep2={clk_start + 40u} step2=0
.csparam full_scale={full_scale}
.csparam gain_ideal={8 + 56*g64}
.csparam t0={clk_start}
.include lib/state_save.inc
.save v(vout) vdd#branch

.control
set num_threads=1
let t_end = t0 + 60u
tran 2n $&t_end
.endc
.include lib/state.inc
.control

* each level averaged over ten chop periods from a rising clock edge, 10 us after its step
let out = v(vout) - v(ref)
let t_pos = t0 + 10u
let t_pos_end = t0 + 20u
let t_neg = t0 + 30u
let t_neg_end = t0 + 40u
let t_zero = t0 + 50u
meas tran out_pos avg out from=$&t_pos to=$&t_pos_end
meas tran out_neg avg out from=$&t_neg to=$&t_neg_end
meas tran idd_avg avg vdd#branch from=$&t_zero to=$&t_end
meas tran vdd_avg avg v(vdd) from=$&t_zero to=$&t_end
let gain = (out_pos - out_neg)/(2*full_scale)
let gain_err_pct = 100*abs(gain/gain_ideal - 1)
let p_mw = -1000*idd_avg*vdd_avg
echo "gain = $&gain"
echo "gain_err_pct = $&gain_err_pct"
echo "p_mw = $&p_mw"
.endc
.end
