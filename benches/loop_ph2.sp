hydrobridge-amp loop gains with the choppers held in phase 2
.include lib/bridge.inc

* klu, which solves the large sparse matrix of the rc-extracted op-amps several times faster
.option klu

* phase 2 tied, which puts the other switches and the other mirror diode in every loop
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

.include lib/loop_channel.inc
.end
