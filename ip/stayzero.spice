*------------------------------------------------------------------------------
* stayzero.spice  in-the-loop auto-zero shunt amplifier
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Blocks as wired in stayzero, with their wire loads
*------------------------------------------------------------------------------
* The bias block stays outside, and the nets that benches break or drive are
* ports. stayzero ties op1_inp to inp, op1_out to out, and adjin and hold2_in
* to out2.
.subckt stayzero_blocks inp op1_inp fb op1_out out ref adjin out2 hold2_in
+ vref ib1 ib2 short2 null2 sense1 corr1 vdd vss

* signal path
xcore op1_inp  fb op1_out adjin vref corr1 ib1 vdd vss az_core
xfb   out fb ref vss fbnet

* nulling path
xsel   inp fb inn2 short2 sense1 vdd vss insw
xop2   inp inn2 out2 hold2p hold2n vref sense1 corr1 ib2 vdd vss op2
xhold2 hold2_in vref null2 hold2p hold2n vdd vss hold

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

.ends stayzero_blocks

*------------------------------------------------------------------------------
* Top level
*------------------------------------------------------------------------------
.subckt stayzero inp ref out short2 null2 sense1 corr1 vdd vss

xbias   ib1 ib2 vref vdd vss bias
xblocks inp inp fb out out ref out2 out2 out2 vref ib1 ib2 short2 null2 sense1
+ corr1 vdd vss stayzero_blocks

.ends stayzero
