* loop_signal: loop gain of OP1 at gain 20 into 10 pF, amplify phase
*------------------------------------------------------------------------------
* loop_signal.sp  stability of the signal loop
*------------------------------------------------------------------------------
* The loop is broken at OP1's output with Middlebrook's double injection: a
* series source vinj between the output and its load, and a shunt source iinj
* into the output, excited one at a time. The two ratios give the loop gain
* with the real load on both sides and the DC loop closed.
.include ../ip/bias.spice
.include ../ip/op1.spice
.include ../ip/hold.spice
.include ../ip/az_core.spice
.include ../ip/fbnet.spice
.include ../ip/op2.spice

.param vin=0.005

* supply and shunt
vsupply    vdd   0 {vdd}
vshunt     shunt 0 {vin}
rsource    shunt inp 100
csource    inp   0 1p

* core, divider and load
xbias ib1 ib2 vref vdd 0 bias
xcore inp fb drive adjin vref corr1 ib1 vdd 0 az_core
xfb   out fb 0 0 fbnet
cload out 0 10p

* loop break
vinj out drive dc 0 ac 1
iinj 0 drive dc 0 ac 0

* OP2 takes its bias as in stayzero and is not used otherwise
xop2  inp inp out2 vref vref ib2 vdd 0 op2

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
