====================
stayzero datasheet
====================

1 Description
=============

stayzero is an in-the-loop auto-zero shunt amplifier IP for SKY130. OP1
amplifies a low-side shunt voltage of 5 to 70 mV by 20 into 10 pF and is never
taken out of the signal path. A second amplifier, OP2, nulls its own offset and
then OP1's in every 32 us frame of a 1 MHz clock. Each correction is stored
differentially on 5 pF MIM hold capacitors and acts through an adjust pair of
about 1/20 of the main transconductance at the fold nodes of OP1's
folded-cascode first stage, so an error on a hold capacitor reaches the input
divided by 20. The IP is the sense amplifier of an industrial load
driver, whose open-load detection needs microvolt offset while the part keeps
measuring.

The block diagram below shows the signal path at the top, the nulling path
below it, and the sequencer with the load driver's handshake (``busy``,
``stale`` and ``blank``).

::

 shunt --Rs-- inp -------------+----------------> az_core +-------------------------+
                               |            inp ----------+ + OP1 (folded cascode) +-- out --+-- 10 pF
                               |            inn ----------+ -   adjp   adjn         |         |
                               |                          +-----+-------+-----------+         |
                               |                     hold1 (corr1): holdp <- adjin, holdn <- vref
 ref (shunt ground) -- fbnet: inn = out / 20 (19 + 1 units of res_high_po) <-----------------+
                               |
             insw: short2 connects OP2 inn2 to inp, sense1 connects it to inn
                               |
                   inp --> OP2 + +
                  inn2 --> OP2 - +-- out2 --> adjin of hold1, and in of hold2 (null2) --> OP2 adjp, adjn
 bias: constant-gm with start-up --> 2 uA sinks for OP1 and OP2, vref = 4/18 vdd

                    +--------------------------+
 clk (1 MHz) ------>|                          |--> short2, null2, sense1, corr1 (to stayzero)
 rst_n ------------>|  az_sequencer            |--> ready
 blank (driver) --->|  (SystemVerilog)         |--> busy, stale (to the load driver and the ADC)
                    +--------------------------+

The analog blocks are SPICE subcircuits in ``ip/``, and the sequencer is
``rtl/az_sequencer.sv``. OP1 with its adjust pair and its hold network is drawn
as the cell ``az_core``, and OP2's hold network is drawn as the cell ``hold``.

2 Pins
======

The top level of the analog blocks, ``stayzero``, has the pins given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - ``inp``
     - input
     - shunt voltage, 5 to 70 mV above ``vss``
   * - ``ref``
     - input
     - shunt ground, bottom of the feedback divider
   * - ``out``
     - output
     - 20 times the shunt voltage, 0.1 to 1.4 V into 10 pF
   * - ``short2``
     - input
     - closes OP2's inverting input onto ``inp`` (high closes)
   * - ``null2``
     - input
     - closes OP2's own hold (high closes)
   * - ``sense1``
     - input
     - closes OP2's inverting input onto OP1's inverting input (high closes)
   * - ``corr1``
     - input
     - closes OP1's hold onto OP2's output (high closes)
   * - ``vdd``
     - supply
     - 1.7 to 1.9 V
   * - ``vss``
     - supply
     - ground

The sequencer ``az_sequencer`` has the pins given in the table below. Its four
switch outputs drive the inputs of the same name on ``stayzero``.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - input
     - 1 MHz clock, rising edges start the steps of a frame
   * - ``rst_n``
     - input
     - reset, asserted low asynchronously, released through two flip-flops
   * - ``blank``
     - input
     - high while a load edge and its settling are in progress, driven by the
       load driver and synchronised by two flip-flops; a frame that sees it
       in its window is abandoned and restarts after it falls
   * - ``short2``
     - output
     - short OP2's inputs, high in steps 7, 1, 2 and 3
   * - ``null2``
     - output
     - null OP2, high in step 2
   * - ``sense1``
     - output
     - sense OP1's input error, high in steps 4, 5 and 6
   * - ``corr1``
     - output
     - correct OP1, high in step 5 of every frame that ``blank`` does not
       withhold
   * - ``ready``
     - output
     - high from the start of the fourth frame after reset, and stays high
   * - ``busy``
     - output
     - high over the sense and correct steps (counts 14 to 24)
   * - ``stale``
     - output
     - high while the last completed correction of OP1 is more than 64
       clocks old, and from reset until the first one

