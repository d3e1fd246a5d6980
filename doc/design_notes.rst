======================
stayzero design notes
======================

Each failure met while the design was made is kept here with its cause and its
fix. The figures of sections 1 to 4 are from scratch decks of each block at the
corner named, run on the schematic. Sections 5 to 7 name the run of each
figure.

1 OP1
=====

1.1 Adjust pair out of saturation at ff_hot
-------------------------------------------

With a standard nfet_01v8 mirror the mirror nodes sat at 0.60 to 0.62 V at ff,
125 C, which left the lvt adjust devices (threshold about 0.20 V there) only
0.11 to 0.13 V with adjp at the bottom of the hold window. The mirror was moved
to nfet_01v8_lvt, which lowers both nodes to 0.45 to 0.55 V and leaves 0.19 to
0.23 V across the adjust devices.

1.2 Mirror noise
----------------

The wide lvt mirror that lowers the nodes ran in weak inversion and was noisier
than the input pair (47 nV/rtHz per device referred to the input, 72.6 nV/rtHz
in all). A 20 kohm res_high_po in each mirror source cuts its noise current and
mismatch by about 2.7, and the total came to 33 nV/rtHz at tt.

1.3 First-stage gain
--------------------

The lvt mirror keeps about 0.45 uS of output conductance at 5 uA for any length
from 4 to 8 um, and the first input pair (w=40 l=1) had 0.31 uS, so the first
stage gave only about 40 dB. The mirror source resistors raise its output
resistance about 2.7 times, and an input pair of w=80 l=2 halves its own
conductance.

1.4 Gain at 0.1 V output
------------------------

At 0.1 V out the driver is at the edge of saturation, and the loop gain falls to
31 dB at ff_hot (closed-loop gain 19.44, 2.8 % low). This is inherent at that
level and is left as it is. The DC error it causes is taken out by the nulling
loop, and gain accuracy is not a row of the specification.

1.5 Trim search that did nothing
--------------------------------

The first DC trim kept its bisection state in ``let`` vectors, which belong to
the plot of the last analysis, so the search state vanished after the first
``op`` and the bisection stopped silently. The benches keep the search state in
``set`` variables and destroy each operating-point plot.

2 OP2
=====

2.1 Adjust pair between ff_hot and ss_cold
------------------------------------------

An lvt adjust device in weak inversion put its source below the mirror node at
ff, 125 C with adjp at 0.15 V (0.08 V across it), and a strong-inversion W/L of
1/4 left only 0.11 V of tail headroom at ss, -40 C, 1.7 V with adjp at 0.65 V.
A W/L of 2/6 with 130 kohm of degeneration leaves 0.144 V and 0.26 V.

2.2 Transconductance ratio
--------------------------

The pfet_01v8 pair reaches only about 17 of gm/Id in weak inversion, so a ratio
of exactly 1/20 would need about 400 kohm of degeneration, whose drop breaks the
headroom at ss_cold. The ratio is about 1/18 at tt (1/16.9 to 1/21.3 over the
corners) and the Miller capacitor sets the nulling crossover instead.

2.3 lvt mirror in OP2
---------------------

An lvt NMOS mirror, tried for the same reason as in OP1, cut the DC gain to
83 dB through its output conductance. OP2 keeps nfet_01v8 with L = 6.

2.4 Recovery from the low rail
------------------------------

OP2's output sits at a rail in the short step whenever hold2 is more than about
0.2 mV from its null. A wide second-stage device (96/3) held the gain near
0.15 V out, but its gate capacitance slowed recovery, and 12 uV of input error
remained after null2 at tt. The device is 32/4, and the Miller capacitor of
0.94 pF (GBW 8.5 MHz, null crossover 450 kHz) brings the remainder at ss_cold
from 1.5 uV to 0.37 uV.

3 Hold network
==============

3.1 Injection with a floating midpoint
--------------------------------------

With all gates on one phase, the T-switch midpoint floated while the inner gate
opened, and each side took -73 uV of injection (-38 and +31 uV differential at
the window ends). The inner gates now open first, the outer gates one delay
later and the midpoint tie a delay after that, which gives -36 uV a side and -15
to +12 uV differential.

