# stayzero-shunt-amp

stayzero is an in-the-loop auto-zero shunt amplifier IP for SKY130. OP1 amplifies
a low-side shunt voltage of 5 to 70 mV by 20 into 10 pF and never leaves the
signal path. OP2 nulls its own offset and then OP1's in every 32 us frame of a
1 MHz clock, and stores each correction differentially on 5 pF MIM hold
capacitors. OP1's first stage is a folded cascode, and a correction acts through
an adjust pair of about 1/20 of the main transconductance at its fold nodes, so an
error on a hold capacitor reaches the input divided by 20. It is the sense amplifier of an industrial load driver,
whose open-load detection needs microvolt offset while the part never stops
measuring.

## 1 Design

The block diagram below shows the signal path (top) and the nulling path
(bottom).

```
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
 az_sequencer (SystemVerilog, 1 MHz): short2, null2, sense1, corr1, ready, busy, stale; blank from the load driver
```

Each frame runs seven steps: short OP2 (5 clocks), null OP2 (5), store (4),
sense OP1 (5), correct OP1 (5), store (4) and repeat (4). A switch opens on the
rising clock edge that starts a step and closes on the falling edge half a clock
later, so null2 and corr1 are closed 4.5 us and OP1's correction is held for
27.5 us. OP2 runs open loop in the sense step, and a clamp holds its output
in the hold window there, so that every correct step starts from OP2's linear
range. `ready` rises at the start of the fourth frame after reset. A frame
whose correct step `blank` withholds waits and starts again at count 0 once
`blank` has fallen.

The blocks are listed in the table below. Each is one hand-written SPICE
subcircuit in `ip/`, except the divider, which `tools/gen_fbnet.py` types out.

| Cell | File | Contents |
|---|---|---|
| `az_core` | `ip/az_core.spice`, `ip/op1.spice`, `layout/az_core.tcl`, `layout/op1.tcl` | OP1 (folded cascode and Miller second stage) with its adjust pair and its hold network, drawn |
| `op2` | `ip/op2.spice` | nulling amplifier, two stages with an NMOS mirror load, and a clamp that holds its output in the hold window in the sense step |
| `hold` | `ip/hold.spice`, `layout/hold.tcl` | differential T-switch hold with half-size dummies, 5 pF a side, drawn |
| `insw` | `ip/insw.spice` | OP2 input selector, two transmission gates with dummies |
| `fbnet` | `ip/fbnet.spice` | gain-of-20 divider, 20 matched 10 kohm res_high_po units |
| `bias` | `ip/bias.spice` | constant-gm reference with start-up, two 2 uA sinks, vref |
| `stayzero` | `ip/stayzero.spice` | top level of the analog blocks: the bias and `stayzero_blocks`, which wires every other block and holds the estimated wire loads between them |
| `az_sequencer` | `rtl/az_sequencer.sv` | frame sequencer, run in ngspice through d_cosim and Verilator |

The top level `stayzero` has the ports given in the table below.

| Port | Direction | Function |
|---|---|---|
| `inp` | input | shunt, 5 to 70 mV |
| `ref` | input | shunt ground, bottom of the divider |
| `out` | output | 20 times the shunt voltage, 0.1 to 1.4 V into 10 pF |
| `short2`, `null2`, `sense1`, `corr1` | input | switch controls from the sequencer, high closes |
| `vdd`, `vss` | supply | 1.7 to 1.9 V |

Every bench includes `ip/stayzero.inc`, which includes each block's netlist and
the top level, and instantiates `stayzero` or `stayzero_blocks`. The latter
has the ports of `stayzero` and those given in the table below, which
`stayzero` ties together and the benches break or drive.

| Port | In `stayzero` | Function |
|---|---|---|
| `op1_inp` | `inp` | OP1's non-inverting input, behind the hold bench's offset source |
| `fb` | internal | divider tap and OP1's inverting input |
| `op1_out` | `out` | OP1's output, before the divider and the load |
| `adjin` | `out2` | OP1's hold input |
| `out2` | `out2` | OP2's output |
| `hold2_in` | `out2` | OP2's hold input |
| `vref`, `ib1`, `ib2` | from the bias | vref and the two sink currents |

