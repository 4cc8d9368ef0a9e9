Design review
=============

Each review below read the design independently of its making, from the requirements and the plan
or the landed circuit alone, and hunted faults that it could show with a failing case. Each section
names the runs that its review made. Every finding was fixed or is listed with its reason, and none
eased a limit of the specification. The last column names the test or run that covers each one. A
run named there is a bench of ``signoff/hydrobridge.toml`` and is started with
``make bench BENCH=<name> CORNER=<corner>``, unless the row says otherwise.

The first review read the plan of the channel before any circuit was drawn and worked by hand
calculation from the kit's model cards, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Flicker noise left out of the noise budget. A 300 um2 input pair and a short NMOS mirror put
       the channel at 20 to 25 nV/rtHz at ss_hot, x64.
     - blocks noise_x64
     - Input pair of 1000 um2 or more a side, mirror L of 15 um or more in strong inversion, budget
       rebuilt device by device.
     - ``noise`` at every corner on the extracted op-amp, and ``make noise-shares`` on the
       schematic, whose post script prints each block's share at the input (``share_oa1_nv`` and
       the like) and the eight largest devices (``doc/schematic-listings.md``).
   * - R2
     - The x8 tap pole was budgeted with a small input capacitance. About 2.5 pF on fb1 behind
       3.5 kohm and the switch costs OA1 about 30 deg at x8, ff_cold.
     - blocks pm_oa1
     - cap_mim_m3_1 lead capacitor across the 8 units from v1 to t8l, about 7 times the tap's
       capacitance.
     - ``loop``, ``pm_oa1_deg`` at x8 at ff_cold and ss_hot, with the kit's resistor models and
       their parasitic capacitance.
   * - R3
     - The long NMOS mirror makes a pole-zero doublet near OA1's crossover, worth up to 20 deg.
     - costs a margin
     - Counted in the op-amp's own target of 70 deg and in the model's poles.
     - ``loop`` at every corner. The model's characterisation is not built yet and stands in
       ``signoff/pending``.
   * - R4
     - The buffer's feedback wire was inside hb_refbuf, so its loop could not be opened.
     - blocks pm_buf
     - hb_refbuf has the port fb, which hb_top ties to ref at the ladder's end.
     - ``loop``, ``pm_buf_deg`` at every corner, and ``tests/test_loopgain.py``, which runs the
       probe arithmetic on two-pole loops of known margin with the poles in both orders.
   * - R5
     - OA1's finite gain was left out of the CMRR budget, and it has the sign of the buffer's term.
     - costs the margin
     - CMRR budget with every term, op-amp DC transconductance target of 2 S, buffer Rb of 300 ohm
       or less, ladder units of two by two sub-units.
     - ``mismatch``, ``cmrr_db`` over 30 samples. Its nominal run (``--samples 0``) prints
       ``acm`` and ``a1_loaded_db``, OA1's gain under the ladder load.
   * - R6
     - The offset budget counted one op-amp, and referring it to vdd/2 added the ref sag.
     - costs the margin
     - Offset is (vout - ref)/G, referred to the ref pin.
     - ``mismatch``, ``vos_mv`` in both ranges. Every bench prints ``ref_sag_mv``, and the nominal
       run prints ``vos_signed_mv``.
   * - R7
     - A gain pin driven at 1.0 V leaves the x64 switches nearly open.
     - blocks the x64 rows
     - The benches drive the pin at g64 times vdd through 10 kohm, and two inverters in hb_ladder
       make both gate phases.
     - ``noise`` and ``loop`` at x64, ss_cold, printing ``g64_pin_v``.
   * - R8
     - An operating point that falls back to a transient can leave the reference dead, and then
       CMRR, power and start-up pass wrongly.
     - wrong pass
     - Every bench checks each bias current, ref and the start-up branch, and prints an Error line
       that voids its run when one is wrong. The start-up time counts only when the final current
       lies within 30% of its design value.
     - ``benches/lib/state.inc`` in every bench but ``startup``, which reports a reference that
       never settles as the run's whole length (100 us). ``tests/test_state_check.py`` shows a
       dead reference voiding the power bench, and ``tests/test_bench_decks.py`` a ref 80 mV
       off voiding the dcgain bench. The planted fault
       ``tests/faults/startup_branch_open.patch`` cuts the start-up injector's drain and must fail
       the startup row (``[[fault]]`` in ``signoff/hydrobridge.toml``).
   * - R9
     - OA1's part of the x64 gain error was missed. It drives the upper half of the ladder into a
       node that moves 2 mV, an effective 250 ohm load.
     - costs a margin
     - Gain error taken as 64/A2 + 25/A1, with the 2 S transconductance target.
     - ``dcgain`` at ss_hot, x64.
   * - R10
     - The cascoded tail had no headroom at ss_cold with the input at +full scale.
     - costs a margin
     - Input pair's n-well on its common source, tail and cascode near Vgs - Vth of 0.08 V with a
       tracking cascode bias.
     - ``make headroom`` at ss_cold on the schematic, printing the least vds - vdsat of each
       op-amp's signal-path devices, the tail and its cascode among them, at both ends of full
       scale (58.5 mV, ``doc/schematic-listings.md``).
   * - R11
     - A stray ref term in the first channel equation.
     - cosmetic
     - Corrected.
     - none needed

