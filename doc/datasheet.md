# hydrobridge-amp

hydrobridge-amp is a low-noise instrumentation amplifier on SKY130 for the Wheatstone bridge of a piezoresistive pressure sensor. It amplifies the bridge's differential output by 8 or 64, chosen by the static pin g64, and centres it on the reference output ref, which a buffer holds at vdd/2:

vout = ref + G (vinp - vinn)

The channel is a two-op-amp instrumentation amplifier. One string of 128 res_high_po units of 500 ohm sets the gain, the two beside the centre tap at four times the area of the others. The range switches are nfet pass gates in series with the op-amps' inverting inputs at sense taps of the string, so they carry no string current and their on-resistance does not enter the gain.

With the static pin chop high, both op-amps chop their first stage at half the frequency of the chip's clock clk, which removes their offset and flicker noise from the band of a bridge sensor. With chop low the channel is a continuous amplifier and clk may run or stop.

## Features

- Gain of 8 or 64, selected by one static pin.
- Gain set by the ratio of matched res_high_po units in one Kelvin-sensed string.
- Output and reference both driven, so that the ADC converts vout against ref.
- Mid-rail reference buffer with an on-chip MIM decoupling capacitor.
- Chopped mode, selected by one static pin, with the chopping phases made on chip from the ADC's clock.
- Drawn op-amp core, with its input pair laid out as a common-centroid cross-quad.

## Ports of hb_top

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | bridge outputs |
| vout | output | ref + G (vinp - vinn), for a sampling capacitor of the ADC |
| ref | output | mid-rail reference, for the ADC's reference input |
| g64 | input | static range select, 0 (vss) for x8, 1 (vdd) for x64 |
| chop | input | static mode select, 0 (vss) for the continuous mode, 1 (vdd) for the chopped mode |
| clk | input | clock at twice the chopping frequency, rail to rail, used while chop is high |
| vdd | supply | positive supply |
| vss | supply | ground |

## Operating conditions

The channel is signed off at the corners below, with a 2 pF load on vout and an input common mode of half the bridge excitation. Passives name the res_high_po and MIM capacitor corner of the kit.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 25 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_hot_passives_low | ss | 1.62 V | 85 C | low |

## Application circuit

The bridge has four 5 kohm arms and is excited from 1.0 V, so its outputs sit near 0.5 V and present a source resistance of 2.5 kohm to vinp and vinn. vout goes to the ADC's input and ref to the ADC's reference input, so that the ADC converts the difference vout - ref. g64 is a static input, tied to vss for the x8 range or to vdd for the x64 range.

```
          1.0 V
      +-----+-----+
      |           |
    5 kohm      5 kohm                +-----------+
      |           |                   |           |
      +-----------)------- vinn ----->| vinn vout |-----> ADC input
      |           +------- vinp ----->| vinp  ref |-----> ADC reference input
      |           |      vss or vdd ->| g64       |
    5 kohm      5 kohm                |  hb_top   |
      |           |                   +-----------+
      +-----+-----+
            |
           vss
```

## Chopped mode

Each op-amp has three choppers of four switches: at its inputs, between the fold nodes and the folding cascodes, and between the mirror loads and their cascodes. hb_clkgen divides clk by two on its rising edges, so each phase lasts half a chop period whatever clk's duty cycle, and drives both op-amps' switches make-before-break with an overlap of about 1 ns. While chop is low it holds phase 1, and the channel is the continuous amplifier. When chop falls during phase 2, phase 1 returns at once.

| Clock input | Value |
|---|---|
| clk frequency | 2 MHz nominal, so fchop = 1 MHz |
| clk duty cycle | any; each phase is one clk period |
| clk levels | vss and vdd, driven through the chip's wiring (the benches use 1 kohm and 1 ns edges) |
| chop | static; raising it while clk runs starts chopping at the next rising edge |

