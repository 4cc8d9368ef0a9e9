# hydrobridge-amp

hydrobridge-amp is a low-noise instrumentation amplifier IP on SKY130 for the Wheatstone bridge of a piezoresistive pressure sensor. It amplifies the bridge's differential output by exactly 8 or 64, chosen by the static pin g64, and delivers it to the chip's ADC centred on the reference node ref, which a buffer holds at vdd/2:

vout = ref + G (vinp - vinn)

The channel is a two-op-amp instrumentation amplifier. One string of 128 identical res_high_po units sets the gain, and its range switches are transmission gates in series with the op-amps' inverting inputs at sense taps, so they carry no ladder current and their resistance never enters the gain (a Kelvin-sensed ladder).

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
| hb_bias | beta multiplier in weak inversion with a start-up branch, wide-swing cascode outputs sinking about 11.5 uA each at tt |
| hb_opamp | folded-cascode first stage on a pfet_01v8_lvt pair of 1560 um2 a side (n-well on its common source, cascoded tail), nfet second stage, Miller compensation with a res_high_po nulling resistor |
| hb_ladder | 128 units of two by two res_high_po sub-units, four range switches, two inverters for the gate phases, x8 lead capacitor |
| hb_refbuf | res_high_po divider and single-stage buffer, decoupling cap_mim_m3_1 on ref, inverting input on the port fb |
| hb_top | the channel above, with estimated wire loads on the long nets |

Each leaf is one hand-written SPICE subcircuit in `cells/`, except `cells/hb_ladder.spice`, which `cells/hb_ladder.py` types out. The design notes in `doc/notes/` record what failed on the way, and `doc/design_review.rst` records the plan's review.

## Results

Every figure is the worst over the corners tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), both ranges where the row applies, from the full run `signoff run signoff/hydrobridge.toml` on the schematic. No layout is drawn yet.

| Row | Limit | Worst | Where |
|---|---|---|---|
| input-referred noise at 10 kHz, x64 | 20 nV/rtHz max | 14.48 nV/rtHz | ss_hot |
| phase margin, OA1 loop | 55 deg min | 74.9 deg | ff_cold, x64 |
| phase margin, OA2 loop | 55 deg min | 83.6 deg | ff_cold, x8 |
| phase margin, reference buffer loop | 55 deg min | 86.5 deg | ff_cold |
| -3 dB bandwidth, x8 | 500 kHz min | 818 kHz | ss_cold |
| -3 dB bandwidth, x64 | 80 kHz min | 98.3 kHz | ss_cold |
| DC gain error | 3% max | 0.11% | ff_cold, x64 |
| input offset, worst of 30 mismatch samples | 5 mV max | 1.66 mV | tt, x8 |
| CMRR at DC, x64, worst of 30 mismatch samples | 66 dB min | 78.8 dB | tt |
| supply power at typical | 2.2 mW max | 1.81 mW | tt |
| 1 kHz bridge signal, gain error | 3% max | 0.10% | ss_hot, x64 |
| reference start-up after a 10 us ramp | 20 us max | 10.2 us | ss_cold |
| noise at 10 kHz, x64, typical (stretch) | 12 nV/rtHz max | 13.19 nV/rtHz, unmet | tt |

`make crossings` runs every bench once more at four crossings of the corners, outside CI. Its last results are in `doc/crossings.md`. Two of the crossings, hot with low-corner resistors, still push the bias current out of its window.

The behavioural model, the drawn op-amp core and the extracted re-simulation are not built yet. They and every other open item stand in `signoff/pending`, which CI prints.

## Use

The project needs the `signoff` command of this machine, ngspice 45, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy and pytest, and make. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

On a fresh machine, the main job runs the 1 kHz full-scale bridge transient through the whole channel at typical and prints the gain of both ranges:

    make main

and the tests pass with:

    make test

Both install what they need first (`tools/setup.sh`). `.ci/run` builds the cells, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and then runs `make test`. While designing, one bench at one corner runs with `make bench BENCH=loop CORNER=ss_cold`, and `make gmid` prints the kit's gm/Id table from which the first sizes were taken.

## Verification

Each bench in `benches/` is a plain ngspice deck on hb_top, fed through a bridge of four 5 kohm arms excited from 1.0 V, with the 2 pF load made of the kit's MIM capacitor and the range pin driven at g64 times vdd through 10 kohm. The loop bench rebuilds the channel from its leaves and opens each loop with a Tian probe. Every bench checks the bias currents, ref and the start-up branch after its analysis, and an Error line voids the run when one is wrong (`benches/lib/state.inc`).

| Bench | Analysis | Figures |
|---|---|---|
| noise | .noise at 10 kHz, referred to vinp - vinn, bridge noiseless | en_10k_nv |
| loop | Tian loop gain of OA1, OA2 and the buffer | pm_oa1_deg, pm_oa2_deg, pm_buf_deg |
| ac | .ac through the bridge | bw_khz |
| dcgain | .dc over full scale | err_pct |
| mismatch | .op at zero input and at two common modes | vos_mv, cmrr_db |
| power | transient from a supply ramp, idle current | p_mw |
| tran | 1 kHz full-scale bridge signal | gain_err_pct |
| startup | 10 us supply ramp from 0 V | t_ref_us |

Two more benches read the op-amps' devices by schematic name, which an extracted op-amp does not keep, so they run on the schematic only, by `make headroom` and `make noise-shares`, and `signoff run` never runs them. headroom gives the least vds - vdsat of each op-amp's signal-path devices at both ends of full scale, and noise_shares the noise of each block and device at 10 kHz. Their last figures are in `doc/schematic-listings.md`.

The project's own tests in `tests/` cover the measurement code that the benches run after ngspice: the loop-gain arithmetic on two-pole loops of known phase margin and its command line, the noise shares, the benches' own arithmetic on an ideal stand-in channel, and the state check against a dead and a runaway reference.
