* startup: bias start-up from a 10 us supply ramp, loaded by the core and OP2
*------------------------------------------------------------------------------
* startup.sp  bias start-up from a supply ramp
*------------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/op1.spice
.include ../ip/hold.spice
.include ../ip/az_core.spice
.include ../ip/fbnet.spice
.include ../ip/op2.spice

.param vin=0.005

* supply ramp through the source resistance
vsup  vsrc 0    pwl(0 0 10u {vdd})
rsup  vsrc vdd  10

* shunt
vshunt  shunt 0 {vin}
rsource shunt inp 100
csource inp   0 1p

* device under test
xbias ib1 ib2 vref vdd 0 bias

* The loads sit on a supply of their own, so that the bias block's current
* can be told apart, and take their sinks through ammeters.
vsupop vdd vddop 0
vm1    ia1 ib1   0
vm2    ia2 ib2   0

* core, divider and load, wired as in stayzero
xcore inp fb out out2 vref corr1 ia1 vddop 0 az_core
xfb   out fb 0 0 fbnet
cload out 0 10p

* OP2 and its hold
xop2   inp inp out2 hold2p hold2n ia2 vddop 0 op2
xhold2 out2 vref null2 hold2p hold2n vddop 0 hold

* estimated wire loads as in stayzero
cw_fb     fb     0 20f
cw_out2   out2   0 30f
cw_vref   vref   0 40f
cw_ib1    ia1    0 15f
cw_ib2    ia2    0 15f
cw_hold2p hold2p 0 8f
cw_hold2n hold2n 0 8f

* Both holds stay open through 1 kohm, as the sequencer keeps them in reset
* while the supply comes up.
vcorr1 corr1_d 0 0
vnull2 null2_d 0 0
rcorr1 corr1_d corr1 1k
rnull2 null2_d null2 1k

* Gear integration, because after a fast supply edge the trapezoidal rule lets
* the currents of the kit's devices drift at fixed bias.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 20n uic
let i1 = i(vm1)
let i2 = i(vm2)
let idd = -i(vsup) - i(vsupop)
let vref = v(vref)
wrdata startup.dat i1 i2 idd vref
.endc

.end
