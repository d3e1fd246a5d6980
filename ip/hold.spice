*------------------------------------------------------------------------------
* hold.spice  differential T-switch hold with dummies
*------------------------------------------------------------------------------
.subckt hold in ref ctl holdp holdn vdd vss

* control buffer
xrestore_n        ctl_bar        ctl            vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter, restores the slow control edge
xrestore_p        ctl_bar        ctl            vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ twice the NMOS width for equal edges
xbuffer_n         buffered       ctl_bar        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ drives the delay chain, NAND and NOR
xbuffer_p         buffered       ctl_bar        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xrestore_p

* delay chain
* Two delayed copies order the opening: inner gates, then outer gates, then
* the midpoint tie. Long channels give about 2 ns a stage at typical.
xdelay1_n         buffered_bar   buffered       vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ L 2 for the stage delay
xdelay1_p         buffered_bar   buffered       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=2     ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ L 2, twice the NMOS width
xdelay2_n         outer_on       buffered_bar   vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ first delayed copy, outer NMOS gates
xdelay2_p         outer_on       buffered_bar   vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=2     ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xdelay1_p
xdelay3_n         outer_off      outer_on       vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ outer PMOS gates
xdelay3_p         outer_off      outer_on       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=2     ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xdelay1_p
xdelay4_n         outer_on_late  outer_off      vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ second delayed copy, for the midpoint tie
xdelay4_p         outer_on_late  outer_off      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=2     ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xdelay1_p

* inner gates, closed only while ctl and its first delayed copy are both high
xnand_buffered_n  nand_out       buffered       nand_stack  vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ twice minimum width for the series stack
xnand_outer_n     nand_stack     outer_on       vss         vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ in series with xnand_buffered_n
xnand_buffered_p  nand_out       buffered       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ NAND pull-up on buffered
xnand_outer_p     nand_out       outer_on       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ NAND pull-up on outer_on
xinner_on_n       inner_on       nand_out       vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ inner NMOS gates, high while closed
xinner_on_p       inner_on       nand_out       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xrestore_p

* The NMOS dummies take inner_off, which rises only after inner_on has fallen,
* so that each dummy draws its charge from the hold node and not through a
* closed gate.
xinner_off_n      inner_off      inner_on       vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ inner PMOS gates and NMOS dummies, low while closed
xinner_off_p      inner_off      inner_on       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xrestore_p
xinner_on_late_n  inner_on_late  inner_off      vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ PMOS dummies, one inverter after inner_off
xinner_on_late_p  inner_on_late  inner_off      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xrestore_p

* midpoint tie, on only while ctl and its second delayed copy are both low
xnor_buffered_n   tie_on         buffered       vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ NOR pull-down on buffered
xnor_late_n       tie_on         outer_on_late  vss         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ NOR pull-down on outer_on_late
xnor_buffered_p   nor_stack      buffered       vdd         vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ wide for the series stack
xnor_late_p       tie_on         outer_on_late  nor_stack   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ in series with xnor_buffered_p

* p side, holdp follows in
* The outer gates open one delay after the inner ones, so that the inner
* channel charge splits against a driven midpoint.
xholdp_outer_n    in             outer_on       midpoint_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ LVT for overdrive at 0.65 V, ss, -40 C, 1.7 V
xholdp_outer_p    in             outer_off      midpoint_p  vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ complementary half of the outer gate
xholdp_tie_n      midpoint_p     tie_on         ref         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ about 3 kohm, ample against the outer leakage
xholdp_inner_n    midpoint_p     inner_on       holdp       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ 2 to 6 kohm with the outer gate, 28 ns with 5 pF at worst
xholdp_inner_p    midpoint_p     inner_off      holdp       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ complementary half of the inner gate
xholdp_dummy_n    holdp          inner_off      holdp       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ half-size dummy of xholdp_inner_n
xholdp_dummy_p    holdp          inner_on_late  holdp       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ half-size dummy of xholdp_inner_p

* 5 pF in four 25 um units, because the kit's MIM generator stops at 30 um a
* side. 0.1 fC of residual charge moves 5 pF by 20 uV.
xholdp_cap0       holdp          vss                             sky130_fd_pr__cap_mim_m3_1   w=25    l=25                                            $ 1.27 pF, a quarter of the hold
xholdp_cap1       holdp          vss                             sky130_fd_pr__cap_mim_m3_1   w=25    l=25                                            $ matched to xholdp_cap0
xholdp_cap2       holdp          vss                             sky130_fd_pr__cap_mim_m3_1   w=25    l=25                                            $ matched to xholdp_cap0
xholdp_cap3       holdp          vss                             sky130_fd_pr__cap_mim_m3_1   w=25    l=25                                            $ matched to xholdp_cap0

* n side, holdn follows ref, a copy of the p side
xholdn_outer_n    ref            outer_on       midpoint_n  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xholdp_outer_n
xholdn_outer_p    ref            outer_off      midpoint_n  vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xholdp_outer_p
xholdn_tie_n      midpoint_n     tie_on         ref         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ matched to xholdp_tie_n
xholdn_inner_n    midpoint_n     inner_on       holdn       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xholdp_inner_n
xholdn_inner_p    midpoint_n     inner_off      holdn       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xholdp_inner_p
xholdn_dummy_n    holdn          inner_off      holdn       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ matched to xholdp_dummy_n
xholdn_dummy_p    holdn          inner_on_late  holdn       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ matched to xholdp_dummy_p
xholdn_cap0       holdn          vss                             sky130_fd_pr__cap_mim_m3_1   w=25    l=25                                            $ matched to xholdp_cap0
xholdn_cap1       holdn          vss                             sky130_fd_pr__cap_mim_m3_1   w=25    l=25                                            $ matched to xholdp_cap0
xholdn_cap2       holdn          vss                             sky130_fd_pr__cap_mim_m3_1   w=25    l=25                                            $ matched to xholdp_cap0
xholdn_cap3       holdn          vss                             sky130_fd_pr__cap_mim_m3_1   w=25    l=25                                            $ matched to xholdp_cap0

* Wire loads come from the extraction of layout/hold.tcl (about 0.51 pF on
* each hold node, 6.7 fF between them, 16 fF on outer_on). LVS refuses ideal
* elements, so the schematic carries none.

.ends hold