3 Operating conditions
======================

The IP is specified and characterised over the conditions in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage ``vdd``
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Shunt voltage at ``inp``
     - 5
     -
     - 70
     - mV
   * - Load capacitance at ``out``
     -
     - 10
     -
     - pF
   * - Sequencer clock
     -
     - 1
     -
     - MHz

The benches feed the shunt voltage through 100 ohm and 1 pF, and drive every
switch control and ``blank`` through 1 kohm with 1 ns edges. They run at the
first three corners in the table below, and the acquisition rows of run C
(section 4) at all five. Mismatch rows use fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 26

   * - Corner
     - Process
     - Supply
     - Temperature
     - Poly resistors and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.9 V
     - 125 C
     - low
   * - ss_hot_lowv_rctyp
     - ss
     - 1.7 V
     - 125 C
     - typical
   * - ff_hot_lowv_rctyp
     - ff
     - 1.7 V
     - 125 C
     - typical

4 Electrical characteristics
============================

Every bench that holds ``az_core`` or ``hold`` simulates the capacitance-only
extraction of the drawn cell, while op2, insw, fbnet and bias are simulated from
their SPICE netlists with estimated wire loads between the blocks. That source
is called extracted core below, although ``signoff`` labels such a mixed
netlist schematic. A bench that holds neither drawn cell is called schematic.

The figures come from the three runs in the table below, made on the present
design. The plots are drawn from the run folders of run A by
``make datasheet_plots`` (``tools/datasheet_plots.py``).

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Run
     - Command
     - Covers
   * - A
     - ``signoff run signoff/stayzero.toml``
     - every bench at every corner, the model, the sequencer's bench, reset
       test and flow, the planted faults
   * - B
     - ``signoff run signoff/az_core.toml``
     - DRC, LVS, extraction, drawn core alone
   * - C
     - ``signoff run signoff/acquire.toml``
     - acquisition from power-up, system bench at five corners

The electrical characteristics of run A are given below. They are written by
``make results`` (``tools/results.py``) from the run's ``report.json`` and its
run folders, and name the commit whose files the run read.

.. include:: results_stayzero.rst

The row of run B is given below, written in the same way.

.. include:: results_az_core.rst

The rows of run C are given below, written in the same way. Each run starts
from a 10 us supply ramp with both holds discharged and OP1 started ``vos1``
off by a source in series with its non-inverting input (section 6.8).

.. include:: results_acquire.rst

The noise row is the amplify-phase density from ``.noise``, as the
specification states. ngspice has no periodic noise analysis, and devices are
silent in transient, so the folded sampling noise of the clocked circuit is an
estimate of the model from ``.noise`` of OP1 and OP2 and the loop benches'
crossovers: 308 to 406 nV/rtHz at 10 kHz, 311 to 408 nV/rtHz in total (section
5).

The closed-loop response at every corner is shown below (run A, ``ac``). The
dashed line marks the 200 kHz limit.

.. figure:: datasheet_response.png

   Closed-loop gain from the shunt to ``out``, amplify phase, extracted core.

The loop gains at tt are shown below (run A). Each is measured with
Middlebrook's two injections and ``tools/measure.py``'s ``loop_gain``.

.. figure:: datasheet_loops.png

   Loop gain of the signal loop, the correct OP1 loop, the null OP2 loop and
   the vref buffer at tt, extracted core.

The input noise density at every corner is shown below (run A), with the
model's folded estimate at each corner as a dotted line.

.. figure:: datasheet_noise.png

   Input-referred noise density, amplify phase, from ``.noise``, extracted core.

The offset of the whole circuit over the first frames from power-up is shown
below (run A). Each point is the mean of V(inp) - V(inn) over one clock period,
and the grey bands are the correct steps. The supply ramps up over the first
10 us, and ``rst_n`` is released at 20 us.

