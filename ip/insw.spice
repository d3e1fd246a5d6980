*------------------------------------------------------------------------------
* insw.spice  OP2 input selector with dummies
*------------------------------------------------------------------------------
.subckt insw inp inn inn2 short2 sense1 vdd vss

* short2 phases
* The NMOS dummy takes short2_off, which rises only after short2_on has
* fallen, so that it draws its charge from inn2 alone.
xshort2_restore_n  short2_bar      short2          vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum inverter, restores the slow control edge
xshort2_restore_p  short2_bar      short2          vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ twice the NMOS width for equal edges
xshort2_on_n       short2_on       short2_bar      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ NMOS gate, high while closed
xshort2_on_p       short2_on       short2_bar      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xshort2_restore_p
xshort2_off_n      short2_off      short2_on       vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ PMOS gate and NMOS dummy, low while closed
xshort2_off_p      short2_off      short2_on       vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xshort2_restore_p
xshort2_on_late_n  short2_on_late  short2_off      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ PMOS dummy, one inverter after short2_off
xshort2_on_late_p  short2_on_late  short2_off      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ as xshort2_restore_p

* sense1 phases, as short2
xsense1_restore_n  sense1_bar      sense1          vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ matched to xshort2_restore_n
xsense1_restore_p  sense1_bar      sense1          vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xshort2_restore_p
xsense1_on_n       sense1_on       sense1_bar      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ matched to xshort2_on_n
xsense1_on_p       sense1_on       sense1_bar      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xshort2_on_p
xsense1_off_n      sense1_off      sense1_on       vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ matched to xshort2_off_n
xsense1_off_p      sense1_off      sense1_on       vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xshort2_off_p
xsense1_on_late_n  sense1_on_late  sense1_off      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ matched to xshort2_on_late_n
xsense1_on_late_p  sense1_on_late  sense1_off      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xshort2_on_late_p

* short2 gate, inn2 to inp
xshort2_n          inp             short2_on       inn2  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ about 1 kohm at 70 mV, the load is one input gate
xshort2_p          inp             short2_off      inn2  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ complementary device, same size
xshort2_dummy_n    inn2            short2_off      inn2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ half-size dummy of xshort2_n
xshort2_dummy_p    inn2            short2_on_late  inn2  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ half-size dummy of xshort2_p

* sense1 gate, inn2 to inn
xsense1_n          inn             sense1_on       inn2  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xshort2_n
xsense1_p          inn             sense1_off      inn2  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ matched to xshort2_p
xsense1_dummy_n    inn2            sense1_off      inn2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ half-size dummy of xsense1_n
xsense1_dummy_p    inn2            sense1_on_late  inn2  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ half-size dummy of xsense1_p

* estimated wire loads
cw_short2_bar      short2_bar      vss  1f
cw_short2_on       short2_on       vss  2f
cw_short2_off      short2_off      vss  2f
cw_short2_on_late  short2_on_late  vss  1f
cw_sense1_bar      sense1_bar      vss  1f
cw_sense1_on       sense1_on       vss  2f
cw_sense1_off      sense1_off      vss  2f
cw_sense1_on_late  sense1_on_late  vss  1f

.ends insw
