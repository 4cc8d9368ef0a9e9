# hydrobridge-amp

hydrobridge-amp is a low-noise instrumentation amplifier on SKY130 for the Wheatstone bridge of a piezoresistive pressure sensor. It amplifies the bridge's differential output by 8 or 64, chosen by the static pin g64, and centres it on the reference output ref, which a buffer holds at vdd/2:

vout = ref + G (vinp - vinn)

The channel is a two-op-amp instrumentation amplifier. One string of 128 identical res_high_po units sets the gain. The range switches are nfet pass gates in series with the op-amps' inverting inputs at sense taps of the string, so they carry no string current and their on-resistance does not enter the gain.

## Features

- Gain of 8 or 64, selected by one static pin.
- Gain set by the ratio of matched res_high_po units in one Kelvin-sensed string.
- Output and reference both driven, so that the ADC converts vout against ref.
- Mid-rail reference buffer with an on-chip MIM decoupling capacitor.
- Drawn op-amp core, with its input pair laid out as a common-centroid cross-quad.

## Ports of hb_top

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | bridge outputs |
| vout | output | ref + G (vinp - vinn), for a sampling capacitor of the ADC |
| ref | output | mid-rail reference, for the ADC's reference input |
| g64 | input | static range select, 0 (vss) for x8, 1 (vdd) for x64 |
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

## Layout

The op-amp core, hb_opamp with its bias mirror, is drawn by the Magic script layout/hb_opamp.tcl from the kit's device generators (`make layout`), 418 by 305 um. The input pair is a common-centroid cross-quad of four half-width devices with dummies, beside the tail and its cascode in their own n-well. The Miller array of ten MIM units sits beside the second stage. The image is drawn from the GDS by tools/layout_png.py (`make layout-png`).

![hb_opamp layout](hb_opamp_layout.png)

## Sign-off runs

Every figure below comes from one of these runs, made from the project's root. The run column of each table names a folder inside the configuration's run folder. This datasheet is written by tools/datasheet.py and its plots by tools/plots.py, both from these runs (`make datasheet`), so it is not edited by hand.

| Configuration | Command | Run folder | Verdict |
|---|---|---|---|
| hydrobridge | `signoff run signoff/hydrobridge.toml` | build/signoff/hydrobridge | PASS |
| hb_opamp | `signoff run signoff/hb_opamp.toml` | build/signoff/hb_opamp | PASS |

## Electrical characteristics

The worst figure of a row is taken over every corner that the row names and both ranges where it applies. The mismatch rows (offset and cmrr_x64) run at tt, and their worst figure is taken over every sample. The typical figure is the worst of the row's values at tt. The source is read from the cell listing of the run that gave the figure. "extracted hb_opamp" means that both op-amps of the channel were simulated from the netlist that Magic extracted from the drawn core, with hb_bias, hb_ladder and hb_refbuf on their schematics. "model" means the behavioural model. Stretch rows are marked and gate nothing.

