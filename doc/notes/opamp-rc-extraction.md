# hb_opamp extracted with wire resistance

With `parasitics = "rc"` the sign-off runs Magic's resistance extraction without its own simplification and then reduces the network to the nodes that the devices and capacitances need. For the chopped core before the input cascodes this left 455 devices and about 13,500 resistors, most of them on vdd, vss and common. They come from the generators' guard rings, whose contacts to the tap each become a node, and from the via arrays of the wide source straps. The core with the gate-node dummies left 463 devices and 14,715 resistors, and the present core, with the wider folding sinks, 484 and 15,284. A drawing with pfet input cascodes over the cross-quad, not kept (doc/notes/chopped-mode.md), left 512 devices and 51,469 resistors (32,183 on vss): the reduction kept 466 inner nodes of vss, none of which touches a device or a capacitance, each with 180 to 250 resistors. The raw network had grown by only a few percent, so the reduction, which leaves a node with more than about 100 connections, stopped early on the larger vss ring round the pair's well and the cascode row.

## Run time

Every figure below is one `signoff sim` run, on a machine shared with two other runs.

| Run | Netlist of the core | Time |
|---|---|---|
| unity, ss_hot_passives_low | schematic | 1.5 s |
| unity, one corner, first drawing (18,400 resistors) | resistance | 74 s of ngspice |
| loop, ss_hot_passives_low, x64, sparse solver | capacitance only | 39 s |
| loop, ss_hot_passives_low, x64, sparse solver | resistance | 9 min |
| dcgain, tt, x64, sparse solver | resistance | not finished after 30 min, with gmin stepping at each sweep point |
| loop, ss_hot_passives_low, x64, KLU | resistance | 2 min 56 s |
| ac, ss_cold, x64, KLU | resistance | 1 min 41 s |
| dcgain, tt, x64, KLU | capacitance only, fingers merged | 12 s |

On that drawing the same benches ran two to three times longer: a noise run took 9 to 15 minutes and a loop run 3 to 6 minutes at the five corners, with the machine shared by other runs.

A full channel sign-off on the resistance extraction with the sparse solver would therefore have run many CPU-hours, and its dcgain runs would have failed on signoff's time-out. The benches now use KLU except the noise benches, and the channel simulates the capacitance-only extraction with merged fingers by default. `make signoff-rc` runs the channel on the resistance extraction outside CI.

## Attempts to shorten the netlist

| Change | Resistors after reduction | Outcome |
|---|---|---|
| tap and metal1 contacts of the rings drawn here in 2 um patches every 8 um | 13,700 to 13,460 | kept |
| generators' ring contacts on 30% of each side | 8,800 | 16 LU.3 violations on xtail's rows, not kept |
| generators' ring contacts on 20% of the left and right sides only | 15,600 | more resistors after reduction, not kept |

## Cost in margin

The wire resistance costs about 1 deg of OA1's x64 margin at ss_hot_passives_low, 65.83 deg on the capacitance-only extraction against 64.84 deg with resistance (both from `signoff sim signoff/hydrobridge.toml loop --corner ss_hot_passives_low --at g64=1` on the drawing before its final strap change, the first with the core's entry set to capacitance only, fingers unmerged). The rest of the loss against the schematic's 68.93 deg, about 3 deg, is the wiring capacitance, most of it inside the devices.