The sequencer has the ports given in the table below. Its full timing and the
load driver's contract are in `doc/datasheet.rst`, section 6.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | 1 MHz clock |
| `rst_n` | input | reset, asserted low asynchronously and released through two flip-flops, so counting starts two clocks after the first edge past its release |
| `blank` | input | high from the load driver while a load edge and its settling are in progress; synchronised by two flip-flops, it abandons a frame in which it is seen at a clock from count 12 to count 19, before corr1 closes. The frame waits with OP2's inputs shorted and OP1 on its previous correction, and restarts at count 0 two clocks after the synchronised `blank` falls, so that OP2 is nulled again before OP1 is corrected |
| `short2`, `null2`, `sense1`, `corr1` | output | switch controls, break-before-make by half a clock |
| `ready` | output | high from the end of the third complete frame after reset; a withheld frame is not complete |
| `busy` | output | high from the rising edge that starts the sense step (count 14) to the one that opens corr1 (count 24), and low while a withheld frame waits; the load driver starts its edges only while it is low, and an ADC avoids sampling while it is high and from count 28 to count 29, where sense1 opens |
| `stale` | output | high while the last completed correction of OP1 is more than 64 clocks old, and from reset until the first correction; it tells the load driver and the ADC that `blank` has held off the correction |

### Drawn core

The core (OP1 with its adjust pair, the hold switches and the hold capacitors)
is drawn by three Magic Tcl scripts, which `make layout` runs in batch Magic to
write `build/layout/az_core.gds` and `build/layout/hold.gds`. Devices come from
the kit's generators, and every wire is an explicit box of the scripts. OP1 is
one stack of blocks. The Miller capacitor and its zero resistor lie at the
bottom, and above them, each in its own tap ring, come the resistor arrays, the
NMOS block (driver, fold and source references, cascodes and sinks), the adjust
pair, the input pair and the PMOS block (cascodes, degenerated sources,
references and load). The input pair and the sinks are common-centroid over two
rows, the other pairs are interleaved ABBA in one row, each pair has end
dummies, and the resistor pairs are interleaved between dummy strips. A block of
more than two rows has tap bands between its rows for the latch-up distance. The
driver is drawn as one-finger parts at L = 0.25 um, because below L = 0.33 um
the generator staggers the gate contacts of a multi-finger device. The two hold
sides are mirror images about the axis of the hold buses, with their capacitor
units interleaved in one row (p n n p n p p n). The hold nodes, the hold buses
and their via stacks lie under a vss sheet on m5 and between vss guards on m4,
away from the control lines, `out` and `adjin`. Every port is labelled on metal
in the top cell. The layout is shown below (`tools/layout_png.py`,
`make layout_png`).

![az_core layout](doc/az_core_layout.png)

The drawn cells are given in the table below, with the size of each cell's
bounding box. The core passes DRC (KLayout and Magic), LVS (netgen, 81 devices
and 9 ports) and extraction (2616 fF of wiring) in
`signoff run signoff/az_core.toml`.

| Cell | Size | Area |
|---|---|---|
| `az_core` | 417.7 x 159.5 um | 0.067 mm2 |
| `hold` | 304.7 x 35.6 um | 0.011 mm2 |

Every bench that holds `az_core` or `hold` simulates the extraction of the
drawn cell (capacitance only), and the schematics of the drawn cells carry no
wire loads, because LVS refuses ideal elements.

## 2 Results

The tables below are written by `make results` (`tools/results.py`) from the
report of one whole `signoff run` of each configuration (`report.json` under
`build/signoff/`), and name the commit whose files that run read. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, poly and MIM high) and ff_hot
(ff, 1.9 V, 125 C, poly and MIM low). Every bench that holds the core
simulates the capacitance-only extraction of the drawn `az_core` and `hold`
cells, with the other blocks (op2, insw, fbnet, bias) from their SPICE
netlists and the estimated wire loads of `ip/stayzero.spice` between the
blocks. Mismatch rows use fixed seeds. The worst value over corners, inputs
and samples is given.

<!-- results stayzero begin -->
Written by `tools/results.py` from the report of `signoff run signoff/stayzero.toml` on the files of commit `0031aa8b793a` (verdict OPEN).

