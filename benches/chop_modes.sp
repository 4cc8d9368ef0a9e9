hydrobridge-amp chop raised while running, then the clock stopped in each phase
.include ../cells/hb_top.spice
.include lib/bridge.inc

xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

* the clock runs from 20 ns with chop low, chop rises at 10 us, and the first train stops 40 us in
* after 60 rising edges with chop high, an even count that holds phase 1
* the second train gives 21 edges from 65 us, an odd count that holds phase 2
* +full scale until 50 us, -full scale until 90 us, then +full scale again
.param vdd_start=1 chop=1 chop_start=10u clk_start=20n clk_edges=80
.param clk2_start=65.02u clk2_edges=21
.param full_scale={0.04 - 0.036*g64}
.param step0={full_scale} tstep1=50u step1={-full_scale} tstep2=90u step2={full_scale}
.csparam full_scale={full_scale}
.csparam gain_ideal={8 + 56*g64}
.include lib/state_save.inc
.save v(vout) v(xdut.ph1) v(xdut.ph2)

.control
set num_threads=1
tran 2n 106u
.endc
.include lib/state.inc
.control
let out = v(vout) - v(ref)

* chopped output averaged over each chop period from the rise of chop, and its final value
let t_chop = 10.02u
meas tran out_final avg out from=30.02u to=40.02u
let band = 0.01*gain_ideal*full_scale
let period = 0
let t_settle_us = 0
while period lt 30
  let t_from = t_chop + period*1u
  let t_to = t_from + 1u
  meas tran out_period avg out from=$&t_from to=$&t_to
  if abs(out_period - out_final) gt band
    let t_settle_us = 1e6*(t_to - t_chop)
  end
  let period = period + 1
end
echo "settle_us = $&t_settle_us"

* held phases, read from the phase lines while each train is stopped
meas tran ph1_a avg v(xdut.ph1) from=45u to=50u
meas tran ph2_a avg v(xdut.ph2) from=45u to=50u
meas tran ph1_b avg v(xdut.ph1) from=80u to=90u
meas tran ph2_b avg v(xdut.ph2) from=80u to=90u
let vhalf = v(vdd)[0]/2
let held_a = 1 + (ph2_a gt vhalf)
let held_b = 1 + (ph2_b gt vhalf)
echo "held_a_phase = $&held_a"
echo "held_b_phase = $&held_b"
if (ph1_a gt vhalf) eq (ph2_a gt vhalf)
  echo "Error: the first stop held no valid phase"
end
if (ph1_b gt vhalf) eq (ph2_b gt vhalf)
  echo "Error: the second stop held no valid phase"
end
if held_a eq held_b
  echo "Error: both stops held the same phase, so one phase was never judged"
end

* gain in each held phase, 5 to 10 us after each step
meas tran out_a_pos avg out from=45u to=50u
meas tran out_a_neg avg out from=60u to=65u
meas tran out_b_neg avg out from=80u to=90u
meas tran out_b_pos avg out from=100u to=106u
let err_a_pct = 100*abs((out_a_pos - out_a_neg)/(2*full_scale*gain_ideal) - 1)
let err_b_pct = 100*abs((out_b_pos - out_b_neg)/(2*full_scale*gain_ideal) - 1)
let held_err_pct = max(err_a_pct, err_b_pct)
echo "err_a_pct = $&err_a_pct"
echo "err_b_pct = $&err_b_pct"
echo "held_err_pct = $&held_err_pct"

* the continuous mode with the clock running and chop low, against phase 1 held with the clock still,
* both at +full scale, referred to the input
meas tran out_running avg out from=5u to=10u
let idle_shift_uv = 1e6*abs(out_running - out_a_pos)/gain_ideal
echo "idle_shift_uv = $&idle_shift_uv"
.endc
.end
