* startup: bias start-up from a 10 us supply ramp, loaded by the core and OP2
*------------------------------------------------------------------------------
* startup.sp  bias start-up from a supply ramp
*------------------------------------------------------------------------------
.include ../ip/stayzero.inc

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

* blocks as wired in stayzero, and the load
xdut  inp inp fb out out 0 out2 out2 out2 vref ia1 ia2 short2 null2 sense1 corr1 vddop 0
+ stayzero_blocks
cload out 0 10p

* Both holds stay open through 1 kohm, as the sequencer keeps them in reset
* while the supply comes up. OP2's inputs are shorted, as in the first step
* after reset.
vcorr1  corr1_d  0 0
vnull2  null2_d  0 0
vsense1 sense1_d 0 0
vshort2 short2_d 0 pwl(0 0 10u {vdd})
rcorr1  corr1_d  corr1  1k
rnull2  null2_d  null2  1k
rsense1 sense1_d sense1 1k
rshort2 short2_d short2 1k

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
