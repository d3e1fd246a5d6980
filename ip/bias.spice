*------------------------------------------------------------------------------
* bias.spice  constant-gm bias, current sinks and vref
*------------------------------------------------------------------------------
.subckt bias ib1 ib2 vref vdd vss

* reference core and start-up
xcore    vbp vbn vcn vdd vss bias_core

* current sinks
xsinks   ib1 ib2 vbn vcn vss bias_sinks

*------------------------------------------------------------------------------
* vref
*------------------------------------------------------------------------------
* vref follows the supply at 4/18 (0.378 V at 1.7 V, 0.422 V at 1.9 V), because
* a resistor ratio holds it within 1 mV over process and temperature. An error
* amplifier and an nmos follower buffer it, and the follower sources the charge
* that a hold capacitor draws.

xdivider tap vdd vss vref_divider
xbuffer  tap vref vref vbp vbn vdd vss vref_buffer

* estimated wire loads
cw_vbn        vbn        vss  10f
cw_vbp        vbp        vss  6f
cw_vcn        vcn        vss  6f
cw_tap        tap        vss  2f

.ends bias

*------------------------------------------------------------------------------
* Reference core
*------------------------------------------------------------------------------
.subckt bias_core vbp vbn vcn vdd vss

* beta multiplier
* Both core branches are cascoded, so neither the diode nor the degenerated
* side sees the supply, and the current holds within 0.3 % from 1.7 to 1.9 V.

* nmos pair, ratio 4
xmn1   vbn    vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 uA unit, weak inversion, long for mirror match
xmn2a  core_n vbn  degen  vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ one of four units, ratio 4 sets dVgs
xmn2b  core_n vbn  degen  vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ one of four units
xmn2c  core_n vbn  degen  vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ one of four units
xmn2d  core_n vbn  degen  vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ one of four units
xmn2k  vbp    vcn  core_n vss  sky130_fd_pr__nfet_01v8     w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ cascode, wide for low Vgs, keeps 0.15 V on the pair
xrdeg  degen  vss  vss         sky130_fd_pr__res_high_po   w=0.69 l=128                                       $ 61 kohm, 2.0 uA sinks at tt

* pmos mirror
xmp3   core_p vbp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 uA, lvt for headroom at ss and 1.7 V
xmp3k  vbn    vcp  core_p vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ cascode, wide for low Vsg
xmp4   vbp    vbp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ diode, matches xmp3

* cascode gates
xmpcn  vcn    vbp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 0.5 uA
xmncn  vcn    vcn  vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=8   ad=0.145 as=0.145 pd=1.58   ps=1.58   $ narrow diode, vcn 0.85 V
xmncp  vcp    vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 0.5 uA
xmpcp  vcp    vcp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ narrow diode, vcp 0.85 V below vdd

* start-up
* The pull-up has its gate on vbn, so it is strongest while the core is off
* and draws about 50 nA once it runs (0.15 uA at ff 125 C).

xmsu   vbp    start vbn   vss  sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ pulls vbp down into vbn, off once vbn is up
xmsup  start  vbn  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-up, 50 nA
xmsdn  start  vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ sense, holds start within 15 mV of vss once vbn is up

* estimated wire loads
cw_vcp        vcp        vss  3f
cw_degen      degen      vss  2f
cw_core_n     core_n     vss  2f
cw_core_p     core_p     vss  2f
cw_start      start      vss  2f

.ends bias_core

*------------------------------------------------------------------------------
* Current sinks
*------------------------------------------------------------------------------
.subckt bias_sinks ib1 ib2 vbn vcn vss

* ib1, OP1
xmib1a ib1_k  vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ two units for 2 uA
xmib1b ib1_k  vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ two units for 2 uA
xmib1k ib1    vcn  ib1_k  vss  sky130_fd_pr__nfet_01v8     w=16   l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  $ cascode, within 1 % down to 0.16 V at ss -40 C

* ib2, OP2
xmib2a ib2_k  vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ two units for 2 uA
xmib2b ib2_k  vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ two units for 2 uA
xmib2k ib2    vcn  ib2_k  vss  sky130_fd_pr__nfet_01v8     w=16   l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  $ cascode, as ib1

* estimated wire loads
cw_ib1_k      ib1_k      vss  2f
cw_ib2_k      ib2_k      vss  2f

.ends bias_sinks

*------------------------------------------------------------------------------
* vref divider
*------------------------------------------------------------------------------
.subckt vref_divider tap vdd vss

* divider, 18 units of 200 kohm
xrd01  div1   vss    vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ 200 kohm unit, 0.5 uA string
xrd02  div2   div1   vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd03  div3   div2   vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd04  tap    div3   vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd05  div5   tap    vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd06  div6   div5   vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd07  div7   div6   vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd08  div8   div7   vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd09  div9   div8   vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd10  div10  div9   vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd11  div11  div10  vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd12  div12  div11  vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd13  div13  div12  vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd14  div14  div13  vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd15  div15  div14  vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd16  div16  div15  vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd17  div17  div16  vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit
xrd18  vdd    div17  vss  sky130_fd_pr__res_high_po   w=0.35 l=200                                       $ unit

* estimated wire loads
cw_div1       div1       vss  1f
cw_div2       div2       vss  1f
cw_div3       div3       vss  1f
cw_div5       div5       vss  1f
cw_div6       div6       vss  1f
cw_div7       div7       vss  1f
cw_div8       div8       vss  1f
cw_div9       div9       vss  1f
cw_div10      div10      vss  1f
cw_div11      div11      vss  1f
cw_div12      div12      vss  1f
cw_div13      div13      vss  1f
cw_div14      div14      vss  1f
cw_div15      div15      vss  1f
cw_div16      div16      vss  1f
cw_div17      div17      vss  1f

.ends vref_divider

*------------------------------------------------------------------------------
* vref buffer
*------------------------------------------------------------------------------
.subckt vref_buffer tap fb out vbp vbn vdd vss

* error amplifier
xmtail ota_s  vbp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 0.5 uA tail
xminp  ota_m  tap  ota_s  vdd  sky130_fd_pr__pfet_01v8     w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ standard Vt lifts ota_s above the follower gate, pair 3 sigma 9 mV
xminn  drive  fb   ota_s  vdd  sky130_fd_pr__pfet_01v8     w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matches xminp
xmlda  ota_m  ota_m vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror load
xmldb  drive  ota_m vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror load
xccomp drive  vss  sky130_fd_pr__cap_mim_m3_1              w=27   l=27                                        $ 1.5 pF dominant pole, 73 deg margin into xcdec

* follower
xmfol  vdd    drive out   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58  $ lvt keeps its gate 0.45 V below ota_s
xmfsa  out    vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ three units, 3 uA follower bias
xmfsb  out    vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ three units
xmfsc  out    vbn  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ three units
xcdec  out    vss  sky130_fd_pr__cap_mim_m3_1              w=60   l=60                                        $ 7.2 pF, takes the first charge of a switch edge

* estimated wire loads
cw_ota_s      ota_s      vss  2f
cw_ota_m      ota_m      vss  2f
cw_drive      drive      vss  3f

.ends vref_buffer
