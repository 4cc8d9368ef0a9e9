# hydrobridge-amp

hydrobridge-amp is a low-noise instrumentation amplifier IP on SKY130 for the Wheatstone bridge of a piezoresistive pressure sensor. It amplifies the bridge's differential output by exactly 8 or 64, chosen by the static pin g64, and delivers it to the chip's ADC centred on the reference node ref, which a buffer holds at vdd/2:

vout = ref + G (vinp - vinn)

The channel is a two-op-amp instrumentation amplifier. One string of 128 identical res_high_po units sets the gain, and its range switches are nfet pass gates in series with the op-amps' inverting inputs at sense taps, so they carry no ladder current and their resistance never enters the gain (a Kelvin-sensed ladder).

```
                   +----------+  v1    +------------------------+
  vinn ----------->|+  OA1    |------->| v1                     |
            fb1 -->|-         |        |                        |
                   +----------+        |       hb_ladder        |<---- g64
                   +----------+  vout  |   128 x Ru = 500 ohm   |
  vinp ----------->|+  OA2    |--+---->| out                    |
            fb2 -->|-         |  |     |  fb1, fb2: sense taps  |
                   +----------+  |     +-----------+------------+
                                2 pF               | ref
                                 |     +-----------+------------+
  hb_bias: ib_oa1, ib_oa2, ib_buf ---->| hb_refbuf (vdd/2)      |
                                       +------------------------+
```

## Ports of hb_top

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | bridge outputs, common mode near 0.5 V |
| vout | output | ref + G (vinp - vinn), for a 2 pF sampling load |
| ref | output | mid-rail reference that the ADC uses with vout |
| g64 | input | static range select, 0 for x8, 1 (at vdd) for x64 |
| vdd, vss | supply | 1.62 to 1.98 V |

## Blocks

| Cell | Contents |
|---|---|
| hb_bias | beta multiplier in weak inversion with a start-up branch, wide-swing cascode outputs sinking about 11.5 uA each at tt (8.5 uA at ss_cold to 15.8 uA at ss_hot_passives_low, PTAT over the res_high_po resistance) |
| hb_opamp | folded-cascode first stage on a pfet_01v8_lvt pair of 1560 um2 a side (n-well on its common source, cascoded tail), nfet second stage, Miller compensation of 18 pF with a 2.6 kohm res_high_po nulling resistor; drawn |
| hb_ladder | 128 units of two by two res_high_po sub-units, four nfet range switches, two inverters for the gate phases, x8 lead capacitor |
| hb_refbuf | res_high_po divider and single-stage buffer, decoupling cap_mim_m3_1 on ref, inverting input on the port fb |
| hb_top | the channel above, with estimated wire loads on the long nets between blocks |

Each leaf is one hand-written SPICE subcircuit in `cells/`, except `cells/hb_ladder.spice`, which `cells/hb_ladder.py` types out. The op-amp core, hb_opamp with its bias mirror, is drawn by the Magic script `layout/hb_opamp.tcl` from the kit's device generators, with its input pair as a common-centroid cross-quad (`doc/notes/opamp-layout.md`). `make layout` writes build/layout/hb_opamp.gds, which is never committed. The other blocks are not drawn. The design notes in `doc/notes/` record what failed on the way, and `doc/design_review.rst` records the reviews.

![hb_opamp layout, 418 by 305 um](doc/hb_opamp_layout.png)

## Results

Every figure is the worst over the five sign-off corners, tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ss_hot_passives_low (1.62 V, 85 C, low-corner passives), in both ranges where the row applies. The table is the output of `make results` after the two full runs of `make signoff`. Its source column is read from the cells.spice of the run that gave the figure, and "extracted hb_opamp" means that both op-amps of the channel were simulated from the netlist that Magic extracted from the drawn core, with hb_bias, hb_ladder and hb_refbuf on their schematics. The run column names the run folder under build/signoff/hydrobridge/ or build/signoff/hb_opamp/.

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| noise_x64 | 20 max nV/rtHz | 14.47 nV/rtHz | ss_hot g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/noise/ss_hot_g64_1 |
| pm_oa1 | 55 min deg | 68.13 deg | ss_hot_passives_low g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_1 |
| pm_oa2 | 55 min deg | 84.95 deg | ss_hot_passives_low g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_0 |
| pm_buf | 55 min deg | 85.62 deg | ss_hot_passives_low g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_0 |
| bw_x8 | 500 min kHz | 743.5 kHz | ss_cold g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/ac/ss_cold_g64_0 |
| bw_x64 | 80 min kHz | 93.78 kHz | ss_cold g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/ac/ss_cold_g64_1 |
| gain_error | 3 max % | 0.1442 % | ss_hot_passives_low g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/dcgain/ss_hot_passives_low_g64_1 |
| offset | 5 max mV | 1.953 mV | tt g64=1 sample 12 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/mismatch/tt_g64_1_sample_12 |
| cmrr_x64 | 66 min dB | 77.21 dB | tt g64=1 sample 6 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/mismatch/tt_g64_1_sample_6 |
| power | 2.2 max mW | 1.805 mW | tt | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/power/tt |
| function_tt | 3 max % | 0.08889 % | tt g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/tran/tt_g64_1 |
| function | 3 max % | 0.1447 % | ss_hot_passives_low g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/tran/ss_hot_passives_low_g64_1 |
| startup | 20 max us | 10.19 us | ss_cold | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/startup/ss_cold |
| model_bw_x64 | 10 max % | not measured | | | |
| noise_x64_typ (stretch) | 12 max nV/rtHz | 13.19 nV/rtHz | tt g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/noise/tt_g64_1 |
| thd_x8 (stretch) | -60 max dBc | not measured | | | |

