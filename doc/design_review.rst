============================================
stayzero design review of the architecture
============================================

1 Findings
==========

*stayzero-shunt-amp architecture* was read for faults before any circuit was
drawn, by working concrete cases through it by hand at the worst corner. The
table below keeps each fault that was shown, its severity, the fix that the
design carries, and the test or run that covers it. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, -40 C and 1.7 V a pfet_01v8 adjust pair with vref at 0.45 V needs
       1.83 V at its common source, so its tail collapses, and the hold NMOS
       is off at the top of the hold window.
     - blocks the offset rows at ss_cold
     - Adjust pairs in pfet_01v8_lvt, degenerated with res_high_po, n-well on
       the common source, vref 0.40 V, hold window 0.15 to 0.65 V, inner hold
       gates in nfet_01v8_lvt.
     - ``tests/test_headroom.py`` (operating point of az_core and op2 at
       ss_cold, 1.7 V, holdp at vref - 0.25 V and vref + 0.25 V), and
       loop_null1 and loop_null2 at ss_cold in ``signoff run``.
   * - 2
     - The adjust range is (I_adjust / I_input) n kT/q. Tails sized for
       overdrive gave OP2 only 4.7 mV at -40 C against a 3 sigma offset of
       6 to 9 mV.
     - blocks offset_after_az and the function rows
     - Adjust tails of 2 uA (OP1) and 1.5 uA (OP2) against 4 and 3 uA per
       input device, for 13 mV at -40 C, gm held at 1/20 by degeneration.
     - hold at ss_cold with 10 mismatch samples, and the project row
       ``hold_op2_9mv`` (a 9 mV threshold shift on one OP2 input device).
   * - 3
     - A correct step of four clocks closes corr1 for only 3.5 us, 5.4 time
       constants at ss_cold, which leaves about 60 uV of a 13 mV start.
     - blocks function_corners and offset_after_az at ss_cold
     - Correct OP1 takes five clocks and the store after it four. Every
       closed time is N - 0.5 us.
     - system and hold at ss_cold.
   * - 4
     - Both nulling steps start 20 (Vos1 - Vos2) from their target, because
       OP2's output serves both loops, and a hold bench trimmed from ideal
       sources would never show that settling.
     - blocks offset_after_az at ss_cold
     - Both crossovers sized at ss_cold for a 0.5 us time constant. The hold
       bench is a real frame of op2, insw, bias, fbnet and az_core, and its
       measured frame follows a real correct step.
     - hold with 10 mismatch samples at every corner, and the project row
       ``hold_diff_9mv`` (OP1 and OP2 offsets 9 mV apart at ss_cold).
   * - 5
     - An OP2 that is a literal copy of OP1 closes the null OP2 loop with
       positive feedback and stores a rail.
     - blocks every offset row
     - OP2's adjust pair is wired with the opposite sense to OP1's. In both
       loop benches a rise on holdp lowers out2.
     - loop_null1 and loop_null2 print ``dc_loop_sign``, and the planted
       fault ``op2_adjust_sense`` must fail pm_null2.
   * - 6
     - The correct step moves the output by 20 (Vos1 - Vos2) for about a
       microsecond in every frame, which clips OP1 at ground at 5 mV input.
     - degrades margin
     - The system bench prints the peak (``glitch_mv``) and OP1 must recover
       within the step. The datasheet states it.
     - system at vin = 5 mV at every corner.
   * - 7
     - Only the p side of a hold sees OP2's output across its open switch, so
       hot leakage droops one side, and a four-clock floating inverting input
       of OP2 let its output wander.
     - degrades drift_hot and the offset rows
     - T-switches with the midpoint tied to vref while open. The repeat step
       shorts OP2's inputs again, so its inverting input floats only in the
       500 ns gaps. The hold bench runs OP2 on through the next steps.
     - hold at ff_hot (drift_hot), and the project row ``hold_rail_case``
       with OP2's output forced towards each rail over the hold interval.
   * - 8
     - Each correct step holds about 40 uV rms of white noise, which folds to
       about 240 nV/rtHz at 10 kHz against 41 nV/rtHz in the amplify phase.
     - degrades margin, not gated (the specification reads the amplify-phase
       figure)
     - The folded term is budgeted, and the model prints the amplify-phase,
       folded and total noise at every corner.
     - bench ``model`` at every corner and ``doc/error_budget.rst``: 302 to
       394 nV/rtHz folded at 10 kHz, above the 240 nV/rtHz of the
       architecture (section 4.5), because OP2's white noise is 52 nV/rtHz.

2 Cases from the second reading
===============================