Review of the folded-cascode op-amp
-----------------------------------

The op-amp's first stage was changed from a simple nfet mirror load to a folded cascode (see
``doc/notes/opamp-first-stage-gain.md``). The change was read in the same way, from the
requirements and the new circuit only, and the review ran its own short ngspice decks, which are
not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - OA1's phase margin at x64 followed the passives and the bias current. With ss
       transistors, low-corner passives, -40 C and 1.62 V it was 51.3 deg, and at ff_cold it was
       57.4 deg.
     - blocks pm_oa1 at a crossing
     - Miller capacitor of 10 units instead of 8 and a nulling resistor of 2.1 kohm instead of
       1.66 kohm.
     - ``loop`` at every corner (74.9 deg worst, ff_cold, x64) and ``make crossings``
       (69.7 deg at ss_cold_passives_low), recorded in ``doc/crossings.md``.
   * - F2
     - hb_bias gives 15.4 to 15.8 uA when heat meets low-corner resistors, outside the state
       check's window, so every bench there is void.
     - blocks the crossing runs
     - The state window now follows hb_bias's design current n Ut ln 8 / R at each run's
       temperature and resistor corner (``benches/lib/design_current.inc``, a replica of the bias
       resistor in ``benches/lib/bias_design.inc``), within 30%. The outputs lie 2% below to 7.4%
       above it over the five sign-off corners and three crossings. ss_hot_passives_low is now a
       sign-off corner.
     - ``make crossings`` at ff_hot_low_supply (``doc/crossings.md``), every bench at
       ss_hot_passives_low in the sign-off, and ``tests/test_state_check.py``, in which a dead
       and a runaway reference (``tests/faults/bias_resistor_halved.patch``) each void the power
       run.
   * - F3
     - The dcgain bench printed the headroom of the tail and its cascode only, at +full scale,
       while the folding sinks are the tightest devices of the new op-amp.
     - coverage
     - The least vds - vdsat over all 16 signal-path devices of each op-amp is listed at both
       ends of the sweep (``benches/lib/headroom.inc``, typed out by its generator), now by the
       schematic bench ``headroom`` (see P1 below).
     - ``make headroom`` at ss_cold (58.5 mV, ``doc/schematic-listings.md``), and
       ``tests/test_bench_decks.py``, which holds one device in triode.

Checked and found sound in that review: the headroom of every saturated device at the four
sign-off corners and four crossings, OA1's and OA2's output ranges and currents, OA2's and the
buffer's margins, the start-up of the op-amp's own bias chain after a 10 us ramp at every corner,
the noise, the power sum, the mismatch figures and the benches' parameter handling.

Review of the first channel
---------------------------

