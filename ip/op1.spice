*------------------------------------------------------------------------------
* op1.spice  main amplifier, folded cascode with adjust pair
*------------------------------------------------------------------------------
.subckt op1 inp inn out adjp adjn ibias vdd vss

* bias mirror, 2 uA reference sunk from ibias
xreference    ibias        ibias     vdd           vdd sky130_fd_pr__pfet_01v8     w=8   l=2   nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ 2 uA in 4 um fingers, vdsat near 0.1 V for the adjust tail
xtail         tail         ibias     vdd           vdd sky130_fd_pr__pfet_01v8     w=32  l=2   nf=8  ad=4.64  as=5.8   pd=34.32  ps=42.9   $ 8 uA, four times the reference
xadjust_tail  adjust       ibias     vdd           vdd sky130_fd_pr__pfet_01v8     w=8   l=2   nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ 2 uA, saturated with 0.23 V at ss, -40 C, 1.7 V
xload         out          ibias     vdd           vdd sky130_fd_pr__pfet_01v8     w=112 l=2   nf=28 ad=16.24 as=17.4  pd=120.12 ps=128.7  $ 28 uA, keeps gm of xdriver up with 7 uA into fbnet at 1.4 V out
xfold_leg     fold_gate    ibias     vdd           vdd sky130_fd_pr__pfet_01v8     w=8   l=2   nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ 2 uA into the fold reference
xsource_leg   source_bias  ibias     vdd           vdd sky130_fd_pr__pfet_01v8     w=4   l=2   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 uA into the nmos reference

* input pair
* The n-well is tied to the tail, so the pair carries no body effect and its
* threshold does not move with the common mode.
xinp          fold_out     inp       tail          tail sky130_fd_pr__pfet_01v8    w=80  l=2   nf=16 ad=11.6  as=13.05 pd=84.64  ps=95.22  $ 4 uA, 160 um2 for 0.65 mV sigma and low flicker
xinn          fold_in      inn       tail          tail sky130_fd_pr__pfet_01v8    w=80  l=2   nf=16 ad=11.6  as=13.05 pd=84.64  ps=95.22  $ matched to xinp

* folding sinks, NMOS mirror load
* Each sink carries the input, adjust and folded currents, 7 uA at tt. The
* 12 kohm sources cut the sinks' flicker and mismatch within the 0.35 V that
* the fold nodes leave at ff, 125 C.
xsink_in      fold_in      mirror    sink_in_r     vss  sky130_fd_pr__nfet_01v8    w=48  l=4.5 nf=12 ad=6.96  as=8.12  pd=51.48  ps=60.06  $ 7 uA, W/L 11 keeps vdsat near 0.13 V at ff, 125 C, 216 um2 for flicker
xsink_out     fold_out     mirror    sink_out_r    vss  sky130_fd_pr__nfet_01v8    w=48  l=4.5 nf=12 ad=6.96  as=8.12  pd=51.48  ps=60.06  $ matched to xsink_in
xrsink_in     sink_in_r    vss       vss            sky130_fd_pr__res_high_po      w=0.35 l=12                                             $ 12 kohm, 84 mV at 7 uA
xrsink_out    sink_out_r   vss       vss            sky130_fd_pr__res_high_po      w=0.35 l=12                                             $ matched to xrsink_in

* nmos cascodes
xcascode_in   mirror       fold_gate fold_in       vss  sky130_fd_pr__nfet_01v8    w=16  l=4   nf=4  ad=2.32  as=3.48  pd=17.16  ps=25.74  $ 2 uA folded, L 4 for output resistance
xcascode_out  first        fold_gate fold_out      vss  sky130_fd_pr__nfet_01v8    w=16  l=4   nf=4  ad=2.32  as=3.48  pd=17.16  ps=25.74  $ matched to xcascode_in

