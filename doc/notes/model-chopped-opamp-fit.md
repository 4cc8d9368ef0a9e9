# Model: fitting the chopped op-amp

## Failure

After hb_opamp was redrawn with its three choppers, larger folding cascodes and an 11-unit Miller capacitor, the model bench failed at four of the five corners (`signoff sim signoff/hydrobridge.toml model --corner CORNER`, one corner at a time):

| Corner | Bench's stop |
|---|---|
| tt | oa2's fit misses its open-loop gain by 11.7% below 10 MHz |
| ss_hot | oa2's fit misses its open-loop gain by 11.1% below 10 MHz |
| ff_cold | fitted c2 = -2.44e-14 is not positive |
| ss_hot_passives_low | fitted c2 = -1.31e-14 is not positive |

ss_cold passed with fit errors of 7.7% (oa1) and 9.1% (oa2). model_bw_x64 was not measured at the other corners, and `make model-check` failed.

## Cause

Two elements of the op-amp were missing from the equations, and the fit bent the others to cover them.

- The output load's gate is the bias port `ibias`, which carries the gates of the tail and of the bias diode as well. out couples onto it through the load's gate-drain capacitance and the 113 fF of wiring that the extraction puts between the two nets. Probed in the open-loop run, v(ibias) follows v(out) by 0.74% above a pole near 1.5 MHz at tt, and the load's 1.8 mS turns that into a conductance of about 13 uS on out, beside 1/R2 of 18 to 27 uS. Below the pole the same path is a capacitance of about 1.4 pF. Without it the output node's fit gave Cc = 18.0 to 18.3 pF, Rz = 2.42 to 2.46 kohm and C2 = 0.08 to 0.09 pF at tt (the old fit on the bench's AC files of tt), where the drawn array is 11 units of 1.8 pF plus 0.9 pF of extracted wiring between `zero` and `out`, and xrzero is 2.1 kohm. At ff_cold and ss_hot_passives_low C2 went negative.
- The fold nodes now hold the larger cascodes' gate capacitance and the fold chopper, and their pole comes out at 35 to 52 MHz. v(mirror) carries this pole as well as the mirror's own, so the single mirror pole of the old fit (15 to 22 MHz) lumped both, and the direct path through the fold had no lag at all.

A refit of the bench's AC data with each element on its own (an AC deck like opamp.sp with v(ibias) probed, fitted by a scratch numpy script, neither kept in the project) gave these worst errors on oa2's open-loop gain below 10 MHz:

| Equations | tt | ss_hot_passives_low |
|---|---|---|
| as before | 11.7% | 14.6% |
| with the fold pole | 8.7% | 10.7% |
| with the bias port | 5.5% | 6.3% |
| with both | 2.0% | 2.0% |

The fold pole alone does not bring ss_hot_passives_low under the 10% bar, and the bias port alone leaves 4 to 8% at the five corners.

## Fix

The op-amp model has two more states, both discretised by the bilinear transform with the others:

- xf, the fold nodes' lag with pole ff, which both halves of the pair's current pass before the mirror's lag xm (doc/model.md).
- vb, the bias port, dvb/dt = kb dvo/dt - 2 pi fb vb, whose current gml vb enters the output node.

opamp.sp writes v(ibias) beside the other probed nets. kb and fb are fitted to v(ibias)/v(out), gml enters the output node's linear fit, and ff is found by a search that keeps the fold and mirror poles whose first-node residual is least. The gates are unchanged.

## Results

Model bench at every corner after the fix (`signoff sim signoff/hydrobridge.toml model --corner CORNER`). The transistor figures are those of the bench's own channel deck on the extracted op-amp, Magic's capacitance-only extraction with its fingers merged (build/extracted/hb_opamp_merged.spice from `make layout`).

| Corner | oa1 fit error | oa2 fit error | x64 bandwidth, model / transistors | bw64_err_pct | x8 bandwidth error | x64 noise at 10 kHz, model / transistors |
|---|---|---|---|---|---|---|
| tt | 2.06% | 2.06% | 107.2 / 107.4 kHz | 0.23% | 2.0% | 13.65 / 13.98 nV/rtHz |
| ss_cold | 1.89% | 1.90% | 87.5 / 87.8 kHz | 0.34% | 2.6% | 12.54 / 12.86 nV/rtHz |
| ss_hot | 2.72% | 2.66% | 90.1 / 90.3 kHz | 0.24% | 2.8% | 15.09 / 15.29 nV/rtHz |
| ff_cold | 1.47% | 1.47% | 134.9 / 135.2 kHz | 0.18% | 0.87% | 11.84 / 12.27 nV/rtHz |
| ss_hot_passives_low | 2.07% | 2.05% | 141.1 / 141.2 kHz | 0.06% | 1.06% | 14.14 / 14.48 nV/rtHz |

Verilator and Icarus Verilog agree exactly at every corner, and the THD record runs (-100 to -114 dBc). The fitted Cc is 20.8 pF and Rz 2.12 kohm at tt. `make model-check` passes with a model x64 bandwidth of 107.2 kHz at tt. With tests/faults/compensation_triple.patch applied and `make model-check` run, the fit still holds (2.1%), and the check fails as it should at 35.45 kHz.
