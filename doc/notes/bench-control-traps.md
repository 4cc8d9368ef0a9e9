# Benches: ngspice control-language traps met while writing the decks

These are faults in the first drafts of the benches, each of which stopped a run with an ngspice error before any figure was printed.

| Symptom | Cause | Fix |
|---|---|---|
| `indexing a scalar` after an operating point | An .op result is a scalar, and ngspice refuses an index on it, while a transient gives a vector whose last point is wanted | `benches/lib/state.inc` takes the last point as a product with a selector vector, which serves both |
| `ambiguous output redirect` | `>` inside `let` and `if` is read as redirection | relations are written `gt` and `lt` |
| a vector `is not available` after `dc` or `tran` | a `let` vector lives in the plot in which it was made, and each analysis makes a new plot | values carried across analyses are kept with `set` and read back as `$name` |
| `v(g64)` missing after a transient's `.op` | a `.save` list keeps only the vectors that it names, the operating point's too | the tran bench saves `v(g64)` with `v(vout)` |

## KLU and the clocked transients

`.option klu` made one ac run on the resistance extraction of the chopped core five times faster (29 s against 142 s), with the same bandwidth to six digits. The same option made chop_zero at tt on the schematic run for more than 14 minutes of CPU time, where the default solver takes 19 s, and on the merged extraction it saved only a quarter (25 s against 32 s). The clocked transients (chop_dc, chop_zero, chop_modes, startup with chop high, power and tran with them) therefore keep the default solver, and KLU is set only in the decks of AC, DC and operating-point analyses and in range_change.
