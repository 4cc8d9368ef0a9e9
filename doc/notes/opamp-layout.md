# hb_opamp: the drawn core

The core is drawn by layout/hb_opamp.tcl, which Magic runs in batch (`make layout`) to write build/layout/hb_opamp.gds. Every device of cells/hb_opamp.spice, the bias mirror and the three choppers included, is placed with the kit's generator and wired with explicit paint, via and label commands. The device table at the top of the script is a copy of the schematic's sizes and nets, and all positions are computed from the outlines of the generated cells, so a new size or finger count in the table needs no other edit. `make netlist` then extracts the drawing with capacitance only and merges its fingers for the channel's benches. `make layout-png` draws doc/hb_opamp_layout.png.

## Floorplan

The pfets stand in a row above a horizontal routing channel and the nfets and bias resistors hang in a row below it. The Miller array lies in a second tier under the fold path. The drawn core is 361.5 um wide and 279.1 um high (100,896 um2, against 127,500 um2 for the core before the choppers), and the outlines of the generated cells cover 44.5% of it.

| Row | Left to right |
|---|---|
| pfet | xload in four rows; xdiode with xnsrc over it; xcasc under xtail; the input chopper xsi1, xsi3, xsi4, xsi2 with the gate-node dummies xdi1, xdi3, xdi4, xdi2 over them, under the input cross-quad; xsm1, xsm3, xsm4, xsm2; xcp1, xcp2 in A B B A; xld1, xld2 in A B B A, with xrl1, xrl2 and xrlrep over them; xprep with xlrep over it |
| nfet | xrcp, xrpc, xrcn, xrscp, xrspc, xrsref, xrs1, xrs2; xnref with xpcsink and xcpsink under it; xsink1, xsink2 as a cross-quad; xsf1, xsf3, xsf4, xsf2; xcn1, xcn2 in A B B A; xdrive; xrzero |
| under the nfet row | the Miller array, 6 units over 5, from under the sinks to beside xrzero |

The sinks are centred under the pair (both on x = 193.4 um), and the fold chopper stands under the pfet cascodes with the folding cascodes beside it. In both bands together, the horizontal tracks of `first` and `mirror` are 76 and 84.5 um long, `zero` 6 um, the folds 183 and 200.5 um, cs1 and cs2 51 and 37.5 um, inp and inn 6 um each, and gp1 and gp2 35.5 and 33.5 um, summed over the script's list of horizontal tracks. xdiode stands between xload and xtail, the two large devices that it mirrors, and xnref beside the sinks. The mirror loads' replica xlrep stands at the end of the load group.

## Matching

| Group | Drawn as |
|---|---|
| input pair | cross-quad of the four half devices, xin1a xin2a over xin2b xin1b, each half one row of 12 fingers of 26 um, with a one-finger dummy at each end of both rows whose drain, gate and source are on `common`; one n-well over the quad, tied to `tail` through the guard rings, and a wired vss ring round the well |
| input chopper | four switches under the pair, mirrored about its axis: xsi1 and xsi3 (on inp) to the left, xsi4 and xsi2 (on inn) to the right, each in its own ring with its gate-node dummy in a ring right over it (xdi1, xdi3, xdi4, xdi2), the dummy's gate-node riser on the switch's; the group is centred on the quarter micron nearest the pair's axis, where the 0.5 um riser grid is symmetric, and where two riser places are equally near, the left half takes the left one and the right half the right one |
| tail and tail cascode | xcasc under xtail, one n-well on vdd, 4 um from the pair's vss ring |
| folding sinks | cross-quad of halves of ten fingers, xsink1 xsink2 over xsink2 xsink1, with shared guard ring sides; xrs1 and xrs2 side by side |
| fold chopper | xsf1, xsf3, xsf4, xsf2 in a row, in the mirror order of the input chopper |
| folding cascodes | xcn1, xcn2 in A B B A, each part two rows of two fingers |
| mirror | xcp1, xcp2 in A B B A, each part four rows of three fingers; xld1, xld2 in A B B A; xrl1 and xrl2 side by side; the mirror chopper in the order xsm1, xsm3, xsm4, xsm2, left of the pfet cascodes, so that the ph1b and ph2b tracks from it to the input chopper's dummies never cross first or mirror |
| Miller capacitor | one array of 30 um units (6 columns, the short row at the bottom right), with xrzero between the array's connection and the folding cascodes |

Fingers wider than 27 um are split so that every diffusion lies within 15 um of a ring tap (LU.3), and the split fingers of a part are stacked in rows whose guard rings share a row. The short switch fingers (l 0.15) have their gate contacts alternately at top and bottom, so their gates are joined along both ends. netgen merges the parts and fingers, so the match is against the schematic's w and nf.

## Wiring

Each source and drain column of a part gets a via to a metal2 strap across the part. The straps are up to 2 um wide on the nets that carry a stage's current (vdd, vss, tail, common and out) and 0.6 um on the signal nets. Every terminal has one metal3 riser that passes through all parts of its device and ends on its net's track in the channel, and a wide part's supply terminal gets one riser every 16 um. Risers are kept 1 um apart on a 0.5 um grid wherever their spans overlap.