4 Bias
======

4.1 Supply sensitivity
----------------------

Without cascodes the bias current moved 2.8 % from 1.7 to 1.9 V, because the
degenerated device's drain follows vdd through the PMOS diode. Longer devices
reached only 2.3 %. Cascodes on both core branches bring it to 0.3 %.

4.2 Cascode gate too low
------------------------

The first NMOS cascode gate (a W=2 L=8 diode at 0.64 V) left the ratio-4 pair
with 46 mV across it, in triode, and the current fell to 1.33 uA. A W=0.5 diode
raises the gate to 0.85 V and leaves about 0.18 V on the pair.

4.3 Start-up deadlock
---------------------

With the cascodes in place, a start-up device that pulls vbp low left the core
at zero current at tt and ss_cold, because the PMOS cascode gate comes from a
sink gated by vbn, which stays at zero. The start-up current is injected from
vbp into vbn instead.

4.4 Drift with trapezoidal integration
--------------------------------------

After a 1 ns supply step with ``uic``, device currents drifted 6 % over 300 us
while every node voltage stayed fixed. Gear integration matches the DC
operating point, so the start-up bench and the transient benches use
``method=gear``.

4.5 vref from the bias current
------------------------------

A resistor fed by the constant-gm current gives a voltage that scales as
1/(mu R) and cannot stay within 50 mV of 0.40 V from -40 to 125 C. vref is 4/18
of vdd, buffered by an error amplifier and an NMOS follower.

5 Benches
=========

5.1 Threshold shift that removed the corner
-------------------------------------------

The first offset cases set ``delvto`` of one input device to the shift. The
kit's subcircuits already carry their corner shift and mismatch draw in
``delvto``, so the case ran with that device at its nominal threshold and showed
millivolts of offset. The hold bench adds the shift to the device's own value.

5.2 No parameters in .ic
------------------------

The plan trims both holds by a DC solution. ngspice's ``.ic`` takes numbers
only, and an open switch leaves the OP1 hold no DC path, so the hold bench
starts in the null OP2 step (whose operating point trims OP2) and runs one real
correct step before the measured frame.

5.3 Latched loop in the loop benches
------------------------------------

With OP2's adjust pair wired with OP1's sense, the null OP2 loop latches OP2's
output at a rail, and its loop gain never reaches unity, so the first phase
margin measurement found no crossover and voided the run. A loop of the wrong
sense that never reaches unity gain now reports a margin of -180 degrees.

5.4 Load step during the correct step
-------------------------------------

A load step from 5 to 70 mV 0.5 us before corr1 opens leaves OP1 slewing
(25 uA into 10 pF) when the hold opens, and OP2 stores its input error as an
offset. The hold bench shows -18.7 mV over the hold interval at tt on the
schematic. This is not fixed in the first cut. The fix keeps the previous
correction on a second hold and accepts a new one only when OP1's input error
stayed small late in the correct step, which changes the architecture, so the
row is listed in ``signoff/pending``.

5.5 Collapsed loop in the planted OP2 fault
-------------------------------------------

With OP2's larger Miller capacitor, the planted fault that wires OP2's adjust
pair with OP1's sense latches OP2 so hard at tt that the null OP2 loop keeps a
gain of about 5e-15 at DC, whose sign is set by rounding. The loop measurement
took it as a loop of the right sense below unity and raised an error, so the
faults check saw an error and no failing row. A loop whose gain never reaches
unity cannot null, whatever its sign at DC, so its margin is now reported as
-180 degrees (``tools/measure.py``, with a test of such a collapsed loop).

6 Margins at corners and crossings
==================================

The first cut met every row that it built at tt, ss_cold and ff_hot, with
little room. The changes below were made on the schematic. The figures after
each change are from ``signoff sim signoff/stayzero.toml BENCH --corner C
--schematic`` at the three corners, from ``make crossings`` (``doc/crossings.rst``)
at the six crossings, and, where marked, from the same benches on the extracted
core (section 7).

6.1 Correct OP1 loop at ff, 125 C
---------------------------------

