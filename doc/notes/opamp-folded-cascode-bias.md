# hb_opamp: faults met while sizing the folded cascode

Each of these was seen in the op-amp's own block tests at the four corners, which are not kept in the project.

| Symptom | Cause | Fix |
|---|---|---|
| the pfet cascode mirror collapsed into triode | an lvt pfet second stage put the first-stage output only 0.48 V below vdd at tt | an nfet second stage at gm/Id 8.7, which holds the first-stage output near 0.80 V at every corner |
| mirror loads with about 0.08 V of Vsd | in lvt moderate inversion the replica and cascode gate-source voltages differ by only about 0.05 V | resistor xrcp in the replica branch and a wider cascode xcp |
| folded branch current of 16 to 31 uA over the corners | it is the difference of two large mirrored currents, and channel-length modulation in an L 1 bias mirror moved it | the pfet bias, tail and load family at L 2, and the sink ratio set against the tail's effective ratio |
| folding cascode xcn1 with 2 mV of margin at ss_hot while sourcing | the folded node sat too high | the higher second-stage gate voltage above, and a trimmed xrcn |
| systematic CMRR of 96 dB at ss_hot | a partial cancellation whose sign follows the folded branch current | folding sinks of 8.8 units instead of 8.1 |
| 69 deg of margin at ff_cold with L 2 loads | the slower mirror doublet | L 1 loads with 5.5 kohm degeneration, which also keeps their flicker down |

The phase margin depends on the nulling resistor xrzero, because the second stage's gm is close to the pair's. With xrzero shorted, the op-amp oscillates in its block test, which the planted nulling-resistor fault of later work will use.