| Row | Limit | Worst | Where | Status | Bench |
|---|---|---|---|---|---|
| Input offset after auto-zero, worst over the hold interval, 3 sigma (`offset_after_az`) | +-50 uV | -6.929 uV | ff_hot vin=0.005, 3sigma of 10 samples | met | hold |
| Offset drift across one hold interval at 125 C, fast corner, 3 sigma (`drift_hot`) | +-20 uV | 0.2512 uV | ff_hot vin=0.005, 3sigma of 10 samples | met | hold |
| Closed-loop -3 dB bandwidth at gain 20 into 10 pF (`bandwidth`) | at least 200 kHz | 1317 kHz | ss_cold vin=0.005 | met | ac |
| Phase margin of the signal loop, gain 20 into 10 pF (`pm_signal`) | at least 50 deg | 59.75 deg | ff_hot vin=0.07 | met | loop_signal |
| Phase margin of the OP2 nulling loop in the null OP2 step (`pm_null2`) | at least 50 deg | 81.12 deg | ff_hot | met | loop_null2 |
| Phase margin of the OP1 nulling loop in the correct OP1 step (`pm_null1`) | at least 50 deg | 62.92 deg | ff_hot | met | loop_null1 |
| Input noise density at 10 kHz, amplify phase, estimate from .noise (`noise_10k`) | at most 60 nV/rtHz | 43.18 nV/rtHz | ff_hot | met | noise |
| Whole circuit, offset after the third auto-zero cycle, typical corner (`function_tt`) | +-50 uV | 1.773 uV | tt vin=0.07 sample 2 | met | system |
| Whole circuit, offset after the third auto-zero cycle, every corner (`function_corners`) | +-50 uV | 4.235 uV | ff_hot vin=0.005 sample 2 | met | system |
| Whole circuit, offset before nulling, printed only (`offset_before`) | none | 144.1 uV | tt vin=0.005 sample 1 | printed only | system |
| Offset after auto-zero at typical, stretch goal, printed only (`offset_stretch`) | +-15 uV | 1.773 uV | tt vin=0.07 sample 2 | stretch, met | system |
| Supply current at typical, 1.8 V, 27 C, mean over one frame (`supply_current`) | at most 150 uA | 76.7 uA | tt vin=0.005 sample 1 | met | system |
| Bias start-up from a 10 us supply ramp to within 2 % of final current (`startup`) | at most 20 us | 14.15 us | ss_cold | met | startup |
| Model against transistors on residual offset after auto-zero (`model_agreement`) | at most 15 uV | 3.725 uV | ff_hot | met | model |
| Self-checking sequencer bench against its reference model (`seq_bench`) | at most 0 | 0 | no corner | met | seq_bench |
| Icarus reset test, outputs unknown after reset (`seq_reset`) | at most 0 | 0 | no corner | met | seq_reset |
| Sequencer setup slack, slow Liberty corner, 5 % derate (`seq_setup_slow`) | at least 0 ns | 297.3 ns | no corner | met | seq_flow |
| Sequencer hold slack, slow Liberty corner, 5 % derate (`seq_hold_slow`) | at least 0 ns | 0.829 ns | no corner | met | seq_flow |
| Sequencer setup slack, fast Liberty corner, 5 % derate (`seq_setup_fast`) | at least 0 ns | 298.8 ns | no corner | met | seq_flow |
| Sequencer hold slack, fast Liberty corner, 5 % derate (`seq_hold_fast`) | at least 0 ns | 0.1033 ns | no corner | met | seq_flow |
| Sequencer routed with no violation (`seq_route`) | at most 0 | 0 | no corner | met | seq_flow |
| OP1's open-loop DC gain in service at 0.1 V out, divider and 10 pF on the output (`op1_gain_low`) | at least 100 dB | 94.66 dB | ff_hot vin=0.005 | not met, pending | gain |
| OP1's open-loop DC gain in service at 1.4 V out, divider and 10 pF on the output (`op1_gain_high`) | at least 100 dB | 110.6 dB | ff_hot vin=0.07 | met | gain |
| Phase margin of the OP1 nulling loop in the correct OP1 step, shunt at 70 mV (1.4 V out) (`pm_null1_high`) | at least 50 deg | 64 deg | ss_cold vin=0.07 | met | loop_null1 |
| Null OP2 loop negative at DC (1 for T > 0 in 1 / (1 + T)) (`null2_sense`) | at least 1 | 1 | tt | met | loop_null2 |
| Correct OP1 loop negative at DC (1 for T > 0 in 1 / (1 + T)) (`null1_sense`) | at least 1 | 1 | tt | met | loop_null1 |
| Phase margin of the vref buffer, loaded by both hold networks, either hold closed (`vref_stability`) | at least 50 deg | 65.89 deg | ff_hot closed=1 | met | loop_vref |
| vref buffer loop negative at DC (1 for T > 0 in 1 / (1 + T)) (`vref_sense`) | at least 1 | 1 | tt closed=1 | met | loop_vref |
| Offset after auto-zero with a 9 mV threshold shift on one OP2 input device (`hold_op2_9mv`) | +-50 uV | 3.278 uV | ss_cold dvt_op2=0.009 vin=0.005 | met | hold |
| Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, either sign (`hold_diff_9mv`) | +-50 uV | -4.252 uV | ss_cold vin=0.005 vos1=0.009 | met | hold |
| Offset after auto-zero with OP1 and OP2 offsets 9 mV apart, ff, 125 C, 1.7 V (`hold_diff_9mv_low`) | +-50 uV | -23.6 uV | ff_hot vdd=1.7 vin=0.005 vos1=0.009 | met | hold |
| Offset over the hold interval with OP2's output pulled to either rail (`hold_rail_case`) | +-50 uV | 1.04 uV | ff_hot rail=-1 vin=0.005 | met | hold |
| Offset from 3 us after a 5 to 70 mV edge 0.1 us after corr1 opens to the end of the hold interval (`edge_after_correct`) | +-50 uV | 8.589 uV | ff_hot delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065 | met | hold |
| Change of V(holdp) - V(holdn) of OP1's hold from just before that edge to 3 us after it, referred to the input through k1 (`edge_coupling`) | +-5 uV | -0.2121 uV | tt delay=3.1e-06 tstep=4.71e-05 vin=0.005 vstep=0.065 | met | hold |
| Offset over the hold interval after a 5 to 70 mV load step 0.5 us before corr1 opens (`hold_load_step`) | +-50 uV | -18806 uV | tt vin=0.005 vstep=0.065 | not met, pending | hold |
| Offset after a 5 to 70 mV edge ramped over 10 us from 0.1 us before busy rises, blank high until 3 us after it (`load_edge_ramp`) | +-50 uV | 4.417 uV | ff_hot blank=1 ramp=1e-05 vin=0.005 | met | load_edge |
| Correct steps skipped by blank over the ramped edge (`load_edge_ramp_skips`) | 1 | 1 | tt blank=1 ramp=1e-05 vin=0.005 | met | load_edge |
| Offset after a 5 to 70 mV step 0.1 us before busy rises, blank high until 3 us after it (`load_edge_step`) | +-50 uV | 4.416 uV | ff_hot blank=1 ramp=1e-09 vin=0.005 | met | load_edge |
| Offset after a 70 to 5 mV edge ramped over 10 us from 0.1 us before busy rises, blank high until 3 us after it (`load_edge_fall`) | +-50 uV | -3.29 uV | ff_hot blank=1 ramp=1e-05 vin=0.07 vstep=-0.065 | met | load_edge |
| Correct steps skipped by blank over the falling edge (`load_edge_fall_skips`) | 1 | 1 | tt blank=1 ramp=1e-05 vin=0.07 vstep=-0.065 | met | load_edge |
| Offset over the next frame's hold interval after a 5 to 70 mV step 0.5 us before corr1 opens, blank low (`hold_load_step_recovery`) | +-50 uV | -1.227 uV | ss_cold anchor=1 blank=0 count=23.5 intervals=1 ramp=1e-09 rest=0 skip=1 vin=0.005 | met | load_edge |
| Offset after the ramped edge of load_edge_ramp with blank low, so that it runs through a correct step (`load_edge_ramp_unannounced`) | +-50 uV | -1281 uV | ss_cold blank=0 ramp=1e-05 vin=0.005 | not met, pending | load_edge |
| Correct steps skipped over the ramped edge with blank low (`load_edge_unannounced_corrects`) | 0 | 0 | tt blank=0 ramp=1e-05 vin=0.005 | met | load_edge |
| Offset over the last frame of blank held for 320 us from count 13.5, flat shunt at 5 mV (`blank_held_offset`) | +-50 uV | 0.5556 uV | ff_hot blank=1 count=13.5 intervals=1 ramp=0.000317 rest=0 settle=3e-06 vin=0.005 vstep=0 | met | load_edge |
| Least value of stale from 66 clocks after the last correction until blank falls, blank held for 320 us (`blank_held_stale`) | 1 | 1 | ff_hot blank=1 count=13.5 intervals=1 ramp=0.000317 rest=0 settle=3e-06 vin=0.005 vstep=0 | met | load_edge |
| Time from blank falling after 320 us to corr1 closing in the restarted frame, which must have nulled OP2 first (`blank_held_restart`) | 22 to 32 us | 23 us | ff_hot blank=1 count=13.5 intervals=1 ramp=0.000317 rest=0 settle=3e-06 vin=0.005 vstep=0 | met | load_edge |
| Greatest value of stale over the hold interval after the restarted frame's correct step (`blank_held_fresh`) | 0 | 0 | ff_hot blank=1 count=13.5 intervals=1 ramp=0.000317 rest=0 settle=3e-06 vin=0.005 vstep=0 | met | load_edge |
| Offset over the hold interval after the restarted frame's correct step, blank held for 320 us (`blank_held_recovery`) | +-50 uV | 0.5628 uV | ff_hot blank=1 count=13.5 intervals=1 ramp=0.000317 rest=0 settle=3e-06 vin=0.005 vstep=0 | met | load_edge |
| Frames abandoned while blank is held for 320 us, which waits in one frame (`blank_held_skips`) | 1 | 1 | ff_hot blank=1 count=13.5 intervals=1 ramp=0.000317 rest=0 settle=3e-06 vin=0.005 vstep=0 | met | load_edge |
| Offset over the hold interval after the restart, blank high for 3 us from 0.1 us before count 17, flat shunt (`blank_late_recovery`) | +-50 uV | 0.5628 uV | ff_hot blank=1 count=16.9 intervals=1 ramp=1e-09 rest=0 settle=3e-06 vin=0.005 vstep=0 | met | load_edge |
| Frames abandoned by blank rising 0.1 us before count 17, which the last edge of the window sees (`blank_late_skips`) | 1 | 1 | ff_hot blank=1 count=16.9 intervals=1 ramp=1e-09 rest=0 settle=3e-06 vin=0.005 vstep=0 | met | load_edge |
| Model minus transistors on the edge of edge_after_correct, where OP1's finite gain sets the residual (`model_edge`) | +-3 uV | 0.4198 uV | ss_cold | met | model |
| Model: OP2 finite-gain residual with OP1 and OP2 offsets 9 mV apart, against its 8 uV share of the residual budget (`model_finite_gain`) | +-8 uV | -4.384 uV | tt cases=0 | met | model |