* pmos cascoded sources
* The cascode gates sit on vss: the pmos threshold near 1 V puts the cascode
* sources 1.0 to 1.25 V up, which leaves the degenerated sources 0.35 V or more
* and the cascodes 0.4 V or more over 1.7 to 1.9 V and every corner.
xsource_in    source_in    bias_p    source_in_r   vdd  sky130_fd_pr__pfet_01v8    w=8   l=4   nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ 2 uA, long for low noise current
xsource_out   source_out   bias_p    source_out_r  vdd  sky130_fd_pr__pfet_01v8    w=8   l=4   nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ matched to xsource_in
xrsource_in   vdd          source_in_r vss          sky130_fd_pr__res_high_po      w=0.35 l=50                                             $ 50 kohm, halves the sources' gm
xrsource_out  vdd          source_out_r vss         sky130_fd_pr__res_high_po      w=0.35 l=50                                             $ matched to xrsource_in
xpcascode_in  mirror       vss       source_in     vdd  sky130_fd_pr__pfet_01v8    w=8   l=2   nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ 2 uA
xpcascode_out first        vss       source_out    vdd  sky130_fd_pr__pfet_01v8    w=8   l=2   nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ matched to xpcascode_in

* fold reference
* A dense sink replica stands on a resistor scaled from the sinks', so the
* cascode gate tracks the sinks' drop and leaves them 0.08 V or more beyond
* saturation at every corner and crossing.
xfold_diode   fold_gate    fold_gate fold_bias_r   vss  sky130_fd_pr__nfet_01v8    w=1.2 l=4.5 nf=1  ad=0.348 as=0.348 pd=2.98   ps=2.98   $ 2 uA at 1/40 of the sinks' W/L, for their margin
xrfold        fold_bias_r  vss       vss            sky130_fd_pr__res_high_po      w=0.35 l=42                                             $ 42 kohm, 3.5 times xrsink at 2/7 of its current

* source reference
xsource_diode source_bias  source_bias vss         vss  sky130_fd_pr__nfet_01v8    w=1   l=8   nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 1 uA, long for mirror match
xbias_sink    bias_p       source_bias vss         vss  sky130_fd_pr__nfet_01v8    w=1   l=8   nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matched to xsource_diode
xbias_diode   bias_p       bias_p    bias_p_r      vdd  sky130_fd_pr__pfet_01v8    w=4   l=4   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 uA, half of xsource_in
xrbias        vdd          bias_p_r  vss            sky130_fd_pr__res_high_po      w=0.35 l=100                                            $ 100 kohm, twice xrsource at half its current

* adjust pair
* The n-well sits on the pair's common source. A rise of adjp lowers the
* current into fold_out, as a rise of inp does.
xadjp         fold_out     adjp      adjust_p      adjust sky130_fd_pr__pfet_01v8_lvt w=8 l=2   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 1 uA, 16 um2 so its mismatch adds 0.2 mV at the input
xadjn         fold_in      adjn      adjust_n      adjust sky130_fd_pr__pfet_01v8_lvt w=8 l=2   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matched to xadjp
xradjp        adjust       adjust_p  vss            sky130_fd_pr__res_high_po      w=0.35 l=130                                            $ 130 kohm, gm 1/16 of the input pair at tt
xradjn        adjust       adjust_n  vss            sky130_fd_pr__res_high_po      w=0.35 l=130                                            $ matched to xradjp

* second stage and compensation
xdriver       out          first     vss           vss  sky130_fd_pr__nfet_01v8    w=20  l=0.25 nf=4 ad=2.9   as=4.35  pd=21.16  ps=31.74  $ 28 uA near weak inversion, L 0.25 lifts first 90 mV over L 1, for the cascodes at ff, 125 C
xrzero        first        miller    vss            sky130_fd_pr__res_high_po      w=0.69 l=8                                              $ 4.3 kohm, above 1/gm of xdriver, zero in the left half plane
xcmiller      miller       out       sky130_fd_pr__cap_mim_m3_1                    w=15   l=15                                             $ 0.46 pF, GBW 19 MHz at tt

* Wire loads come from the extraction of the drawn core (layout/op1.tcl):
* LVS refuses ideal elements, so the schematic carries none.

.ends op1
