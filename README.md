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

Every figure is the worst over the five sign-off corners, tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ss_hot_passives_low (1.62 V, 85 C, low-corner passives), in both ranges where the row applies. The table is the output of `make results` after the two full runs of `make signoff`. Its source column is read from the cells.spice of the run that gave the figure, and "extracted hb_opamp" means that both op-amps of the channel were simulated from the netlist that Magic extracted from the drawn core, with hb_bias, hb_ladder and hb_refbuf on their schematics. "model" marks the behavioural model's figures (model.*), whose blocks were characterised in the same run. The run column names the run folder under build/signoff/hydrobridge/ or build/signoff/hb_opamp/.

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
| model_bw_x64 | 10 max % | 1.229 % | ss_hot_passives_low | model | `signoff run signoff/hydrobridge.toml`, spec/model/ss_hot_passives_low |
| noise_x64_typ (stretch) | 12 max nV/rtHz | 13.19 nV/rtHz | tt g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/noise/tt_g64_1 |
| thd_x8 (stretch) | -60 max dBc | -97.49 dBc | ss_hot_passives_low | model | `signoff run signoff/hydrobridge.toml`, spec/model/ss_hot_passives_low |

The op-amp's own configuration judges the drawn core alone, as a unity-gain follower into 3 pF at the bridge's 0.5 V common mode:

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| pm_unity | 55 min deg | 63.95 deg | ss_hot_passives_low | extracted hb_opamp | `signoff run signoff/hb_opamp.toml`, spec/unity/ss_hot_passives_low |

The typical x64 noise, 13.19 nV/rtHz on the extracted op-amp, is also 13.19 nV/rtHz on the schematic (`make noise-shares`, `doc/schematic-listings.md`). It misses the 12 nV/rtHz stretch row. One attempt is recorded (`doc/notes/opamp-noise-attempt-1.md`), and the row stays open in `signoff/pending`, which CI prints, until three have been made. The noise figures hold the thermal noise of the res_high_po resistors only, because the kit models no flicker noise in res_high_po.

The datasheet, `doc/datasheet.md`, gives every row with its typical and worst figure, source and run, the model's figures beside the transistors' at each corner, and the plots of the frequency response, the x64 noise density and the model's THD spectrum. `make datasheet` writes it and its plots from the last runs of both configurations.

`make crossings` runs every bench once more, on the schematic, at the three crossings of the corners that the sign-off leaves out. Every bench reports there and every figure meets its row (`doc/crossings.md`).

## Behavioural model

The model in `model/` is the channel in real-number SystemVerilog, one module a block (`hb_opamp_model`, `hb_ladder_model`, `hb_refbuf_model`) and `hb_channel_model` above them, run by `hb_model_tb` in Verilator and in Icarus Verilog (`make model`). Each op-amp is its characterised gm1, R1, Cc with its nulling resistor, gm2, R2 and load, input capacitance and mirror pole, the output stage's transfer curve as a table, and its input noise en^2 = enw^2 (1 + fc/f). Every state is stepped at 5 ns by the bilinear transform. `doc/model.md` gives the equations and what is left out.

No parameter is committed. The command bench `model` characterises hb_opamp (extracted), hb_bias, hb_ladder and hb_refbuf at each corner of every sign-off run, runs the transistor channel's response and noise beside it, and then the model. At the five corners the model's x64 bandwidth lies within 0.95 to 1.23% of the transistor channel's (extracted hb_opamp), its x8 bandwidth within 2.0 to 3.7%, its x64 noise at 10 kHz 1.6 to 3.6% below, and Verilator and Icarus give the same bandwidths. The THD of a 1 Vpp, 1 kHz output at x8 is -97.5 dBc at worst (`signoff run signoff/hydrobridge.toml`, spec/model/CORNER, every figure in the datasheet).

## Use

The project needs the `signoff` command of this machine, ngspice 45, Magic and netgen, Verilator 5 and Icarus Verilog 13, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and make. `make layout-png` also needs the klayout module of `$PYTHON_EXE`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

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
| model | hydrobridge | command: characterises the blocks at the corner, runs the transistor channel's x64 and x8 response and x64 noise, then the behavioural model in Verilator and Icarus Verilog | bw64_err_pct, thd_x8_dbc, and the model's figures beside the transistors' |
| unity | hb_opamp | Tian loop gain of hb_opamp alone as a unity follower into 3 pF, biased by hb_bias, whose two other outputs sink into diodes | pm_deg, ugf_mhz |

`signoff/hb_opamp.toml` also runs Magic DRC, netgen LVS and the extraction of the drawn core. Each configuration has planted faults, patches applied to a copy that must fail a check: a disconnected start-up branch fails startup, a strap across the nulling resistor (in the layout script and the schematic, so that LVS still matches) fails pm_oa1, and one crossed diagonal of the cross-quad fails LVS. A Miller array of 30 units instead of 10, again in both, fails bw_x64, and the same patch makes `make model-check` report that the model's x64 bandwidth at tt fell below 80 kHz, so the model follows the drawn circuit.

The sign-off's extraction counts the metal4 over metal3 coupling across the Miller array (808 fF from zero to out), which the capm plates shield in silicon, so the extracted margins read about 2 deg high. `tools/miller_plates.py` reruns the unity bench at ss_hot_passives_low without it (61.97 deg against 55), and `signoff/pending` records the item.

Two more benches read the op-amps' devices by schematic name, which an extracted op-amp does not keep, so they run on the schematic only, by `make headroom` and `make noise-shares`, and no row names them, so `signoff run` never runs them. headroom gives the least vds - vdsat of each op-amp's signal-path devices at both ends of full scale, and noise_shares the noise of each block and device at 10 kHz. Their last figures are in `doc/schematic-listings.md`.

The project's own tests in `tests/` cover the measurement code that the benches and tools run after ngspice: the loop-gain arithmetic on two-pole loops of known phase margin and its command line, the noise shares, the benches' own arithmetic on an ideal stand-in channel, the state check against a dead and a runaway reference and its replica of the bias resistor against hb_bias's own, and the results table's worst values and sources. For the model they cover the fits on synthetic responses of known parameters, the step and THD analysis on signals of known bandwidth and harmonics, the model in both simulators against its own equations solved in the frequency domain, and the datasheet's and plots' scripts with one figure of each source and missing files that must fail.
