hydrobridge-amp chopped mode at zero input, residual offset and ripple
.include ../cells/hb_top.spice
.include lib/bridge.inc

xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

* full supply at t = 0, chop raised at once and the clock running from 20 ns
* the transient's own operating point is then the continuous one, with phase 1 held
.param vdd_start=1 chop=1 clk_start=20n
.csparam t_avg={clk_start + 10u}
.csparam t_end={clk_start + 20u}
.csparam range64={g64}
.include lib/state_save.inc
.save v(vout)

.control
set num_threads=1
tran 2n $&t_end
.endc
.include lib/state.inc
.control

* period averages from rising clock edges, ten chop periods after 10 us of settling
let gain_ideal = 8 + 56*range64
let out = v(vout) - v(ref)
meas tran out_avg avg out from=$&t_avg to=$&t_end
let t_last = t_end - 1u
meas tran ripple pp v(vout) from=$&t_last to=$&t_end
let vos_signed_uv = 1e6*out_avg/gain_ideal
let vos_uv = abs(vos_signed_uv)
let ripple_mv = 1000*ripple
echo "vos_uv = $&vos_uv"
echo "vos_signed_uv = $&vos_signed_uv"
echo "ripple_mv = $&ripple_mv"
.endc
.end
