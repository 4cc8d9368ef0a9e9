# Chopped-mode noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the chopped mode's input noise is an estimate from .noise. Every figure of the chop_noise bench is such an estimate, and it leaves out charge injection noise and the switches' own flicker.

## Method

The bench `benches/chop_noise.sp` holds chop low through 10 kohm and clk low through 1 kohm, so the clock generator holds phase 1 and each op-amp is an ordinary amplifier with its switches closed. It runs .noise from vsig to v(vout,ref) at x64 and lists every device's output density. The post script `benches/lib/chop_noise.py` refers each device to the input as S_i(f), its output density squared over the squared gain at f.

A device between an op-amp's choppers is modulated by the square wave, whose odd harmonics k carry 4/(pi^2 k^2) of the power on each side. The output choppers bring its noise near each harmonic down to baseband, where it sees the baseband transfer, so only the device's own spectral shape is read at the harmonics. Its baseband density becomes

    S_chopped(f) = W_i(f) x sum over odd k = 1 .. K of 4/(pi^2 k^2) (r_i(k fchop - f) + r_i(k fchop + f))

where W_i(f) is the device's input-referred density less its flicker part at the baseband f, and r_i(x) is its listed density over its white part at x, a ratio that the transfer to the output does not change. A resistor has no flicker part in the kit, so r_i is 1. A MOSFET that lists a channel thermal part but no flicker part is an error. Every other device keeps S_i(f). The estimate at f is the square root of the sum over devices. fchop (half of the bench clock, 1 MHz) and K (31) are the deck's parameters fchop and harmonics, and the post script refuses an even K or one below 31. A white source keeps 8/pi^2 times the sum of 1/k^2 over odd k up to K of its power (0.987 at K = 31), and a flicker source of corner fc adds 7 zeta(3) fc / (pi^2 fchop) of its white level for f far below fchop.

The first version divided each device's density at k fchop by the held channel's gain there. That gain falls from 63.7 at 10 kHz to 7.3 at 1 MHz and 0.116 at 31 MHz, faster than a chopped device's own path to the output, so a sink's degeneration resistor read 36 times its baseband power at 31.01 MHz, a white device did not stay white, and the estimate grew with K (12.3, 14.3 and 16.6 nV/rtHz at 1 Hz for K of 31, 63 and 127 on the development run) instead of converging. `tests/test_chop_noise.py` keeps a white source behind a gain that rolls off, which the first version fails.

Each noise run solves the operating point again (about 1.2 s here), so the sidebands of one baseband and one side, which lie 2 fchop apart, are one linear sweep. One parametrised .noise card serves all five listings, and the control lines step it with alterparam and reset. The frequencies are set in the card because `$&` in a control line prints six digits, which would move the 1 Hz sidebands of the upper harmonics.

| Listing | Frequencies |
|---|---|
| chop_noise_0.txt | 1 Hz and 10 kHz |
| chop_noise_1.txt | k fchop - 1 Hz, odd k up to K |
| chop_noise_2.txt | k fchop + 1 Hz |
| chop_noise_3.txt | k fchop - 10 kHz |
| chop_noise_4.txt | k fchop + 10 kHz |

Each listing is ngspice's `print line all` of the spectrum plot, with fchop_hz and top_harmonic added. The post script reads them with `read_sweep` and `device_totals` of `benches/lib/noise_shares.py`, and it fails when a needed frequency is not listed within 1e-8 of its value, when the devices differ between listings or do not add up to the listed total within 2%.

| Figure | Meaning |
|---|---|
| en_1hz_nv | estimated input noise at 1 Hz, nV/rtHz |
| en_10k_nv | estimated input noise at 10 kHz, nV/rtHz |
| en_1hz_held_nv | the same devices unfolded at 1 Hz, which is the continuous mode |
| chopped_share_1hz_pct | the chopped devices' part of the estimate's power at 1 Hz |
| chopped_devices | listed devices classed as chopped |

## Classification

A device is chopped when one of its terminals touches a net strictly between the choppers of an hb_opamp instance and its gate is not a phase line (ph1, ph1b, ph2, ph2b). The nets are the constant `CHOPPED_NETS` of the post script: gp1 and gp2 (the pair's gates), fold1 and fold2 (pair drains and sink drains), ns1 and ns2 (sink sources), md1 and md2 (mirror loads' drains), and ls1 and ls2 (mirror loads' sources). The switches themselves are left unfolded. Net names survive extraction where device names do not. In an rc extraction a net's other pieces are named NET__ with a suffix (fold1__3 and fold1__a_61473_n2845n4 belong to fold1), and the parasitic R elements are classed by their nets like any device.

ngspice names each listed device by its path from the top level with its type letter first (m.xdut.xoa1.x12.msky130_fd_pr__pfet_01v8_lvt). The post script follows the path through the run's run.sp and cells.spice, and through cells/hb_top.spice when the run has no hb_top of its own, to the element in hb_opamp, and takes that element's nets. A project subcircuit inside hb_opamp has its ports mapped to the op-amp's nets, and the parts below a kit device are the device's own. Devices outside every hb_opamp instance are unchopped. A path that does not resolve is an error, and so is an hb_opamp that lacks one of the chopped nets, because an extraction that lost their labels would otherwise pass as unchopped.

## What is left out

Charge injection noise and the switches' own flicker are left out, and only phase 1 is simulated. The shape of a chopped device at the harmonics is its own, so a device whose noise reaches the output by two paths of different shape (none is known here) would be misread.

## Figures on the chopped channel

`signoff sim signoff/hydrobridge.toml chop_noise --corner tt,ss_hot --at g64=1 --schematic`, on the schematic of the chopped hb_opamp (cascodes of 400 um2 at 50 uA):

| Figure | tt | ss_hot |
|---|---|---|
| en_1hz_nv | 17.44 | 18.89 |
| en_10k_nv | 11.07 | 12.63 |
| en_1hz_held_nv | 465.9 | 471.2 |
| chopped_share_1hz_pct | 33.3 | 35.1 |
| chopped_devices | 32 | 32 |

The four folding cascodes lead the unchopped devices at 1 Hz with 6.2 to 6.3 nV/rtHz each at tt, and the largest chopped devices are the pair's halves at 2.6 nV/rtHz each. The extracted figures are in the README's results, from the sign-off run. One run takes about 5 s on one core on the schematic. Each noise run holds about 350 MB of device vectors, so every listing's plots are destroyed before the next run.