.. figure:: datasheet_offset.png

   Offset of the whole circuit at tt from power-up, 5 and 70 mV, two mismatch
   samples each.

The offset before and after nulling and the output glitch of every system run
are shown below (run A).

.. figure:: datasheet_system.png

   Whole circuit, offset before nulling and after the third cycle, and the
   output glitch of the fourth correct step, two mismatch samples at 5 and
   70 mV at every corner.

5 Error budget
==============

The error budget is the model's table of residual-offset terms at each
corner against 50 uV, with the gain error and the noise. ``make
error_budget`` generates it from the model bench's runs of run A into
``doc/error_budget.rst`` (the stayzero error budget), and the table of terms
is repeated below in uV at the input, for OP1 and OP2 offsets 9 mV apart at a
5 mV shunt.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Term
     - tt
     - ss_cold
     - ff_hot
     - Share
   * - OP2 finite gain
     - -4.38
     - -3.60
     - -12.29
     - 8
   * - Settling of the correct OP1 step
     - -0.01
     - 0.24
     - 0.01
     - 1
   * - Settling of the null OP2 step, passed on
     - -0.03
     - -0.21
     - -0.01
     - 1
   * - Injection on hold1 after dummies
     - 0.21
     - 0.15
     - 0.10
     - 5
   * - OP2 residual, injection and droop on hold2
     - -0.61
     - -0.47
     - -0.69
     - 5
   * - Droop of hold1 over the hold interval
     - -0.30
     - -0.25
     - -0.64
     - 5
   * - Total
     - -5.53
     - -4.53
     - -13.69
     - 25

OP2's finite gain leaves more than its 8 uV share at ff_hot, where OP2's gain is
lowest, and every total stays within the 50 uV limit. A full-scale edge between
correct steps adds 1.49, 1.61 and 3.92 uV at tt, ss_cold and ff_hot through
OP1's finite gain over the 1.3 V output move (model, from the gain bench). The
small-signal gain of the amplify phase is 0.009 %, 0.006 % and 0.035 % low at
tt, ss_cold and ff_hot with 0.1 V out (model, from the ac bench at DC), and the
divider's ratio is exact. Each correct step nulls the whole input error at the
output level of that moment, so the gain error acts only on changes of the input
between correct steps (section 6.7).

6 Timing
========

6.1 Frame
---------

A frame is 32 clocks. Counts are clocks from the rising edge that starts the
frame. The steps and the switches that each closes are given in the table
below. A frame withheld by ``blank`` (section 6.3) leaves this table for its
wait, and the frame after the wait starts again at count 0.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 10 10 10 10 10

   * - Step
     - Name
     - Counts
     - short2
     - null2
     - sense1
     - corr1
     - busy
   * - 1
     - short OP2
     - 0 to 5
     - 1
     - 0
     - 0
     - 0
     - 0
   * - 2
     - null OP2
     - 5 to 10
     - 1
     - 1
     - 0
     - 0
     - 0
   * - 3
     - store
     - 10 to 14
     - 1
     - 0
     - 0
     - 0
     - 0
   * - 4
     - sense OP1
     - 14 to 19
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 5
     - correct OP1
     - 19 to 24
     - 0
     - 0
     - 1
     - 1
     - 1
   * - 6
     - store
     - 24 to 28
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 7
     - repeat
     - 28 to 32
     - 1
     - 0
     - 0
     - 0
     - 0

A switch opens on the rising edge that starts a step and closes on the falling
edge half a clock later, so every transition is break-before-make by 500 ns and
``short2`` and ``sense1`` are never closed together. A switch that stays closed
across a step boundary does not move. ``null2`` is closed from count 5.5 to 10
and ``corr1`` from count 19.5 to 24, 4.5 us each. OP1's correction is held from
count 24 to count 19.5 of the next frame, 27.5 us.

6.2 busy
--------

