# Chopped mode

With chop high, each op-amp of the channel chops its first stage at fchop = 1 MHz, half of the chip's clock clk. Three choppers of four switches surround every device that sets the op-amp's offset and flicker noise: the input chopper (nfet) between inp, inn and the pair's gates gp1, gp2, the fold chopper (nfet) between the fold nodes and the folding cascodes' sources cs1, cs2, and the mirror chopper (pfet) between the mirror loads' drains md1, md2 and the pfet cascodes' sources lc1, lc2. hb_clkgen makes the four phase lines from clk, and holds phase 1 while chop is low, so the continuous mode is the chopped circuit with its switches held.

| Phase | Input chopper | Fold chopper | Mirror chopper |
|---|---|---|---|
| 1 (ph1 high, ph1b low) | inp to gp1, inn to gp2 | fold1 to cs1, fold2 to cs2 | md1 to lc1, md2 to lc2 |
| 2 (ph2 high, ph2b low) | inp to gp2, inn to gp1 | fold1 to cs2, fold2 to cs1 | md1 to lc2, md2 to lc1 |

In both phases the signal from inp reaches first with the same sign, and the pair's, sinks' and loads' offset and flicker are modulated to fchop. The input and fold choppers of an op-amp share their phase lines, so their edges carry no skew relative to each other.

## Sizing

The folding cascodes carry 50 uA (26 uA before) at 400 um2 each (w 160, l 2.5), and the sinks grew by the same current to 125 uA. The mirror loads doubled with their current and were widened again (w 92), which lifts the mirror node and gives the folding cascode its headroom at ss, 85 C with low-corner passives. The mirror cascodes are w 480, l 1. The second stage carries 125 uA. The Miller capacitor has 11 units and the nulling resistor is l 8 (about 2.1 kohm).

gm1/g_fold is read from the schematic's operating point in the unity follower: gm1 is the pair's transconductance on one side, g_fold the pair's output conductance plus the sink's, the latter divided by 1 + gm Rs for its degeneration. The switch resistances are 1/gds of one switch at the same point. The input switches' figures are those of the kept width, w 24 (see Residual offset).

| Corner | gm1/g_fold | fold switch, ohm | fold switch over the cascode's 1/gm | input switch, ohm |
|---|---|---|---|---|
| tt | 100.8 | 16.2 | 1.5% | 45.6 |
| ss_cold | 101.0 | 17.3 | 1.5% | 73.4 |
| ss_hot | 95.4 | 46.5 | 3.5% | 91.4 |
| ff_cold | 99.8 | 5.7 | 0.7% | not read |
| ss_hot_passives_low | 86.0 | 51.2 | 4.9% | 91.4 |

The plan put gm1/g_fold at 150 to 300. It is about 100, because the pair's own output conductance (6.1 uS a side at tt) is as large as the degenerated sink's. The least vds - vdsat of the signal-path devices over full scale is 60 mV (ss_cold), 65 mV (ff_cold) and 68 mV (ss_hot_passives_low), from the headroom bench on the schematic.

## Design targets on the schematic

