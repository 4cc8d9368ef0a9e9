* bias state at the last point of the analysis just run
* a transient must save the probed vectors, or the product below scales their value by the length
.include design_current.inc
.control
let ib_oa1_ua = 1e6*state_n*mean(state_last*@m.xdut.xbias.xo1.msky130_fd_pr__nfet_01v8[id])
let ib_oa2_ua = 1e6*state_n*mean(state_last*@m.xdut.xbias.xo2.msky130_fd_pr__nfet_01v8[id])
let ib_buf_ua = 1e6*state_n*mean(state_last*@m.xdut.xbias.xo3.msky130_fd_pr__nfet_01v8[id])
let startup_ua = 1e6*state_n*abs(mean(state_last*@m.xdut.xbias.xsu.msky130_fd_pr__nfet_01v8[id]))
echo "ib_oa1_ua = $&ib_oa1_ua"
echo "ib_oa2_ua = $&ib_oa2_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "startup_ua = $&startup_ua"

let ib_window = 0.3*ib_design_ua
let state_bad = (abs(ib_oa1_ua - ib_design_ua) gt ib_window) + (abs(ib_oa2_ua - ib_design_ua) gt ib_window) + (abs(ib_buf_ua - ib_design_ua) gt ib_window)
if state_bad gt 0
  echo "Error: a bias current is more than 30% from the design value, so the reference is dead or wrong"
end
if startup_ua gt 1
  echo "Error: the start-up branch still carries more than 1 uA"
end
.endc