The channel has two bands of 0.5 um metal2 tracks at a 1 um pitch: the pfet row's risers end in the upper band and the nfet row's in the lower band. A net used by both rows has one metal3 jumper between its two tracks. The order of each band keeps the high-impedance nets in the middle of the channel and the phase lines at its edges:

| Band | Bottom to top |
|---|---|
| nfet | ph1 ph2, vss, bias nets, ns1 ns2, out, cs1 cs2, fold1 fold2, vss, zero mirror first |
| pfet | first mirror, vss, out ibias and bias nets, tail common, mirror nodes, fold1 fold2, vss, ph1 ph2 ph1b ph2b, vss, inp inn gp1 gp2 |

A vss track therefore stands between the phase lines and every high-impedance net and input. The phase jumpers stand at the input chopper, left of every track of first, mirror and zero. The script stops if any phase metal crosses a track or riser of first, zero or mirror, and it lists the phase crossings with the input nets, which occur only within the input chopper. In the extraction the four phase lines couple 0.014 fF to first, mirror and zero together, and 3.6, 3.2, 1.4 and 1.7 fF to inp, inn, gp1 and gp2. Each input's coupling is split evenly between ph1 and ph2 (1.79 and 1.80 fF on inp, 1.58 and 1.59 fF on inn), so the complementary edges of a phase change inject opposite charges into it.

The supplies are metal4 straps over the outer tracks of each band, 12 um wide for vss over the nfet band and 10 um for vdd over the pfet band, and the supply risers land on them through via3 arrays. A p-tap strip with metal1 and a 1 um metal2 line runs the whole width between the channel and the pfet row, and takes the pfet row's vss risers. A metal3 spine at each end of the channel joins the vss strap, the shields and the strip. Every guard ring is wired: the generators' rings get metal1 with contacts along their top side and a riser to their net, the resistors' rings included, and the ring round the pair's well is drawn with metal1 all round.

The Miller array's bottom plates are joined by metal4 stubs through both rows to a bar above the array, which reaches the `out` track. Its top plates are joined by stubs to a bar under it, and a metal4 line up its right side reaches the `zero` track beside xrzero.

| Port | Drawn on |
|---|---|
| inp, inn, ibias, out, ph1, ph2, ph1b, ph2b | pfet band track, metal2, label at its left end |
| vdd | vdd strap, metal4, at its left end |
| vss | vss strap over the nfet band, metal4, at its left end |

## Extraction with wire resistance

signoff/hb_opamp.toml extracts the core with wire resistance (`parasitics = "rc"`). The extraction takes 35 to 50 s in `signoff run signoff/hb_opamp.toml` (both extractions, with the machine shared) and gives a netlist of 484 devices and 15,284 resistors. Most resistors lie on vdd, vss and tail (7094, 3965 and 1197), in the guard rings and the source straps. The channel's configuration simulates the capacitance-only extraction with merged fingers by default, and `make signoff-rc` (`rc/hydrobridge_rc.toml`) runs its locked rows on the resistance extraction (doc/notes/opamp-rc-extraction.md).

On the drawing before the gate-node dummies, the wiring on the signal nets was 191 fF on `first`, 247 fF on `mirror`, 228 and 234 fF on the folds, 116 and 111 fF on cs1 and cs2, 21 fF on each of inp and inn, and 196 fF on each of gp1 and gp2. Most of it lies inside the devices, between a drain's straps and columns and the source and gate beside them. Magic also reports a coupling between `out` and `zero` beside the units (895 fF on the present core), which the margins below include. The capm plates shield that coupling in silicon, and with it taken out `python3 tools/miller_plates.py` gives pm_unity 60.18 deg at ss_hot_passives_low on the present core, 1.0 to 2.1 deg below the extracted margins at the five corners.

## Results

`signoff run signoff/hb_opamp.toml` ends SIGNOFF PASS: no Magic or KLayout DRC violation, LVS matches, the unity bench meets its row at every corner on the resistance extraction, and the crossed-diagonal fault fails LVS.

| Corner | pm_unity, extracted with resistance | pm_unity, schematic |
|---|---|---|
| tt | 71.27 deg | 77.94 deg |
| ss_cold | 77.22 deg | 83.65 deg |
| ss_hot | 68.45 deg | 74.27 deg |
| ff_cold | 69.83 deg | 77.22 deg |
| ss_hot_passives_low | 62.31 deg | 68.32 deg |

The schematic's margins are from `signoff sim signoff/hb_opamp.toml unity --corner CORNER --schematic`. The channel on the resistance extraction of both op-amps, on the drawing before the gate-node dummies:

| Figure | Extracted with resistance | Capacitance only, merged | Schematic | Command |
|---|---|---|---|---|
| bw_x64 at ss_cold | 86.54 kHz | 87.61 kHz | 91.07 kHz | `signoff sim signoff/hydrobridge.toml ac --corner ss_cold --at g64=1 -D parasitics=rc -D extracted=` |
| pm_oa1 at ss_hot_passives_low, x64 | 64.68 deg | 65.58 deg | 68.79 deg | `signoff sim signoff/hydrobridge.toml loop --corner ss_hot_passives_low --at g64=1 -D parasitics=rc -D extracted=` |