Every figure below is from `signoff sim` with `--schematic`, in phase 1 unless marked. Phase 2 was run with the phase ports tied for it (the unity deck's copy and the loop_ph2 bench), and gave the same margins to 0.01 deg, since the schematic has no mismatch.

| Figure | Target | Result |
|---|---|---|
| op-amp alone, unity, 3 pF, worst corner (ss_hot_passives_low), both phases | 65 deg | 65.98 deg with input switches of w 48, 65.41 deg with the kept w 24 |
| op-amp alone, unity, tt / ss_cold / ss_hot / ff_cold | 65 deg | 78.87 / 83.40 / 74.32 / 77.73 deg |
| OA1 loop at x64, ss_hot_passives_low, both phases | 65 deg | 69.05 deg |
| bw_x64 at ss_cold | 88 kHz | 91.05 kHz |
| power at tt, continuous / chopped | 2.2 mW | 2.065 / 2.071 mW |
| noise at 10 kHz, x64, ss_hot, continuous | 20 nV/rtHz | 15.29 nV/rtHz |

## Failures on the way

The first cut (cascodes w 125, l 2, input switches w 30, Miller capacitor of 10 units) held only 63.2 deg of unity margin at ss_hot_passives_low against the old op-amp's 66.1. The input switches against the pair's gate capacitance cost about 1.2 deg (w 30 against w 120), and the larger fold nodes the rest. Wider input switches (w 48), shorter loads and an eleventh Miller unit brought it to 68.5 deg at an unchanged crossover, because the nulling zero, not the Miller capacitor, sets the crossover here. The input switches went back to w 24 later for the offset, at 0.6 deg.

The first cut's cascodes gave 10.3 nV/rtHz each at 1 Hz, because gm1/g_fold was 75: the sinks sat 70 mV from the edge of saturation, where their output conductance is high. Lifting the cascode gate (xrcn l 36 to 44) moved 40 mV to the sinks and raised the ratio to 100, and 400 um2 took each cascode to 6.2 nV/rtHz at tt.

## Chopped noise

The estimate is described in `doc/notes/chop-noise-estimate.md`. On the schematic it gives 17.44 nV/rtHz at 1 Hz at tt and 18.89 at ss_hot, against the 15 of chop_noise_1hz, and the four folding cascodes, which sit outside the choppers, give 12.5 nV/rtHz of it. Their flicker reaches the input times g_fold/gm1, so the row asks for gm1/g_fold or for the cascodes' area. The row is unmet after three attempts.

| Attempt | Change | 1 Hz, tt | 1 Hz, ss_hot | 1 Hz, ss_hot_passives_low | unity, ss_hot_passives_low | Kept |
|---|---|---|---|---|---|---|
| 1 | folding cascodes 400 um2, gm1/g_fold 100 | 17.44 | 18.89 | 19.34 | 65.98 deg | yes |
| 2a | loads' degeneration halved and the cascode gate 30 mV higher (gm1/g_fold 110) | 16.83 | 19.24 | not run | 68.23 deg | no |
| 2b | folding cascodes 800 um2 (w 320, l 2.5) | 14.71 | 16.48 | not run | 58.88 deg | no |
| 3 | pfet input cascodes (w 240, l 1) between the pair's drains and the fold nodes, gate at 77% of sref (gm1/g_fold 273) | 13.11 | 14.55 | 14.98 | 65.12 deg | no |

Attempt 2b showed the trade: the folding cascodes' area sets their flicker, and their capacitance on the fold nodes sets the fold pole, so a larger cascode costs the margin at the fifth corner. Attempt 3 raised gm1/g_fold instead, with a cascode on each of the pair's drains inside the choppers, whose own flicker is therefore chopped and which divides the pair's output conductance by its gain. Its gate vcin was a tap on the nfet reference's degeneration (xrsref l 10.3 over xrcin l 33.55). Everything outside the folding cascodes (the pair, sinks, resistors, the ladder, the mirror cascodes and the bias) gives 11.1 to 13.2 nV/rtHz of the estimate at the five corners, which no cascode change can move. A narrower input cascode (w 200) gave 15.29 nV/rtHz at ss_hot_passives_low, w 220 gave 15.12, and w 320 cost another 0.7 deg; the nulling resistor did not recover the margin (l 7: 61.83 deg, l 9: 64.40 deg), and fchop of 2 MHz moved the estimate by less than 0.1 nV/rtHz. The table's figures are from `signoff sim` on the schematic, with a copy of the cell in place of cells/hb_opamp.spice.

Attempt 3 was drawn and met the row on the drawn core (13.12, 12.01, 14.56, 13.66 and 14.99 nV/rtHz at tt, ss_cold, ss_hot, ff_cold and ss_hot_passives_low, merged capacitance-only extraction), but the sign-off run failed cmrr_x64: 63.17 dB in the worst of 30 samples on the drawn core and 66.04 dB on the schematic, against 76.5 dB before and 84.07 dB on the schematic without the input cascodes (`signoff sim signoff/hydrobridge.toml mismatch --corner tt --at g64=1 --samples 30 --schematic`). vcin is set by the reference, so the input cascodes pin the pair's drain while its source follows the input common mode. The pair's vds fell from 0.53 to 0.26 V at tt, its output conductance tripled, and a common-mode step now reaches the fold nodes as a difference through the pair's mismatch. At 0.45 V of common mode the pair also kept only 24 mV over vdsat at ss_hot_passives_low. The input cascodes were therefore taken out again. A cascode gate that follows the common source, so that the pair's vds stays constant, would keep both rows and is the next step.

## Residual offset

The residual offset is the period-averaged (vout - ref)/G at zero input, x64, over ten chop periods after 10 us. It does not follow the first stage's own offset: over the 30 mismatch samples (schematic, tt, before the third attempt) its correlation with the continuous-mode offset of the same sample is 0.12, while the ripple follows that offset with a correlation of 0.998. A deck with chop_zero's measurement and more saves, which is not kept, split each sample's residual into the terms below, and their sum reproduces the measured figure in every sample.

| Term | Cause | Mean | One sigma |
|---|---|---|---|
| ladder units beside v1 | the two 500 ohm units either side of v1 carry about 12.7 uA of common-mode current into OA1's inverting input (ref at 0.9 V, the taps near 0.5 V), so their mismatch is an input offset that chopping does not reach; it is the same with chop low (correlation 0.996) | +2.3 uV | 16.6 uV |
| op-amps outside the choppers | the differences between the cascode sources, lc1 - lc2 (3.3 to 3.9 mV nominal) and cs1 - cs2 (about -1.1 mV), lie outside the choppers and are turned into current by the loads' and the fold's output conductance; 0.0090 (lc1 - lc2) - 0.017 (cs1 - cs2) in each op-amp fits the term exactly | -9.5 uV | 10.7 uV |
| charge pumped into the bridge | the input switches' channel charge, pumped between the two inputs through the bridge's 2.5 kohm and the tap (0.5 kohm at x64, 3.5 kohm at x8); it halves with fchop | -4.9 uV | 0.2 uV |
| measured, schematic, before the third attempt | | -15.9 uV | worst of 30: 53.4 uV |

## Attempts on the residual offset

| Attempt | Change | Worst of 30, x64, schematic | Worst of 30, x64, extracted | Kept |
|---|---|---|---|---|
| 1 | input switches w 48 | 57.0 uV | 71.4 uV (sign-off run) | no |
| 2 | input switches w 24 (46 ohm at tt, 73 at ss_cold) | 53.4 uV | 69.8 uV (sign-off run) | yes |
| 3 | the ladder's two centre units at four times the area (four by four sub-units in place of two by two), and a dummy switch (w 18) on each gate node for each input switch, driven by the complementary phase | 34.7 uV, with the first cut of the centre units | 32.9 uV (sign-off run) | yes |

Attempt 3 acts on the two largest terms that chopping leaves. Larger centre units lower the ladder term (a first cut at 4.3 times the area took it from 16.6 to 12.0 uV one sigma). The dummies, whose gates move opposite to the input switches', inject charge of the opposite sign onto the gate nodes at every phase change. Because the phases overlap, the two dummies on one gate node switch in opposite directions at each change, so their net effect follows the timing of the edges rather than a simple charge balance. Without the input cascodes they moved the nominal offset at tt from -15.9 to -11.9 uV at x64 and from +101.6 to -1.6 uV at x8 (w 12: +30 uV, w 24: -37 uV at x8). With the input cascodes of the third noise attempt, which were not kept, the nominal x8 offset was -14.2, -24.4 and -43.6 uV at tt, ss_cold and ff_cold, against +87.6, +73.5 and +52.8 uV without the dummies, all on the schematic. Longer loads (w 184, l 2) would lower the op-amps' term but cost 5.4 deg of unity margin at ss_hot_passives_low, so they were not tried further. The dummies and the input cascodes add instances, so the mismatch draws of the later cells differ from those of attempt 2, and the figures compare distributions, not samples.

With attempt 3 the 30 samples at x64, tt, lay at -12.8 uV mean and 11.7 uV one sigma on the drawn core (worst 32.9 uV in sample 8). On the present core, with the first stage repaired for fast and hot (`doc/notes/opamp-fast-hot-headroom.md`), they lie at -9.8 uV mean and 14.0 uV one sigma (worst 40.0 uV in sample 16, `signoff run signoff/hydrobridge.toml`, spec/chop_zero), so chop_offset is met. The drawn core's spread is wider than the schematic's, partly from unequal phase coupling onto the fold nodes (fold1 to ph1b 0.82 fF against 0.11 fF on fold2), which the pair's riser clusters, not mirrored by net, make hard to balance. The first cut of the centre units used a wider sub-unit (w 11.46, l 16.35) for the same 500 ohm at tt, but the kit's head resistance goes with 1/w and has no temperature coefficient, so those units moved the x64 gain by 0.36% from -40 to 85 C. Four by four standard sub-units track the rest of the string at every corner and temperature. The x8 offset over 30 samples is run by `make chop-zero-x8` and recorded in the README.

The centre units' size is typed into cells/hb_ladder.py, which writes cells/hb_ladder.spice.
