* hb_bias's design current at the last point of the analysis just run, from the elements of bias_design.inc
* n ut ln(8)/r in each core branch, with n 1.33, and two core units to each output
* measured over the five sign-off corners and three crossings, the outputs lie 2% below to 7.4% above it
.control
let state_n = length(v(kelvin))
let state_last = vector(state_n) eq (state_n - 1)
let replica_ohm = 0.1/abs(state_n*mean(state_last*vreplica#branch))
let kelvin = state_n*mean(state_last*v(kelvin))
let ib_design_ua = 1e6*2*1.33*(1.380649e-23*kelvin/1.602177e-19)*ln(8)/replica_ohm
echo "ib_design_ua = $&ib_design_ua"
.endc
