* system: the whole circuit with the sequencer in d_cosim over four frames
*------------------------------------------------------------------------------
* system.sp  offset before and after auto-zero, supply current, glitch
*------------------------------------------------------------------------------
.include ../ip/stayzero.inc

.param vin=0.005
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* supply and shunt
vsupply vdd 0 {vdd}
vshunt  shunt 0 {vin}
rsource shunt inp 100
csource inp 0 1p

* device under test, loaded by the next stage
xdut inp 0 out short2 null2 sense1 corr1 vdd 0 stayzero
cload out 0 10p

* sequencer, blank held low
.include sequencer.inc
vblank blank_s 0 0
rload_busy  busy    0      100k
rload_ready ready   0      100k
rload_stale stale   0      100k

* The first counting edge is 4.5 us, two clocks after the first edge past
* reset, so the fifth correct step closes at 152 us.
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(xdut.fb) v(out) i(vsupply) v(ready) v(corr1)
tran 5n 152.6u
let verr = v(inp) - v(xdut.fb)
let vout = v(out)
let isupply = i(vsupply)
let vready = v(ready)
let corr1 = v(corr1)
wrdata system.dat verr vout isupply vready corr1
echo "period 1e-6" > window.txt
.endc
.end
