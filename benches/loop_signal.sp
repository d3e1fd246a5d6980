* loop_signal: loop gain of OP1 at gain 20 into 10 pF, amplify phase
*------------------------------------------------------------------------------
* loop_signal.sp  stability of the signal loop
*------------------------------------------------------------------------------
* The loop is broken at OP1's output with Middlebrook's double injection: a
* series source vinj between the output and its load, and a shunt source iinj
* into the output, excited one at a time. The two ratios give the loop gain
* with the real load on both sides and the DC loop closed.
.include ../ip/stayzero.inc

.param vin=0.005

* supply and shunt
vsupply    vdd   0 {vdd}
vshunt     shunt 0 {vin}
rsource    shunt inp 100
csource    inp   0 1p

* blocks as wired in stayzero, and the load
xbias ib1 ib2 vref vdd 0 bias
xdut  inp inp fb drive out 0 adjin out2 out2 vref ib1 ib2 short2 null2 sense1 corr1
+ vdd 0 stayzero_blocks
cload out 0 10p

* loop break
vinj out drive dc 0 ac 1
iinj 0 drive dc 0 ac 0

* OP2 rests in its null step with its inputs shorted, which gives its hold
* a DC path. It takes its bias as in stayzero and drives nothing else.
vshort2 short2_d 0 {vdd}
vnull2  null2_d  0 {vdd}
vsense1 sense1_d 0 0
rshort2 short2_d short2 1k
rnull2  null2_d  null2  1k
rsense1 sense1_d sense1 1k

* The correction hold is closed onto the trim source below, because an open
* switch leaves the adjust nodes no DC path.
vadjin  adjin   0 0.4
vcorr1  corr1_d 0 {vdd}
rcorr1  corr1_d corr1 1k

* DC trim
.include trim_op1.inc

.control
set wr_singlescale
set wr_vecnames

* voltage then current injection
save v(drive) i(vinj)
ac dec 40 10 1g
let vv = v(drive)
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1g
let ii = i(vinj)
let vv = {$voltage_run}.vv
wrdata loop.dat vv ii

.endc
.end