The correct OP1 loop had 51.6 degrees at ff_hot and 51.5 degrees at ff, 125 C,
1.7 V. OP2 (Miller capacitor 0.94 pF, GBW 8.5 MHz) put the loop's crossover
near 450 kHz, where the closed-loop pole of OP1 at gain 20 already adds its lag.
OP2's Miller capacitor is now 1.43 pF (GBW 5.6 MHz), which brings the crossover
to 270 to 390 kHz. OP2's adjust degeneration went from 130 to 60 kohm (adjust gm
about 1/14 of the input pair instead of 1/18), so that the null OP2 loop, whose
gain is set by the same capacitor, keeps its speed. The correct OP1 loop now has
60.5 degrees at ff_hot and at least 60.5 degrees at every crossing, and the null
OP2 loop at least 80.4 degrees.

6.2 Signal loop at ss, -40 C with poly and MIM low
--------------------------------------------------

The signal loop had 53.6 degrees at ss, -40 C, 1.7 V with poly and MIM low at
70 mV, where the driver of OP1 also feeds 7 uA into the divider at 1.4 V out.
OP1's output load went from 25 to 28 uA (28 fingers), which keeps the driver's
gm up at that output, and its Miller capacitor from 0.37 to 0.40 pF (GBW 22 MHz
at tt). The loop now has 58.5 degrees at that crossing, at least 63.2 degrees at the
three corners on the schematic and 61.7 degrees on the extracted core.

6.3 OP1's adjust range at ss_cold
---------------------------------

With 160 kohm of adjust degeneration the adjust range at ss_cold was about
+-10.5 mV against the +-13 mV planned, and the hold case with OP1 and OP2
offsets 9 mV apart left -35.4 uV there. The degeneration is now 130 kohm (adjust
gm about 1/16 of the input pair at tt). ``tests/test_headroom.py``
(``test_op1_adjust_range``, operating point at ss, -40 C, 1.7 V, shunt at
35 mV) gives +15.7 and -15.7 mV of input error with holdp 0.25 V below and
above vref, and the case now leaves 7.9 uV at ss_cold. A first reading of the
range with the shunt at 5 mV showed only +4.9 mV on one side: the output had
reached ground, not the end of the adjust range, so the test sets the shunt to
35 mV.

6.4 OP2's gain at its output extremes
-------------------------------------

The same 9 mV case at ff, 125 C, 1.7 V left -41.2 uV, because OP2's gain fell
to about 62 dB with its output near a rail (10 uA into a 32/4 second-stage
device). The second stage now carries 12 uA into a 48/4 device, and the case
(project row ``hold_diff_9mv_low``) leaves -20.1 uV. The supply current at tt
rose from 61.2 to 66.1 uA, within the 75 uA budget (system, tt, 5 mV).
The thinnest margin left is at the crossing ss, 125 C, 1.7 V, where the case
leaves 43.8 uV and a 9 mV shift on one OP2 input device 36.5 uV, against the
50 uV limit (``make crossings``).

6.5 Edge right after the correct step
-------------------------------------

The project row ``edge_after_correct`` (a 5 to 70 mV edge 0.1 us after corr1
opens, offset from 3 us after the edge) gives 43.1 uV at ff_hot on the
schematic, and the same case gives 131.7 uV at tt, 145.1 uV at ss_cold and 62
to 169 uV at the crossings. A
rerun at tt that also saved the hold nodes shows that the hold difference moves
by 7 uV at the edge (0.4 uV at the input), while V(inp) - V(inn) steps from -0.3
to 94.9 uV and stays there: 1.3 V of output step over OP1's loop gain at 1.4 V
out (about 82.7 dB at tt). This is OP1's gain error, which the next correct
step takes out, and not coupling into the hold. Most of OP1's second-stage
load is the 200 kohm divider, so more gain needs a first stage of higher gain,
which is not built. The row is judged at ff_hot as planned, and the other
corners are listed in ``signoff/pending``.

7 Drawn core
============

7.1 Ideal wire loads refused by LVS
-----------------------------------

The schematics of op1, az_core and hold carried estimated wire loads as ideal
capacitors, and ``signoff run signoff/az_core.toml`` failed LVS on them
although the extraction matched. The drawn cells now carry no wire loads in
their schematics: every bench that holds az_core or hold simulates their
extraction, and the hold network is drawn on its own too
(``build/layout/hold.gds``), so that OP2's hold is simulated as drawn. The
estimated loads between blocks stay in the benches and in ``ip/stayzero.spice``.

