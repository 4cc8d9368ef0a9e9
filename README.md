# hydrobridge-amp

hydrobridge-amp is a low-noise instrumentation amplifier IP on SKY130 for the Wheatstone bridge of a piezoresistive pressure sensor. It amplifies the bridge's differential output by exactly 8 or 64, chosen by the static pin g64, and delivers it to the chip's ADC centred on the reference node ref, which a buffer holds at vdd/2. With the static pin chop high, both op-amps chop their first stage at half the frequency of the chip's clock clk, which removes their offset and flicker noise from the bridge's band:

vout = ref + G (vinp - vinn)

The channel is a two-op-amp instrumentation amplifier. One string of 128 res_high_po units of 500 ohm sets the gain (the two beside the centre tap are four by four sub-units instead of two by two, four times the area, for the chopped offset), and its range switches are nfet pass gates in series with the op-amps' inverting inputs at sense taps, so they carry no ladder current and their resistance never enters the gain (a Kelvin-sensed ladder).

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
  clk, chop --> hb_clkgen --> ph1, ph1b, ph2, ph2b (both op-amps' choppers)
```

## Ports of hb_top

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | bridge outputs, common mode near 0.5 V |
| vout | output | ref + G (vinp - vinn), for a 2 pF sampling load |
| ref | output | mid-rail reference that the ADC uses with vout |
| g64 | input | static range select, 0 for x8, 1 (at vdd) for x64 |
| chop | input | static mode select, 0 for the continuous mode, 1 (at vdd) for the chopped mode |
| clk | input | rail-to-rail clock at twice the chopping frequency (2 MHz nominal), used while chop is high |
| vdd, vss | supply | 1.62 to 1.98 V |

## Blocks

| Cell | Contents |
|---|---|
| hb_bias | beta multiplier in weak inversion with a start-up branch, wide-swing cascode outputs sinking about 11.5 uA each at tt (8.5 uA at ss_cold to 15.8 uA at ss_hot_passives_low, PTAT over the res_high_po resistance) |
| hb_opamp | folded-cascode first stage on a pfet_01v8_lvt pair of 1560 um2 a side (n-well on the tail node, cascoded tail) with folding cascodes of 400 um2 at 50 uA, nfet second stage, Miller compensation of 11 MIM units with a 2.1 kohm res_high_po nulling resistor, three choppers of four switches (input, fold and mirror) and a dummy switch on the complementary phase for each input switch; drawn |
| hb_clkgen | divide-by-two of clk on its rising edges, held in phase 1 while chop is low, make-before-break phase drivers with an overlap of about 1 ns, hand-written transistors |
| hb_ladder | 128 units of two by two res_high_po sub-units (the two beside v1 four by four), four nfet range switches, two inverters for the gate phases, x8 lead capacitor |
| hb_refbuf | res_high_po divider and single-stage buffer, decoupling cap_mim_m3_1 on ref, inverting input on the port fb |
| hb_top | the channel above, with estimated wire loads on the long nets between blocks |

Each leaf is one hand-written SPICE subcircuit in `cells/`, except `cells/hb_ladder.spice`, which `cells/hb_ladder.py` types out. The op-amp core, hb_opamp with its bias mirror and its twelve chopper switches, is drawn by the Magic script `layout/hb_opamp.tcl` from the kit's device generators, with its input pair as a common-centroid cross-quad and the four input switches as one group beside it (`doc/notes/opamp-layout.md`). `make layout` writes build/layout/hb_opamp.gds, which is never committed, and `make netlist` the netlist of the core that the channel simulates (below). The other blocks, hb_clkgen among them, are not drawn. The design notes in `doc/notes/` record what failed on the way, and `doc/design_review.rst` records the reviews.

![hb_opamp layout, 362 by 279 um](doc/hb_opamp_layout.png)

## Results

Every figure is the worst over the five sign-off corners, tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ss_hot_passives_low (1.62 V, 85 C, low-corner passives), in both ranges where the row applies, except in the last table, whose two corners are its own. The tables are the output of `make results` after the three full runs of `make signoff`. Their source column is read from the cells.spice of the run that gave the figure, and "extracted hb_opamp" means that both op-amps of the channel were simulated from the netlist extracted from the drawn core (in the channel Magic's capacitance-only extraction with its fingers merged, in the op-amp's own configuration Magic's extraction with wire resistance), with hb_bias, hb_ladder, hb_refbuf and hb_clkgen on their schematics. "model" marks the behavioural model's figures (model.*), whose blocks were characterised in the same run. The run column names the run folder under build/signoff/hydrobridge/, build/signoff/hb_opamp/ or build/signoff/fast_hot/.

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| noise_x64 | 20 max nV/rtHz | 14.74 nV/rtHz | ss_hot g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/noise/ss_hot_g64_1 |
| pm_oa1 | 55 min deg | 64.53 deg | ss_hot_passives_low g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_1 |
| pm_oa2 | 55 min deg | 83.45 deg | ss_hot_passives_low g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_0 |
| pm_buf | 55 min deg | 85.63 deg | ss_hot_passives_low g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_0 |
| bw_x8 | 500 min kHz | 752.6 kHz | ss_cold g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/ac/ss_cold_g64_0 |
| bw_x64 | 80 min kHz | 91.02 kHz | ss_cold g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/ac/ss_cold_g64_1 |
| gain_error | 3 max % | 0.0855 % | ss_hot_passives_low g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/dcgain/ss_hot_passives_low_g64_1 |
| offset | 5 max mV | 1.701 mV | tt g64=0 sample 11 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/mismatch/tt_g64_0_sample_11 |
| cmrr_x64 | 66 min dB | 76.39 dB | tt g64=1 sample 8 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/mismatch/tt_g64_1_sample_8 |
| power | 2.2 max mW | 2.071 mW | tt | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/power/tt |
| function_tt | 3 max % | 0.05414 % | tt g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/tran/tt_g64_1 |
| function | 3 max % | 0.08223 % | ss_hot_passives_low g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/tran/ss_hot_passives_low_g64_1 |
| startup | 20 max us | 10.19 us | ss_cold | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/startup/ss_cold |
| model_bw_x64 | 10 max % | 0.33 % | ss_hot | model | `signoff run signoff/hydrobridge.toml`, spec/model/ss_hot |
| noise_x64_typ (stretch) | 12 max nV/rtHz | 13.03 nV/rtHz | tt g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/noise/tt_g64_1 |
| thd_x8 (stretch) | -60 max dBc | -101.9 dBc | ss_hot_passives_low | model | `signoff run signoff/hydrobridge.toml`, spec/model/ss_hot_passives_low |

The chopped mode's rows, the project's own in `signoff/chop.limits.toml`, come from the same run. chop_noise_1hz is unmet after three attempts and stands in `signoff/pending` with its best figure and the reason; the third attempt met it but failed cmrr_x64 and was not kept (`doc/notes/chopped-mode.md`). At x8, which CI leaves to `make chop-zero-x8`, the residual offset of the 30 samples at tt reaches 126.3 uV (4.5 to 126.3 uV, 6 of 30 above 50 uV, extracted hb_opamp, build/records/chop_zero_x8.log), against 230.3 uV before the gate-node dummies and the larger centre units, because the x8 tap's larger resistance scales the terms that chopping leaves (`doc/notes/chopped-mode.md`). The noise figures of the chopped mode are estimates from .noise with the choppers held in phase 1 and the folding sum over the odd harmonics to the 31st, which leave out charge injection noise and the switches' own flicker (`doc/notes/chop-noise-estimate.md`). hb_clkgen's rows come from its own bench on its schematic.

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| chop_gain | 3 max % | 0.2008 % | ss_cold g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_dc/ss_cold_g64_1 |
| chop_power | 2.2 max mW | 2.079 mW | tt g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_dc/tt_g64_0 |
| chop_offset | 50 max uV | 40.01 uV | tt g64=1 sample 16 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_zero/tt_g64_1_sample_16 |
| chop_ripple | 100 max mV | 38.27 mV | tt g64=1 sample 11 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_zero/tt_g64_1_sample_11 |
| chop_noise_1hz | 15 max nV/rtHz | 17.26 nV/rtHz | ss_hot g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_noise/ss_hot_g64_1 |
| chop_modes_settle | 20 max us | 0 us | tt g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_modes/tt_g64_0 |
| chop_modes_held | 3 max % | 0.08045 % | tt g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_modes/tt_g64_1 |
| chop_idle_clock | 10 max uV | 0.02969 uV | tt g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_modes/tt_g64_1 |
| chop_pm_ph2_oa1 | 55 min deg | 64.54 deg | ss_hot_passives_low g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop_ph2/ss_hot_passives_low_g64_1 |
| chop_pm_ph2_oa2 | 55 min deg | 83.44 deg | ss_hot_passives_low g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop_ph2/ss_hot_passives_low_g64_0 |
| chop_pm_ph2_buf | 55 min deg | 85.63 deg | ss_hot_passives_low g64=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop_ph2/ss_hot_passives_low_g64_0 |
| chop_startup | 20 max us | 8.571 us | tt chop=1 clk_start=0 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/startup/tt_chop_1_clk_start_0 |
| chop_overlap | 0.5 min ns | 0.7496 ns | ff_cold | schematic | `signoff run signoff/hydrobridge.toml`, spec/clkgen/ff_cold |
| chop_overlap_max | 2.5 max ns | 1.538 ns | ss_cold | schematic | `signoff run signoff/hydrobridge.toml`, spec/clkgen/ss_cold |
| chop_duty_high | 50.5 max % | 50.15 % | ss_hot | schematic | `signoff run signoff/hydrobridge.toml`, spec/clkgen/ss_hot |
| chop_duty_low | 49.5 min % | 50.07 % | ff_cold | schematic | `signoff run signoff/hydrobridge.toml`, spec/clkgen/ff_cold |
| chop_offset_goal (stretch) | 10 max uV | 40.01 uV | tt g64=1 sample 16 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_zero/tt_g64_1_sample_16 |
| chop_noise_10k (stretch) | 12 max nV/rtHz | 10.58 nV/rtHz | tt g64=1 | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_noise/tt_g64_1 |

The op-amp's own configuration judges the drawn core alone, as a unity-gain follower into 3 pF at the bridge's 0.5 V common mode:

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| pm_unity | 55 min deg | 62.31 deg | ss_hot_passives_low | extracted hb_opamp with wire resistance | `signoff run signoff/hb_opamp.toml`, spec/unity/ss_hot_passives_low |

The project's own row on the x64 common-mode rejection at fast transistors, 85 C and low-corner passives, at both supply ends, where the first stage has the least drain-source room, has its own configuration, `signoff/fast_hot.toml`, which judges the nominal sample of the mismatch bench on the channel's extracted op-amps (`doc/notes/opamp-fast-hot-headroom.md`):

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| cmrr_x64_fast_hot | 66 min dB | 88.06 dB | ff_hot_low_supply g64=1 | extracted hb_opamp | `signoff run signoff/fast_hot.toml`, spec/mismatch/ff_hot_low_supply_g64_1 |

The typical x64 noise of the continuous mode, 13.03 nV/rtHz on the extracted op-amp, misses the 12 nV/rtHz stretch row, while the chopped mode's estimate at 10 kHz, 10.58 nV/rtHz, meets it. One attempt is recorded (`doc/notes/opamp-noise-attempt-1.md`), and the row stays open in `signoff/pending`, which CI prints, until three have been made. The noise figures hold the thermal noise of the res_high_po resistors only, because the kit models no flicker noise in res_high_po.

The datasheet, `doc/datasheet.md`, gives every row with its typical and worst figure, source and run, the model's figures beside the transistors' at each corner, and the plots of the frequency response, the x64 noise density and the model's THD spectrum. `make datasheet` writes it and its plots from the last runs of both configurations.

`make crossings` runs every bench once more, on the schematic, at the four crossings of the corners that the sign-off leaves out, fast and hot at both supply ends among them. Every bench reports there and every figure meets its row. The supply power at the two fast and hot crossings, 2.50 and 3.17 mW, is above 2.2 mW, a figure that the power row judges at the typical corner only (`doc/crossings.md`).

## Behavioural model

The model in `model/` is the channel in real-number SystemVerilog, one module a block (`hb_opamp_model`, `hb_ladder_model`, `hb_refbuf_model`) and `hb_channel_model` above them, run by `hb_model_tb` in Verilator and in Icarus Verilog (`make model`). Each op-amp is its characterised gm1, R1, Cc with its nulling resistor, gm2, R2 and load, input capacitance, fold and mirror poles, the output load's coupling to its bias port, the output stage's transfer curve as a table, and its input noise en^2 = enw^2 (1 + fc/f). Every state is stepped at 5 ns by the bilinear transform. `doc/model.md` gives the equations and what is left out.

No parameter is committed. The command bench `model` characterises hb_opamp (extracted), hb_bias, hb_ladder and hb_refbuf at each corner of every sign-off run, runs the transistor channel's response and noise beside it, and then the model. At the five corners the model's x64 bandwidth lies within 0.04 to 0.33% of the transistor channel's (extracted hb_opamp), its x8 bandwidth within 0.48 to 2.5%, its x64 noise at 10 kHz 0.9 to 2.8% below, and Verilator and Icarus give the same bandwidths. The THD of a 1 Vpp, 1 kHz output at x8 is -101.9 dBc at worst (`signoff run signoff/hydrobridge.toml`, spec/model/CORNER, every figure in the datasheet).

## Use

The project needs the `signoff` command of this machine, ngspice 45, Magic and netgen, Verilator 5 and Icarus Verilog 13, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and make. `make layout-png` also needs the klayout module of `$PYTHON_EXE`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

On a fresh machine, the main job draws the op-amp core and runs the 1 kHz full-scale bridge transient through the whole channel at typical, on the extracted op-amp, and prints the gain of both ranges:

    make main

and the tests pass with:

    make test

Both install what they need first (`tools/setup.sh`). `.ci/run` builds the cells, draws the core and writes its merged extraction with `make netlist`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and then runs `make test`. On a clean clone with 8 cores and an empty HOME `.ci/run` took 1065 s and 58 CPU-minutes (user time), 8 minutes of it in `make test`. Longer runs are make targets whose logs are kept in build/records/ and whose figures are recorded in the documents: `make chop-zero-x8` (the chopped offset at x8 over 30 samples), `make range-change` (settling after a range change, in the datasheet), `make range-change-rc` (the same on the resistance extraction) and `make signoff-rc` (the channel's locked rows on the resistance extraction). While designing, one bench at one corner runs with `make bench BENCH=loop CORNER=ss_cold` (or `CONFIG=signoff/hb_opamp.toml BENCH=unity`), and `make gmid` prints the kit's gm/Id table from which the first sizes were taken.

## Verification

Each channel bench in `benches/` is a plain ngspice deck on hb_top, fed through a bridge of four 5 kohm arms excited from 1.0 V, with the 2 pF load made of the kit's MIM capacitor, the range and mode pins driven at g64 and chop times vdd through 10 kohm, and clk through 1 kohm from a pulse source with 1 ns edges (`benches/lib/bridge.inc`). Every bench of the continuous mode leaves chop low and the clock still. Every chopped transient starts from the continuous operating point, raises chop at once and averages vout - ref over whole chop periods from a rising clock edge. The loop benches rebuild the channel from its leaves and open each loop with a Tian probe, loop with the phases from hb_clkgen and loop_ph2 with the phase ports tied for phase 2. The benches of AC, DC and operating-point analyses, and range_change, solve with KLU, which was five times faster on the extracted op-amps (29 s against 142 s for one ac run on the resistance extraction). The noise benches keep ngspice's default solver, because KLU breaks .noise, and so do the clocked transients, because KLU made a chopped transient on the schematic more than forty times slower (over 14 minutes against 19 s).

Once hb_opamp has its layout key in `signoff/hydrobridge.toml`, every channel bench simulates the extracted op-amp. Magic extracts each finger and each part of a split device as a transistor of its own (461 in hb_opamp against its 39 transistors), and on an earlier drawing a chopped transient of the channel on that netlist took about thirteen times the CPU time that it took with the fingers merged (chop_zero at tt: 337 s against 25 s, and 16 s on the schematic). The channel therefore simulates the project's own netlist of the core, Magic's capacitance-only extraction with the parallel fingers of each device merged by `tools/merge_fingers.py`, which `make netlist` writes. The sign-off checks that it matches the schematic and holds Magic's wiring capacitance. On that drawing chop_zero at tt gave 19.34 uV and 6.13 mV on the merged netlist where Magic's gave 19.36 uV and 6.31 mV. The op-amp's own configuration, `signoff/hb_opamp.toml`, extracts the core with wire resistance in CI. On that netlist, 15,284 resistors after the sign-off's reduction, one noise run of the channel takes two to four minutes and one dcgain run about ten, so `make signoff-rc` judges the channel's locked rows on it outside CI (`signoff run rc/hydrobridge_rc.toml`: the same benches and locked limits, with the core's `parasitics = "rc"`). That run has not been made on the present core. On the core before the first stage's repair at fast and hot (`doc/notes/opamp-fast-hot-headroom.md`) its benches were run as `signoff sim rc/hydrobridge_rc.toml loop ac noise dcgain` and `signoff sim rc/hydrobridge_rc.toml mismatch power startup` (logs in build/records/signoff_rc.log and signoff_rc_b.log) and stopped unfinished. Every run that finished met its row:

| Row | Limit | Worst on the resistance extraction | Where | Runs finished |
|---|---|---|---|---|
| noise_x64 | 20 max nV/rtHz | 15.51 nV/rtHz | ss_hot g64=1 | 5 of 5 |
| pm_oa1 | 55 min deg | 64.27 deg | ss_hot_passives_low g64=1 | 10 of 10 |
| pm_oa2 | 55 min deg | 84.29 deg | ss_hot_passives_low g64=0 | 10 of 10 |
| pm_buf | 55 min deg | 85.63 deg | ss_hot_passives_low g64=0 | 10 of 10 |
| bw_x8 | 500 min kHz | 691.7 kHz | ss_cold g64=0 | 5 of 5 |
| bw_x64 | 80 min kHz | 86.55 kHz | ss_cold g64=1 | 5 of 5 |
| gain_error | 3 max % | 0.08455 % | tt g64=1 | 5 of 10 |
| offset | 5 max mV | 1.494 mV | tt g64=1 sample 9 | 53 of 60 |
| cmrr_x64 | 66 min dB | 83.28 dB | tt g64=1 sample 15 | 23 of 30 |
| power | 2.2 max mW | not run | | 0 of 1 |
| startup | 20 max us | not run | | 0 of 5 |

power, startup, tran (the function rows) and model were not started on the resistance extraction, and the runs not finished above were stopped. The capacitance-only figures of the results table above cover every row. hb_opamp had no estimated wire loads of its own, so the decks keep only those of the wires between blocks, the phase lines' among them.

Every bench checks the bias currents, ref and the start-up branch after its analysis, and an Error line voids the run when one is wrong (`benches/lib/state.inc`). The bias window follows hb_bias's design current, n Ut ln 8 / R with n 1.33 and two core units to each output, at the run's temperature and resistor corner, which a replica of the bias resistor gives (`benches/lib/bias_design.inc`). Each output must lie within 30% of it. Over the five sign-off corners and the four crossings the outputs lie 2.4% below to 7.4% above it, while a dead or a runaway reference falls far outside.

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
| loop_ph2 | hydrobridge | the loops of loop with the choppers held in phase 2 | pm_oa1_deg, pm_oa2_deg, pm_buf_deg |
| chop_dc | hydrobridge | chopped transient at +full scale, -full scale and zero input, 10 chop periods of each averaged after 10 us | gain_err_pct, p_mw |
| chop_zero | hydrobridge | chopped transient at zero input, 10 us of settling and 10 periods averaged | vos_uv, ripple_mv |
| chop_modes | hydrobridge | clock running with chop low, chop raised at 10 us, the clock stopped after 60 and after 21 more rising edges, the held phase read from the phase lines and the run voided unless both were held | settle_us, held_err_pct, idle_shift_uv |
| chop_noise | hydrobridge | .noise with the choppers held, listed at 1 Hz, 10 kHz and the sidebands of the odd chopping harmonics to the 31st, then the folding sum of `benches/lib/chop_noise.py` | en_1hz_nv, en_10k_nv |
| clkgen | hydrobridge | hb_clkgen alone, loaded by both op-amps' switch gates, clk at 40% duty, chop falling in phase 2 and a second copy with chop high from power-up | overlap_min_ns, overlap_max_ns, duty_pct |
| range_change | hydrobridge, by `make range-change` | g64 changed at ss_cold under a 2 mV, 1 kHz input, against the same record in the new range | settle_1pct_us, settle_01pct_us |
| unity | hb_opamp | Tian loop gain of hb_opamp alone as a unity follower into 3 pF, biased by hb_bias, whose two other outputs sink into diodes, phases tied for phase 1 | pm_deg, ugf_mhz |

`signoff/hb_opamp.toml` also runs Magic DRC, netgen LVS and the extraction of the drawn core. Each configuration has planted faults, patches applied to a copy that must fail a check: a disconnected start-up branch fails startup, a strap across the nulling resistor (in the layout script and the schematic, so that LVS still matches) fails pm_oa1, and one crossed diagonal of the cross-quad fails LVS. A Miller array of 33 units instead of 11, again in both, fails bw_x64, and the same patch makes `make model-check` report that the model's x64 bandwidth at tt fell below 80 kHz, so the model follows the drawn circuit. A fold chopper driven by the swapped phases, again in both, inverts the op-amp in the held phase and fails gain_error.

The kit's Magic tech file puts capm on plane cap1, ordered after metal5, so the sign-off's extraction counts the metal4 over metal3 coupling across the Miller array (895 fF from zero to out), which the capm plates shield in silicon, and the extracted margins read 1.0 to 2.1 deg high. `tools/miller_plates.py` reruns the unity bench at every corner without it and prints each margin (60.18 deg at ss_hot_passives_low against 55), and `signoff/pending` records the item.

Two more benches read the op-amps' devices by schematic name, which an extracted op-amp does not keep, so they run on the schematic only, by `make headroom` and `make noise-shares`, and no row names them, so `signoff run` never runs them. headroom gives the least vds - vdsat of each op-amp's signal-path devices at both ends of full scale, and noise_shares the noise of each block and device at 10 kHz. Their last figures are in `doc/schematic-listings.md`.

The project's own tests in `tests/` cover the measurement code that the benches and tools run after ngspice: the loop-gain arithmetic on two-pole loops of known phase margin and its command line, the noise shares, the benches' own arithmetic on an ideal stand-in channel, the state check against a dead and a runaway reference and its replica of the bias resistor against hb_bias's own, and the results table's worst values and sources. For the model they cover the fits on synthetic responses of known parameters, the step and THD analysis on signals of known bandwidth and harmonics, the model in both simulators against its own equations solved in the frequency domain, and the datasheet's and plots' scripts with one figure of each source and missing files that must fail.
