# Corner crossings

The sign-off corners pair slow transistors with high-corner passives and fast transistors with low-corner passives. `make crossings` runs every bench of the channel once more, on the schematic and in both ranges, at four crossings that the sign-off corners leave out. It uses `crossings/crossings.toml` with `signoff sim`, so it judges nothing. The results below are from its last run, read from `build/crossings/crossings.log`. Mismatch runs the nominal sample only.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_cold_passives_high | ff | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_hot_passives_low | ss | 1.62 V | 85 C | low |

## Results

| Figure | ss_cold_passives_low | ff_cold_passives_high |
|---|---|---|
| bias current ib_oa1 | 11.69 uA | 8.39 uA |
| noise at 10 kHz, x64 | 11.38 nV/rtHz | 12.21 nV/rtHz |
| OA1 phase margin, x8 / x64 | 78.6 / 69.7 deg | 101.1 / 91.5 deg |
| OA2 phase margin, x8 / x64 | 83.4 / 91.2 deg | 86.5 / 91.2 deg |
| buffer phase margin | 86.3 deg | 88.3 deg |
| -3 dB bandwidth, x8 / x64 | 1414 / 159.7 kHz | 793 / 95.8 kHz |
| DC gain error, x8 / x64 | 0.013 / 0.096% | 0.012 / 0.089% |
| least headroom beyond Vdsat, op-amp signal path | 52.8 mV | 66.7 mV |
| nominal CMRR, x64 | 93.9 dB | 94.5 dB |
| power | 1.54 mW | 1.49 mW |
| 1 kHz gain error, x8 / x64 | 0.006 / 0.083% | 0.007 / 0.093% |
| start-up | 10.19 us | 8.21 us |

Every figure at these two crossings meets its row of the specification.

## Failures

At ff_hot_low_supply and ss_hot_passives_low, hb_bias gives 15.4 uA and 15.8 uA, outside the 7 to 13 uA window of the benches' state check. Every bench there prints its Error line and its run is void, and the startup bench reports the reference as never settled (100 us). The current is proportional to absolute temperature over the res_high_po resistance, so heat and a low resistor corner add up. These two crossings stand in `signoff/pending` until hb_bias is flattened over temperature and resistor corner.

At ss_cold_passives_low, OA1's x64 phase margin was 51.3 deg with the first Miller network (8 units, 1.66 kohm nulling resistor), in the review's own run, which is not kept in the project. The network now has 10 units and 2.1 kohm, which gives the 69.7 deg above.