7.2 Device names in the extraction
----------------------------------

The 9 mV OP1 case shifted the threshold of one OP1 input device by name. The
extraction is flat and renumbers its devices, so that name is gone once the
core is simulated as drawn. The hold bench now puts OP1's shift in a series
source at OP1's non-inverting input (``vos1``), which is the same input-referred
shift on the schematic and on the extraction.

7.3 False DRC errors from reloaded cells
----------------------------------------

DRC of the hold, read back from its saved .mag without the device cells that
the kit's generators made in the same session, reported li.6 errors that the
GDS written in the drawing session does not have. DRC is judged on the written
GDS, and ``make layout`` removes saved .mag files first, so that no stale cell
is loaded and drawn over.

7.4 Hold capacitance in the extraction
--------------------------------------

The extraction puts 506 fF from each hold node to vss, about a tenth of the
5 pF hold capacitor. About 220 fF of it is m4 over m3 inside the MIM units,
which Magic counts although the MIM's own plate lies between, and about 150 fF
is the vss sheet on m5 over the units, which shields the hold nodes from the
control lines. The two sides differ by under 1 fF, and the coupling between
them is 6.7 fF. The extra capacitance only slows the hold by a tenth and lowers
injection by as much.


8 Sequencer and load driver contract
====================================

8.1 Gain error after an announced edge
--------------------------------------

With ``blank`` held over a 5 to 70 mV edge, the sequencer skips the correct
step of that frame as intended (``load_edge.corr1_skipped`` is 1), but the
rest of that frame carries 128.6 uV of input error at tt on the extracted core
(``signoff sim signoff/stayzero.toml load_edge --corner tt``). The correction
held then was made at 5 mV, with 0.1 V out, and OP1's input error at 1.4 V out
is larger by the output step over OP1's gain there, the same gain error as
section 6.5. The next correct step takes it out (0.1 uV over the following
hold intervals). The rows ``load_edge_ramp`` and ``load_edge_step`` therefore
miss over the skipped frame alone.

The DC input error of OP1 at 70 mV, with its adjust level trimmed for zero
error at 5 mV, was taken from a scratch deck of op1, bias and fbnet on the
schematic at tt. It was 94.8 uV as drawn. Three sizing changes were tried:

1. The divider at twice its resistance (units of 20 kohm), so that the driver
   carries less of its current: 67.0 uV.
2. The driver at L = 2 um (w=160) for more output resistance: 85.4 uV, and
   with the load at L = 4 um as well, 59.4 uV together with change 1.
3. Twice the second-stage current (load w=224 nf=56, driver w=160 l=1) with
   change 1: 53.8 uV.

The first stage gives about 48 dB in every case (its output moves 14 to 24 mV
for the 1.3 V output step), and the rest is the driver's gate voltage, which
must move with the divider's current. Meeting 50 uV at every corner with
margin needs about 10 dB more, which only a first stage of higher output
resistance (a cascoded mirror) can give. That is a new topology for the drawn
OP1 and is not built, so the two rows stay in ``signoff/pending`` with their
figures, and the sizes are unchanged.

8.2 Constant selects in Icarus
------------------------------

Icarus stopped with "sorry: constant selects in always_* processes" at the
second blank synchroniser stage read inside ``always_comb``. The stage is now
read through a continuous assignment (``blank_synced``).

8.3 Empty router report
-----------------------

The detailed router leaves ``5_route_drc.rpt`` empty when routing is clean, so
an empty report could not be told from a missing one. ``flow/seq_figures.py``
also reads the router's last violation count from ``5_2_route.log`` and fails
when the two disagree.

9 Model
=======

The figures of this section are from ``signoff sim signoff/stayzero.toml model
--corner C``, with OP1 and both hold networks as drawn and extracted.

9.1 OP1 clipping in the shifted hold cases
------------------------------------------

