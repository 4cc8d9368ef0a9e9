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

{{corners}}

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

{{chopped}}

## Range change

g64 is a static pin, but a system may still change it while running. The table gives the settling of vout - ref after a change at ss_cold under a 2 mV, 1 kHz input, against the same record already in the new range, as a share of the output step.

{{range_change}}

## Layout

The op-amp core, hb_opamp with its bias mirror and its three choppers, is drawn by the Magic script layout/hb_opamp.tcl from the kit's device generators (`make layout`), 362 by 279 um. The input pair is a common-centroid cross-quad of four half-width devices with dummies, in a well on the tail node ringed by a wired vss ring, with the four input switches as one group beside it. The tail and its cascode sit in their own n-well. The supplies run as metal4 straps over each row, and the phase lines have their own tracks, shielded from the high-impedance nets and the inputs. The Miller array of eleven MIM units sits in a tier below the fold path. The image is drawn from the GDS by tools/layout_png.py (`make layout-png`).

![hb_opamp layout](hb_opamp_layout.png)

## Sign-off runs

Every figure below comes from one of these runs, made from the project's root. The run column of each table names a folder inside the configuration's run folder. This datasheet is written by tools/datasheet.py and its plots by tools/plots.py, both from these runs (`make datasheet`), so it is not edited by hand.

{{runs}}

## Electrical characteristics

The worst figure of a row is taken over every corner that the row names and both ranges where it applies. The mismatch rows (offset and cmrr_x64) run at tt, and their worst figure is taken over every sample. The typical figure is the worst of the row's values at tt. The source is read from the cell listing of the run that gave the figure. "extracted hb_opamp" means that both op-amps of the channel were simulated from the netlist that Magic extracted from the drawn core, with hb_bias, hb_ladder and hb_refbuf on their schematics. "model" means the behavioural model. Stretch rows are marked and gate nothing.

{{electrical}}

The op-amp core is also judged alone, as a unity-gain follower driving 3 pF at the bridge's 0.5 V common mode:

{{opamp}}

## Model against transistors

The behavioural model is the channel in real-number SystemVerilog, with every parameter taken from transistor simulations of the blocks at the corner being judged. The command bench `model` characterises the blocks at each corner, runs the model and the transistor channel side by side, and prints the figures below in the command.log of its run folder. The transistor channel is simulated with the source given in the table.

{{model}}

The frequency response, noise density and THD spectrum at tt are plotted by tools/plots.py from the data files of the same bench (`signoff run signoff/hydrobridge.toml`, spec/model/tt).

![Gain of both ranges against frequency at tt, transistors solid and model dashed](frequency_response.png)

![Input-referred noise density of the x64 range at tt, transistors](noise_x64.png)

![Output spectrum of the model for the THD record at tt](thd_spectrum.png)

## What is not modelled

The kit models no flicker noise in res_high_po, so every noise figure, on transistors and on the model, holds the resistors' thermal noise only. The behavioural model also leaves out the following (Behavioural model, What is not modelled):

{{not_modelled}}

## Open items

These items stand open in the project's pending list.

{{pending}}