fchop sets a trade. The residual offset from charge injection and from the edges' spikes grows with fchop, and the ripple falls with it. 1 MHz keeps the worst sample's ripple under the 100 mV that leaves the x8 full scale inside the output swing.

The output carries a triangular ripple at fchop, of up to a few tens of mV peak to peak. The ADC must average whole chop periods, with a decimation filter that has a zero at fchop and is clocked from the same source as clk. Every figure of the chopped mode below is such a period average.

The chopped mode's rows are the project's own. The noise rows are estimates from .noise with the choppers held in phase 1, folded by the chopping harmonics up to the 31st. They leave out charge injection noise and the switches' own flicker, because ngspice has no periodic noise analysis and its devices are silent in transient.

| Row | Parameter | Limit | Typical | Worst | Where | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| chop_gain | chopped gain error, untrimmed, from period averages at plus and minus full scale, both ranges | at most 3 % | 0.1132 % | 0.2008 % | ss_cold g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_dc/ss_cold_g64_1 (worst), spec/chop_dc/tt_g64_1 (typical) |
| chop_power | supply power at zero input with the clock running at 2 MHz and chop high | at most 2.2 mW | 2.079 mW | 2.079 mW | tt g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_dc/tt_g64_0 |
| chop_offset | residual input offset magnitude in the chopped mode, averaged over ten chop periods, x64 | at most 50 uV | 40.01 uV | 40.01 uV | tt g64=1 sample 16 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_zero/tt_g64_1_sample_16 |
| chop_ripple | chopping ripple at vout, peak to peak over the last chop period, x64 | at most 100 mV | 38.27 mV | 38.27 mV | tt g64=1 sample 11 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_zero/tt_g64_1_sample_11 |
| chop_noise_1hz | estimated input noise at 1 Hz in the chopped mode, x64, from .noise with the choppers held and the folding sum | at most 15 nV/rtHz | 16.19 nV/rtHz | 17.26 nV/rtHz | ss_hot g64=1 | open | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_noise/ss_hot_g64_1 (worst), spec/chop_noise/tt_g64_1 (typical) |
| chop_modes_settle | settling of the period-averaged output to 1% of full scale after chop rises while running, both ranges | at most 20 us | 0 us | 0 us | tt g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_modes/tt_g64_0 |
| chop_modes_held | gain error with the clock stopped, worst of the two held phases, both ranges | at most 3 % | 0.08045 % | 0.08045 % | tt g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_modes/tt_g64_1 |
| chop_idle_clock | input-referred output shift of the continuous mode between a running and a still clock, both ranges | at most 10 uV | 0.02969 uV | 0.02969 uV | tt g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_modes/tt_g64_1 |
| chop_pm_ph2_oa1 | phase margin of the first op-amp loop with the choppers held in phase 2, both ranges | at least 55 deg | 76.57 deg | 64.54 deg | ss_hot_passives_low g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop_ph2/ss_hot_passives_low_g64_1 (worst), spec/loop_ph2/tt_g64_1 (typical) |
| chop_pm_ph2_oa2 | phase margin of the second op-amp loop with the choppers held in phase 2, both ranges | at least 55 deg | 86.74 deg | 83.44 deg | ss_hot_passives_low g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop_ph2/ss_hot_passives_low_g64_0 (worst), spec/loop_ph2/tt_g64_0 (typical) |
| chop_pm_ph2_buf | phase margin of the reference buffer loop with the choppers held in phase 2, both ranges | at least 55 deg | 86.82 deg | 85.63 deg | ss_hot_passives_low g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop_ph2/ss_hot_passives_low_g64_0 (worst), spec/loop_ph2/tt_g64_0 (typical) |
| chop_startup | reference settled from a 10 us supply ramp with chop high and the clock running from the ramp's start | at most 20 us | 8.571 us | 8.571 us | tt chop=1 clk_start=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/startup/tt_chop_1_clk_start_0 |
| chop_overlap | least make-before-break overlap of the phase lines over every phase change, so that no switch pair leaves a gap | at least 0.5 ns | 1.038 ns | 0.7496 ns | ff_cold | met | schematic | `signoff run signoff/hydrobridge.toml`, spec/clkgen/ff_cold (worst), spec/clkgen/tt (typical) |
| chop_overlap_max | longest overlap, during which the fold switches tie the two cascode sources together | at most 2.5 ns | 1.056 ns | 1.538 ns | ss_cold | met | schematic | `signoff run signoff/hydrobridge.toml`, spec/clkgen/ss_cold (worst), spec/clkgen/tt (typical) |
| chop_duty_high | length of phase 1 over the chop period, with clk at 40% duty | at most 50.5 % | 50.1 % | 50.15 % | ss_hot | met | schematic | `signoff run signoff/hydrobridge.toml`, spec/clkgen/ss_hot (worst), spec/clkgen/tt (typical) |
| chop_duty_low | length of phase 1 over the chop period, with clk at 40% duty | at least 49.5 % | 50.1 % | 50.07 % | ff_cold | met | schematic | `signoff run signoff/hydrobridge.toml`, spec/clkgen/ff_cold (worst), spec/clkgen/tt (typical) |
| chop_offset_goal (stretch) | residual input offset magnitude in the chopped mode, x64 | at most 10 uV | 40.01 uV | 40.01 uV | tt g64=1 sample 16 | missed | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_zero/tt_g64_1_sample_16 |
| chop_noise_10k (stretch) | estimated input noise at 10 kHz in the chopped mode, x64, typical | at most 12 nV/rtHz | 10.58 nV/rtHz | 10.58 nV/rtHz | tt g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/chop_noise/tt_g64_1 |

