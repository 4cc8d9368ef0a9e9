# Benches: a fixed bias window that voided the hot, low-resistor corners

## Failure

Every bench checked each bias output against a fixed window of 7 to 13 uA. At ss, 1.62 V, 85 C with low-corner passives hb_bias gives 15.8 uA, and at ff, 1.62 V, 85 C with low-corner passives 15.4 uA, so every bench at those two points printed its Error line and no figure was reported there. The first of them became the fifth sign-off corner.

## Cause

The beta multiplier's current is n Ut ln 8 / R in each core branch, PTAT over the res_high_po resistance. Heat and a low resistor corner both raise it, so the spread over corners (8.5 to 15.8 uA) is set by the design and is not a fault. The window had been drawn round a nominal 10 uA.

## Fix

The window follows the design current at each run's temperature and resistor corner. A replica of the bias resistor (w 1, l 37) carries 100 mV in every bench, and a behavioural source gives the run's temperature, so `benches/lib/design_current.inc` computes 2 x 1.33 Ut ln 8 / R, with n 1.33 as measured at tt. Each output must lie within 30% of it. The startup bench uses the same value for its settled band. hb_bias itself was not changed, because a current that tracks T/R keeps the op-amps' gm over temperature. Their GBW still moves with the resistor and MIM corners, which the kit moves together, so ss_hot_passives_low is the fastest corner and ss_cold the slowest.

| Corner | Design value | Measured |
|---|---|---|
| tt | 11.47 uA | 11.55 uA |
| ss_cold | 8.19 uA | 8.52 uA |
| ss_hot | 11.84 uA | 11.63 uA |
| ff_cold | 10.69 uA | 11.49 uA |
| ss_hot_passives_low | 15.80 uA | 15.84 uA |
| ss_cold_passives_low (crossing) | 10.93 uA | 11.69 uA |
| ff_cold_passives_high (crossing) | 8.01 uA | 8.39 uA |
| ff_hot_low_supply (crossing) | 15.46 uA | 15.42 uA |

The figures are from the ac bench on the schematic (`signoff sim`). A dead reference (`tests/faults/startup_branch_open.patch`) and a runaway one (`tests/faults/bias_resistor_halved.patch`, 24.5 uA against 11.47) still void the power run in `tests/test_state_check.py`.
