Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by hand calculation from the
kit's model cards. Every finding below was fixed in the plan, and none eased a limit of the
specification. The last column names the test or run that covers each one. A run named there is
a bench of ``signoff/hydrobridge.toml`` and is started with ``make bench BENCH=<name> CORNER=<corner>``.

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
     - ``noise`` at every corner. Its post script prints each block's share at the input
       (``share_oa1_nv`` and the like) and the eight largest devices.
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
     - ``dcgain`` at ss_cold, printing the least vds - vdsat of each op-amp's signal-path
       devices, the tail and its cascode among them, at both ends of full scale.
   * - R11
     - A stray ref term in the first channel equation.
     - cosmetic
     - Corrected.
     - none needed

Review of the folded-cascode op-amp
-----------------------------------

The op-amp's first stage was changed from a simple nfet mirror load to a folded cascode (see
``doc/notes/opamp-first-stage-gain.md``). The change was reviewed in the same way, by a reviewer
who had no part in it and got only the requirements and the new circuit. The review ran its own
short ngspice decks, which are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - OA1's phase margin at x64 followed the passives and the bias current. With ss
       transistors, low-corner passives, -40 C and 1.62 V it was 51.3 deg, and at ff_cold it was
       57.4 deg.
     - blocks pm_oa1 at a crossing
     - Miller capacitor of 10 units instead of 8 and a nulling resistor of 2.1 kohm instead of
       1.66 kohm.
     - ``loop`` at every corner (74.9 deg worst, ff_cold, x64) and ``make crossings``
       (69.7 deg at ss_cold_passives_low), recorded in ``doc/crossings.md``.
   * - C2
     - hb_bias gives 15.4 to 15.8 uA when heat meets low-corner resistors, outside the state
       check's window, so every bench there is void.
     - blocks the crossing runs
     - None yet. hb_bias must be flattened over temperature and resistor corner. The row
       ``crossings`` of ``signoff/pending`` holds it.
     - ``make crossings`` at ff_hot_low_supply and ss_hot_passives_low.
   * - C3
     - The dcgain bench printed the headroom of the tail and its cascode only, at +full scale,
       while the folding sinks are the tightest devices of the new op-amp.
     - coverage
     - The bench prints the least vds - vdsat over all 16 signal-path devices of each op-amp at
       both ends of the sweep (``benches/lib/headroom.inc``, typed out by its generator).
     - ``dcgain`` at ss_cold (58.5 mV), and ``tests/test_bench_decks.py``, which holds one
       device in triode.

Checked and found sound by the reviewer: the headroom of every saturated device at the four
sign-off corners and four crossings, OA1's and OA2's output ranges and currents, OA2's and the
buffer's margins, the start-up of the op-amp's own bias chain after a 10 us ramp at every corner,
the noise, the power sum, the mismatch figures and the benches' parameter handling.