The landed channel (cells, benches, configuration) was read as at a design review. Its benches
were rerun at the four sign-off corners of the time, every transistor's operating point was dumped
at each corner, and the loop arithmetic was rerun on the crossing runs that the old state window
voided. No binding row failed at those corners on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - OA1's x64 margin is least where the bias runs highest. At ss, 1.62 V, 85 C with low-corner
       passives hb_bias gives 15.8 uA and the loop had 61.6 deg on the schematic, about 56 deg
       with plausible drawn parasitics, while the state window voided every bench there.
     - blocks pm_oa1 once drawn
     - That point is the fifth sign-off corner, ss_hot_passives_low, and the state window follows
       the design current (F2). The nulling resistor was lengthened from 2.1 to 2.6 kohm, which
       gives 71.3 deg on the schematic and the op-amp alone 66.1 deg there
       (``doc/notes/opamp-fifth-corner-compensation.md``). The core is drawn with ``first`` and
       ``mirror`` near 100 fF of wiring each.
     - ``loop`` at ss_hot_passives_low on the extracted op-amp (68.1 deg at x64, full sign-off
       run) and ``unity`` of ``signoff/hb_opamp.toml`` there (64.0 deg, extracted).
   * - C2
     - The degeneration resistors were sized "for flicker", but the kit models no flicker noise
       in res_high_po (its rbody_1overf is 0), so the 12 nV figure and the sizing reasons rested
       on noise that is not simulated.
     - the stretch figure and the sizing reasons
     - xrl1 and xrl2 widened to 2.85 um at the same 5.47 kohm (l 46.8). The cell's comments, the
       noise notes and the README say that the noise figure holds the resistors' thermal noise
       only.
     - ``make noise-shares`` at tt (``doc/schematic-listings.md``), whose listing gives each
       resistor's thermal share.

The minor findings were repaired as follows. hb_bias's comment now gives n Ut ln 8 across its
resistor (71 mV at tt) and the measured spread from 8.5 to 15.8 uA. The x8 lead capacitor has its
top plate on t8l and its bottom plate on v1, which changes no simulated figure because the kit's
MIM model has no bottom-plate capacitance. The ladder's pfet switch halves were dropped, and noise,
loop, ac and dcgain at tt and ss_hot in both ranges moved by under 0.1 deg and 0.1%. The mismatch
bench takes its common-mode and loaded-gain differences across the two operating-point plots at
full precision (``tests/test_bench_decks.py``, a common-mode gain of 2e-8 that six digits would
read as zero). hb_refbuf's comment on its mirror now says that the pair drains match only at the
low supply (7 mV apart at ss_cold, 70 mV at tt, 166 mV at ff_cold).

Review of the plan for the drawn core and the model
---------------------------------------------------

The plan's layout and model sections, the fifth corner and the work that follows them were read
against the sign-off command's documented behaviour, with two validation runs of scratch
configurations, two small ngspice decks and a timing of a toy real-number model in both
simulators. No project simulation was run in this review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Once hb_opamp is extracted its devices are renumbered, so the headroom lines of the dcgain
       deck and the per-device noise listing would read no device and void every run.
     - blocks gain_error
     - The saturation listing and the noise shares are benches of their own (``headroom`` and
       ``noise_shares``), run on the schematic by ``make headroom``, ``make noise-shares`` and
       ``make crossings``. No row names them, so ``signoff run`` never runs them.
     - The full sign-off run gives ``dcgain`` a value at every corner with the layout key set
       (0.144% worst, extracted). Listings in ``doc/schematic-listings.md``.
   * - P2
     - The op-amp's own configuration could not borrow the channel's bench file, list hb_bias
       without its layout, or bias the op-amp from an ideal source.
     - blocks pm_unity
     - ``signoff/hb_opamp.toml`` includes only its locked file, lists hb_opamp with layout and
       schematic, and has its own bench ``benches/unity.sp``, which includes hb_bias and loads its
       two other outputs with diode-connected pfets. ``.ci/run`` runs ``make layout`` and then both
       configurations.
     - ``signoff run signoff/hb_opamp.toml``: DRC, LVS, extraction and pm_unity at five corners
       (64.0 deg worst), SIGNOFF PASS.
   * - P3
     - Compensation, noise sizing and drawing were ordered so that the core would likely be
       drawn twice, and the stated reason for the bias was wrong. GBW follows gm over Cc, and the
       kit moves 1/R and the MIM together, so ss_hot_passives_low is the fastest corner and
       ss_cold the slowest.
     - costs a redraw
     - The compensation was set first on the schematic for the design targets (C1), the noise
       attempt was judged against them and not kept (``doc/notes/opamp-noise-attempt-1.md``), and
       the core was drawn after both. hb_bias's comment and the state window state the measured
       spread.
     - ``loop`` at ss_hot_passives_low (71.3 deg) and ``ac`` at ss_cold (97.5 kHz at x64), both
       on the schematic before drawing.
   * - P4
     - A source column taken from the sign-off's values.csv would call every figure schematic,
       because that file marks a row schematic whenever any cell of its bench is undrawn.
     - the source of every figure
     - ``tools/results.py`` takes each figure's source from the cells.spice of the run that made
       it, where signoff marks each cell that Magic extracted. The README's table is its output.
     - ``tests/test_results.py``: one row of each source, worst values in both orders, and a
       missing or foreign cell listing that must fail.
   * - P5
     - A forward time step set by the model's fastest node is unstable, and a stable one makes a
       5 ms THD record about 8 minutes a corner in Icarus.
     - CI time
     - The model discretises each linear state by the bilinear transform at 5 ns, the lead
       capacitor exactly, and folds net ``zero`` and the taps behind their switches into algebraic
       relations. The step records run in both simulators and the THD record in Verilator only.
     - ``model`` at tt takes about 50 s on one core; its ``minutes`` is 5. The compensation
       fault's own command runs at tt only.

