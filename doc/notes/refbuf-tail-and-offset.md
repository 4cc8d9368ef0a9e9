# hb_refbuf: output resistance, tail current and systematic offset

## Output resistance against supply power

The buffer's closed-loop output resistance is close to 1/gm of its pfet_01v8_lvt pair, because its loop gain is only about 24 dB. The plan asked for 300 ohm with a 300 uA tail at gm/Id 22, but the kit's lvt pair passes gm/Id 20 only below about 0.02 uA/um, and near 17 at a practical width at ss_hot. In the block's own tests, which are not kept in the project, a 300 uA tail gave 364 ohm at tt and 400 ohm at ss_hot, and the first cut was sized with a 440 uA tail for 300 ohm.

That tail, fed by the 11.5 uA that hb_bias gives at tt, took the channel to 2.19 mW (power bench, tt, schematic) against the 2.2 mW limit, before the folded-cascode op-amp added its own current.

Fix: the tail went back to 26 diode units, 300 uA at tt. The channel measures vout against ref, so the buffer's output resistance moves vout and ref together and stays out of the channel's CMRR. The full signoff run gives 1.81 mW (power, tt) and 78.8 dB of CMRR at worst (mismatch, tt, x64), both on the schematic.

## Systematic offset of ref

With the first mirror (gm/Id 12, 120/2 um), ref sat 13.7 mV below vdd/2 at tt and 17 mV at ff_cold in the block's own tests. The lvt pair at L 0.5 um has a large output conductance, and its two drains sat 0.18 to 0.25 V apart.

Fix: the mirror was resized to 56/4 um so that its gate-source voltage sits near vdd/2, which puts both pair drains at about the same voltage. Every bench of the full signoff run prints ref_sag_mv, which lies between -15.5 and -1.6 mV on the schematic, mismatch samples included.
