* bench bridge, supply, range pin and sampling capacitor around the channel xdut
* defaults, which a deck may override: differential dc, ac and sine drive, common-mode shift, range,
* supply at t = 0 (0 for a ramp from 0 v), chopping pin and its rise, the clock's start, frequency,
* duty and number of rising edges, a second train of edges, up to two steps of the input, and the
* time of a range change
.param vd=0 acd=0 va=0 fsig=1k dcm=0 g64=1 tramp=10u vdd_start=0
.param chop=0 chop_start=0 clk_start=1 fclk=2meg clk_duty=0.5 clk_edges=1e9 clk2_start=2 clk2_edges=1
.param step0=0 tstep1=1 step1=0 tstep2=2 step2=0 trange=1

* supply, ramped from 0 v in transients so that every one starts the reference
vdd vdd 0 dc {vdd} pwl(0 {vdd_start*vdd} {tramp} {vdd})

* bridge of four 5 kohm arms from 1.0 v, noiseless because its own noise is excluded
vexc exc 0 {1.0 + 2*dcm}
rb1 exc bp 5k noisy=0
rb2 bp 0 5k noisy=0
rb3 exc bn 5k noisy=0
rb4 bn 0 5k noisy=0

* differential signal split evenly in series with the bridge outputs, steps below it
vsig sig sigstep dc {vd} ac {acd} sin(0 {va} {fsig})
vstep sigstep 0 pwl(0 {step0} {tstep1} {step0} {tstep1 + 1u} {step1} {tstep2} {step1} {tstep2 + 1u} {step2})
esp vinp bp sig 0 0.5
esn bn vinn sig 0 0.5

* range pin driven from a rail through a resistor, changed to the other range at trange
vg64 g64drive 0 pwl(0 {g64*vdd} {trange} {g64*vdd} {trange + 10n} {(1 - g64)*vdd})
rg64 g64drive g64 10k

* chop pin likewise, low at t = 0 so that a transient starts from the continuous operating point
* the clock through 1 kohm with 1 ns edges stays low until clk_start, which lies beyond every record,
* unless a deck moves it, so that a still clock adds no breakpoints; a second train follows the
* first in series, each low between its edges
vchop chopdrive 0 pwl(0 0 {chop_start + 1n} 0 {chop_start + 2n} {chop*vdd})
rchop chopdrive chop 10k
vclk clkdrive clktrain pulse(0 {vdd} {clk_start} 1n 1n {clk_duty/fclk - 1n} {1/fclk} {clk_edges})
vclk2 clktrain 0 pulse(0 {vdd} {clk2_start} 1n 1n {clk_duty/fclk - 1n} {1/fclk} {clk2_edges})
rclk clkdrive clk 1k

* the bias block's design current, read by the state check
.include bias_design.inc

* 2 pF sampling capacitor
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
