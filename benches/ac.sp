* ac: closed-loop response of OP1 at gain 20 into 10 pF, amplify phase
*------------------------------------------------------------------------------
* ac.sp  closed-loop bandwidth of the signal path
*------------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/op1.spice
.include ../ip/hold.spice
.include ../ip/az_core.spice
.include ../ip/fbnet.spice
.include ../ip/op2.spice

.param vin=0.005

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

op
let residual_uv = (v(inp) - v(fb)) * 1e6
echo "trim_residual_uv = $&residual_uv"
echo "out_v = $&v(out)"
destroy

* closed-loop response
save v(out)
ac dec 40 10 100meg
wrdata ac.dat v(out)
.endc
.end
