* loop_null1: loop gain of the correct OP1 step, broken at OP2's output
*------------------------------------------------------------------------------
* loop_null1.sp  stability of the OP1 nulling loop
*------------------------------------------------------------------------------
.include ../ip/stayzero.inc

.param vin=0.005

* supply and shunt
vsupply vdd 0 {vdd}
vshunt  shunt 0 {vin}
rsource shunt inp 100
csource inp 0 1p

* blocks as wired in stayzero, OP2's hold fed from its trim
xbias ib1 ib2 vref vdd 0 bias
xdut  inp inp fb out out 0 adjin out2 trim2 vref ib1 ib2 short2 null2 sense1 corr1 vdd 0
+ stayzero_blocks
cload out 0 10p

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
