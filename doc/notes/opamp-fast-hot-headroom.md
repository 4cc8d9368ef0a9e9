# hb_opamp: first-stage headroom at fast transistors and 85 C

## Failure

At fast transistors, 85 C and low-corner passives the x64 common-mode rejection fell below the 66 dB of cmrr_x64. The row cmrr_x64_fast_hot (`signoff/fast_hot.toml`, nominal sample of the mismatch bench, merged extraction of the drawn core) gave 65.98 dB at 1.62 V and 54.27 dB at 1.98 V. OA1's loaded gain there was 65.7 and 53.6 dB on the schematic, against about 105 dB at tt. No sign-off corner is fast and hot, the mismatch rows run at tt only, and the one fast and hot crossing, at 1.62 V, had last been run on an earlier core.

## Cause

At fast and hot the first stage ran out of drain-source room, and the finite-gain term of the CMRR, G/(A1 beta1), took over. The table gives the schematic's operating point of the old core at ff, 1.98 V, 85 C, x64, zero input (vds beyond vdsat, and gm/gds).

| Device | Room beyond vdsat | gm/gds |
|---|---|---|
| input pair, xin1a | 87 mV | 26 |
| OA2's folding cascode, xcn1 | 7 mV | 9 |
| diode-side mirror cascode, xcp1 | 20 mV | 5 |
| folding sinks | 122 mV | 97 |

The fold nodes sit at vcn less the folding cascodes' vgs. vcn carries the drop of the sinks' degeneration and of xrcn, both a bias current times a resistor, so it grows with temperature: the fold nodes rose from 0.41 V at ss, -40 C to 0.66 V at ff, 1.98 V, 85 C. Above them, the pair's common source (0.5 V input plus the lvt pair's vsg) fell to 0.91 V, and the second stage's gate, which the folding cascode xcn1 drives, stays near 0.8 V at every corner. Between the sinks' edge and the pair's and xcn1's edges this left 129 mV in OA2 at ff, 1.98 V, 85 C, against 276 mV at tt. The bias current is highest at fast, hot and low-corner resistors, and it rises a little with supply, so 1.98 V was worse than 1.62 V. xcp1's room falls with heat too, because xrcp's drop grows as the cascodes' vsg falls.

## Attempts

The figures are the nominal sample of the mismatch bench on the schematic, run with a copy of the cell in place of cells/hb_opamp.spice (the bench's deck with the model files of each corner), except where the extraction is named.

| # | Change | cmrr_x64, ff 1.98 V / 1.62 V, 85 C | cmrr_x64, tt | Cost | Kept |
|---|---|---|---|---|---|
| 1 | folding cascode gate lowered (xrcn l 44 to 30) and xrcp l 200 to 170 | 75.4 / 80.0 dB | 92.5 dB | the sinks keep only 41 mV at ss_hot_passives_low; chop_noise_1hz 25.1 nV/rtHz at tt against 17.5, as the sinks' output conductance rises | no |
| - | the sinks' and the reference's degeneration cut by 15%, xrcn l 34 | 79.5 / 82.4 dB | 92.0 dB | noise_x64 +0.4 nV/rtHz, chop_noise_1hz 23.4 at tt | no |
| - | sinks and their references twice as wide (w 520, xnref w 48) | 71.9 / 78.5 dB | 95.5 dB | area | in 2 |
| - | the pair's n-well on the tail node | 76.0 / 79.2 dB | 95.9 dB | the tail cascode keeps 114 mV at ss, 1.62 V, -40 C with low-corner passives, and 75 mV with the input common mode 50 mV up; OA2's xcn1 keeps its 7 mV | in 2 |
| 2 | both, and xrcp l 185 for xcp1 | 87.3 / 86.8 dB, the same on the extraction | 96.0 dB | chop_offset 54.0 uV on the extraction, against 50 (below) | no |
| 3 | attempt 2 with the mirror cascodes at l 2 and xrcp back at l 200 | 88.3 / 88.0 dB, 88.3 / 88.1 on the extraction | 98.9 dB | OA1's x64 margin at ss_hot_passives_low on the schematic 68.1 deg, against 68.4 before | yes |

The lines marked - are single changes tried on the schematic on the way to attempt 2.

Attempt 2's schematic gave the same chopped residual offset, sample by sample within 2 uV, as the old core's (worst of 30 at tt: 35.7 against 33.9 uV). Its extraction orders the devices differently, so each mismatch sample draws the op-amps' devices differently, and sample 2 gave -54.0 uV, where the old core's extraction gives -29.2 uV. The ladder's part of each sample stayed, and the part from the op-amps outside the choppers changed. Period averages of the cascode sources over the 30 samples of that extraction put the mirror cascodes' source difference lc1 - lc2 at 3.1 to 3.8 mV on average with 0.5 mV one sigma, the largest part of the op-amps' share. The mirror cascodes at l 1 had a gm/gds of 44, so the different drain voltages of the diode side and the output side moved their sources apart. At l 2, gm/gds is above 100 at tt, and the doubled area cuts their mismatch: on attempt 3's extraction lc1 - lc2 is 1.3 to 1.6 mV with 0.35 mV one sigma, the op-amps' share of the residual offset, with the weights of the budget in doc/notes/chopped-mode.md, falls from 8.6 to 6.1 uV one sigma, and the worst of 30 is 40.0 uV. The longer cascodes need more vsg, and xrcp back at l 200 splits the room between xcp1 at ff, 85 C and the loads at ff, -40 C.

## Fix

| Device | Before | After | Why |
|---|---|---|---|
| xin1a, xin1b, xin2a, xin2b | body on `common` | body on `tail` | the body effect lifts the pair's vsg by 45 mV at ss, -40 C with low-corner passives and 148 mV at ff, 1.98 V, 85 C, where the lvt threshold is least |
| xsink1, xsink2 | w 260, nf 10 | w 520, nf 20 | vdsat 0.17 V at ff, 85 C lowers the fold nodes, and the sinks keep 88 mV or more at every corner |
| xnref, xpcsink, xcpsink | w 24, 6, 6 | w 48, 12, 12 | the same mirror ratios |
| xcp1, xcp2 | l 1 | l 2 | gm/gds and area, for the chopped residual offset |

The layout script draws the sinks as a cross-quad of ten-finger halves and ties the pair's well rings to `tail`. The core grew from 326.0 to 361.5 um wide.

## Result

At ff, 1.98 V, 85 C on the schematic the pair keeps 301 mV beyond vdsat (gm/gds 131), OA2's folding cascode 63 mV, xcp1 41 mV and the sinks 125 mV; the least room at ff, 1.62 V, 85 C is xcp1's 35 mV. gm1/g_fold rose from 101 to 109 at tt and from 86 to 105 at ss_hot_passives_low, since the pair's output conductance fell.

The price is in the x64 common-mode rejection at tt under mismatch: the worst of the 30 samples of cmrr_x64 is 76.39 dB on the extracted op-amp, against 83.14 dB on the old core. The pair's well on the tail node costs it: with that change alone the schematic's worst of 30 is 76.8 dB, with the wider sinks alone 84.1 dB. At ff, 1.98 V, 85 C the mismatch bench's first ten samples on the schematic give 79.2 to 122.6 dB, against 51.3 to 60.6 dB on the old core, and 66.8 dB at worst with the wider sinks and the longer mirror cascodes but the well on the common source, so the well on the tail node is kept.
