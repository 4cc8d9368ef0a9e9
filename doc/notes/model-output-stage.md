# Model: the output stage's curve and the THD record at ss_hot_passives_low

## Failure

In the first cut of the model, the output stage's transfer curve was read from a ramp with each op-amp loaded by the ladder's Thevenin equivalent at the x64 operating point, a fixed source at ref behind 64 Ru in parallel with 56 Ru. The x8 THD record (1 Vpp at the output, 1 kHz) then diverged at ss_hot_passives_low after 166 us: the output ran past 3 V within 20 steps, and the bench printed no figure for either model row at that corner. The transistor channel at the same corner and input gives -101 dBc (own deck, not kept in the project).

## Cause

At x8 with a differential input, the ladder's Thevenin source behind OA1 follows vout, so OA1 sinks about 10 uA more at the negative peak than on the x64 load line. The model reached that point only on the curve's extrapolation, where the fixed R2 of its Thevenin output stage turned the stage's falling slope into a falling gm2. With E' at a third of its quiescent value, 1/gm2 exceeded the 2.6 kohm nulling resistor, the zero moved into the right half plane, and OA1's loop in the model oscillated near 10 MHz. In the transistors gm2 stays near 0.95 mS at that point and only the output conductance rises.

## Fix

The curve is now read on the channel's own x8 load line, where a differential input moves vout by -14 times v1's change, so the model stays on measured points through the whole THD record. The output stage is linearised at the present first-node voltage whenever its slope has moved by 1%, and only the remainder of the curve is taken from the previous step. The x8 THD record runs at every corner: -97.5 dBc at ss_hot_passives_low and -109.9 dBc at tt in the model (model bench, `signoff sim`), against the specification's stretch limit of -60 dBc.

The fixed R2 is still an approximation away from the load line: the model puts a change of the stage's gain into gm2 where the transistors put it into the output conductance.