The op-amp's own configuration judges the drawn core alone, as a unity-gain follower into 3 pF at the bridge's 0.5 V common mode:

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| pm_unity | 55 min deg | 63.95 deg | ss_hot_passives_low | extracted hb_opamp | `signoff run signoff/hb_opamp.toml`, spec/unity/ss_hot_passives_low |

The typical x64 noise, 13.19 nV/rtHz on the extracted op-amp, is also 13.19 nV/rtHz on the schematic (`make noise-shares`, `doc/schematic-listings.md`). It misses the 12 nV/rtHz stretch row. One attempt is recorded (`doc/notes/opamp-noise-attempt-1.md`), and the row stays open until three have been made. The noise figures hold the thermal noise of the res_high_po resistors only, because the kit models no flicker noise in res_high_po. The model rows are not built, and the x64 bandwidth of the model stands in `signoff/pending` with every other open item, which CI prints.

`make crossings` runs every bench once more, on the schematic, at the three crossings of the corners that the sign-off leaves out. Every bench reports there and every figure meets its row (`doc/crossings.md`).

## Use

The project needs the `signoff` command of this machine, ngspice 45, Magic and netgen, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy and pytest, and make. `make layout-png` also needs the klayout module of `$PYTHON_EXE`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

On a fresh machine, the main job draws the op-amp core and runs the 1 kHz full-scale bridge transient through the whole channel at typical, on the extracted op-amp, and prints the gain of both ranges:

    make main

and the tests pass with:

    make test

Both install what they need first (`tools/setup.sh`). `.ci/run` builds the cells, draws the core with `make layout`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and then runs `make test`. While designing, one bench at one corner runs with `make bench BENCH=loop CORNER=ss_cold` (or `CONFIG=signoff/hb_opamp.toml BENCH=unity`), and `make gmid` prints the kit's gm/Id table from which the first sizes were taken.

## Verification

Each channel bench in `benches/` is a plain ngspice deck on hb_top, fed through a bridge of four 5 kohm arms excited from 1.0 V, with the 2 pF load made of the kit's MIM capacitor and the range pin driven at g64 times vdd through 10 kohm. The loop bench rebuilds the channel from its leaves and opens each loop with a Tian probe. Once hb_opamp has its layout key in `signoff/hydrobridge.toml`, every channel bench simulates the extracted op-amp. hb_opamp had no estimated wire loads of its own, so the decks keep only those of the wires between blocks.

Every bench checks the bias currents, ref and the start-up branch after its analysis, and an Error line voids the run when one is wrong (`benches/lib/state.inc`). The bias window follows hb_bias's design current, n Ut ln 8 / R with n 1.33 and two core units to each output, at the run's temperature and resistor corner, which a replica of the bias resistor gives (`benches/lib/bias_design.inc`). Each output must lie within 30% of it. Over the five sign-off corners and the three crossings the outputs lie 2% below to 7.4% above it, while a dead or a runaway reference falls far outside.

| Bench | Configuration | Analysis | Figures |
|---|---|---|---|
| noise | hydrobridge | .noise at 10 kHz, referred to vinp - vinn, bridge noiseless | en_10k_nv |
| loop | hydrobridge | Tian loop gain of OA1, OA2 and the buffer | pm_oa1_deg, pm_oa2_deg, pm_buf_deg |
| ac | hydrobridge | .ac through the bridge | bw_khz |
| dcgain | hydrobridge | .dc over full scale | err_pct |
| mismatch | hydrobridge | .op at zero input and at two common modes | vos_mv, cmrr_db |
| power | hydrobridge | transient from a supply ramp, idle current | p_mw |
| tran | hydrobridge | 1 kHz full-scale bridge signal | gain_err_pct |
| startup | hydrobridge | 10 us supply ramp from 0 V | t_ref_us |
| unity | hb_opamp | Tian loop gain of hb_opamp alone as a unity follower into 3 pF, biased by hb_bias, whose two other outputs sink into diodes | pm_deg, ugf_mhz |

`signoff/hb_opamp.toml` also runs Magic DRC, netgen LVS and the extraction of the drawn core. Each configuration has planted faults, patches applied to a copy that must fail a check: a disconnected start-up branch fails startup, a strap across the nulling resistor (in the layout script and the schematic, so that LVS still matches) fails pm_oa1, and one crossed diagonal of the cross-quad fails LVS.

Two more benches read the op-amps' devices by schematic name, which an extracted op-amp does not keep, so they run on the schematic only, by `make headroom` and `make noise-shares`, and no row names them, so `signoff run` never runs them. headroom gives the least vds - vdsat of each op-amp's signal-path devices at both ends of full scale, and noise_shares the noise of each block and device at 10 kHz. Their last figures are in `doc/schematic-listings.md`.

The project's own tests in `tests/` cover the measurement code that the benches and tools run after ngspice: the loop-gain arithmetic on two-pole loops of known phase margin and its command line, the noise shares, the benches' own arithmetic on an ideal stand-in channel, the state check against a dead and a runaway reference and its replica of the bias resistor against hb_bias's own, and the results table's worst values and sources.
