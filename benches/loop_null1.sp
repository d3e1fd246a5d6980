* loop_null1: loop gain of the correct OP1 step, broken at OP2's output
*------------------------------------------------------------------------------
* loop_null1.sp  stability of the OP1 nulling loop
*------------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/op1.spice
.include ../ip/hold.spice
.include ../ip/az_core.spice
.include ../ip/fbnet.spice
.include ../ip/insw.spice
.include ../ip/op2.spice

.param vin=0.005

* supply and shunt
vsupply vdd 0 {vdd}
vshunt  shunt 0 {vin}
rsource shunt inp 100
csource inp 0 1p

* blocks as wired in stayzero, OP2's hold fed from its trim
xbias  ib1 ib2 vref vdd 0 bias
xcore  inp fb out adjin vref corr1 ib1 vdd 0 az_core
xfb    out fb 0 0 fbnet
xsel   inp fb inn2 short2 sense1 vdd 0 insw
xop2   inp inn2 out2 hold2p hold2n ib2 vdd 0 op2
xhold2 trim2 vref null2 hold2p hold2n vdd 0 hold
cload  out 0 10p

* estimated wire loads as in stayzero
cw_fb     fb     0 20f
cw_out2   out2   0 30f
cw_vref   vref   0 40f
cw_inn2   inn2   0 10f

* controls through 1 kohm, start in the null OP2 step for the trim
vshort2 short2_d 0 {vdd}
vnull2  null2_d  0 {vdd}
vsense1 sense1_d 0 0
vcorr1  corr1_d  0 {vdd}
rshort2 short2_d short2 1k
rnull2  null2_d  null2  1k
rsense1 sense1_d sense1 1k
rcorr1  corr1_d  corr1  1k
vtrim2  trim2 0 0.4

* loop break between OP2's output and the OP1 hold
vinj adjin out2 dc 0 ac 1
iinj 0 out2 dc 0 ac 0

* DC trim of OP2
.include trim_op2.inc

.control
set wr_singlescale
set wr_vecnames

* correct OP1 step
op
set supply = "$&v(vdd)"
alter vshort2 dc = 0
alter vsense1 dc = $supply
op
echo "out2_v = $&v(out2)"
echo "out_v = $&v(out)"
destroy
save v(out2) i(vinj)
ac dec 40 100 1g
let vv = v(out2)
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 100 1g
let ii = i(vinj)
let vv = {$voltage_run}.vv
wrdata loop.dat vv ii
.endc
.end
