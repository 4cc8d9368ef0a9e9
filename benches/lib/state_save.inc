* vectors that the reference-state check reads after a transient
.save v(vdd) v(ref) @m.xdut.xbias.xo1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xo2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xo3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsu.msky130_fd_pr__nfet_01v8[id]
.save v(kelvin) vreplica#branch
