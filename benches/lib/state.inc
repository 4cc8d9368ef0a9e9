* reference state at the last point of the analysis just run
* the benches include this after their analyses, so a dead or wrong reference voids the run
* startup has its own check, since a reference that never settles is its figure
.include state_bias.inc
.control
let ref_sag_mv = 1000*state_n*mean(state_last*(v(ref) - v(vdd)/2))
echo "ref_sag_mv = $&ref_sag_mv"
if abs(ref_sag_mv) gt 50
  echo "Error: ref is more than 50 mV from vdd/2"
end
.endc
