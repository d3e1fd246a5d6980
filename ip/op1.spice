*------------------------------------------------------------------------------
* op1.spice  main amplifier with its adjust pair
*------------------------------------------------------------------------------
.subckt op1 inp inn out adjp adjn ibias vdd vss

* bias mirror, 2 uA reference sunk from ibias
xreference    ibias        ibias  vdd           vdd    sky130_fd_pr__pfet_01v8     w=8   l=2 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ 2 uA in 4 um fingers, vdsat near 0.1 V for the adjust tail
xtail         tail         ibias  vdd           vdd    sky130_fd_pr__pfet_01v8     w=32  l=2 nf=8  ad=4.64  as=5.8   pd=34.32  ps=42.9   $ 8 uA, four times the reference
xadjust_tail  adjust       ibias  vdd           vdd    sky130_fd_pr__pfet_01v8     w=8   l=2 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ 2 uA, saturated with 0.23 V at ss, -40 C, 1.7 V
xload         out          ibias  vdd           vdd    sky130_fd_pr__pfet_01v8     w=112 l=2 nf=28 ad=16.24 as=17.4  pd=120.12 ps=128.7  $ 28 uA, keeps gm of xdriver up with 7 uA into fbnet at 1.4 V out

* input pair
* The n-well is tied to the tail, so the pair carries no body effect and its
* threshold does not move with the common mode.
xinp          first        inp    tail          tail   sky130_fd_pr__pfet_01v8     w=80  l=2 nf=16 ad=11.6  as=13.05 pd=84.64  ps=95.22  $ 4 uA, 160 um2 for 0.65 mV sigma and low flicker
xinn          mirror       inn    tail          tail   sky130_fd_pr__pfet_01v8     w=80  l=2 nf=16 ad=11.6  as=13.05 pd=84.64  ps=95.22  $ matched to xinp

* NMOS mirror load
* Low-threshold devices hold both mirror nodes near 0.5 V at ff, 125 C, so the
* adjust devices keep some drain headroom there with adjp low. The 20 kohm
* sources cut the mirror's noise current and mismatch by about 2.7 and raise
* its output resistance by as much.
xmirror_in    mirror       mirror mirror_source vss    sky130_fd_pr__nfet_01v8_lvt w=20  l=4 nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74  $ 5 uA, moderate inversion for a low gate level
xmirror_out   first        mirror first_source  vss    sky130_fd_pr__nfet_01v8_lvt w=20  l=4 nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74  $ matched to xmirror_in
xrmirror_in   mirror_source vss   vss           sky130_fd_pr__res_high_po      w=1.41 l=87                                           $ 20 kohm, 0.1 V drop at 5 uA
xrmirror_out  first_source vss    vss           sky130_fd_pr__res_high_po      w=1.41 l=87                                           $ matched to xrmirror_in

* adjust pair
* The n-well sits on the pair's common source. A rise of adjp lowers the
* current into first, as a rise of inp does.
xadjp         first        adjp   adjust_p      adjust sky130_fd_pr__pfet_01v8_lvt w=8   l=2 nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 1 uA, 16 um2 so its mismatch adds 0.2 mV at the input
xadjn         mirror       adjn   adjust_n      adjust sky130_fd_pr__pfet_01v8_lvt w=8   l=2 nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matched to xadjp
xradjp        adjust       adjust_p vss         sky130_fd_pr__res_high_po      w=0.35 l=130                                          $ 130 kohm, gm 1/16 of the input pair at tt, +-15.7 mV over the hold window at ss_cold
xradjn        adjust       adjust_n vss         sky130_fd_pr__res_high_po      w=0.35 l=130                                          $ matched to xradjp

* second stage and compensation
xdriver       out          first  vss           vss    sky130_fd_pr__nfet_01v8     w=80  l=1 nf=16 ad=11.6  as=13.05 pd=84.64  ps=95.22  $ 28 uA near weak inversion, swings to 0.1 V
xrzero        first        miller vss           sky130_fd_pr__res_high_po      w=0.69 l=8                                            $ 4.3 kohm, above 1/gm of xdriver, zero in the left half plane
xcmiller      miller       out    sky130_fd_pr__cap_mim_m3_1                   w=14   l=14                                           $ 0.40 pF, GBW 22 MHz at tt

* Wire loads come from the extraction of the drawn core (layout/op1.tcl):
* LVS refuses ideal elements, so the schematic carries none.

.ends op1