``busy`` is a registered output. It rises on the rising edge that starts count
14 and falls on the rising edge that starts count 24, together with the opening
of ``corr1``, so it is high for 10 us of every frame. It marks the part of the
frame in which a load edge would be stored as offset and in which ``out``
carries the glitch of section 7.
It does not cover the opening of ``sense1`` at count 28 (section 6.7).

6.3 blank and the restart
-------------------------

``blank`` passes through a two-flop synchroniser. The rising edges that start
counts 12 to 19 form the window of a frame, and each sees the synchronised
value, which ``blank`` set at the rising edge two clocks earlier (counts 10 to
17). The first edge of the window that sees it high abandons the frame in place
of starting its count. ``corr1`` never closes in that frame, and ``sense1``
opens on that edge if it was closed. The frame then waits with only ``short2``
closed, as in the repeat step, so that OP2's inputs never float, and ``busy``
is low. A ``blank`` that rises as late as count 13.5 is seen in the sense step,
which is why the wait cannot be a pause of the store step.

The first rising edge that sees the synchronised ``blank`` low ends the wait,
and the edge after it starts count 0 of a new frame, two clocks after the
synchronised ``blank`` falls. OP2 is therefore nulled again before the
correction that was withheld, so a long wait cannot hand a drooped null of OP2
to that correction. ``busy`` and the window follow the count, so a restarted frame is judged
in the same way as any other. A ``blank`` that rises again before the restart
extends the wait.

OP1 keeps its previous correction while a frame waits. Its error then grows by
the droop of the hold and, after a load edge, by the gain error of section 5,
which changes with the output level. That gain error stands from the edge
until ``corr1`` opens in the restarted frame, which is the blank time plus
about 28 us (3 to 4 clocks to the restart and 24 more to the end of the correct
step). In every edge case of load_edge with ``blank`` at every corner (run A,
extracted core) ``corr1`` closes 22.6 us after ``blank`` falls, and opens 4.5 us
later.

With ``blank`` held for ten frames (320 us) from count 13.5 over a flat 5 mV
shunt at ff_hot, the offset over the last frame of the wait is 0.56 uV and
``stale`` is high from 66 clocks after the last correction until ``blank``
falls. The restarted frame closes ``corr1`` 23.0 us after the fall, ``stale``
is low over the hold interval after it, and the offset there is 0.56 uV (rows
``blank_held_*``, run A, extracted core).

6.4 stale
---------

``stale`` is a registered output. It falls on the rising edge that starts count
24, together with the opening of ``corr1``, and rises on the 65th rising edge after that one unless a newer correction has
been completed. It is high from reset until the first correction. In a run of
frames that are not withheld the correction is at most 32 clocks old, and
``stale`` stays low. A single withheld frame leaves it low if ``blank`` falls
before count 30 of that frame, and ``blank`` held for many frames sets it until
the restarted frame's correct step ends. The load driver and the ADC can read
it to learn that OP1's correction has not been renewed.

6.5 ready
---------

``ready`` rises on the rising edge that starts count 0 of the fourth frame after
reset, 98 clocks after the first rising edge past the release of ``rst_n``, and
stays high until the next reset. A withheld frame does not count, so ``blank``
in the first frames delays it. In the system bench ``rst_n`` is released at
20 us and ``ready`` rises at 118.5 us at every corner (run A).

6.6 Reset
---------

``rst_n`` is asserted low asynchronously. It clears the two reset flip-flops at
once and, through them, every other register, so every switch opens,
``busy`` and ``ready`` fall and ``stale`` rises without a clock. The release
passes through the two flip-flops, so counting starts two clocks after the first
rising edge past the release. In the system bench that edge is at 20.5 us, and count 0 of the first
frame is at 22.5 us. A release of ``rst_n`` within the recovery time of the reset
flip-flops before a rising edge can move every later time by one clock, so a
bench or a controller must take its windows from ``busy`` or from the switch
controls and never from fixed times.

6.7 Load driver contract
------------------------

A change of the shunt voltage inside the correct step is stored as offset for a
whole hold interval. The load driver and the ADC that reads ``out`` must
therefore keep the rules below.

* The load driver starts an edge only while ``busy`` is low.
* The load driver holds ``blank`` high from the start of the edge until the
  shunt voltage has settled.