## Range change

g64 is a static pin, but a system may still change it while running. The table gives the settling of vout - ref after a change at ss_cold under a 2 mV, 1 kHz input, against the same record already in the new range, as a share of the output step.

| Change | Output step | Settled to 1% | Settled to 0.1% | Source | Run |
|---|---|---|---|---|---|
| x64 to x8 | 111.7 mV | 0.71 us | 1.19 us | extracted hb_opamp | `make range-change`, spec/range_change/ss_cold_g64_1.0 |
| x8 to x64 | 111.7 mV | 7.19 us | 11.21 us | extracted hb_opamp | `make range-change`, spec/range_change/ss_cold_g64_0.0 |

## Layout

The op-amp core, hb_opamp with its bias mirror and its three choppers, is drawn by the Magic script layout/hb_opamp.tcl from the kit's device generators (`make layout`), 362 by 279 um. The input pair is a common-centroid cross-quad of four half-width devices with dummies, in a well on the tail node ringed by a wired vss ring, with the four input switches as one group beside it. The tail and its cascode sit in their own n-well. The supplies run as metal4 straps over each row, and the phase lines have their own tracks, shielded from the high-impedance nets and the inputs. The Miller array of eleven MIM units sits in a tier below the fold path. The image is drawn from the GDS by tools/layout_png.py (`make layout-png`).

![hb_opamp layout](hb_opamp_layout.png)

## Sign-off runs

Every figure below comes from one of these runs, made from the project's root. The run column of each table names a folder inside the configuration's run folder. This datasheet is written by tools/datasheet.py and its plots by tools/plots.py, both from these runs (`make datasheet`), so it is not edited by hand.

| Configuration | Command | Run folder | Verdict |
|---|---|---|---|
| hydrobridge | `signoff run signoff/hydrobridge.toml` | build/signoff/hydrobridge | OPEN |
| hb_opamp | `signoff run signoff/hb_opamp.toml` | build/signoff/hb_opamp | PASS |

## Electrical characteristics

The worst figure of a row is taken over every corner that the row names and both ranges where it applies. The mismatch rows (offset and cmrr_x64) run at tt, and their worst figure is taken over every sample. The typical figure is the worst of the row's values at tt. The source is read from the cell listing of the run that gave the figure. "extracted hb_opamp" means that both op-amps of the channel were simulated from the netlist that Magic extracted from the drawn core, with hb_bias, hb_ladder and hb_refbuf on their schematics. "model" means the behavioural model. Stretch rows are marked and gate nothing.