The capacitance-only and schematic columns come from the same commands without the `-D` options and with `--schematic`.

## Planted faults on the drawing

| Patch | Change, in the script and where named in the schematic | Fails |
|---|---|---|
| crossed_diagonal | the gate of xin1b on gp2, script only | lvs (hb_opamp) |
| nulling_resistor_short | a metal3 strap from the first track to the zero track, and xrzero and the Miller units on first | pm_oa1 (-19.41 deg at ss_hot_passives_low, x64) |
| compensation_triple | 33 Miller units instead of 11 | bw_x64 (28.92 kHz at ss_cold) |
| fold_chopper_swapped | xsf1, xsf2 on ph2 and xsf3, xsf4 on ph1 | gain_error (100% at tt, x64, against 0.078% without it) |

Each applies with `patch -p1`, and the last three still pass LVS with the patched schematic. Their figures are from `signoff sim signoff/hydrobridge.toml` with the row's bench, corner and range on a patched copy, on the channel's default netlist of the core. The crossed diagonal builds with `make layout` alone, because the extraction of `make netlist` refuses a layout that does not match.

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| every port and device terminal extracted on the substrate's net | the riser records were written in a different field order from the one the overlap check read, so risers of different nets were stacked on one x | one record order |
| no free riser place near xcn1 | with one band of tracks, risers from both rows crossed the whole channel over the dense pair and sinks | two bands, with jumpers for the nets that both rows use |
| 69 LU.3 violations (P-diff distance to N-tap) | fingers of 40 and 78 um had their middle more than 15 um from the generator's ring | rows of parts no wider than 27 um with shared ring rows |
| 1388 met1.4 and 16 met1.5 violations on the ring taps | metal1 drawn flush with the mcon strip on the ring | metal1 0.06 um beyond the mcon |
| 1880 via.5a violations | the gate contact strip is 0.23 um high, narrower than a via1 | a 0.4 by 0.26 um metal1 pad under each gate via |
| 217 met2.5 violations | the metal2 strap ended flush with the last column's via1 | straps 0.2 um beyond the last column, and 0.5 um vias under a 0.6 um strap |
| Magic refused an nfet part ("exact copy of itself") | the next part was placed on the previous one before it was moved down | parts placed 500 um low, then moved into place |
| LVS: xrlrep L 76.38 against 75.6 | each bend of a snake extracts 0.39 um long | segments shortened by the bends' length |
| xrcp extracted at 198.81 um | a five-segment snake extracts differently from a three-segment one | at most three segments |
| 3920 ct.2 violations (mcon spacing) | mcon painted on the straight resistors' ends overlapped the generator's own contacts | mcon and metal1 added only on snake ends, which the generator leaves without metal |
| met4.2 and met4.5b violations with an odd unit count | a single row of MIM units has no plate stubs beyond the array, so the drawn stubs stopped 0.1 to 0.4 um short of the plates | the drawn stubs reach 1 um into the array |
| 3240 via.5a violations on the wide straps | a via1 area longer than 0.5 um on the generator's 0.23 um metal1 column leaves its end cuts 0.075 um inside the metal1 | a 0.26 um metal1 pad under each via area, 0.08 um beyond its ends |
| the first chopped floorplan was 504 by 243 um | with the Miller array beside xrzero and the sinks under the pair, the nfet row was 160 um longer than the pfet row | the array in a second tier under the fold path, the bias resistors of the pfet side moved to the nfet row, xload in four rows |
| 51 tap.11 violations (P-tap to N-well) | the n-well painted over the mirror group reached the resistors placed over the loads | the n-well stops 3.5 um below them |
| 16 LU.3 violations | the generators' ring contacts were cut to 30% of each side to shorten the resistance extraction, which left the middle of xtail's rows beyond reach | full ring contacts kept |
| dcgain on the resistance extraction did not finish within signoff's 30 minutes | see doc/notes/opamp-rc-extraction.md | the channel simulates the capacitance-only extraction with merged fingers by default |
| mirror crosses ph1b at 239.5, 48.0 | the ph1b and ph2b tracks, run from the mirror chopper to the gate-node dummies, crossed the risers of first and mirror beside the pfet cascodes | the mirror chopper stands left of the pfet cascodes |
| the input chopper's risers did not mirror | its group was centred on the pair's axis (193.37 um), where the 0.5 um riser grid is not symmetric | the group is centred on 193.25 um; the worst chopped offset of the 30 samples fell from 38.6 to 28.8 uV |
| cmrr_x64 fell to 63.2 dB with pfet input cascodes drawn over the cross-quad | see doc/notes/chopped-mode.md | the input cascodes were taken out of the schematic and the drawing |

## Limits of this cut

The folding cascodes stand 30 um right of the pfet cascodes, which lengthens the tracks of first, mirror, cs1 and cs2 by about that much. The bottom left of the cell, under the bias resistors and beside the short row of the Miller array, holds no device. Antennas and the pair well's capacitance to the substrate (which the tech file extracts only under deep n-well) are not checked.