| Row | Parameter | Limit | Typical | Worst | Where | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| noise_x64 | input-referred noise at 10 kHz, x64 | at most 20 nV/rtHz | 13.19 nV/rtHz | 14.47 nV/rtHz | ss_hot g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/noise/ss_hot_g64_1 (worst), spec/noise/tt_g64_1 (typical) |
| pm_oa1 | phase margin, first op-amp loop, both ranges | at least 55 deg | 77.6 deg | 68.13 deg | ss_hot_passives_low g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_1 (worst), spec/loop/tt_g64_1 (typical) |
| pm_oa2 | phase margin, second op-amp loop, both ranges | at least 55 deg | 87.86 deg | 84.95 deg | ss_hot_passives_low g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_0 (worst), spec/loop/tt_g64_0 (typical) |
| pm_buf | phase margin, reference buffer loop, both ranges | at least 55 deg | 86.81 deg | 85.62 deg | ss_hot_passives_low g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/loop/ss_hot_passives_low_g64_0 (worst), spec/loop/tt_g64_0 (typical) |
| bw_x8 | -3 dB bandwidth, x8 | at least 500 kHz | 938.7 kHz | 743.5 kHz | ss_cold g64=0 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/ac/ss_cold_g64_0 (worst), spec/ac/tt_g64_0 (typical) |
| bw_x64 | -3 dB bandwidth, x64 | at least 80 kHz | 115 kHz | 93.78 kHz | ss_cold g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/ac/ss_cold_g64_1 (worst), spec/ac/tt_g64_1 (typical) |
| gain_error | DC gain error, untrimmed, both ranges | at most 3 % | 0.08886 % | 0.1442 % | ss_hot_passives_low g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/dcgain/ss_hot_passives_low_g64_1 (worst), spec/dcgain/tt_g64_1 (typical) |
| offset | worst input offset magnitude of the mismatch run, untrimmed, both ranges | at most 5 mV | 1.953 mV | 1.953 mV | tt g64=1 sample 12 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/mismatch/tt_g64_1_sample_12 |
| cmrr_x64 | CMRR at DC, x64, worst sample with resistor mismatch | at least 66 dB | 77.21 dB | 77.21 dB | tt g64=1 sample 6 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/mismatch/tt_g64_1_sample_6 |
| power | supply power at typical, from a transient | at most 2.2 mW | 1.805 mW | 1.805 mW | tt | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/power/tt |
| function_tt | 1 kHz bridge signal through the whole channel, gain error at typical, both ranges | at most 3 % | 0.08889 % | 0.08889 % | tt g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/tran/tt_g64_1 |
| function | 1 kHz bridge signal through the whole channel, gain error at every corner, both ranges | at most 3 % | 0.08889 % | 0.1447 % | ss_hot_passives_low g64=1 | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/tran/ss_hot_passives_low_g64_1 (worst), spec/tran/tt_g64_1 (typical) |
| startup | reference settled, counted from the start of a 10 us supply ramp | at most 20 us | 8.584 us | 10.19 us | ss_cold | met | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/startup/ss_cold (worst), spec/startup/tt (typical) |
| model_bw_x64 | x64 bandwidth of the model against the transistors | at most 10 % | 1.079 % | 1.229 % | ss_hot_passives_low | met | model | `signoff run signoff/hydrobridge.toml`, spec/model/ss_hot_passives_low (worst), spec/model/tt (typical) |
| noise_x64_typ (stretch) | input-referred noise at 10 kHz, x64, typical | at most 12 nV/rtHz | 13.19 nV/rtHz | 13.19 nV/rtHz | tt g64=1 | missed | extracted hb_opamp | `signoff run signoff/hydrobridge.toml`, spec/noise/tt_g64_1 |
| thd_x8 (stretch) | THD of a 1 Vpp, 1 kHz output at x8, on the model | at most -60 dBc | -109.9 dBc | -97.49 dBc | ss_hot_passives_low | met | model | `signoff run signoff/hydrobridge.toml`, spec/model/ss_hot_passives_low (worst), spec/model/tt (typical) |

The op-amp core is also judged alone, as a unity-gain follower driving 3 pF at the bridge's 0.5 V common mode:

| Row | Parameter | Limit | Typical | Worst | Where | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| pm_unity | phase margin of the op-amp alone as a unity-gain follower driving 3 pF, at the bridge's 0.5 V common mode | at least 55 deg | 72.26 deg | 63.95 deg | ss_hot_passives_low | met | extracted hb_opamp | `signoff run signoff/hb_opamp.toml`, spec/unity/ss_hot_passives_low (worst), spec/unity/tt (typical) |

## Model against transistors

The behavioural model is the channel in real-number SystemVerilog, with every parameter taken from transistor simulations of the blocks at the corner being judged. The command bench `model` characterises the blocks at each corner, runs the model and the transistor channel side by side, and prints the figures below in the command.log of its run folder. The transistor channel is simulated with the source given in the table.

