# hb_opamp: compensation for the fifth corner

## Failure

At ss, 1.62 V, 85 C with low-corner passives (ss_hot_passives_low) hb_bias gives 15.8 uA, the highest current of any corner, and the low-corner MIM lowers the Miller capacitor. With the 2.1 kohm nulling resistor (res_high_po w 1.41 l 7.5) the op-amp alone as a unity follower into 3 pF had 58.1 deg there, and OA1's loop at x64 had 61.5 deg, both on the schematic. The drawn core was expected to lose about 6 deg to its wiring, so neither left room above the specification's 55 deg.

## Cause

The first-stage gm follows the bias current, which is PTAT over the res_high_po resistance, while the Miller capacitor follows the MIM corner. The kit moves both passives together, so this corner has the highest unity-gain frequency (9.9 MHz alone) and ss_cold the lowest. The zero of the nulling network sits at 1/(Cc (Rz - 1/gm2)). At this corner Rz is at its low corner and 1/gm2 barely moves, so the zero moved up, out of reach of the crossover, and its phase lead was lost. The open-loop response to the inner nodes shows the fold node at about 40 MHz and the mirror doublet above it at every corner, so these were not what moved.

## Fix

The nulling resistor was lengthened to l 10 (2.6 kohm at tt). The Miller capacitor stays at 10 units (18 pF), because each added unit costs the x64 bandwidth at ss_cold about 9%. The sweep below ran the unity bench, OA1's loop at ss_hot_passives_low and the x64 bandwidth at ss_cold, all on the schematic (`signoff sim` on the channel and the op-amp configurations).

| Rz l (um) | Miller units | unity, tt | unity, ff_cold | unity, ss_hot_passives_low | OA1 x64, ss_hot_passives_low | bw_x64, ss_cold |
|---|---|---|---|---|---|---|
| 7.5 | 10 | 73.8 deg | 68.8 deg | 58.1 deg | 61.5 deg | 98.3 kHz |
| 7.5 | 11 | 77.8 deg | 72.9 deg | 62.2 deg | 65.5 deg | 89.2 kHz |
| 9 | 10 | 76.9 deg | 73.4 deg | 64.8 deg | 68.8 deg | 97.8 kHz |
| 10 | 10 | 74.2 deg | 72.9 deg | 66.1 deg | 71.3 deg | 97.5 kHz |
| 10 | 11 | 77.1 deg | 76.2 deg | 69.8 deg | 75.0 deg | 88.5 kHz |
| 11 | 10 | 69.0 deg | 69.9 deg | 64.7 deg | 71.6 deg | 97.2 kHz |
| 12.5 | 10 | 59.6 deg | 63.0 deg | 59.1 deg | 68.8 deg | 96.8 kHz |
| 15 | 10 | 44.3 deg | 50.3 deg | 46.7 deg | 60.0 deg | 96.0 kHz |

With l 10 and 10 units the unity margin is 74.2, 76.1, 70.9, 72.9 and 66.1 deg at tt, ss_cold, ss_hot, ff_cold and ss_hot_passives_low. OA1's least margin is 71.3 deg (x64, ss_hot_passives_low), and the x64 bandwidth at ss_cold is 97.5 kHz. A longer resistor moves the zero below the crossover, which then rises into the fold and mirror poles, so the margin falls again past l 10.