The same run printed the figures below, which no row bounds.

| Figure | Values | Bench |
|---|---|---|
| Closed-loop gain at 10 Hz (`gain_10hz`) | 19.9983 to 19.9996 at tt, 19.9987 to 19.9995 at ss_cold, 19.9931 to 19.9988 at ff_hot | ac |
| Supply current, mean over one frame (`idd_ua`) | 69.52 to 76.7 uA at tt, 44.83 to 51.38 uA at ss_cold, 115.3 to 123.8 uA at ff_hot | system |
| Output glitch in the correct step of the fourth frame (`glitch_mv`) | 4.053 to 72.52 mV at tt, 9.054 to 71.57 mV at ss_cold, 5.747 to 64.85 mV at ff_hot | system |
| `ready` rises at, with `rst_n` released at 20 us (`ready_us`) | 118.5 us at tt, 118.5 us at ss_cold, 118.5 us at ff_hot | system |
| Bias current of the OP1 sink (`ib1_ua`) | 2 uA at tt, 1.34 uA at ss_cold, 3.18 uA at ff_hot | startup |
| Bias current of the OP2 sink (`ib2_ua`) | 2 uA at tt, 1.34 uA at ss_cold, 3.18 uA at ff_hot | startup |
| vref (`vref_v`) | 0.397 V at tt, 0.375 V at ss_cold, 0.419 V at ff_hot | startup |
<!-- results stayzero end -->

