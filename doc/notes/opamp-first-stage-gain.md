# hb_opamp: first-stage gain and common-mode rejection of the simple mirror load

## Failure

The first cut was a Miller two-stage op-amp whose pfet_01v8_lvt pair drove an nfet current mirror. In its block tests, which are not kept in the project, it met the bandwidth, phase-margin, headroom and current targets, but the product of first-stage gain and second-stage transconductance was 0.08 to 0.27 S against a target of 2 S. Its common-mode rejection was 46 to 86 dB against 100 dB. Run through the channel's signoff benches on the schematic, the x64 gain error (dcgain) was 9% at tt and 12% at ss_hot, and the x64 CMRR (mismatch, 30 samples) was 38 dB at worst.

## Cause

The first-stage gain was about 75, set by the output conductance of the lvt pair itself (L 3 um), which is steep near saturation. The mirror's long channel could not raise it. A common-mode move changes the pair's source voltage and so both drain-source voltages. The diode side and the output side of the mirror hold the two drains at different voltages and behind different impedances, so the two currents change by different amounts and the move appears as a differential signal. Load current at the output shifts that balance further.

## Fix

The first stage becomes a folded cascode. The pair's drains go to two low-voltage folding nodes held by nfet cascodes over long nfet current sinks, and a pfet cascode mirror loads the folded branches. Both drains then sit at one voltage behind one low impedance, so a common-mode move changes both currents alike, and the cascoded output node raises the first stage's gain by the cascodes' intrinsic gain. The second stage and its Miller compensation are kept.

## Result

With the folded cascode, the full signoff run on the schematic gives a worst gain error of 0.11% (dcgain, ff_cold, x64), a worst CMRR of 78.8 dB over 30 samples (mismatch, tt, x64) and a worst noise of 14.5 nV/rtHz (noise, ss_hot, x64). The op-amp's current rose from about 300 uA to about 330 uA at tt, and the channel's power is 1.81 mW (power, tt).
