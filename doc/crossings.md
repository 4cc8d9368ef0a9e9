# Corner crossings

The sign-off corners pair slow transistors with high-corner passives and fast transistors with low-corner passives, and ss_hot_passives_low, once a crossing, is now the fifth sign-off corner. `make crossings` runs every bench of the channel once more at the four crossings that remain, in both ranges, with the schematic listings of `doc/schematic-listings.md` beside them. It uses `crossings/crossings.toml` with `signoff sim`, so it judges nothing. That configuration lists no layout, so every figure below is from the schematic. Mismatch runs the nominal sample only.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_cold_passives_high | ff | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_hot_high_supply | ff | 1.98 V | 85 C | low |

The two fast and hot crossings are also judged on the extracted op-amp by the project's row cmrr_x64_fast_hot (`signoff/fast_hot.toml`, nominal sample, at least 66 dB): 88.06 dB at ff_hot_low_supply and 88.31 dB at ff_hot_high_supply.

## Results

The figures are from the last `make crossings`, read from `build/crossings/crossings.log`, on the core whose first stage was repaired for fast and hot (`doc/notes/opamp-fast-hot-headroom.md`).

| Figure | ss_cold_passives_low | ff_cold_passives_high | ff_hot_low_supply | ff_hot_high_supply |
|---|---|---|---|---|
| bias current ib_oa1, and its design value | 11.69 uA, 10.93 uA | 8.39 uA, 8.01 uA | 15.42 uA, 15.46 uA | 15.52 uA, 15.46 uA |
| noise at 10 kHz, x8 / x64 | 13.95 / 11.41 nV/rtHz | 14.94 / 11.71 nV/rtHz | 17.31 / 13.96 nV/rtHz | 16.96 / 13.52 nV/rtHz |
| OA1 phase margin, x8 / x64 | 90.5 / 75.5 deg | 104.3 / 84.0 deg | 84.7 / 69.7 deg | 88.4 / 72.0 deg |
| OA2 phase margin, x8 / x64 | 85.7 / 91.3 deg | 89.5 / 91.4 deg | 84.7 / 91.4 deg | 85.0 / 91.4 deg |
| buffer phase margin | 86.3 deg | 88.3 deg | 88.0 deg | 86.4 deg |
| -3 dB bandwidth, x8 / x64 | 1337 / 154.2 kHz | 790.3 / 98.42 kHz | 1312 / 148 kHz | 1362 / 155.4 kHz |
| DC gain error, x8 / x64 | 0.008 / 0.063% | 0.008 / 0.053% | 0.015 / 0.125% | 0.013 / 0.121% |
| least headroom beyond vdsat, op-amp signal path | 56.4 mV | 64.8 mV | 35.0 mV | 40.5 mV |
| nominal offset, x8 / x64 | 0.005 / 0.004 mV | 0.006 / 0.005 mV | 0.009 / 0.008 mV | 0.013 / 0.011 mV |
| nominal CMRR, x64 | 97.8 dB | 99.5 dB | 88.0 dB | 88.3 dB |
| OA1 loaded gain, x64 | 105.2 dB | 99.1 dB | 106.2 dB | 92.2 dB |
| power | 1.77 mW | 1.71 mW | 2.5 mW | 3.17 mW |
| 1 kHz gain error, x8 / x64 | 0.001 / 0.062% | 0.002 / 0.053% | 0.011 / 0.112% | 0.006 / 0.122% |
| start-up | 10.19 us | 8.19 us | 8.28 us | 7.16 us |

Every bench reports at every crossing, and every figure meets its row of the specification. The supply power at the two fast and hot crossings, 2.50 and 3.17 mW, is above the 2.2 mW of the power row, which the specification sets at the typical corner only, so it misses no row; the bias runs at 15.4 to 15.5 uA there, against 11.5 uA at tt, and the supply is 1.98 V at ff_hot_high_supply.

At ff_hot_high_supply OA1's loaded gain (a1_loaded_db of the mismatch bench) is 92.2 dB and the nominal CMRR 88.3 dB; the first ten mismatch samples there give 79.2 to 122.6 dB on the schematic (`signoff sim crossings/crossings.toml mismatch --corner ff_hot_high_supply --at g64=1 --samples 10 --schematic`). The least headroom at the two fast and hot crossings, 35.0 and 40.5 mV, is the diode-side mirror cascode xcp1's.
