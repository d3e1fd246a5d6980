* system: the whole circuit with the sequencer from power-up over five frames
*------------------------------------------------------------------------------
* system.sp  acquisition, offset before and after auto-zero, current, glitch
*------------------------------------------------------------------------------
.include ../ip/stayzero.inc
.include frame.inc

.param vin=0.005 vos1=0
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* supply ramp from zero through the source resistance
vsupply vsrc 0   pwl(0 0 {supply_ramp} {vdd})
rsupply vsrc vdd 10

* shunt
vshunt  shunt 0 {vin}
rsource shunt inp 100
csource inp 0 1p

* Device under test, the blocks of stayzero and its bias. OP1's start offset
* is a source in series with its non-inverting input, as in the hold bench,
* which stayzero ties to inp. vos1 > 0 starts OP1's input error negative.
vos1  op1_inp inp {vos1}
xbias ib1 ib2 vref vdd 0 bias
xdut  inp op1_inp fb out out 0 out2 out2 out2 vref ib1 ib2 short2 null2 sense1 corr1 vdd 0
+ stayzero_blocks
cload out 0 10p

* sequencer, blank held low
.include sequencer.inc
vblank blank_s 0 0
rload_busy  busy    0      100k
rload_ready ready   0      100k
rload_stale stale   0      100k

* Every node starts at zero, the holds discharged as in a chip. The run stops
* just after the fifth correct step closes, at count 19.5 of the fifth frame.
.csparam run_stop={first_count + (4 * frame_clocks + count_correct1 + 1) * clock_period}

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(fb) v(out) i(vsupply) v(ready) v(corr1)
tran 5n $&run_stop uic
let verr = v(inp) - v(fb)
let vout = v(out)
let isupply = i(vsupply)
let vready = v(ready)
let corr1 = v(corr1)
wrdata system.dat verr vout isupply vready corr1
echo "period 1e-6" > window.txt
.endc
.end