The minor findings of this review that bear on the drawn core were taken up: xrl1 and xrl2 use
the kit's 2.85 um width, the pair's dummies have drain, gate and source on ``common`` so that LVS
drops them, the tail and its cascode have their own n-well on vdd apart from the pair's, and the
planted crossed diagonal wires xin1b's gate to inn, which changes the wiring. The findings on the
model (a fit from port-driven AC and DC, the bandwidth error printed as a magnitude, the model's
response to the compensation fault as a command fault) come with the model.

Review of the drawn core and the model
--------------------------------------

The layout script, the extracted netlist that the channel simulates and the model's equations
were read before the model's figures were taken as final. The review ran the model bench's data
through its own fit analysis, rebuilt the model with a debug print and with steps of 2.5 and
1.25 ns, solved the eigenvalues of the model's OA1 loop, and ran three ngspice decks of its own:
the channel's AC at several DC inputs, fixed-width against generic res_high_po, and the unity bench
without the plate coupling. It did not rebuild the layout or rerun DRC and LVS, and did not
quantify layout gradients.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The x8 THD record of the model diverged at ss_hot_passives_low after 166 us, so the model
       bench printed neither model row at that corner. The output stage's curve had been read on
       the x64 load line, and its extrapolation turned the stage's slope into a gm2 so low that
       the nulling zero crossed into the right half plane (poles at +0.42 +- j10 MHz with E' at
       -10). The transistors stay at -101 dBc there.
     - high
     - The curve is read on the channel's x8 load line, and the output stage is relinearised
       whenever its slope moves by 1% (``doc/notes/model-output-stage.md``).
     - ``model`` at ss_hot_passives_low in every sign-off run. ``tests/test_model_equations.py``
       runs a curve ten times steeper than the rough one in both simulators against the
       equations' bandwidth.
   * - D2
     - The mirror pole was fitted to v(mirror) normalised at 100 Hz, off its plateau, and up to
       100 MHz, which gave 66 MHz against about 20 MHz. The fit then missed the open-loop gain by
       35 to 42% near 20 MHz, and ``fit_err_pct`` gated nothing.
     - medium
     - Normalised to the 10 to 100 kHz plateau and fitted from 1 to 20 MHz. The bench fails when
       the fitted open-loop gain misses the transistors' by more than 10% below 10 MHz
       (``doc/notes/model-characterisation.md``).
     - ``tests/test_model_fit.py`` on synthetic responses with an off-plateau level at 100 Hz;
       ``model`` prints ``oa1_fit_err_pct`` and ``oa2_fit_err_pct`` at every corner.
   * - D3
     - Magic's extraction with the kit's tech file counts metal4 over metal3 across the Miller
       array, 808 fF from ``zero`` to ``out``, though the capm plates shield it. The extracted
       margins read about 2 deg high: pm_unity at ss_hot_passives_low is 63.95 deg as extracted and
       61.97 deg without it.
     - medium
     - The sign-off's extraction can't be changed by the project, so a ``tool:`` row in
       ``signoff/pending`` records it, and ``tools/miller_plates.py`` reruns the unity bench at
       ss_hot_passives_low with the coupling taken out. Every margin row keeps more than 6 deg
       over its limit.
     - ``tests/test_miller_plates.py`` (61.97 deg against 55).
   * - D4
     - The model's description put its half-step exchange at 4.5 deg of OA1's phase at a 5 MHz
       crossover. The loop bench gives 10 to 13 MHz, so the delay costs 9 to 12 deg.
     - low
     - ``doc/model.md`` gives the loop bench's crossover and says that the model's OA1 loop is
       not a measure of the transistors' margin, which the loop bench judges.
     - None needed beyond the text; ``loop`` judges pm_oa1 on the transistors.

