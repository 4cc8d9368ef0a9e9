* reference state at the last point of the analysis just run
* the benches include this after their analyses, so a dead or wrong reference voids the run
* startup has its own check, since a reference that never settles is its figure
* a transient must save the probed vectors, or the product below scales their value by the length
.control
let state_n = length(v(vdd))
let state_last = vector(state_n) eq (state_n - 1)
let ib_oa1_ua = 1e6*state_n*mean(state_last*@m.xdut.xbias.xo1.msky130_fd_pr__nfet_01v8[id])
let ib_oa2_ua = 1e6*state_n*mean(state_last*@m.xdut.xbias.xo2.msky130_fd_pr__nfet_01v8[id])
let ib_buf_ua = 1e6*state_n*mean(state_last*@m.xdut.xbias.xo3.msky130_fd_pr__nfet_01v8[id])
let startup_ua = 1e6*state_n*abs(mean(state_last*@m.xdut.xbias.xsu.msky130_fd_pr__nfet_01v8[id]))
let ref_sag_mv = 1000*state_n*mean(state_last*(v(ref) - v(vdd)/2))
echo "ib_oa1_ua = $&ib_oa1_ua"
echo "ib_oa2_ua = $&ib_oa2_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "startup_ua = $&startup_ua"
echo "ref_sag_mv = $&ref_sag_mv"

* limits: ib within 30% of 10 ua, ref within 50 mv of vdd/2, start-up branch under 1 ua
let state_bad = (abs(ib_oa1_ua - 10) gt 3) + (abs(ib_oa2_ua - 10) gt 3) + (abs(ib_buf_ua - 10) gt 3)
if state_bad gt 0
  echo "Error: a bias current is outside 7 to 13 uA, so the reference is dead or wrong"
end
if abs(ref_sag_mv) gt 50
  echo "Error: ref is more than 50 mV from vdd/2"
end
if startup_ua gt 1
  echo "Error: the start-up branch still carries more than 1 uA"
end
.endc
