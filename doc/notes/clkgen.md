# hb_clkgen: chopper phase generator

hb_clkgen makes the four phase lines of the chopped mode from clk, which runs at twice the chopping frequency. A master-slave flip-flop toggles on every rising edge of clk, so each phase lasts exactly one clk period whatever clk's duty cycle. A make-before-break stage turns the incoming phase on at once and releases the outgoing phase only after the incoming one is seen on at the cell's own outputs. The cell is hand-written nfet_01v8 and pfet_01v8 transistors in the style of hb_ladder's inverters, 68 devices in all, and it is not drawn yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | rail-to-rail clock from the chip at 2 fchop, 2 MHz nominal |
| chop | input | static mode pin, low for the continuous mode, which holds phase 1 |
| ph1, ph2 | output | gates of the input and fold switches (nfet), high in their phase |
| ph1b, ph2b | output | gates of the mirror switches (pfet), low in their phase |
| vdd, vss | supply | 1.62 to 1.98 V |

| Phase | ph1 | ph1b | ph2 | ph2b |
|---|---|---|---|---|
| 1 | high | low | low | high |
| 2 | low | high | high | low |

## Divider

Two static latches with transmission gates form a toggle flip-flop, and the master is open while clk is low, so the state changes on clk's rising edge. The NAND gate of each latch takes chop as its second input. Chop low therefore forces the state low in both latches, asynchronously and whether clk runs or not, and a low state selects phase 1. After chop rises, the first rising edge of clk starts phase 2. When chop falls in phase 2, ph1 crosses vdd/2 between 0.53 ns (ff_cold) and 0.96 ns (ss_cold) after chop does.

## Make-before-break

Each phase has an enable gate and a chain of drivers behind it, two inverters to ph1 and three to ph1b. An enable rises as soon as the state selects its phase, so the incoming phase turns on at once. The outgoing enable stays high while its own phase is fully on and the incoming phase has not yet been seen on. A phase is seen on when its nfet line is high and its pfet line low, which a NAND gate and an inverter read from the lines at the cell's ports, and the result then passes an inverter of l 1 um. The outgoing phase starts to turn off only after the incoming one has crossed the sense threshold, so the order of the edges holds at every corner, and the overlap is the time that the sense, the l 1 inverter and the outgoing drivers take.

In the first cut, which had the final drivers but no l 1 inverter, the overlap was 0.47 to 0.54 ns at tt and 0.37 ns at ff_cold. That overlap is measured at vdd/2, while an input or fold switch conducts only with its gate a threshold above its 0.4 to 0.5 V channel, and a mirror switch only with its gate a threshold below its channel near 1.3 V, so part of every edge passes before a switch changes state. The l 1 inverter adds about 0.5 ns at tt, which gives 1.04 ns there and 0.75 ns at ff_cold, the fastest corner.

The hold needs the outgoing phase's own lines fully on, which is what gives phase 1 from the supply ramp on. Every line starts low when the supply comes up, so neither phase is fully on and neither enable can hold itself, and with chop low only phase 1 is selected. With chop high at power-up, the flip-flop settles in either state and the same logic gives exactly one phase.

## Drivers and load

Each phase line carries the switch gates of both op-amps. ph1 and ph2 each drive four input switches (nfet w 30, l 0.15, nf 2) and four fold switches (nfet w 40, l 0.15, nf 2), and ph1b and ph2b each drive four mirror switches (pfet w 60, l 0.15, nf 4). The testbench adds an estimate of 80 fF of wire to each line. The output stages (nfet w 3, pfet w 8, each nf 2) give 10 to 90% edges of 0.80 ns or less at ss_cold and 0.59 ns or less at tt. The pre-drivers (nfet w 1.5, pfet w 3) run at a fan-out near three, and the rest of the cell uses the house sizes (nfet w 1, pfet w 2), with w 2 for the nfets that sit two in series.

At tt and 1 MHz the cell draws 2.92 uA (5.3 uW) from vdd, nearly all of it the charge of the switch gates, which is 0.24% of the channel's 2.2 mW budget.

## Testbench

benches/clkgen.sp is a plain ngspice deck on hb_clkgen alone. The supply ramps from 0 V over 2 us. clk is a 2 MHz pulse of 40% duty with 1 ns edges through 1 kohm. chop is driven through 10 kohm, low during the ramp, raised at 4.35 us between clk edges, and dropped at 14.85 us in phase 2, and the record ends at 18 us with clk still running. The switch loads above are kit devices, with their channels tied to 0.5 V, 0.4 V and vdd - 0.5 V sources (the last one ramps with the supply). A second copy of the cell has chop tied high through 10 kohm from the start, its own supply and load, and the same clk. The deck integrates with gear and writes the waveforms, and benches/lib/clkgen_phases.py prints the figures from them.

Every level is a fraction of the final supply. Each phase change is timed at vdd/2 on all four lines. Its nfet overlap runs from the incoming ph1 or ph2 rising to the outgoing one falling, its pfet overlap from the incoming ph1b or ph2b falling to the outgoing one rising, and the smaller of the two is its overlap, so a gap reads as zero or less. A phase is fully on with its nfet line above 90% and its pfet line below 10% of the supply.