The noise row is the amplify-phase density from `.noise`, as the specification
states. ngspice has no periodic noise analysis, so the folded sampling noise of
the clocked circuit is the model's estimate: 308 to 406 nV/rtHz at 10 kHz, and
311 to 408 nV/rtHz in total. The model's error budget is `doc/error_budget.rst`,
and the datasheet is `doc/datasheet.rst`.

The drawn core alone is judged by `signoff run signoff/az_core.toml`. Its
bench is the hold bench, with the core as drawn and extracted and the other
blocks from their netlists.

<!-- results az_core begin -->
Written by `tools/results.py` from the report of `signoff run signoff/az_core.toml` on the files of commit `0031aa8b793a` (verdict PASS).

| Row | Limit | Worst | Where | Status | Bench |
|---|---|---|---|---|---|
| Input offset after one correct-and-hold frame of the drawn core, 3 sigma (`core_offset`) | +-50 uV | -6.664 uV | ff_hot vin=0.005, 3sigma of 10 samples | met | hold |
<!-- results az_core end -->

Acquisition from power-up is judged by `signoff run signoff/acquire.toml` on
the system bench, with the core as drawn and extracted, at tt, ss_cold and
ff_hot and at ss and ff with 1.7 V and 125 C and typical poly and MIM
(`ss_hot_lowv_rctyp` and `ff_hot_lowv_rctyp`). Both holds start discharged, the
shunt is 5 mV, and OP1 starts 3.5, 5, 7 or 9 mV off with its input error
negative, or 9 mV off the other way. The offset over the hold intervals after
the third and fourth correct steps must stay within +-50 uV, and its drift
across each of them within +-20 uV at ff, 125 C, 1.7 V. A start 9 mV off the
other way puts `out` at ground, so its error before the first correct step
reads the 5 mV shunt.

