# hb_opamp: the drawn core

The core is drawn by layout/hb_opamp.tcl, which Magic runs in batch (`make layout`) to write build/layout/hb_opamp.gds. Every device of cells/hb_opamp.spice, the bias mirror included, is placed with the kit's generator and wired with explicit paint, via and label commands. The device table at the top of the script is a copy of the schematic's sizes and nets, and all positions are computed from the outlines of the generated cells, so a new size or unit count in the table needs no other edit. `make layout-png` draws doc/hb_opamp_layout.png.

## Floorplan

The pfets and the mirror-load resistors stand in a row above a horizontal routing channel, and the nfets, the bias resistors and the Miller array hang in a row below it. The drawn core is 417.8 um wide and 305.2 um high.

| Row | Left to right |
|---|---|
| pfet | xdiode, xnsrc, xprep, xlrep; xcasc under xtail; the input cross-quad; xrl1, xrl2; xld1, xld2; xcp1, xcp2 in A B B A; xload |
| nfet | xrcn, xrsref, xrpc, xrspc, xrlrep, xrcp, xrscp; xnref, xpcsink, xcpsink; xsink1, xsink2 in A B B A; xrs1, xrs2; xcn1, xcn2; xdrive; xrzero; the Miller array |

## Matching

| Group | Drawn as |
|---|---|
| input pair | cross-quad of the four half devices, xin1a xin2a over xin2b xin1b, with a one-finger dummy at each end of both rows whose drain, gate, source and body are on `common`; one n-well over the quad, tied to `common` through the guard rings |
| tail and tail cascode | xcasc under xtail, one n-well on vdd, 6 um from the pair's well |
| folding sinks | each sink split into two halves of three fingers, placed A B B A with shared guard ring sides; xrs1 and xrs2 side by side, both vertical |
| mirror loads | xrl1 and xrl2 side by side, xld1 and xld2 side by side, xcp1 and xcp2 split into halves of four fingers and placed A B B A |
| Miller capacitor | one array of 30 um units (5 by 2 for ten units, one row for an odd count) beside xdrive, with xrzero between the array and the folding cascodes |

Fingers wider than 27 um are split into rows of parts whose guard rings share a row, because the kit's latch-up rule (LU.3) needs a tap within 15 um of every diffusion. The input devices are therefore three rows of 4 fingers of 26 um each, and the 40 um fingers of the tail, cascode, xcp and xload are two rows of 20 um. netgen merges the parts, so the match is against the schematic's w and nf. The extracted netlist keeps the parts as separate devices of the same total width.

The 0.69 um resistors longer than 70 um are drawn as three-segment snakes by the generator. Each bend extracts as 0.39 um more length, so the segments are shortened by that amount and the extracted lengths agree with the schematic to 0.01 um.

## Wiring

Each source and drain column of a part gets a via to a metal2 strap across the part, and the gate contacts are joined along the part's top on metal1. Every terminal has one metal3 riser that passes through all parts of its device and ends on its net's metal2 track in the channel. The channel has two bands of tracks: the pfet row's risers end in the upper band and the nfet row's in the lower band, so the two rows never cross. A net used by both rows has one metal3 jumper between its two tracks, placed near the middle of the net's span. Risers are kept 1 um apart on a 0.5 um grid wherever their spans overlap, and risers of one net may share a place.

In each band the tracks run upward from vdd and `out` to the folds and the high-impedance nets (`mirror`, `first`, `zero`), so `out` is kept the width of the band away from them. The Miller array's bottom plates are joined by a metal4 bar above the array and reach the `out` track, and its top plates are joined by a metal4 bar under it and reach the `zero` track up the array's left side.

| Port | Drawn on |
|---|---|
| inp, inn, ibias, vdd, out | upper band track, metal2, label at its left end |
| vss | lower band track, metal2, label at its left end |

## Results

`signoff run signoff/hb_opamp.toml` passes: no Magic or KLayout DRC violation, LVS matches 45 devices and 6 ports, and the extraction carries 6073 fF of wiring capacitance. The unity bench on the extracted netlist gives these margins (the schematic's are in opamp-fifth-corner-compensation.md).

| Corner | pm_unity, extracted |
|---|---|
| tt | 72.3 deg |
| ss_cold | 74.4 deg |
| ss_hot | 68.9 deg |
| ff_cold | 71.3 deg |
| ss_hot_passives_low | 64.0 deg |

The wiring adds 94 fF to `first`, 101 fF to `mirror` and 230 fF to each fold. Magic also reports 0.81 pF between `out` and `zero` beside the 18 pF of the units, which the margins above include.

The planted fault tests/faults/crossed_diagonal.patch wires the gate of xin1b to inn, and LVS reports the mismatch.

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
| LVS: xrzero L=10 in the schematic and 7.5 in the layout | the nulling resistor was lengthened in the schematic | the table follows the schematic |
| LVS: xrlrep L 76.38 against 75.6 | each bend of a snake extracts 0.39 um long | segments shortened by the bends' length |
| xrcp extracted at 198.81 um | a five-segment snake extracts differently from a three-segment one | at most three segments |
| 3920 ct.2 violations (mcon spacing) | mcon painted on the straight resistors' ends overlapped the generator's own contacts | mcon and metal1 added only on snake ends, which the generator leaves without metal |
| met4.2 and met4.5b violations with an odd unit count | a single row of MIM units has no plate stubs beyond the array, so the drawn stubs stopped 0.1 to 0.4 um short of the plates | the drawn stubs reach 1 um into the array |

## Limits of this cut

Each matched group is surrounded by the abutted guard rings of its own devices, which share their sides. No separate ring is drawn round a whole group. The resistors' p-tap rings have no metal of their own and reach vss through the substrate and the nfet rings. Every net runs through one channel between the two rows, so the high-impedance nodes carry about 100 fF of wiring (`first` 94 fF, `mirror` 101 fF) and each fold 230 fF. The margins above include them.
