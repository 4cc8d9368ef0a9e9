# Model: the x8 bandwidth without the op-amps' input capacitance

## Failure

The first fitted model gave x8 bandwidths 10 to 17% below the transistor channel's at every corner (813 against 941 kHz at tt, 1081 against 1300 kHz at ss_hot_passives_low), while x64 agreed within 3%. Its fit of the op-amp alone matched the transistors' open-loop gain within 1.3% at 1 MHz, where OA2's x8 loop crosses.

## Cause

The pair's gate capacitance, about 2.9 pF between the inputs at tt, charges through the sense tap's resistance (3.6 kohm at x8, 0.6 kohm at x64) and the bridge's 2.5 kohm. In the transistor channel at x8 the tap then follows vout by 6% less than the string's 1/8 at 1 MHz (own AC deck on the channel, not kept in the project), which lowers OA2's loop gain near its crossover and lifts the closed-loop bandwidth. The open-loop characterisation drives the inputs from ideal sources and can't show it.

## Fix

The op-amp model has an input state vi, Cin rin dvi/dt = vd - vi, with Cin read from the driving source's current in the open-loop run and rin the bridge's 2.5 kohm plus the tap's resistance. The x8 bandwidth now agrees within 2.4 to 3.5% at tt, ss_cold and ss_hot_passives_low, and x64 within 1.1 to 1.3% (model bench, `signoff sim`).
