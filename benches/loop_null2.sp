loop_null2 : loop gain of the null OP2 step
*------------------------------------------------------------------------------
* loop_null2.sp  loop gain of the null OP2 step
*------------------------------------------------------------------------------

.include ../ip/stayzero.inc

.param vin=0.005

*------------------------------------------------------------------------------
* Supply, bias and references
*------------------------------------------------------------------------------

vdd       vdd      0        {vdd}
xbias     ib1 ib2 vref vdd 0 bias

* shunt through 100 ohm and 1 pF
vshunt    shunt    0        {vin}
rshunt    shunt    inp      100
cshunt    inp      0        1p

* The sequencer holds these levels for the whole null OP2 step, so they are
* static here and pass through the 1 kohm source resistance only.
vshort2   short2s  0        {vdd}
rshort2   short2s  short2   1k
vsense1   sense1s  0        0
rsense1   sense1s  sense1   1k
vnull2    null2s   0        {vdd}
rnull2    null2s   null2    1k
vcorr1    corr1s   0        0
rcorr1    corr1s   corr1    1k

*------------------------------------------------------------------------------
* Null OP2 step
*------------------------------------------------------------------------------

* The signal path runs on, and its open hold loads out2.
xdut      inp inp fb out out 0 out2 out2 holdin vref ib1 ib2 short2 null2 sense1
+         corr1 vdd 0 stayzero_blocks
cload     out      0        10p

* Middlebrook's method: the loop is broken at the op2 output by a series
* voltage probe and a shunt current probe, excited one at a time, so both
* loading directions are kept and the DC path stays closed. tools/measure.py
* turns loop.dat into pm_deg, ugf_khz and dc_loop_sign.
vinj      holdin   out2     dc 0 ac 1
iinj      0        out2     dc 0 ac 0

*------------------------------------------------------------------------------
* Loop gain
*------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(out2) i(vinj)

ac dec 40 1 100meg
let vv = v(out2)
set voltage_run = $curplot

alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 100meg
let ii = i(vinj)
let vv = {$voltage_run}.vv
wrdata loop.dat vv ii
.endc

.end
