*------------------------------------------------------------------------------
* bias.spice  constant-gm bias, current sinks and vref
*------------------------------------------------------------------------------
.subckt bias ib1 ib2 vref vdd vss

* reference core and start-up
xcore    bias_p bias_n cascode_n vdd vss bias_core

* current sinks
xsinks   ib1 ib2 bias_n cascode_n vss bias_sinks

*------------------------------------------------------------------------------
* vref
*------------------------------------------------------------------------------
* vref follows the supply at 4/18 (0.378 V at 1.7 V, 0.422 V at 1.9 V), because
* a resistor ratio holds it within 1 mV over process and temperature. An error
* amplifier and an nmos follower buffer it, and the follower sources the charge
* that a hold capacitor draws.

xdivider tap vdd vss vref_divider
xbuffer  tap vref vref bias_p bias_n vdd vss vref_buffer

* estimated wire loads
cw_bias_n     bias_n     vss  10f
cw_bias_p     bias_p     vss  6f
cw_cascode_n  cascode_n  vss  6f
cw_tap        tap        vss  2f

.ends bias

*------------------------------------------------------------------------------
* Reference core
*------------------------------------------------------------------------------
.subckt bias_core bias_p bias_n cascode_n vdd vss

* beta multiplier
* Both core branches are cascoded, so neither the diode nor the degenerated
* side sees the supply, and the current holds within 0.3 % from 1.7 to 1.9 V.

* nmos pair, ratio 4
xnmos_diode        bias_n        bias_n     vss           vss  sky130_fd_pr__nfet_01v8      w=4     l=8    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ 1 uA unit, weak inversion, long for mirror match
xnmos_unit_a       core_n        bias_n     degeneration  vss  sky130_fd_pr__nfet_01v8      w=4     l=8    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ one of four units, ratio 4 sets dVgs
xnmos_unit_b       core_n        bias_n     degeneration  vss  sky130_fd_pr__nfet_01v8      w=4     l=8    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matched to xnmos_unit_a
xnmos_unit_c       core_n        bias_n     degeneration  vss  sky130_fd_pr__nfet_01v8      w=4     l=8    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matched to xnmos_unit_a
xnmos_unit_d       core_n        bias_n     degeneration  vss  sky130_fd_pr__nfet_01v8      w=4     l=8    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matched to xnmos_unit_a
xnmos_cascode      bias_p        cascode_n  core_n        vss  sky130_fd_pr__nfet_01v8      w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  $ cascode, wide for low Vgs, keeps 0.15 V on the pair
xrdegeneration     degeneration  vss        vss                sky130_fd_pr__res_high_po    w=0.69  l=128                                            $ 61 kohm, 2.0 uA sinks at tt

* pmos mirror
xpmos_mirror       core_p        bias_p     vdd           vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=4    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ 1 uA, lvt for headroom at ss and 1.7 V
xpmos_cascode      bias_n        cascode_p  core_p        vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  $ cascode, wide for low Vsg
xpmos_diode        bias_p        bias_p     vdd           vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=4    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ diode, matched to xpmos_mirror

* cascode gates
xcascode_n_source  cascode_n     bias_p     vdd           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=4    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ 0.5 uA into the cascode_n diode
xcascode_n_diode   cascode_n     cascode_n  vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=8    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ narrow diode, cascode_n 0.85 V
xcascode_p_sink    cascode_p     bias_n     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=8    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ 0.5 uA out of the cascode_p diode
xcascode_p_diode   cascode_p     cascode_p  vdd           vdd  sky130_fd_pr__pfet_01v8_lvt  w=1     l=8    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ narrow diode, cascode_p 0.85 V below vdd

* start-up
* The pull-up has its gate on bias_n, so it is strongest while the core is off
* and draws about 50 nA once it runs (0.15 uA at ff 125 C).

xstart             bias_p        start      bias_n        vss  sky130_fd_pr__nfet_01v8      w=1     l=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ pulls bias_p down into bias_n, off once bias_n is up
xstart_pullup      start         bias_n     vdd           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak pull-up, 50 nA
xstart_sense       start         bias_n     vss           vss  sky130_fd_pr__nfet_01v8      w=1     l=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ sense, holds start within 15 mV of vss once bias_n is up

* estimated wire loads
cw_cascode_p     cascode_p     vss  3f
cw_degeneration  degeneration  vss  2f
cw_core_n        core_n        vss  2f
cw_core_p        core_p        vss  2f
cw_start         start         vss  2f

.ends bias_core

*------------------------------------------------------------------------------
* Current sinks
*------------------------------------------------------------------------------
.subckt bias_sinks ib1 ib2 bias_n cascode_n vss

