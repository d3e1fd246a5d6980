*------------------------------------------------------------------------------
* stayzero.spice  in-the-loop auto-zero shunt amplifier
*------------------------------------------------------------------------------
.subckt stayzero inp ref out short2 null2 sense1 corr1 vdd vss

* bias and reference
xbias ib1 ib2 vref vdd vss bias

* signal path
xcore inp fb out out2 vref corr1 ib1 vdd vss az_core
xfb   out fb ref vss fbnet

* nulling path
xsel   inp fb inn2 short2 sense1 vdd vss insw
xop2   inp inn2 out2 hold2p hold2n ib2 vdd vss op2
xhold2 out2 vref null2 hold2p hold2n vdd vss hold

* estimated wire loads between blocks
cw_inp    inp    vss 20f
cw_out    out    vss 10f
cw_fb     fb     vss 20f
cw_out2   out2   vss 30f
cw_vref   vref   vss 40f
cw_inn2   inn2   vss 10f
cw_ib1    ib1    vss 15f
cw_ib2    ib2    vss 15f
cw_hold2p hold2p vss 8f
cw_hold2n hold2n vss 8f

.ends stayzero
