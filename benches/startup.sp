hydrobridge-amp reference start-up from a 10 us supply ramp
.include ../cells/hb_top.spice
.include lib/bridge.inc

xdut vinp vinn vout ref g64 chop clk vdd 0 hb_top

* the reference current is oa1's bias, taken at the bias block's output
.control
set num_threads=1
save vdd ref v(kelvin) vreplica#branch @m.xdut.xbias.xo1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsu.msky130_fd_pr__nfet_01v8[id]
tran 20n 100u
let ib = @m.xdut.xbias.xo1.msky130_fd_pr__nfet_01v8[id]
let last = length(ib) - 1
let final = ib[last]
let ib_final_ua = 1e6*final
echo "ib_final_ua = $&ib_final_ua"
.endc
.include lib/design_current.inc
.control

let settle_signal = ib
.endc
.include lib/settle.inc
.control
let t_ref_us = t_settle_us

* a dead or wrong reference has no settled time, so the whole run length stands for it
* the row then fails on its figure, and the ref and start-up checks below would only repeat it
if abs(ib_final_ua - ib_design_ua) gt 0.3*ib_design_ua
  echo "note: the reference ended more than 30% from its design value and never settled"
  let t_ref_us = 100
else
  let startup = @m.xdut.xbias.xsu.msky130_fd_pr__nfet_01v8[id]
  let startup_ua = 1e6*abs(startup[last])
  let ref_sag_mv = 1000*(v(ref)[last] - v(vdd)[last]/2)
  echo "startup_ua = $&startup_ua"
  echo "ref_sag_mv = $&ref_sag_mv"
  if startup_ua gt 1
    echo "Error: the start-up branch still carries more than 1 uA"
  end
  if abs(ref_sag_mv) gt 50
    echo "Error: ref is more than 50 mV from vdd/2"
  end
end
echo "t_ref_us = $&t_ref_us"
.endc
.end