Checked and found sound in this review: the cross-quad's centroid and the A B B A groups, the
device totals of the extraction against the schematic, the MIM plates' port order, the channel's
DC start solution, the ladder's Thevenin load and lead-capacitor step, and the bench's load
currents and reference. Not checked: the n-well of the input pair on ``common``, whose capacitance
to the substrate seems to be missing from the extraction.

Apart from the review, the x8 bandwidth of the first fitted model was 10 to 17% low because the
op-amps' input capacitance, charged through the sense tap and the bridge, was left out. The model
has it now (``doc/notes/model-x8-bandwidth.md``).

Review of the chopped-mode plan
-------------------------------

The plan of the chopped mode was read against the specification, the landed cells and the kit's
model cards, by hand calculation and with no simulation. Its findings K1 to K5 were taken into the
design, and the findings L1, L2 and L4 of the review of the drawn core were repaired with it. The
last column names the run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The folding cascodes sit outside the choppers, and their flicker reaches the input divided
       only by gm1/g_fold. At w 30, l 1 the four cascodes give 15 to 38 nV/rtHz at 1 Hz.
     - blocks chop_noise_1hz
     - Cascodes of 400 um2 at 50 uA, sinks grown by the same current, gm1/g_fold read from the
       operating point (86 to 101 over the corners) and written beside the cascodes. The four
       cascodes still give 12.5 nV/rtHz at 1 Hz at tt, because gm1/g_fold is near 100, not the
       planned 150 to 300, so chop_noise_1hz is unmet after two recorded attempts
       (``doc/notes/chopped-mode.md``).
     - ``chop_noise`` at every corner; the post script lists the largest devices at 1 Hz.
   * - K2
     - The residual-offset budget left out the terms that the cascode sources' difference delta
       leaves after chopping.
     - can block chop_offset
     - Enlarged cascodes, an overlap of about 1 ns, every term listed in the design note with
       its figure. delta turned out to be mostly systematic (-1.0 mV in OA1, from the unequal
       drain voltages of the two cascodes), which the plan did not budget.
     - ``chop_zero``, 30 samples at tt, x64; ``make chop-zero-x8`` at x8.
   * - K3
     - The switches use up the op-amp's unity target at the fifth corner.
     - costs a margin
     - Fold switches under 5% of the cascodes' 1/gm at every corner (4.9% at
       ss_hot_passives_low), input switches of w 24 (73 ohm at ss_cold), an eleventh Miller unit
       and a 2.1 kohm nulling resistor: 65.41 deg on the schematic in phase 1, where phase 2 gave
       the same margin to 0.01 deg with the first switch size.
     - ``unity`` in phase 1 at every corner; ``loop_ph2`` (rows chop_pm_ph2_oa1, _oa2, _buf).
   * - K4
     - The mode bench could judge one held phase twice.
     - wrong pass
     - chop_modes stops the clock after an even and after an odd number of rising edges, prints
       the held phase read from the phase lines and voids the run unless both were held.
     - ``chop_modes`` at tt in both ranges.
   * - K5
     - The CPU budget counted only chop_zero, and the planted slip's row was a long bench.
     - CI time
     - Both polarities and the power in one chop_dc record, every chopped run from the
       continuous operating point, chop_zero's x8 samples in ``make chop-zero-x8``, and the
       swapped-phase slip aimed at gain_error. The channel simulates the extracted core with its
       fingers merged, which made one chopped transient thirteen times faster.
     - CI's CPU time on a clean clone.
   * - L1
     - The core's supplies were single 0.6 um metal2 tracks, and the capacitance-only extraction
       hid their drop.
     - costs a margin
     - Wide supply straps on metal4 over each row, each mirror's reference beside its mirrored
       devices, and ``parasitics = "rc"`` for hb_opamp in its own configuration. The channel's
       locked rows run on the resistance extraction by ``make signoff-rc``
       (``rc/hydrobridge_rc.toml``), outside CI, because its 14,715 resistors make one noise run
       take about four minutes and one dcgain run about ten.
     - ``signoff run signoff/hb_opamp.toml``; ``make signoff-rc``.
   * - L2
     - The pending row on the Miller plates blamed the sign-off alone.
     - wrong figure
     - The row's reason names the kit's Magic tech file (capm on plane cap1, ordered after
       metal5), and ``tools/miller_plates.py`` prints the shielded margin at every corner.
     - ``tests/test_miller_plates.py``.
   * - L4
     - The pfet half of the core had no wired substrate tie.
     - latch-up and substrate noise
     - A wired vss ring round the pair's well, a p-tap strip along the pfet row, and metal on
       every ring.
     - DRC and LVS of ``signoff run signoff/hb_opamp.toml``.