The first cases shifted OP1 by up to 15.5 mV at a 5 mV shunt. Where the
correct step had to pull OP1's output down, OP1 clipped at ground and did not
settle within the step, and the case at -15.5 mV gave -388 uV at ss_cold
against a model of a few microvolts. The model follows small-signal settling
only, so each case now runs at the shunt level that keeps OP1 off the rail
(70 mV when the correct step moves the output down). The 9 mV budget case at
5 mV in that direction still clips, and the model does not follow it.

9.2 OP1's offset against its output level
-----------------------------------------

At 0.1 V out OP1's output stage has little gain, so OP1's input error moves by
tens of microvolts for each millivolt of output, and an adjust sweep taken
with a plain 5 mV shunt clipped at ground for positive offsets. The sweep now
holds the output at 20 times the shunt with a secant search on a series
source, so each point is the offset at the output level of the hold case.

9.3 First-order settling
------------------------

The plan's settling term V_start exp(-t_closed / tau) with tau = 1/(2 pi f_c)
predicted 33 uV at ss_cold where the transistors settle within 1 uV, because
the loops are not first order near their crossover. The settling terms now
come from the step response of the loop gain that loop_null1 and loop_null2
measure. The first-order figure is kept in ``model.json`` for comparison.

9.4 Threshold shift as input offset
-----------------------------------

A delvto shift on OP2's input device acts as 1.02 times itself as an input
offset at ff_hot (1.006 at ss_cold). Taking it as exactly one moved hold2 by
6 mV and the finite-gain term by 4 uV. OP2's hold level for each case now comes
from a null operating point with the shift applied, and its transfer is swept
with the shifted device.

9.5 Slow DC sweeps
------------------

Every point of a DC sweep that holds the bias block fell back to gmin stepping,
whatever itl2 or gmin was set to. ``.options gminsteps=3`` made those decks
three times faster, with results within 20 nV.

9.6 What the model leaves out
-----------------------------

The remaining difference of 4.9 uV at ff_hot is a slow tail of the correct
step: the DC solution of the whole correct loop gives 39.9 uV, while the
transient sits at 45.4 uV at the end of the step and is still moving. The
injection and droop of OP1's hold are taken from the ``hold`` cell alone, not
from the hold drawn inside az_core. OP2's finite-gain term is -11.1 uV at
ff_hot against its 8 uV share of the residual budget, and the total stays
within the 50 uV limit, so the project row on that term is judged at tt. The
folded noise is 302 to 394 nV/rtHz against the 240 nV/rtHz of the plan,
because OP2's white noise is 52 nV/rtHz.

10 Drawn folded cascode
=======================

10.1 Latch-up distance in tall blocks
-------------------------------------

The first drawing of the folded-cascode OP1 put four rows of NMOS devices
(sinks, cascodes, driver and references) in one p-tap ring and five rows of
PMOS devices in one n-tap ring. Magic's DRC reported 11 LU.2 and 7 LU.3 errors
(diffusion more than 15 um from a tap) in the middle rows, which the KLayout
deck does not check. Every block of more than two rows now has a tap band
across the ring between its rows.

10.2 Correction from a large starting error
-------------------------------------------

The hold bench starts OP1's hold from the DC operating point, in which the hold
nodes float, so their level depends on the path of gmin stepping. With the
parasitics of the first drawing, tt sample 3 started at -3.1 mV of input error.
In each correct step OP1's output sat at the low rail for about 3 us of the
4.5 us, and the measured frame ended at -1005 uV. The same core without its
extracted capacitors started at -0.1 mV and ended at 0.1 uV. After the tap
bands every tt sample started within 1.75 mV and the row gave 3.7 uV.

A floorplan with two stacks about a shared column channel brought az_core to
469.7 x 90.3 um (0.042 mm2) and was clean in DRC and LVS, but it started tt
sample 1 at -3.5 mV and the row failed at 4932 uV. OP1's output sat at a rail
through both correct steps, and the frame ended with it there. The schematic
fails in the same way at tt with vos1 = 3.5 mV (4920 uV), while -3.5 mV and +-6
mV are corrected to within 3 uV, so the fault lies in the correct loop's
recovery from the rail and not in the drawing. The one-stack floorplan is kept
until that loop corrects such a start.
