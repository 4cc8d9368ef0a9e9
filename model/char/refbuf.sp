hydrobridge-amp reference buffer characterisation, ref at no load and at 10 ua drawn
.include cells.inc

xbias vdd 0 ib1 ib2 ib3 hb_bias
xdiode1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16
xdiode2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16
xbuf ref ref ib3 vdd 0 hb_refbuf
vdd vdd 0 dc {vdd}
iload ref 0 dc 0

.control
set num_threads=1
op
let vref = v(ref)
echo "buf_vref = $&vref"
set unloaded = $&vref
alter iload dc = 10u
op
let rout = ($unloaded - v(ref))/10u
echo "buf_rout = $&rout"
echo "refbuf_done = 1"
.endc
.end
