# hb_opamp: first attempt at the typical noise stretch row

## Failure

The channel's input-referred noise at 10 kHz, x64, at tt was 13.19 nV/rtHz on the schematic, against the stretch row's 12. The noise bench's device listing put 8.78 nV/rtHz on each op-amp and 4.43 on the ladder. Inside one op-amp the input pair gave 6.6 nV/rtHz (thermal and flicker about equal), the folding sinks 3.6, the mirror loads 2.9, the sinks' degeneration resistors 2.8 and the loads' 1.6. The resistors' shares are their thermal noise only, because the kit models no flicker noise in res_high_po.

## Attempt

The pair was doubled in width (four half-width devices of w 624, l 2.5, nf 8, so 3120 um2 a side). The tail and its cascode were widened by 1.2 to 180 uA, the folding sinks by 1.15 with their degeneration shortened to l 36.9 so that the sinks' drop and the folding cascodes' 26 uA stayed as they were, and the x8 lead capacitor grew from 95 to 131 um a side with the tap's capacitance. Only the schematic was simulated (`signoff sim` on copies of the cells).

| Figure | Before | Attempt, 10 Miller units | Attempt, 14 units, Rz l 10 | Design target |
|---|---|---|---|---|
| noise at 10 kHz, x64, tt | 13.19 nV/rtHz | 10.76 nV/rtHz | 10.76 nV/rtHz | 12 (stretch) |
| noise at 10 kHz, x64, ss_hot | 14.48 nV/rtHz | not run | 11.94 nV/rtHz | 20 |
| power, tt | 1.81 mW | not run | 1.91 mW | 2.2 |
| op-amp alone, unity, ss_hot_passives_low | 66.1 deg | 48.3 deg | 60.0 deg | 65 |
| op-amp alone, unity, tt | 74.2 deg | 57.2 deg | 66.1 deg | 65 |
| OA1 at x64, ss_hot_passives_low | 71.3 deg | 53.2 deg | 65.2 deg | 65 |
| bw_x64, ss_cold | 97.5 kHz | 127.1 kHz | 90.1 kHz | 88 |

The Miller capacitor was swept over 13 and 14 units and the nulling resistor over l 8, 9 and 10. No setting held the unity target of 65 deg at ss_hot_passives_low together with 88 kHz at ss_cold, so the attempt was not kept.

## Cause

The doubled pair doubles the drain capacitance on the fold nodes. Their pole, 1/gm of the folding cascode (26 uA) over that capacitance, falls from about 40 MHz toward the crossover, and the larger gm1 needs a larger Miller capacitor for the same bandwidth, which cannot buy the phase back. A further attempt must raise the folding cascodes' current (and so the sinks' and the supply's) or shorten their fold nodes in the layout, with the pair.
