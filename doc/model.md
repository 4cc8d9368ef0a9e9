# Behavioural model

The model in model/ is the channel in real-number SystemVerilog. It has one module for each block of the channel (the op-amp, the ladder with its range switches and sense taps, the reference buffer) and the channel above them, and every parameter is taken from transistor simulations of the blocks at the corner being judged. Nothing is committed but the equations: the command bench `model` characterises the blocks afresh at every run and passes the figures to the model as plusargs.

The model advances on a fixed step of 5 ns. Each block's linear states are discretised by the bilinear transform, which stays stable for modes much faster than the step, and the few nodes with sub-nanosecond time constants are folded into algebraic relations. Blocks exchange their outputs once a step, so a block sees its neighbours' values of the previous step and holds them over the next. That acts as a delay of about half a step, which adds 9 to 12 deg of phase at OA1's unity-gain crossover (10 to 13 MHz in the loop bench) and less than 0.1 deg at the 100 kHz that sets the x64 bandwidth. The model's OA1 loop is therefore not a measure of the transistors' margin, which the loop bench judges.

## Op-amp

The op-amp is the two-stage Miller amplifier as seen from its ports, with its input capacitance, the poles of the fold nodes and of the mirror, and the output load's coupling to the bias port. Its states are the input capacitor's voltage vi, the fold nodes' lag xf, the mirror path's lag xm, the folded output v1 (net `first`), the Miller capacitor's voltage vc (from net `zero` to `out`), the output vo and the bias port's small-signal voltage vb (net `ibias`). With vd = vp - vn:

