* noise: input-referred noise of OP1 at gain 20 into 10 pF, amplify phase
*------------------------------------------------------------------------------
* noise.sp  input noise density of the signal path
*------------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/op1.spice
.include ../ip/hold.spice
.include ../ip/az_core.spice
.include ../ip/fbnet.spice
.include ../ip/op2.spice

.param vin=0.005

* KLU gives wrong .noise results, so the Sparse solver is used
.options sparse

* supply and shunt
vsupply    vdd   0 {vdd}
vshunt     shunt 0 dc {vin} ac 1
rsource    shunt inp 100
csource    inp   0 1p

* core, divider and load
xbias ib1 ib2 vref vdd 0 bias
xcore inp fb out adjin vref corr1 ib1 vdd 0 az_core
xfb   out fb 0 0 fbnet
cload out 0 10p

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

* input-referred density
noise v(out) vshunt dec 10 10 10meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
