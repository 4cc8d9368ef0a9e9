# Model: characterising the extracted op-amp from its ports

## Failures

- A single known load capacitance on the op-amp's output did not fix the fit's scale. The least-squares fit returned c2 = -2 pF and every other admittance near zero, since a load on the output node is indistinguishable from the node's own capacitance.
- A DC sweep of the op-amp's output through its servo took about 1 s a point on the extracted netlist, 600 Newton iterations each, so an 81-point curve of both op-amps took 2.5 minutes a corner.
- The mirror pole came out at 66 MHz against about 20 MHz, and the fit missed the open-loop gain by 35% near 20 MHz. The mirror node was normalised to its value at 100 Hz, below its plateau, and the fit used points up to 100 MHz, where the folding nodes' poles add their own phase.

## Fixes

- The open-loop AC run is repeated with 1 pF and 5 pF on the output, and both runs enter one fit.
- The curve comes from a 200 us ramp in a transient, which takes about 3 s for both op-amps.
- v(mirror) is normalised to its median from 10 to 100 kHz and fitted from 1 to 20 MHz. The fit now misses the open-loop gain by at most 7.4% below 10 MHz, and the bench fails beyond 10%.
