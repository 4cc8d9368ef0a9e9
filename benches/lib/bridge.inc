* bench bridge, supply, range pin and sampling capacitor around the channel xdut
* defaults, which a deck may override: differential dc, ac and sine drive, common-mode shift, range
.param vd=0 acd=0 va=0 fsig=1k dcm=0 g64=1 tramp=10u

* supply, ramped from 0 v in transients so that every one starts the reference
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* bridge of four 5 kohm arms from 1.0 v, noiseless because its own noise is excluded
vexc exc 0 {1.0 + 2*dcm}
rb1 exc bp 5k noisy=0
rb2 bp 0 5k noisy=0
rb3 exc bn 5k noisy=0
rb4 bn 0 5k noisy=0

* differential signal split evenly in series with the bridge outputs
vsig sig 0 dc {vd} ac {acd} sin(0 {va} {fsig})
esp vinp bp sig 0 0.5
esn bn vinn sig 0 0.5

* range pin driven from a rail through a resistor
vg64 g64drive 0 {g64*vdd}
rg64 g64drive g64 10k

* the bias block's design current, read by the state check
.include bias_design.inc

* 2 pF sampling capacitor
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