* An ADC that reads ``out`` does not sample while ``busy`` is high, nor from
  count 28 to count 29 (4 to 5 us after ``busy`` falls), where ``sense1`` opens
  and the charge that the input selector releases moves OP1's input error by up
  to a few hundred microvolts for about 0.7 us.

An edge that breaks the contract is corrected by the next frame, so its error
lasts one hold interval. A 5 to 70 mV step 0.5 us before ``corr1`` opens leaves
-18806 uV over that interval at tt, and -1.23 uV over the next one at ss_cold
and within 0.6 uV at tt and ff_hot (run A, hold and load_edge).
Only the ping-pong variant, which is not built, would remove that limit for
edges that cannot wait, such as a short-circuit turn-off.

6.8 Power-up and acquisition
----------------------------

At power-up both holds are discharged, and OP1 starts at its own offset. The
first correct step charges ``holdn`` to vref and ``holdp`` to OP2's output,
and the correct loop takes OP1's error out within the first two correct
steps. ``rst_n`` must stay low until the bias has started, which takes at most
20 us from a 10 us supply ramp (row ``startup``), and the benches release it
at 20 us.

OP2 runs open loop in the sense step, so an input error of OP1 beyond about
1.4 mV would drive ``out2`` out of the hold window within the step, and a
negative one would wind OP2's driver up and let the correct step pull OP1's
hold to ground. A clamp in OP2 therefore holds ``out2`` at the bottom of the
hold window while ``sense1`` is closed and ``corr1`` open (0.17 to 0.21 V at
every corner, from a tap at 0.45 vref), and keeps OP2's driver at its working
level, so that every correct step starts from OP2's linear range. The clamp is
released a few ns before OP1's hold closes and engaged a few ns after it has
opened. It draws 1.1 uA.

From power-up at a 5 mV shunt, with OP1 started 3.5, 5, 7 or 9 mV off with its
input error negative, or 9 mV off the other way, the offset over the hold
intervals after the third and fourth correct steps is within 17.7 uV at every
corner of run C, the worst -17.68 uV at ff, 125 C, 1.7 V with 9 mV, and it
drifts by at most 0.69 uV across one of them there (extracted core). With
OP1's error positive, ``out`` starts at ground, so the error before the first
correct step reads the shunt voltage and not OP1's offset.

7 Output glitch
===============

When ``corr1`` closes, OP2's output, which has run open loop through the sense
step near OP2's own hold level, or at the clamp of section 6.8, drives the
5 pF hold towards its own level. The hold jumps by up to 20 (Vos1 - Vos2), and
the correct OP1 loop pulls it back within the step. ``out`` therefore carries a
glitch in every correct step, whose size follows the offset difference of the two amplifiers and so differs from
sample to sample. At 5 mV input OP1 can reach ground and must recover within the
step.

The system bench prints the peak deviation of ``out`` in the fourth correct
step (``glitch_mv``), from half a clock before ``corr1`` closes until it opens,
against the mean of the clock before. The figures of run A at every corner are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Corner
     - Shunt
     - glitch_mv, samples 1 and 2
   * - tt
     - 5 mV
     - 4.05 and 59.00
   * - tt
     - 70 mV
     - 4.16 and 72.52
   * - ss_cold
     - 5 mV
     - 9.05 and 61.43
   * - ss_cold
     - 70 mV
     - 9.60 and 71.57
   * - ff_hot
     - 5 mV
     - 5.75 and 49.83
   * - ff_hot
     - 70 mV
     - 7.59 and 64.85

The glitch lies inside the correct step, which ``busy`` covers. In the system
runs of run A the clock-period mean of OP1's input error in the last clock
before the fourth ``corr1`` opens is within 1.1 uV of its mean in the first
clock of the hold interval, except at ss_cold, 5 mV, sample 2, where the two
means are 7.3 and -0.6 uV. OP1 has therefore recovered within the step.

8 Layout
========