| Equation | Meaning |
|---|---|
| Cin rin dvi/dt = vd - vi | input capacitance, charged through rin |
| dxf/dt = 2 pi ff (vi - xf) | the pair's current reaches the folding cascodes through the fold nodes, whose pole is ff |
| dxm/dt = 2 pi fm (xf - xm) | half the signal also passes the mirror, whose own pole is fm |
| C1 dv1/dt = -(gm1/2)(xf + xm) - (v1 - v1q)/R1 - ic | folded output, inverting |
| Cc dvc/dt = ic | Miller capacitor |
| dvb/dt = kb dvo/dt - 2 pi fb vb | bias port, driven from out through the output load's gate-drain capacitance and held by the bias diode |
| Co dvo/dt = [E(v1l) + E'(v1l)(v1 - v1l) + N(v1) - vo]/R2 + ic - (vo - vth)/rth - gml vb | output node with its load and the output load's transconductance gml |
| ic = (v1 - vc - vo)/Rz | nulling resistor, folded: net `zero` has no capacitance of its own |
| E(v1) = voq + k [F(v1) - F(v1q)], k = -gm2 R2 / F'(v1q) | the output stage's open-circuit voltage |
| N(v1) = E(v1) - [E(v1l) + E'(v1l)(v1 - v1l)] | its departure from the tangent in use |
| en^2(f) = enw^2 (1 + fc/f) | input noise density |

The fold nodes carry the chopper switches between the pair and the folding cascodes, so ff holds the switches' resistance as well as the nodes' capacitance. The bias port is held as vb - kb vo, a state whose derivative has no dvo/dt in it, and vb is zero at DC. Above fb the port follows out by kb, and the load's current then changes by gml kb vo, a conductance of the order of 1/R2. Below fb the same path acts as a capacitance gml kb/(2 pi fb) on out.

The output stage is a source E(v1) behind R2. F is its transfer curve, out against first, read as a table from a slow ramp of the op-amp as a follower under the channel's load and turned into the open-circuit voltage through R2. The table gives the curve's shape, and its slope at the quiescent point v1q is scaled to the AC fit's -gm2 R2, so that the small-signal gain is the AC fit's. The tangent at v1l is part of the discrete system, and v1l moves to the present v1 whenever E' has changed by 1% since, at the cost of one more discretisation. Only the small remainder N(v1) is taken from the previous step. The load is a Thevenin source vth behind rth, which the channel takes from the ladder, and Co is the op-amp's own output capacitance plus the external load capacitance. Cin is the pair's gate capacitance as the two inputs see it, and rin is the resistance it charges through: the bridge's 2.5 kohm on one input and the sense tap on the other. At x8 the tap's 3.6 kohm makes Cin lift the loop's bandwidth by about 10%, which the model would miss without it.

## Ladder

The ladder is 128 units of Ru from ref to out, with v1 at unit 64. The range switches sit in series with the op-amp inputs and carry no ladder current, so a tap behind its switch is the string's voltage at that point. The sense taps are p units from v1, p = 8 at x8 and p = 1 at x64, and the lead capacitor Cl spans the 8 units from v1 to t8l. Its voltage vl = v(t8l) - v1 is the ladder's only state.

| Equation | Meaning |
|---|---|
| fb1 = v1 + vl (p = 8), v1 + vl/8 (p = 1) | OA1's sense tap, on the lead capacitor's span |
| fb2 = v1 + (p/64)(vout - v1) | OA2's sense tap |
| Cl dvl/dt = (ref - v1 - vl)/(56 Ru) - vl/(8 Ru) | lead capacitor, discretised exactly |
| rth1 = 64 Ru \|\| 56 Ru, vth1 = rth1 [vout/(64 Ru) + (ref - vl)/(56 Ru)] | load seen by OA1 at v1 |
| rth2 = 64 Ru, vth2 = v1 | load seen by OA2 at vout |
| iref = (ref - v1 - vl)/(56 Ru) | current drawn from ref into the string |
| rtap = p (64 - p)/64 Ru + Ron | resistance behind each sense tap |

The switch on-resistance Ron appears only in the noise and in rtap.

## Reference buffer

ref is an ideal source vref behind the buffer's output resistance rout: ref = vref - rout iref.

## Channel and noise

With G = 64/p, the channel gives vout - ref = G (vinp - vinn). Each op-amp's input noise reaches the output with gain G, and each sense tap adds the thermal noise of the string's two sides in parallel and of its switch, so the input-referred noise density is

en_in^2(f) = en1^2(f) + en2^2(f) + 2 x 4kT [p (64 - p)/64 Ru + Ron]

The buffer's noise is common to vout and ref, and the bridge's own noise is excluded as in the noise bench.

## What is not modelled

- The string's capacitance to the substrate, which delays a sense tap by about 3 deg at 1 MHz.
- The bias port's other loads. The tail and the reference of the folding sinks and cascodes follow ibias too, which moves both sides of the pair alike and cancels at the first node but for the mirror's lag.
- The mirror side's further nodes, between the loads, the mirror chopper and the mirror cascodes, whose poles are lumped into fm.
- The input chopper's on-resistance (23 ohm at tt), below 1% of rin.
- The first stage's large-signal curve, offset and slewing. The input pair sees only the loop's error, below 0.1 mV at the THD record's level.
- The common-mode input capacitance of the op-amps.
- Any voltage coefficient of res_high_po and flicker noise of res_high_po, neither of which the kit models.
- The chopped mode. Each op-amp is characterised with its phase ports tied for phase 1, which is the continuous mode, and the model has no choppers, hb_clkgen or chopping ripple.

## Characterisation

The command bench `model` (model/model_bench.py) characterises every block at the corner being judged, with the kit's models and the netlists that signoff hands it: hb_opamp extracted from its layout (with its fingers merged, as the channel's benches simulate it), hb_bias, hb_ladder, hb_refbuf and hb_clkgen from their schematics. Its decks are in model/char/.

| Deck | What it gives |
|---|---|
| ladder.sp | Ru from the string's current, Ron from 1 uA through OA1's switch, Cl from v(t8l)/v(v1) in AC |
| refbuf.sp | vref at no load, rout from 10 uA drawn from ref |
| opamp.sp | both op-amps open loop, each at its own output level and load current in the channel at x64, held there by a DC servo on the inverting input: the AC of `first`, `zero`, `out`, `mirror` and the bias port with 1 pF and then 5 pF on the output, the input current, and the input noise |
| curve.sp | out against first from a 200 us ramp, each op-amp a follower loaded as in the channel at x8 with a differential input |
| channel.sp | the transistor channel through the bridge: x64 noise, x64 and x8 response |

The op-amp fit uses only the ports and the probed nets. The nulling resistor's current is ic = s Cc (v(zero) - v(out)), and with the bias port's voltage as probed the output node's equation is linear in gm2, 1/R2, C2, Cc and gml. A load on the output can't be told from the node's own capacitance, so the two runs with unequal loads fix the admittance scale. kb and fb are fitted to v(ibias)/v(out) = kb (jf/fb)/(1 + jf/fb) from 100 kHz to 20 MHz, and Rz follows from v(first) - v(zero).

v(mirror) lags by both ff and fm and can't tell the two apart, but the first node can, because half its drive passes the fold alone. The fit therefore tries values of ff from just above v(mirror)'s lumped pole to 100 times it, takes fm for each from the phase of v(mirror) between 1 and 20 MHz with the fold's lag divided out, fits gm1, R1 and C1 to the first node's equation, and keeps the ff whose first-node residual is least. The bench stops when the fitted open-loop gain misses the transistors' by more than 10% below 10 MHz, or when any fitted element is not positive. Cin is the input current's capacitive part between 100 kHz and 2 MHz, and enw and fc are fitted to the op-amp's input noise from 10 Hz to 100 kHz.

The model then runs a 1 mV step at x64 and a 5 mV step at x8 in Verilator and in Icarus Verilog, which must agree within 0.1%, and a 1 Vpp, 1 kHz output at x8 in Verilator for the THD of harmonics 2 to 10 over four periods after the first. Its bandwidths come from the step records' impulse responses. The bench prints the model's figures beside the transistor channel's and writes the data of the datasheet's plots. A run takes about 50 s at one corner on one core.