Open for the next step, which draws the remaining blocks: L3 (no check guards the cross-quad's
common centroid), L5 (the floorplan's fold wiring and area), and M1 to M4 of the model (the unchecked
output-stage curve and the missing transistor THD deck, the model's divergence near compression,
the loads written as constants, and OA1's input pole without the lead capacitor). The model's
op-amp is the continuous one, and the model leaves the choppers out. noise_x64_typ stays pending at
one attempt of three until then.

Review of the input cascodes, the gate-node dummies and the ladder's centre units
---------------------------------------------------------------------------------

The third attempts on chop_noise_1hz and chop_offset changed the circuit: pfet input cascodes on
the pair's drains, gated from a tap on the nfet reference's degeneration, a dummy switch on each gate
node for each input switch, and larger ladder units either side of v1 (``doc/notes/chopped-mode.md``).
The change was read from the requirements and the diff of the cells only, and the review ran its
own copies of the headroom, dcgain, loop, loop_ph2, startup, chop_modes and chop_noise benches on
the schematic. The sign-off run that followed found one more fault, N4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - vcin is set by the reference, so the pair's drain no longer follows the input common mode.
       At 0.45 V common mode (the CMRR row's low point), x8 full scale, ss_hot_passives_low, the
       pair holds 24 mV over vdsat, against 69 mV before the change.
     - margin
     - The input cascodes were taken out (N4).
     - ``headroom`` at ss_hot_passives_low with dcm of -0.05, 0 and 0.05 on the schematic.
   * - N2
     - Centre units of a wider sub-unit (w 11.46, l 16.35) did not track the others, because the
       kit's head resistance goes with 1/w and has no temperature coefficient: the x64 gain moved
       by -0.41% at ss_hot and +0.36% at ff_cold, and by 0.36% from -40 to 85 C.
     - gain drift
     - Each centre unit is four by four of the standard sub-unit instead of two by two, the same
       500 ohm at four times the area, which tracks at every corner and temperature.
     - ``dcgain`` at every corner in both ranges (row gain_error); ``chop_zero`` for the offset.
   * - N3
     - The design note quoted figures of an earlier state: OA1's x64 margin, the x8 nominal
       chopped offset and the least headroom at ss_hot_passives_low.
     - wrong figure
     - The note's figures were refreshed from the runs named beside them.
     - None needed beyond the text.
   * - N4
     - With the pair's drain pinned, its vds fell from 0.53 to 0.26 V at tt and its output
       conductance tripled, so a common-mode step reached the fold nodes through the pair's
       mismatch: cmrr_x64 was 63.17 dB in the worst of 30 samples on the drawn core and 66.04 dB
       on the schematic, against 66.
     - fails cmrr_x64
     - The input cascodes were taken out of the schematic and the drawing, and chop_noise_1hz
       stays unmet after its three attempts. A cascode gate that follows the common source is the
       next step.
     - ``mismatch``, 30 samples at tt, x64 (row cmrr_x64).
   * - N5
     - cmrr_x64 fell to 54.3 dB at ff, 1.98 V, 85 C: the first stage ran short of drain-source room.
     - fails a row
     - Pair's well on tail, sinks twice as wide, mirror cascodes at l 2.
     - ``signoff/fast_hot.toml`` (row cmrr_x64_fast_hot).

Checked and found sound in this review: the margins with the input cascodes' pd poles (pm_oa1 at
x64 67.2 deg at ss_hot_passives_low, the same in phase 2), the input cascodes' bias at start-up,
the dummies' phases and their lack of any DC path with the clock stuck (chop_modes at tt, x64: 0.083%
held gain error and a 0.04 uV idle shift), and the noise estimate's classes (the dummies kept at
baseband and negligible). Not checked in the review: the drawn core, the 30-sample rows, the chopped
offset at corners other than tt, and the start-up with a slowed hb_bias.
