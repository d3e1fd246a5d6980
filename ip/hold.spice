*------------------------------------------------------------------------------
* hold.spice  differential T-switch hold with dummies
*------------------------------------------------------------------------------

.subckt hold in ref ctl holdp holdn vdd vss

*------------------------------------------------------------------------------
* Control buffer and delay
*------------------------------------------------------------------------------

* minimum inverter, restores the slow control edge
Xctl_n    ctlb   ctl    vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS width for equal edges
Xctl_p    ctlb   ctl    vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
Xbuf_n    ctlbuf ctlb   vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS width
Xbuf_p    ctlbuf ctlb   vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Two delayed copies order the opening: inner gates, then outer gates, then
* the midpoint tie. Long channels give about 2 ns a stage at typical.
* long channel for delay
Xdly1_n   dly1   ctlbuf vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel for delay
Xdly1_p   dly1   ctlbuf vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for delay
Xdly2_n   ctld   dly1   vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel for delay
Xdly2_p   ctld   dly1   vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for delay
Xdly3_n   ctldb  ctld   vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel for delay
Xdly3_p   ctldb  ctld   vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel for delay
Xdly4_n   ctld2  ctldb  vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel for delay
Xdly4_p   ctld2  ctldb  vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*------------------------------------------------------------------------------
* Gate phases
*------------------------------------------------------------------------------

* inner gates close only when ctl and its first delayed copy are both high
* NAND pull-down, twice minimum width for the series stack
Xnand_na  nandx  ctlbuf nands  vss    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND pull-down, twice minimum width for the series stack
Xnand_nb  nands  ctld   vss    vss    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND pull-up
Xnand_pa  nandx  ctlbuf vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND pull-up
Xnand_pb  nandx  ctld   vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NMOS inner gates, high while closed
* minimum inverter, drives two small gates
Xsn_n     sn     nandx  vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS width
Xsn_p     sn     nandx  vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The NMOS dummies take sp, which rises only after sn has fallen, so that each
* dummy draws its charge from the hold node and not through a closed gate.
* PMOS inner gates and NMOS dummies, low while closed
* minimum inverter
Xsp_n     sp     sn     vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS width
Xsp_p     sp     sn     vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PMOS dummies, one inverter after sp
* minimum inverter
Xdp_n     dp     sp     vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS width
Xdp_p     dp     sp     vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* midpoint tie, on only when ctl and its second delayed copy are both low
* NOR pull-down
Xnor_na   tie    ctlbuf vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR pull-down
Xnor_nb   tie    ctld2  vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR pull-up, wide for the series stack
Xnor_pa   nors   ctlbuf vdd    vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* NOR pull-up, wide for the series stack
Xnor_pb   tie    ctld2  nors   vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

*------------------------------------------------------------------------------
* P side: holdp follows in
*------------------------------------------------------------------------------

* The outer gates open one delay after the inner ones, so that the inner
* channel charge splits against a driven midpoint.
* outer gate, LVT for overdrive at 0.65 V, ss, -40 C, 1.7 V
Xpo_n     in     ctld   midp   vss    sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* outer gate, complementary half of the transmission gate
Xpo_p     in     ctldb  midp   vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* midpoint tie to ref, about 3 kohm is ample against the outer leakage
Xpt_n     midp   tie    ref    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inner gate, with the outer one 2 to 6 kohm, 28 ns with 5 pF at worst
Xpi_n     midp   sn     holdp  vss    sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* inner gate, complementary half
Xpi_p     midp   sp     holdp  vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummy of the inner NMOS
Xpd_n     holdp  sp     holdp  vss    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half-size dummy of the inner PMOS
Xpd_p     holdp  dp     holdp  vdd    sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5 pF hold in four 25 um units, because the kit's MIM generator stops at
* 30 um a side. 0.1 fC of residual charge moves 5 pF by 20 uV.
* 1.27 pF unit, a quarter of the hold
Xpc0      holdp  vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 1.27 pF unit
Xpc1      holdp  vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 1.27 pF unit
Xpc2      holdp  vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 1.27 pF unit
Xpc3      holdp  vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25

*------------------------------------------------------------------------------
* N side: holdn follows ref, a copy of the p side
*------------------------------------------------------------------------------

* outer gate, matches the p side
Xno_n     ref    ctld   midn   vss    sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* outer gate, matches the p side
Xno_p     ref    ctldb  midn   vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* midpoint tie, matches the p side
Xnt_n     midn   tie    ref    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inner gate, matches the p side
Xni_n     midn   sn     holdn  vss    sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* inner gate, matches the p side
Xni_p     midn   sp     holdn  vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummy, matches the p side
Xnd_n     holdn  sp     holdn  vss    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half-size dummy, matches the p side
Xnd_p     holdn  dp     holdn  vdd    sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5 pF hold in four units, matches the p side
Xnc0      holdn  vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 1.27 pF unit
Xnc1      holdn  vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 1.27 pF unit
Xnc2      holdn  vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 1.27 pF unit
Xnc3      holdn  vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------

* Wire loads come from the extraction of layout/hold.tcl (about 0.51 pF on
* each hold node, 6.7 fF between them, 16 fF on ctld). LVS refuses ideal
* elements, so the schematic carries none.

.ends hold
