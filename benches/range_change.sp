hydrobridge-amp range change under a 1 kHz signal
.include ../cells/hb_top.spice
.include lib/bridge.inc

* klu, which solves the large sparse matrix of the rc-extracted op-amps several times faster
.option klu
xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

* 2 mV, 1 kHz at the input, the range pin changed at the sine's crest
* the same record without the change, already in the new range, is the reference
.param vdd_start=1 va=2m trange=250.25u
.csparam t_change={trange}
.csparam g64_start={g64}
.save v(vout) v(ref)

.control
set num_threads=1
set step_time = 20n
tran $step_time 300u
linearize v(vout) v(ref)
let switched = v(vout) - v(ref)
let t_switch = t_change
set switched_plot = $curplot
let g64_new = 1 - g64_start
alterparam g64 = $&g64_new
alterparam trange = 1
reset
tran $step_time 300u
linearize v(vout) v(ref)
let reference = v(vout) - v(ref)

* both records on one 20 ns grid, so the error is a difference of samples
let error = {$switched_plot}.switched - reference
let t_switch = {$switched_plot}.t_switch
let k_change = floor(t_switch/20n)
let step_mv = 1000*abs({$switched_plot}.switched[k_change - 1] - reference[k_change])
let after = time gt t_switch
let late_1 = vecmax(after*(abs(error) gt 0.01e-3*step_mv)*time)
let late_01 = vecmax(after*(abs(error) gt 0.001e-3*step_mv)*time)
let settle_1pct_us = 1e6*max(late_1 - t_switch, 0)
let settle_01pct_us = 1e6*max(late_01 - t_switch, 0)
let error_end_uv = 1e6*abs(error[length(error) - 1])
echo "step_mv = $&step_mv"
echo "settle_1pct_us = $&settle_1pct_us"
echo "settle_01pct_us = $&settle_01pct_us"
echo "error_end_uv = $&error_end_uv"
.endc
.end