Two more cases were found by reading the architecture, and were run against
the first-cut circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - No.
     - Failing case
     - Severity
     - Status
     - Covered by
   * - 9
     - A load step from 5 to 70 mV 0.5 us before corr1 opens leaves OP1
       slewing, so OP2 stores its large input error as an offset for the
       whole hold interval.
     - blocks the offset limit after every load step
     - contract: the load driver starts an edge only while ``busy`` is low
       and holds ``blank`` over it, so that the sequencer skips that frame's
       correct step (RP9 below). An edge that breaks the contract is still
       stored for one hold interval (-18.9 mV at tt on the extracted core),
       listed in ``signoff/pending``, and corrected by the next frame. Only
       the ping-pong variant, not built, removes it for edges that cannot
       wait.
     - the project rows ``hold_load_step`` (hold bench, vin stepped by 65 mV
       at 46.5 us) and ``hold_load_step_recovery`` (load_edge bench, the next
       frame's hold interval).
   * - 10
     - A hold bench that starts null OP2 already settled hides a slow null
       loop, because in service null2 closes with out2 at OP1's hold level.
     - hides a failure of offset_after_az
     - fixed: the hold bench trims only OP2 by its operating point and then
       runs a real correct step before the measured frame, so the measured
       null OP2 step starts from OP1's hold level.
     - hold at every corner with mismatch.

3 Review of the first cut at corners
====================================

The first cut was run at the crossings of the specification's ranges with the
project's own benches on the schematic. The table below keeps each case that
was short of margin, its figure on the first cut, the change that the design
now carries (``doc/design_notes.rst``, section 6) and the run or row that covers
it. The crossings are ss at -40 C and 1.7 V with poly and MIM low
(ss_cold_rclow), ff at 125 C and 1.7 V (ff_hot_lowv), ss at 125 C and 1.7 V
(ss_hot_lowv), ff at -40 C and 1.9 V with poly and MIM high (ff_cold_rchigh),
and sf and fs at 27 C and 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Case
     - First cut
     - Now
     - Covered by
   * - Correct OP1 loop, ff_hot, 5 mV
     - 51.6 deg
     - 60.5 deg on the schematic, 60.2 deg on the extracted core
     - ``pm_null1`` at ff_hot in ``signoff run``
   * - Correct OP1 loop, ff_hot_lowv
     - 51.5 deg
     - 60.5 deg on the schematic
     - ``make crossings``
   * - Correct OP1 loop, ss_cold_rclow
     - 52.5 deg
     - 62.3 deg on the schematic
     - ``make crossings``
   * - Signal loop, ss_cold_rclow, 70 mV
     - 53.6 deg
     - 58.5 deg on the schematic
     - ``make crossings``
   * - Hold, OP1 and OP2 offsets 9 mV apart, ss_cold, 5 mV
     - -35.4 uV
     - 7.9 uV on the schematic and 11.0 uV on the extracted core, with
       OP1's adjust range at +-15.7 mV over the hold window
     - project row ``hold_diff_9mv`` and ``test_op1_adjust_range`` in
       ``make test``
   * - The same case at ff, 125 C, 1.7 V
     - -41.2 uV
     - -20.1 uV on the schematic, -24.0 uV on the extracted core
     - project row ``hold_diff_9mv_low``
   * - The same case at tt
     - -5.4 uV
     - -4.2 uV on the schematic
     - ``signoff sim signoff/stayzero.toml hold --corner tt --schematic``
   * - vref buffer, a feedback amplifier with no stability bench
     - not run
     - at least 63.1 deg on the schematic at the three corners and the
       crossings, 62.3 deg on the extracted core at ff_hot
     - project row ``vref_stability`` (bench ``loop_vref``)
   * - Hold interval with OP2's output pulled to either rail
     - not run
     - 1.9 uV at ff_hot on the schematic, 3.1 uV on the extracted core
     - project row ``hold_rail_case``
   * - Every other row at every crossing
     - met
     - met
     - ``make crossings`` (``doc/crossings.rst``)

4 Review of the revised architecture
====================================

A second review of the revised architecture found four faults, numbered 9 to
12 in that review. They are listed here as RP9 to RP12, apart from the cases of
section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - RP9
     - A load edge slew-limited to 10 us and started late in the frame ramps
       through the correct step, and the correct step stores OP1's lag (about
       0.83 mV at ss_cold) for the whole hold interval.
     - A ``blank`` input, held high by the load driver over the edge, makes
       the sequencer skip corr1 in that frame and keep the previous
       correction.
     - bench ``load_edge`` (sequencer in d_cosim, so ``busy`` and ``blank``
       are the RTL's): rows ``load_edge_ramp``, ``load_edge_step``,
       ``hold_load_step_recovery`` and ``load_edge_ramp_unannounced`` at every
       corner, with ``load_edge_ramp_skips`` showing that corr1 was skipped.
       The skip works, and the recovery row is met. The two announced rows
       miss by OP1's gain error over the skipped frame
       (``doc/design_notes.rst``, section 8.1), and the unannounced ramp
       misses as expected. All three are listed in ``signoff/pending``. The
       logic alone is covered by ``seq_bench`` and the planted fault
       ``blank_window_short``.
   * - RP10
     - A model with one mid-window OP2 gain and a constant adjust ratio misses
       the 9 mV case at ss_cold by 22 to 26 uV.
     - OP2's term from a DC sweep of OP2's transfer, hold levels from a DC
       sweep of each adjust pair, agreement judged only where the residual is
       well above 15 uV.
     - bench ``model``: OP2's term from a DC sweep of its transfer with the
       hold frozen, hold levels and adjust ratios from DC sweeps of both
       adjust pairs, and ``model_agreement`` at every corner over the hold
       cases of at least 30 uV (0.30, 0.44 and 4.94 uV at tt, ss_cold and
       ff_hot). ``tests/test_model.py`` shows that a model predicting zero
       fails the row.
   * - RP11
     - After an edge right after corr1 opens, OP2 rails and ``out`` moves by
       1.3 V for most of the hold interval, and unmatched coupling of 0.4 fF
       from ``out`` or ``adjin`` gives 5 uV at the input.
     - Hold nodes and their via stacks shielded at vss from ``out``,
       ``adjin`` and the control lines (``layout/hold.tcl``,
       ``layout/az_core.tcl``).
     - project row ``edge_after_correct`` at ff_hot on the extracted core
       (35.6 uV). The hold nodes couple to neither ``out`` nor ``adjin`` in
       the extraction. The same edge at tt, ss_cold and the crossings leaves
       62 to 169 uV on the schematic, which is OP1's gain error and not
       coupling (``doc/design_notes.rst``, section 6.5), and is listed in
       ``signoff/pending``.
   * - RP12
     - A reset released through a synchroniser moves the first counting edge
       by two clocks, but the system bench's windows are fixed times.
     - Every bench window taken from the simulated edges of the switch
       controls.
     - ``tools/measure.py`` takes the windows of the system, hold and
       load_edge benches from the simulated corr1 edges (and busy's for the
       load edges), with tests in ``tests/test_measure.py``. The reset
       synchroniser is in ``rtl/az_sequencer.sv``, checked by ``seq_bench``
       and ``seq_reset``.

5 Review of the drawn design
============================

The drawn design was read again once the specification stood on the extracted
core at every corner, and run against cases outside the project. The cases
that the first reading gave are in the table below, with the figures of
``signoff run signoff/stayzero.toml`` on that design and of the model bench's
record at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Case
     - Figure
     - Meaning
   * - closed-loop gain at 10 Hz, ff_hot, 5 mV (0.1 V out)
     - 19.30
     - OP1's gain is about 55 dB there, because the driver in weak inversion
       needs about 4 kT/q (0.14 V at 125 C) to stay saturated
   * - OP1's loop gain at 1.4 V out
     - 78 to 83 dB
     - a 5 to 70 mV edge between correct steps leaves 129 uV at tt and 139 uV
       at ss_cold
   * - ``edge_after_correct`` at tt and ss_cold
     - 132.6 and 143.7 uV
     - the row was judged at ff_hot alone, and its figure is mostly gain
       error, so it cannot show the 5 uV of coupling it was written for
   * - ``model_agreement`` at tt and ss_cold
     - 0.30 and 0.44 uV
     - only the two bench-only extra-charge cases reached the 30 uV threshold,
       and the model's term for them is the measured jump of that charge
   * - ``pm_null1``
     - 5 mV only
     - the correct OP1 loop was judged at one shunt level

The findings of that reading and of the reading of the later work are given
in the table below, with the fix that the design carries and the row or run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - ``model_agreement`` compares only cases whose transistor residual is at
       least 30 uV, so at tt and ss_cold it compared a measured charge with
       itself and could not fail for a wrong model.
     - serious
     - Physical cases only, at least three a corner, among them the edge
       between correct steps and OP1 and OP2 offsets 9 mV apart at 1.7 V.
       OP1's finite-gain term has its own row.
     - ``model_agreement`` (0.98, 3.1 and 3.7 uV at tt, ss_cold and ff_hot)
       and ``model_edge`` (-0.20, 0.42 and -0.39 uV) at every corner (bench
       ``model``, ``signoff run signoff/stayzero.toml``, extracted core), and
       ``tests/test_model.py``, which shows that a model without its
       finite-gain terms fails ``model_edge`` and that a model predicting zero
       fails ``model_agreement``.
   * - 14
     - ``edge_after_correct`` was judged at ff_hot alone, and its figure was
       mostly OP1's gain error.
     - serious
     - OP1 with a folded-cascode first stage, the row at every corner, and a
       coupling figure of its own.
     - ``edge_after_correct`` (6.6, 6.5 and 8.6 uV at tt, ss_cold and
       ff_hot) and ``edge_coupling`` (-0.21 uV at worst), both at every
       corner on the extracted core (``signoff run signoff/stayzero.toml``).
   * - 15
     - At 0.1 V out and ff_hot OP1's gain was about 55 dB.
     - serious against the stated gain
     - Folded-cascode first stage of 85 dB at ff_hot, and a short driver
       at W/L 80.
     - ``op1_gain_low`` and ``op1_gain_high`` at every corner (bench
       ``gain``) and at the crossings (``make crossings``). The gain is
       106.9 and 109.7 dB at 0.1 V out at tt and ss_cold and 110.6 dB or
       more at 1.4 V out on the extracted core. At ff_hot and 0.1 V out it
       is 94.7 dB, short of 100 dB, and stays in ``signoff/pending`` with the
       attempts of the design notes, section 11.1.
   * - 16
     - The sequencer skipped corr1 in every frame whose window saw ``blank``,
       with no bound, and ``ready`` never fell, so a stuck ``blank`` or edges
       recurring at a multiple of 32 us left OP1 on one correction for good.
     - serious for an amplifier that never stops measuring
     - A withheld frame is abandoned and restarts at count 0 two clocks after
       the synchronised ``blank`` falls. The new output ``stale`` is high
       while the last completed correction is more than 64 clocks old.
     - ``blank_held_offset`` (0.56 uV over the last of ten frames of
       ``blank``), ``blank_held_stale`` (1), ``blank_held_restart``
       (23.0 us), ``blank_held_fresh`` (0), ``blank_held_recovery``
       (0.56 uV) and ``blank_held_skips`` (1) at ff_hot (bench
       ``load_edge``, ``signoff run signoff/stayzero.toml`` of commit
       0031aa8, extracted core), and the cases of ``seq_bench`` with
       ``blank`` held over ten frames, released in each step and asserted
       during reset.
   * - 17
     - A cascode over the NMOS mirror alone leaves the input pair's own
       conductance at the output node and gains about 6 dB, and a telescopic
       stack does not fit at 5 mV common mode.
     - serious
     - The input pair folds into degenerated sinks, NMOS cascodes carry the
       signal to degenerated PMOS sources with PMOS cascodes, and the adjust
       pair injects at the fold nodes.
     - ``op1_gain_low`` and ``op1_gain_high``, and
       ``tests/test_headroom.py``, which holds the input pair, the sinks,
       both cascodes and the sources 50 mV beyond saturation at 5 mV common
       mode at ss, -40 C, 1.7 V and at ff, 125 C, 1.7 V.
   * - 18
     - A deferral that pauses in the store step fails when ``blank`` rises
       legally at count 13.5 and is seen at count 16 in the sense step, and a
       long wait leaves OP2's null to droop while the correction after it is
       reported fresh.
     - serious
     - The frame is abandoned wherever in the window ``blank`` is seen, waits
       with only ``short2`` closed and restarts at count 0, so OP2 is nulled
       again before OP1 is corrected.
     - The ``blank_held`` rows with ``blank`` rising at count 13.5, and
       ``blank_late_recovery`` (0.56 uV) and ``blank_late_skips`` (1) with
       ``blank`` rising 0.1 us before count 17, which the last edge of the
       window sees, at ff_hot (bench ``load_edge``, extracted core). The
       cases of ``seq_bench`` raise ``blank`` at count 13.5 and either side
       of the edge of count 17, and see every count of the window abandon a
       frame.
   * - 19
     - From power-up, OP1 started 5 to 7 mV off, error negative, was caught at
       the low rail every frame at ss and ff, 125 C, 1.7 V.
     - serious
     - OP2's output clamped in the sense step.
     - ``acquire_5mv``, ``acquire_drift_hot_lowv`` (``signoff run
       signoff/acquire.toml``).

6 Results
=========

The covering runs above are part of ``signoff run signoff/stayzero.toml``,
``signoff run signoff/az_core.toml``, ``signoff run signoff/acquire.toml``,
``make crossings`` and ``make test``, and
their figures are in the README's table of results and in
``doc/datasheet.rst``. Benches that hold az_core or the hold network simulate
the extraction of the drawn cells. Rows that are still missed are listed in
``signoff/pending`` with their figures.