<!-- results acquire begin -->
Written by `tools/results.py` from the report of `signoff run signoff/acquire.toml` on the files of commit `0031aa8b793a` (verdict PASS).

| Row | Limit | Worst | Where | Status | Bench |
|---|---|---|---|---|---|
| Offset over the hold intervals after the third and fourth correct steps from power-up, OP1 started at vos1, 5 mV shunt (`acquire_5mv`) | +-50 uV | -17.68 uV | ff_hot_lowv_rctyp vin=0.005 vos1=0.009 | met | system |
| Offset drift across each of those hold intervals, ff, 125 C, 1.7 V (`acquire_drift_hot_lowv`) | +-20 uV | -0.6928 uV | ff_hot_lowv_rctyp vin=0.005 vos1=0.009 | met | system |

The same run printed the figures below, which no row bounds.

| Figure | Values | Bench |
|---|---|---|
| Offset before the first correct step, OP1's start (`offset_before_uv`) | -8999 to 4910 uV at tt, -9000 to 4964 uV at ss_cold, -8973 to 4812 uV at ff_hot, -8995 to 4799 uV at ss_hot_lowv_rctyp, -8979 to 4830 uV at ff_hot_lowv_rctyp | system |
<!-- results acquire end -->

The block benches were also run once at six crossings of the specification's
ranges on the schematic (`make crossings`, `doc/crossings.rst`). Every row is
met there except in two cases. The load step 0.5 us before corr1 opens leaves
-13.8 to -23.6 mV at every crossing, as at the corners. OP1's gain at 0.1 V out
is 96.2 dB at ff, 125 C, 1.7 V. The thinnest margins among the rows met are
59.5 deg in the signal loop at ss, -40 C, 1.7 V with poly and MIM low, 33.1 uV
with a 9 mV threshold shift on OP2 at ff, 125 C, 1.7 V, and 100.04 dB of OP1
gain at 0.1 V out at ss, 125 C, 1.7 V.

