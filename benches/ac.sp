* ac: closed-loop response of OP1 at gain 20 into 10 pF, amplify phase
*------------------------------------------------------------------------------
* ac.sp  closed-loop bandwidth of the signal path
*------------------------------------------------------------------------------
.include ../ip/stayzero.inc

.param vin=0.005

* supply and shunt
vsupply    vdd   0 {vdd}
vshunt     shunt 0 dc {vin} ac 1
rsource    shunt inp 100
csource    inp   0 1p

* blocks as wired in stayzero, and the load
xbias ib1 ib2 vref vdd 0 bias
xdut  inp inp fb out out 0 adjin out2 out2 vref ib1 ib2 short2 null2 sense1 corr1
+ vdd 0 stayzero_blocks
cload out 0 10p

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
