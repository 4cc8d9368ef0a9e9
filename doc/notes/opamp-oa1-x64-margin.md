# hb_opamp: OA1's phase margin at x64 with low-corner passives

## Failure

With the first Miller network of the folded-cascode op-amp (8 units of cap_mim_m3_1, 14.5 pF, and a 1.66 kohm nulling resistor), OA1's loop at x64 had 57.4 deg at ff_cold (loop bench, full signoff run, schematic). At the crossing of ss transistors with low-corner passives, -40 C and 1.62 V, it fell to 51.3 deg in the review's own run, which is not kept in the project, against the specification's 55 deg.

## Cause

At x64, OA1 is a near-unity follower driving the middle of the ladder and the x8 lead capacitor behind 7 units, so its loop sees the op-amp's whole bandwidth. The bias current, and with it every gm, follows the resistor corner, and a low-corner MIM capacitor raises the unity-gain frequency further. The nulling resistor is res_high_po and does not track 1/gm of the nfet output device.

## Fix

The Miller capacitor has 10 units (18 pF) and the nulling resistor is 2.1 kohm (l 7.5 um). The full signoff run gives 74.9 deg at ff_cold, x64, and `make crossings` gives 69.7 deg at ss_cold_passives_low, both on the schematic. The x64 bandwidth at ss_cold fell from 124 to 98.3 kHz, against 80 kHz.