A whole CI run in a fresh clone took 1500 s on 8 cores, with an empty HOME. What is not met or
not built yet is listed in `signoff/pending`, which CI prints.

## 3 Use

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Verilator 5 and g++ | the sequencer's shared object for d_cosim |
| Icarus Verilog 13 | the sequencer's self-checking bench and reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`) | the sequencer's flow on sky130_fd_sc_hd (`make seq_flow`) |
| Magic 8.3 | the drawn core (`make layout`), and DRC, LVS extraction and parasitics in `signoff` |
| Netgen and KLayout | LVS and DRC in `signoff` |
| Python 3 with the klayout module (`$PYTHON_EXE`) | the layout picture (`make layout_png`) |
| Python 3 with numpy and pytest | the measurements in `tools/measure.py` and the tests |
| SKY130 under `PDK_ROOT` | the kit's device models |

The two commands below run the whole circuit at typical, printing the offset
before and after nulling, and pass the tests.

```
make sim
make test
```

`bash .ci/run` installs what it needs, builds everything from source (the
layout included), runs `signoff run` whole on `signoff/stayzero.toml`, `signoff/az_core.toml`
and `signoff/acquire.toml`, runs `make test` and prints `signoff/pending`. One bench
at one corner runs with `make typical BENCH=hold` (also `slow`, `fast` and
`mismatch`). `make seq_bench`, `make seq_reset` and `make seq_flow` run the
sequencer's bench, reset test and flow alone. `make crossings` runs each block's shortest bench at six crossings
of the specification's ranges on the schematic, outside CI, and writes
`doc/crossings.rst`. After whole runs, `make results` writes the results tables
of section 2 and `doc/results_stayzero.rst`, `doc/results_az_core.rst` and
`doc/results_acquire.rst` from the `report.json` of each configuration under
`build/signoff/`.

## 4 Verification

Each bench is a plain ngspice deck in `benches/`. It reads the shunt voltage from
the parameter `vin`, feeds it through 100 ohm and 1 pF, drives the switch
controls through 1 kohm with 1 ns edges, and writes its waveforms for
`tools/measure.py`, which prints the figures. The benches are listed in the table
below.

| Bench | Circuit | Figures |
|---|---|---|
| `hold` | stayzero_blocks and bias, with a series source at `op1_inp` for OP1's offset case, and bench controls: null OP2, one correct step, then a measured frame of null OP2, sense, correct and 27.5 us of hold, and for a run with an edge after corr1 opens a DC sweep of OP1's adjust pair | `offset_uv`, `drift_uv`, `edge_coupling_uv`, `adjust_ratio` |
| `ac` | stayzero_blocks, bias, 10 pF, amplify phase with OP2 resting in its null step | `bw_khz`, `gain_10hz` |
| `gain` | as ac, the shunt stepped 1 mV either side of its level at DC | `a1_db`, `out_v` |
| `loop_signal` | as ac, loop broken at OP1's output | `pm_deg`, `ugf_khz`, `dc_loop_sign` |
| `loop_null2` | stayzero_blocks and bias in the null OP2 step, loop broken at OP2's hold input | `pm_deg`, `ugf_khz`, `dc_loop_sign` |
| `loop_null1` | stayzero_blocks and bias in the correct OP1 step, loop broken at `adjin`, shunt at `vin` (5 mV unless set) | `pm_deg`, `ugf_khz`, `dc_loop_sign`, `out_v` |
| `loop_vref` | bias with its vref buffer broken at its output, loaded by stayzero_blocks, either hold closed | `pm_deg`, `ugf_khz`, `dc_loop_sign` |
| `noise` | as ac, `.noise` | `vn_10k_nv` |
| `system` | stayzero_blocks and bias with the sequencer in d_cosim, from a 10 us supply ramp with every node at zero and both holds discharged, `rst_n` released at 20 us, OP1's start offset from a series source at `op1_inp` (`vos1`), five correct steps | `offset_before_uv`, `offset_after_uv`, `acquired_uv`, `acquired_drift_uv`, `idd_ua`, `glitch_mv`, `ready_us` |
| `startup` | bias from a 10 us supply ramp, every node at zero, loaded by stayzero_blocks and 10 pF, both holds open as in reset and OP2's inputs shorted | `settle_us`, `ib1_ua`, `ib2_ua`, `vref_v` |
| `load_edge` | stayzero with the sequencer in d_cosim from a 10 us supply ramp with every node at zero, a 5 to 70 mV or 70 to 5 mV load edge in the fourth frame (ramped or stepped), or `blank` alone over a flat shunt for up to ten frames, `blank` from the bench as the load driver would drive it | `offset_uv`, `corr1_skipped`, `edge_us`, `restart_us`, `stale_after`, `stale_held`, `held_offset_uv` |
| `model` (command) | `model/bench.py`: block benches of az_core, op2, hold, insw, fbnet and bias at the corner, the Python model, and nine transistor hold cases | `agreement_uv`, `cases_compared`, `model_edge_uv`, `model_*` (model figures) |
| `seq_bench` (command) | the RTL against a reference model of the frame table in the bench, Icarus | `errors` |
| `seq_reset` (command) | the RTL from unknown registers through reset, Icarus | `unknown_outputs` |
| `seq_flow` (command) | `flow/seq_flow.sh`: the stock OpenROAD flow on sky130_fd_sc_hd at 1 MHz, then OpenSTA on the routed design at each Liberty corner with a 5 % derate | `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns`, `route_violations` |