The drawn core contains OP1 with its adjust pair, the hold switches and the hold
capacitors. It is drawn by Magic Tcl scripts with the kit's device generators
and explicit wiring. OP1 is one stack of blocks, from the Miller capacitor and
its zero resistor at the bottom through the resistor arrays, the NMOS block
(driver, references, cascodes and sinks), the adjust pair and the input pair to
the PMOS block (cascodes, degenerated sources, references and load) at the top.
Every block above the compensation lies in its own tap ring. The input pair and
the sinks are common-centroid over two rows, the other pairs are interleaved in
one row, and every pair has end dummies. Blocks of more than two rows carry tap
bands between their rows for the latch-up distance. The two hold sides are
mirror images with their capacitor units interleaved in one row. The hold nodes
lie under a vss sheet on m5 and between vss guards on m4, away from the control
lines, ``out`` and ``adjin``.

The drawn cells and the sequencer's block are given in the table below. The
size of a drawn cell is that of its bounding box.

.. list-table::
   :header-rows: 1
   :widths: 20 26 18 36

   * - Cell
     - Size
     - Area
     - Run
   * - ``az_core``
     - 417.7 x 159.5 um
     - 0.067 mm2
     - B
   * - ``hold``
     - 304.7 x 35.6 um
     - 0.011 mm2
     - A
   * - ``az_sequencer``
     - 70 x 70 um die
     - 975 um2 of cells after synthesis
     - A, seq_flow

``az_core`` passes DRC in KLayout and Magic with no violation, and LVS in netgen
with 81 devices and 9 ports matched. Its capacitance-only extraction has
2616 fF of wiring. The planted fault that leaves out the via stack from the
p-side inner hold switch to its capacitors fails LVS, as it must (run B). The
layout is shown below.

.. figure:: az_core_layout.png

   ``az_core`` as drawn (``make layout_png``).

9 Not met
=========

The rows and the project's own items that are not met or not built are given
in the table below, from ``signoff/pending``. Every other row of the
specification and of the project is met in runs A, B and C.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Item
     - Figure
     - Reason
   * - OP1's DC gain in service at 0.1 V out (``op1_gain_low``)
     - 94.7 dB at ff_hot, 106.9 dB at tt and 109.7 dB at ss_cold (run A),
       and 96.2 dB at ff, 125 C, 1.7 V on the schematic (``make crossings``)
     - At 125 C the driver carries 44 uA in moderate inversion and gives only
       11 dB at 0.1 V out. The folded first stage gives 85 dB there, limited
       by the conductance at the fold node over the cascodes' intrinsic gain.
       Seven sizings of the folded cascode reached 96.3 dB at best on the
       schematic. The gain at 1.4 V out, which sets the edge rows, is met
       (110.6 dB, run A).
   * - Offset after a 5 to 70 mV load step 0.5 us before corr1 opens
       (``hold_load_step``)
     - -18806 uV at tt (run A)
     - The step breaks the load driver contract of section 6.7. OP1 is still
       slewing when ``corr1`` opens, and the correct step stores its input
       error as offset for that hold interval. The next frame takes it out
       (-1.23 uV at ss_cold, ``hold_load_step_recovery``, run A). Only the
       ping-pong variant, which is not built, removes it for edges that cannot
       wait.
   * - Ramped edge with ``blank`` low (``load_edge_ramp_unannounced``)
     - -968.6 uV at tt, -1280.9 uV at ss_cold and -746.6 uV at ff_hot,
       run A
     - An expected miss. The ramp runs through the correct step, which stores
       OP1's lag for one hold interval. Only the ping-pong variant, which is not
       built, removes it.
   * - Recovery in one frame after ``ready`` from OP1's hold at either end of
       OP2's output swing (``recovery_after_ready``)
     - not built, beyond ``hold_load_step_recovery`` (-1.23 uV at ss_cold,
       run A)
     - No bench yet leaves OP1's hold at each end of OP2's swing after
       ``ready``, at 5 and 70 mV, and judges the next correct step.
   * - Ping-pong variant for fast short-circuit detection
       (``ping_pong_variant``)
     - not built
     - The specification's later work. No netlist, bench or sign-off
       configuration of it exists yet.
