# Range change while running

g64 is a static pin, but a system may still change it while the channel runs. The range_change bench (`benches/range_change.sp`) changes g64 at ss_cold at the crest of a 2 mV, 1 kHz input and compares vout - ref with the same record run in the new range from the start, on one 20 ns grid. Its figures are the times after the change beyond which the difference stays within 1% and 0.1% of the output step. `make range-change` runs both directions on the channel's netlist of the drawn core, and the datasheet gives its figures.

## The reported tail

A tail after a change from x64 to x8 was reported on the first drawn core: settling to 1% in 1.25 us but to 0.1% only after about 23 us, with about 70 uV (0.2% of the x8 output step) decaying over some 25 us, while the schematic settled to 0.1% in 1.3 us. It has not been reproduced on any netlist here.

| Core and netlist | x64 to x8, 1% / 0.1% | x8 to x64, 1% / 0.1% | Record |
|---|---|---|---|
| first drawn core, capacitance only, one device a finger | 0.69 / 1.17 us | 6.97 / 10.87 us | at the commit before the redraw, with range_change.sp adapted to its pins (not kept) |
| the same, schematic | 0.67 / 1.13 us | 6.71 / 10.45 us | as above, with --schematic |
| redrawn core before the gate-node dummies, capacitance only, merged | 0.75 / 1.25 us | 7.47 / 11.65 us | `make range-change` on that drawing |
| core with the gate-node dummies, before the first stage's repair at fast and hot, capacitance only, merged | 0.75 / 1.25 us | 7.47 / 11.65 us | `make range-change` on that drawing |
| present core, capacitance only, merged | 0.71 / 1.19 us | 7.19 / 11.21 us | `make range-change` |

On the first core the record was also run with ngspice's default solver, with the supply ramped from 0 V, with the change at the trough of the sine and in mismatch samples 1 to 8 (0.77 to 1.33 us to 0.1%), and it never showed the tail. From 3 us after the change vout - ref stays within 0.2 uV of the reference record. The only node whose difference lasts for tens of microseconds is g64p, the gate of the x64 range switches in hb_ladder: 0.6 to 0.7 mV that changes sign at every 20 ns step of trapezoidal integration, on the schematic as on the extraction, and that is gone with gear integration. It reaches the taps at 27 uV 2 us after the change and 1.2 uV at 10 us, and never the output above 0.2 uV. This numerical ringing is the only candidate found with the reported time scale.

The capacitance-only extraction has no node for a well or the substrate, so the unwired resistor rings of the first core and the missing vss ring round its pair's well, both repaired in the redrawn core, could not show in it. The couplings onto the tail cascode's gate that it does hold (136 fF from common, 142 fF from tail) are also in the redrawn core, where the record shows no tail either.

The same records on the resistance extraction (`make range-change-rc`) were started on the drawing before the gate-node dummies and stopped unfinished after 3 h 20 min of one core each, so no record with wire resistance exists.
