# Corner crossings

The sign-off corners pair slow transistors with high-corner passives and fast transistors with low-corner passives, and ss_hot_passives_low, once a crossing, is now the fifth sign-off corner. `make crossings` runs every bench of the channel once more at the three crossings that remain, in both ranges, with the schematic listings of `doc/schematic-listings.md` beside them. It uses `crossings/crossings.toml` with `signoff sim`, so it judges nothing. That configuration lists no layout, so every figure below is from the schematic. Mismatch runs the nominal sample only.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_cold_passives_high | ff | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |

## Results

The figures are from the last `make crossings`, read from `build/crossings/crossings.log`, with the nulling resistor at 2.6 kohm and the ladder without its pfet switch halves.

| Figure | ss_cold_passives_low | ff_cold_passives_high | ff_hot_low_supply |
|---|---|---|---|
| bias current ib_oa1, and its design value | 11.69 uA, 10.93 uA | 8.39 uA, 8.01 uA | 15.42 uA, 15.46 uA |
| noise at 10 kHz, x8 / x64 | 13.92 / 11.37 nV/rtHz | 15.34 / 12.22 nV/rtHz | 17.43 / 14.11 nV/rtHz |
| OA1 phase margin, x8 / x64 | 87.1 / 75.7 deg | 97.1 / 83.8 deg | 86.1 / 74.3 deg |
| OA2 phase margin, x8 / x64 | 86.8 / 91.6 deg | 90.1 / 91.7 deg | 86.1 / 91.9 deg |
| buffer phase margin | 86.3 deg | 88.3 deg | 87.9 deg |
| -3 dB bandwidth, x8 / x64 | 1317 / 158.5 kHz | 744 / 95.0 kHz | 1226 / 144.9 kHz |
| DC gain error, x8 / x64 | 0.013 / 0.097% | 0.012 / 0.089% | 0.026 / 0.310% |
| least headroom beyond Vdsat, op-amp signal path | 52.7 mV | 66.7 mV | 56.0 mV |
| nominal offset, x8 / x64 | 0.007 / 0.006 mV | 0.010 / 0.009 mV | 0.024 / 0.021 mV |
| nominal CMRR, x64 | 93.9 dB | 94.6 dB | 73.5 dB |
| power | 1.54 mW | 1.49 mW | 2.18 mW |
| 1 kHz gain error, x8 / x64 | 0.014 / 0.078% | 0.012 / 0.065% | 0.025 / 0.312% |
| start-up | 10.19 us | 8.21 us | 8.29 us |

Every bench reports at every crossing, and every figure meets its row of the specification. The state check's window follows hb_bias's design current at each run's temperature and resistor corner, so the hot crossings with low-corner resistors, whose 15.4 uA lay outside the old fixed window, are no longer void.

At ff_hot_low_supply OA1's loaded gain (a1_loaded_db of the mismatch bench) falls to 79 dB, against 99 dB at the other two crossings. Its cause has not been traced yet. The x64 gain error rises to 0.31% and the nominal CMRR falls to 73.5 dB there. Both stay inside their rows, but the CMRR row is judged over 30 mismatch samples at tt only, so its margin at this crossing is not known. The supply power of 2.18 mW at this crossing is above the typical figure because the bias runs at 15.4 uA. The power row is set at the typical corner only.
