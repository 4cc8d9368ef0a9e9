hydrobridge-amp ladder characterisation, x64, string from 0.4 v to 0.6 v with v1 held at 0.5 v
.include cells.inc

xlad ref v1 out fb1 fb2 g64 vdd 0 hb_ladder
vdd vdd 0 dc {vdd}
vg64 g64 0 dc {vdd}
vref ref 0 dc 0.4
vv1 v1 0 dc 0.5 ac 1
vout out 0 dc 0.6

* 1 ua through oa1's range switch into its tap
itap 0 fb1 dc 1u

.control
set num_threads=1
op
let runit = 0.1/(64*abs(i(vref)))
let ron = (v(fb1) - v(xlad.t64l))/1u
echo "lad_runit = $&runit"
echo "lad_ron = $&ron"
ac dec 10 100k 30meg
wrdata ladder_ac.txt v(xlad.t8l)
echo "ladder_done = 1"
.endc
.end
