# hb_bias: start-up branch that stayed on, and a start-up stall at ss_cold

## Start-up branch left on at the operating point

In the first sizing, the start-up injector `xsu` still carried 0.47 uA at the tt operating point. The sensing nfet (W 2 um) was too weak against a single L 20 um pull-up, so node `su` never fell far enough to cut `xsu` off.

Fix: the pull-up became two L 20 um pfets in series, and the sensing device was strengthened. In the startup bench of the full signoff run (schematic), `xsu` carries 5.4e-15 uA or less at every corner once the reference runs.

## Supply sensitivity of 4% over 1.62 to 1.98 V

The core device `xn2` (L 1 um) had its drain on the pmos gate line, so its drain-induced barrier lowering made the core current follow the supply. Because the slow corners run at 1.62 V and the fast one at 1.98 V, this widened the corner spread.

Fix: the cascode `xn3` was added over `xn2`, and the pmos mirror went to L 8 um. In the block's own supply sweep at tt, which is not kept in the project, the sensitivity fell to 0.77%.

## Start-up stall at ss_cold after the cascode was added

With `xn3` in place, the reference sat near 8 nA until about 12.5 us at ss_cold, and the settled time was 13.9 us. The start-up sensor watched `vn`, which the injected current lifts by itself, so injection stopped before `xn3`, whose gate is on `vc`, conducted.

Fix: the sensor watches `vc` instead. The startup bench of the full signoff run (schematic) gives 10.19 us at ss_cold, the worst corner.