| Row | Parameter | Limit | Typical | Worst | Where | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| noise_x64 | input-referred noise at 10 kHz, x64 | at most 20 nV/rtHz | 13.03 nV/rtHz | 14.74 nV/rtHz | ss_hot g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/noise/ss_hot_g64_1 (worst), spec/noise/tt_g64_1 (typical) |
| pm_oa1 | phase margin, first op-amp loop, both ranges | at least 55 deg | 76.56 deg | 64.53 deg | ss_hot_passives_low g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_1 (worst), spec/loop/tt_g64_1 (typical) |
| pm_oa2 | phase margin, second op-amp loop, both ranges | at least 55 deg | 86.75 deg | 83.45 deg | ss_hot_passives_low g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_0 (worst), spec/loop/tt_g64_0 (typical) |
| pm_buf | phase margin, reference buffer loop, both ranges | at least 55 deg | 86.82 deg | 85.63 deg | ss_hot_passives_low g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_0 (worst), spec/loop/tt_g64_0 (typical) |
| bw_x8 | -3 dB bandwidth, x8 | at least 500 kHz | 977 kHz | 752.6 kHz | ss_cold g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/ac/ss_cold_g64_0 (worst), spec/ac/tt_g64_0 (typical) |
| bw_x64 | -3 dB bandwidth, x64 | at least 80 kHz | 115.3 kHz | 91.02 kHz | ss_cold g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/ac/ss_cold_g64_1 (worst), spec/ac/tt_g64_1 (typical) |
| gain_error | DC gain error, untrimmed, both ranges | at most 3 % | 0.05208 % | 0.0855 % | ss_hot_passives_low g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/dcgain/ss_hot_passives_low_g64_1 (worst), spec/dcgain/tt_g64_1 (typical) |
| offset | worst input offset magnitude of the mismatch run, untrimmed, both ranges | at most 5 mV | 1.701 mV | 1.701 mV | tt g64=0 sample 11 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/mismatch/tt_g64_0_sample_11 |
| cmrr_x64 | CMRR at DC, x64, worst sample with resistor mismatch | at least 66 dB | 76.39 dB | 76.39 dB | tt g64=1 sample 8 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/mismatch/tt_g64_1_sample_8 |
| power | supply power at typical, from a transient | at most 2.2 mW | 2.071 mW | 2.071 mW | tt | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/power/tt |
| function_tt | 1 kHz bridge signal through the whole channel, gain error at typical, both ranges | at most 3 % | 0.05414 % | 0.05414 % | tt g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/tran/tt_g64_1 |
| function | 1 kHz bridge signal through the whole channel, gain error at every corner, both ranges | at most 3 % | 0.05414 % | 0.08223 % | ss_hot_passives_low g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/tran/ss_hot_passives_low_g64_1 (worst), spec/tran/tt_g64_1 (typical) |
| startup | reference settled, counted from the start of a 10 us supply ramp | at most 20 us | 8.575 us | 10.19 us | ss_cold | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/startup/ss_cold (worst), spec/startup/tt (typical) |
| model_bw_x64 | x64 bandwidth of the model against the transistors | at most 10 % | 0.2686 % | 0.33 % | ss_hot | met | model | `signoff run signoff/hydrobridge.toml`, spec/model/ss_hot (worst), spec/model/tt (typical) |
| noise_x64_typ (stretch) | input-referred noise at 10 kHz, x64, typical | at most 12 nV/rtHz | 13.03 nV/rtHz | 13.03 nV/rtHz | tt g64=1 | missed | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/noise/tt_g64_1 |
| thd_x8 (stretch) | THD of a 1 Vpp, 1 kHz output at x8, on the model | at most -60 dBc | -114.6 dBc | -101.9 dBc | ss_hot_passives_low | met | model | `signoff run signoff/hydrobridge.toml`, spec/model/ss_hot_passives_low (worst), spec/model/tt (typical) |