| Figure | Meaning | Error line when |
|---|---|---|
| overlap_min_ns, overlap_max_ns | least and greatest overlap over the phase changes of both copies, 54 in all | any overlap is 0 or less, or 5 ns or more |
| overlap_nfet_min_ns, overlap_pfet_min_ns | least overlap of the nfet and of the pfet lines alone | |
| duty_pct | ph1's time above vdd/2 over the chop period, over the whole periods while chop is high | more than 0.5 from 50 |
| fchop_mhz | the inverse of the mean chop period | the period is not two clk periods within 0.1% |
| held_ph1 | 1 when phase 1 is fully on and phase 2 fully off from 50 ns after chop falls to the end of the record | 0 |
| powerup_ph1 | 1 when ph2 stays below 10% of the supply from the start of the ramp until chop rises, and phase 1 is fully on from the end of the ramp | 0 |
| start_valid | 1 when the copy with chop high holds one phase and not the other after the ramp | 0 |
| return_ns | time from chop's fall to ph1's rise | |
| edge_max_ns | slowest 10 to 90% edge of the four lines | |
| i_avg_ua | supply current over the whole chop periods of duty_pct | |
| changes | number of phase changes judged | |

The script also prints an Error line when the changes do not follow the rising edges of clk one for one within 20 ns, when a line misses an edge of a change, when chop fell in phase 1, or when the record is missing or unreadable. tests/test_clkgen_phases.py runs it on piecewise-linear phases of known overlap (1 ns), duty (50.1%) and current, and on records with a gap, a divider on both edges of clk or on its falling edge, phase 2 starting 6 ns late, phase 1 not held, swapped phases and ph2 rising during the ramp, and on a missing and a garbled file, each of which must fail. A copy of the cell whose enables ignore the sense was run through the same deck and script at tt, and it gave an overlap of -0.12 ns and an Error line for each of the 27 changes that had no overlap.

## Results

Each row is the output of one run, on the schematic, with the command given. Every run holds phase 1 after the ramp and after chop falls (held_ph1 and powerup_ph1 are 1), the copy with chop high is valid (start_valid is 1), fchop_mhz is 1.0000, and no Error line is printed.

| Corner | Overlap (ns) | Duty (%) | Return (ns) | Slowest edge (ns) | Supply current (uA) | Command |
|---|---|---|---|---|---|---|
| tt | 1.038 to 1.056 | 50.103 | 0.634 | 0.592 | 2.925 | `signoff sim signoff/hydrobridge.toml clkgen --corner tt` |
| ss_cold | 1.496 to 1.538 | 50.143 | 0.964 | 0.796 | 2.392 | `signoff sim signoff/hydrobridge.toml clkgen --corner ss_cold` |
| ss_hot | 1.466 to 1.487 | 50.146 | 0.835 | 0.715 | 2.555 | `signoff sim signoff/hydrobridge.toml clkgen --corner ss_hot` |
| ff_cold | 0.750 to 0.762 | 50.072 | 0.533 | 0.500 | 3.357 | `signoff sim signoff/hydrobridge.toml clkgen --corner ff_cold` |
| ss_hot_passives_low | 1.466 to 1.487 | 50.146 | 0.835 | 0.715 | 2.555 | `signoff sim signoff/hydrobridge.toml clkgen --corner ss_hot_passives_low` |

The duty exceeds 50% by one overlap over the period, because ph1 rises at the start of phase 1 and falls an overlap after phase 2 has begun. ss_hot and ss_hot_passives_low agree, since the cell has no resistor or capacitor. One run takes 9 to 15 s of wall time on one core.

## Failures on the way

| Symptom | Cause | Fix |
|---|---|---|
| The supply current changed sign at every time step, by up to about 70 uA, for hundreds of nanoseconds after each edge | trapezoidal integration rings on the charge of the switch gates | the deck uses `.option method=gear` |
| 98 mA from the mirror source at time zero | the mirror switches' wells sit on vdd, which starts at 0 V, under a channel held at 1.3 V | the mirror source ramps with the supply to vdd - 0.5 V |
| The overlap was 0.40 to 0.45 ns at tt and 0.30 ns at ff_cold, and the edges 0.55 ns or less at ss_cold | the overlap was the delay of the sense loop alone, and the first output stages (nfet w 6, pfet w 12) were twice what the edges need | the output stages became nfet w 3 and pfet w 8, and the l 1 inverter was added to the sense |
| ph2 rose to 0.90 V at tt and 1.07 V at ss_cold during the supply ramp with chop low | each enable was a NAND of the state and the other phase's sense, so both phases were enabled until one was seen on, and every line starts low | the hold of an enable needs its own phase fully on |

## Open points

- hb_clkgen has no row in the specification and no layout. The bench runs only by `signoff sim`, and the load's wire is an estimate.
- Chop rising within a few hundred picoseconds of a rising clk edge can leave the flip-flop metastable for a moment. This was not simulated. Either state is a valid first phase.