* ib1, OP1
xib1_a        ib1_cascode  bias_n     vss          vss  sky130_fd_pr__nfet_01v8  w=4   l=8  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ one of two units for 2 uA
xib1_b        ib1_cascode  bias_n     vss          vss  sky130_fd_pr__nfet_01v8  w=4   l=8  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to xib1_a
xib1_cascode  ib1          cascode_n  ib1_cascode  vss  sky130_fd_pr__nfet_01v8  w=16  l=1  ad=4.64  as=4.64  pd=32.58  ps=32.58  $ cascode, within 1 % down to 0.16 V at ss -40 C

* ib2, OP2
xib2_a        ib2_cascode  bias_n     vss          vss  sky130_fd_pr__nfet_01v8  w=4   l=8  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to xib1_a
xib2_b        ib2_cascode  bias_n     vss          vss  sky130_fd_pr__nfet_01v8  w=4   l=8  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to xib1_a
xib2_cascode  ib2          cascode_n  ib2_cascode  vss  sky130_fd_pr__nfet_01v8  w=16  l=1  ad=4.64  as=4.64  pd=32.58  ps=32.58  $ matched to xib1_cascode

* estimated wire loads
cw_ib1_cascode  ib1_cascode  vss  2f
cw_ib2_cascode  ib2_cascode  vss  2f

.ends bias_sinks

*------------------------------------------------------------------------------
* vref divider
*------------------------------------------------------------------------------
.subckt vref_divider tap vdd vss

* divider, 18 units of 200 kohm
xunit01  divider1   vss        vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ 200 kohm unit, 0.5 uA string
xunit02  divider2   divider1   vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit03  divider3   divider2   vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit04  tap        divider3   vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit05  divider5   tap        vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit06  divider6   divider5   vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit07  divider7   divider6   vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit08  divider8   divider7   vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit09  divider9   divider8   vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit10  divider10  divider9   vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit11  divider11  divider10  vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit12  divider12  divider11  vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit13  divider13  divider12  vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit14  divider14  divider13  vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit15  divider15  divider14  vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit16  divider16  divider15  vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit17  divider17  divider16  vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01
xunit18  vdd        divider17  vss  sky130_fd_pr__res_high_po  w=0.35  l=200  $ matched to xunit01

* estimated wire loads
cw_divider1   divider1   vss  1f
cw_divider2   divider2   vss  1f
cw_divider3   divider3   vss  1f
cw_divider5   divider5   vss  1f
cw_divider6   divider6   vss  1f
cw_divider7   divider7   vss  1f
cw_divider8   divider8   vss  1f
cw_divider9   divider9   vss  1f
cw_divider10  divider10  vss  1f
cw_divider11  divider11  vss  1f
cw_divider12  divider12  vss  1f
cw_divider13  divider13  vss  1f
cw_divider14  divider14  vss  1f
cw_divider15  divider15  vss  1f
cw_divider16  divider16  vss  1f
cw_divider17  divider17  vss  1f

.ends vref_divider

*------------------------------------------------------------------------------
* vref buffer
*------------------------------------------------------------------------------
.subckt vref_buffer tap fb out bias_p bias_n vdd vss

* error amplifier
xtail             tail    bias_p  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 0.5 uA tail
xinp              mirror  tap     tail  vdd  sky130_fd_pr__pfet_01v8      w=8   l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ standard Vt lifts the tail node above the follower gate, pair 3 sigma 9 mV
xinn              drive   fb      tail  vdd  sky130_fd_pr__pfet_01v8      w=8   l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matched to xinp
xmirror_diode     mirror  mirror  vss   vss  sky130_fd_pr__nfet_01v8      w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror load, diode
xmirror_out       drive   mirror  vss   vss  sky130_fd_pr__nfet_01v8      w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to xmirror_diode
xccompensation    drive   vss                sky130_fd_pr__cap_mim_m3_1   w=27  l=27                                        $ 1.5 pF dominant pole, 73 deg margin into xcdecoupling

* follower
xfollower         vdd     drive   out   vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ lvt keeps its gate 0.45 V below the tail node
xfollower_sink_a  out     bias_n  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ one of three units, 3 uA follower bias
xfollower_sink_b  out     bias_n  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to xfollower_sink_a
xfollower_sink_c  out     bias_n  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to xfollower_sink_a
xcdecoupling      out     vss                sky130_fd_pr__cap_mim_m3_1   w=60  l=60                                        $ 7.2 pF, takes the first charge of a switch edge

* estimated wire loads
cw_tail    tail    vss  2f
cw_mirror  mirror  vss  2f
cw_drive   drive   vss  3f

.ends vref_buffer