The op-amp core is also judged alone, as a unity-gain follower driving 3 pF at the bridge's 0.5 V common mode:

| Row | Parameter | Limit | Typical | Worst | Where | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| pm_unity | phase margin of the op-amp alone as a unity-gain follower driving 3 pF, at the bridge's 0.5 V common mode | at least 55 deg | 71.27 deg | 62.31 deg | ss_hot_passives_low | met | extracted hb_opamp with wire resistance | `signoff run signoff/hb_opamp.toml`, spec/unity/ss_hot_passives_low (worst), spec/unity/tt (typical) |

## Model against transistors

The behavioural model is the channel in real-number SystemVerilog, with every parameter taken from transistor simulations of the blocks at the corner being judged. The command bench `model` characterises the blocks at each corner, runs the model and the transistor channel side by side, and prints the figures below in the command.log of its run folder. The transistor channel is simulated with the source given in the table.

| Figure | Quantity | Source | tt | ss_cold | ss_hot | ff_cold | ss_hot_passives_low |
|---|---|---|---|---|---|---|---|
| bw64_khz | x64 bandwidth | model | 115.2 kHz | 90.91 kHz | 94.08 kHz | 151.7 kHz | 147.8 kHz |
| bw64_spice_khz | x64 bandwidth | transistors, extracted hb_opamp | 115.6 kHz | 91.2 kHz | 94.39 kHz | 151.9 kHz | 147.8 kHz |
| bw64_err_pct | x64 bandwidth error of the model | model | 0.2686 % | 0.3261 % | 0.33 % | 0.1106 % | 0.03744 % |
| bw8_khz | x8 bandwidth | model | 967.3 kHz | 739.5 kHz | 774.3 kHz | 1312 kHz | 1351 kHz |
| bw8_spice_khz | x8 bandwidth | transistors, extracted hb_opamp | 979 kHz | 754.2 kHz | 794.5 kHz | 1299 kHz | 1344 kHz |
| noise_10k_nv | input-referred noise at 10 kHz | model | 12.8 nV/rtHz | 12.01 nV/rtHz | 14.61 nV/rtHz | 10.64 nV/rtHz | 13.67 nV/rtHz |
| noise_spice_10k_nv | input-referred noise at 10 kHz | transistors, extracted hb_opamp | 13.03 nV/rtHz | 12.22 nV/rtHz | 14.74 nV/rtHz | 10.94 nV/rtHz | 13.9 nV/rtHz |
| thd_x8_dbc | THD, 1 Vpp at 1 kHz, x8 | model | -114.6 dBc | -109.4 dBc | -103.6 dBc | -113.5 dBc | -101.9 dBc |
| sim_diff_pct | bandwidth, Verilator against Icarus Verilog | model | 0 % | 0 % | 0 % | 0 % | 0 % |
| Run | `signoff run signoff/hydrobridge.toml` | | spec/model/tt | spec/model/ss_cold | spec/model/ss_hot | spec/model/ff_cold | spec/model/ss_hot_passives_low |

The frequency response, noise density and THD spectrum at tt are plotted by tools/plots.py from the data files of the same bench (`signoff run signoff/hydrobridge.toml`, spec/model/tt).

![Gain of both ranges against frequency at tt, transistors solid and model dashed](frequency_response.png)

![Input-referred noise density of the x64 range at tt, transistors](noise_x64.png)

![Output spectrum of the model for the THD record at tt](thd_spectrum.png)

## What is not modelled

The kit models no flicker noise in res_high_po, so every noise figure, on transistors and on the model, holds the resistors' thermal noise only. The behavioural model also leaves out the following (Behavioural model, What is not modelled):