| Figure | Quantity | Source | tt | ss_cold | ss_hot | ff_cold | ss_hot_passives_low |
|---|---|---|---|---|---|---|---|
| bw64_khz | x64 bandwidth | model | 114 kHz | 92.95 kHz | 95.82 kHz | 143.5 kHz | 148.9 kHz |
| bw64_spice_khz | x64 bandwidth | transistors, extracted hb_opamp | 115.2 kHz | 93.99 kHz | 96.74 kHz | 145.3 kHz | 150.7 kHz |
| bw64_err_pct | x64 bandwidth error of the model | model | 1.079 % | 1.105 % | 0.951 % | 1.214 % | 1.229 % |
| bw8_khz | x8 bandwidth | model | 912.2 kHz | 718.8 kHz | 747.3 kHz | 1187 kHz | 1268 kHz |
| bw8_spice_khz | x8 bandwidth | transistors, extracted hb_opamp | 940.8 kHz | 745.1 kHz | 775.8 kHz | 1211 kHz | 1300 kHz |
| noise_10k_nv | input-referred noise at 10 kHz | model | 12.85 nV/rtHz | 11.79 nV/rtHz | 14.24 nV/rtHz | 11.1 nV/rtHz | 13.32 nV/rtHz |
| noise_spice_10k_nv | input-referred noise at 10 kHz | transistors, extracted hb_opamp | 13.19 nV/rtHz | 12.12 nV/rtHz | 14.47 nV/rtHz | 11.51 nV/rtHz | 13.67 nV/rtHz |
| thd_x8_dbc | THD, 1 Vpp at 1 kHz, x8 | model | -109.9 dBc | -104.9 dBc | -101.7 dBc | -106 dBc | -97.49 dBc |
| sim_diff_pct | bandwidth, Verilator against Icarus Verilog | model | 0 % | 0 % | 0 % | 0 % | 0 % |
| Run | `signoff run signoff/hydrobridge.toml` | | spec/model/tt | spec/model/ss_cold | spec/model/ss_hot | spec/model/ff_cold | spec/model/ss_hot_passives_low |

The frequency response, noise density and THD spectrum at tt are plotted by tools/plots.py from the data files of the same bench (`signoff run signoff/hydrobridge.toml`, spec/model/tt).

![Gain of both ranges against frequency at tt, transistors solid and model dashed](frequency_response.png)

![Input-referred noise density of the x64 range at tt, transistors](noise_x64.png)

![Output spectrum of the model for the THD record at tt](thd_spectrum.png)

## What is not modelled

The kit models no flicker noise in res_high_po, so every noise figure, on transistors and on the model, holds the resistors' thermal noise only. The behavioural model also leaves out the following (Behavioural model, What is not modelled):

- The string's capacitance to the substrate, which delays a sense tap by about 3 deg at 1 MHz.
- The folding nodes' poles, above 20 MHz, which the op-amp fit leaves out (its error on the open-loop gain is below 8% up to 10 MHz).
- The first stage's large-signal curve, offset and slewing. The input pair sees only the loop's error, below 0.1 mV at the THD record's level.
- The common-mode input capacitance of the op-amps.
- Any voltage coefficient of res_high_po and flicker noise of res_high_po, neither of which the kit models.

## Open items

These items stand open in the project's pending list.

| Item | Reason |
|---|---|
| noise_x64_typ | stretch row, unmet after 1 of 3 attempts: 13.19 nV/rtHz at tt, x64, on the extracted op-amp and on the schematic alike (full signoff run and make noise-shares), against 12; the attempt with twice the pair area reached 10.76 on the schematic but cost the op-amp's margin at ss_hot_passives_low (doc/notes/opamp-noise-attempt-1.md), so it was not kept |
| miller-plate-coupling | tool: the sign-off's Magic extraction with the kit's tech file counts metal4 over metal3 across hb_opamp's MIM array (808 fF from zero to out) although the capm plates shield it, so the extracted margins read about 2 deg high and the bandwidths about 4% low; tools/miller_plates.py stands in and gives pm_unity 61.97 deg at ss_hot_passives_low with that coupling taken out, against 55 |