The loop benches break the loop with Middlebrook's two injections, a series
voltage source and a shunt current source, so the DC loop stays closed and both
sides keep their real loads. The amplify-phase benches close the OP1 hold onto a
bench trim source found by bisection, because an open switch leaves the adjust
nodes no DC path. Offset is V(inp) - V(inn) of OP1, averaged over each clock
period of the hold interval, and the worst period is reported with its sign.
Every window is taken from the simulated edges of corr1 (and of busy for the
load edges), never from fixed times, because the reset synchroniser moves the
first counting edge to 22.5 us in the benches and a withheld frame moves every
later frame. For the same reason `load_edge` runs until corr1 closes after the
last opening that its windows need, counting the openings in the run. The frame
timing is given once for the code, in
`benches/frame.inc`, which the benches include and `tools/frame.py` reads for
`tools/measure.py` and the model. `tests/test_frame.py` holds the RTL and its
bench to the same counts.

The model (`model/stayzero_model.py`) gives the residual offset as the sum of
injection, droop, OP2's finite gain, the settling of each nulling step and
OP2's own residual, and adds the gain error and the folded sampling noise. For
an edge between correct steps it adds OP1's finite gain over the output move,
and every case carries the input selector's kick when sense1 opens. Its
command bench (`model/bench.py`) takes every parameter at the corner from small
benches of the same netlists (the hold alone, DC sweeps of OP2's transfer and
of both adjust pairs, the loop benches, the gain bench over the edge, the
selector letting go of fb, `.noise` of OP1 and OP2, the amplify phase at DC).
It compares the model with physical transistor hold cases (threshold shifts,
the edge of `edge_after_correct`, and OP1 and OP2 offsets 9 mV apart at 1.7 V,
with the blocks rerun at 1.7 V) whose residual is at least 5 uV, and at least
three must count at every corner. `make error_budget` writes
`doc/error_budget.rst` from the model's runs of a sign-off run.

The planted fault `tests/faults/op2_adjust_sense.patch` wires OP2's adjust pair
with OP1's sense, and `signoff run` must see it fail the phase margin of the null
OP2 loop. The planted layout fault `tests/faults/hold_inner_via.patch` leaves
out the via stack from the p-side inner hold switch to its capacitors, and LVS
of az_core must fail. The planted logic fault
`tests/faults/blank_window_short.patch` ends the blank window one count early,
and `seq_bench` must count errors. The planted fault
`tests/faults/op2_short_mirror.patch` draws OP2's mirror at L = 1 um, and the
model's OP2 finite-gain term must leave its 8 uV share of the residual budget
at tt (row `model_finite_gain`). The project's tests (`make test`) check the measurements against
signals with known answers and check the adjust-tail headroom at ss_cold.
Design failures met on the way are kept in `doc/design_notes.rst`.