- The string's capacitance to the substrate, which delays a sense tap by about 3 deg at 1 MHz.
- The bias port's other loads. The tail and the reference of the folding sinks and cascodes follow ibias too, which moves both sides of the pair alike and cancels at the first node but for the mirror's lag.
- The mirror side's further nodes, between the loads, the mirror chopper and the mirror cascodes, whose poles are lumped into fm.
- The input chopper's on-resistance (23 ohm at tt), below 1% of rin.
- The first stage's large-signal curve, offset and slewing. The input pair sees only the loop's error, below 0.1 mV at the THD record's level.
- The common-mode input capacitance of the op-amps.
- Any voltage coefficient of res_high_po and flicker noise of res_high_po, neither of which the kit models.
- The chopped mode. Each op-amp is characterised with its phase ports tied for phase 1, which is the continuous mode, and the model has no choppers, hb_clkgen or chopping ripple.

## Open items

These items stand open in the project's pending list.

| Item | Reason |
|---|---|
| hydrobridge:spec:chop_noise_1hz | unmet after 3 of 3 attempts: the kept design gives 16.09 to 17.26 nV/rtHz at 1 Hz, x64, on the extracted op-amp (sign-off run), against 15, because the folding cascodes outside the choppers reach the input divided only by gm1/g_fold of 101 to 109; attempt 3, pfet input cascodes inside the choppers (gm1/g_fold 273), met the row on the drawn core (14.99 at ss_hot_passives_low) but pinned the pair's drain, which tripled its output conductance and took cmrr_x64 to 63.2 dB against 66, so it was not kept; a cascode gate that follows the common source is the next step (doc/notes/chopped-mode.md) |
| chop_offset_goal | stretch row, unmet: the worst of 30 samples at tt, x64, is 40.0 uV on the extracted op-amp, against 10; the samples lie at -9.8 uV mean and 14.0 uV one sigma, set mostly by the ladder units beside v1 and the cascode sources outside the choppers, which chopping does not reach (doc/notes/chopped-mode.md) |
| noise_x64_typ | stretch row, unmet after 1 of 3 attempts: 13.03 nV/rtHz at tt, x64, on the extracted op-amp (sign-off run), against 12; the attempt with twice the pair area reached 10.76 on the schematic but cost the op-amp's margin at ss_hot_passives_low (doc/notes/opamp-noise-attempt-1.md), so it was not kept |
| miller-plate-coupling | tool: the kit's Magic tech file puts capm on plane cap1, ordered after metal5, so the sign-off's extraction counts metal4 over metal3 across hb_opamp's MIM array (895 fF from zero to out) although the capm plates shield it, and the extracted margins read 1.0 to 2.1 deg high; tools/miller_plates.py stands in at every corner and gives pm_unity 60.18 deg at ss_hot_passives_low with that coupling taken out, against 55 |
| channel-rc | the channel runs on the core's capacitance-only extraction in CI; make signoff-rc (rc/hydrobridge_rc.toml) judges the locked rows on the extraction with wire resistance and takes CPU-hours, and it has not been run on the present core; on the core before the first stage's repair at fast and hot it was not completed: noise_x64 (15.51 nV/rtHz), pm_oa1, pm_oa2, pm_buf (64.27, 84.29, 85.63 deg), bw_x8 and bw_x64 (691.7, 86.55 kHz) ran at every corner and meet their rows, gain_error (5 of 10 runs, 0.085%), offset (53 of 60, 1.494 mV) and cmrr_x64 (23 of 30, 83.28 dB) meet them where they ran, and power, function, startup and model_bw_x64 were not run on it (README, Verification) |
| range-change-rc | the reported slow tail after a change from x64 to x8 was not reproduced on any netlist here: the first drawn core's extraction settles to 0.1% in 1.17 us and the present core's merged extraction in 1.19 us at ss_cold, and the only slow difference found is trapezoidal ringing on g64p that gear integration removes; the records on the resistance extraction (make range-change-rc) take hours of one core and have not finished (doc/notes/range-change.md) |
