* load_edge: the whole circuit with the sequencer, a load edge and blank
*------------------------------------------------------------------------------
* load_edge.sp  offset after a load edge, with and without blank
*------------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/op1.spice
.include ../ip/hold.spice
.include ../ip/az_core.spice
.include ../ip/fbnet.spice
.include ../ip/insw.spice
.include ../ip/op2.spice
.include ../ip/stayzero.spice
.include frame.inc

* edge from vin to vin + vstep, starting at a count of a frame; vstep = 0
* leaves the shunt flat and blank alone
.param vin=0.005 vstep=0.065
.param frame=4 count=13.9 ramp=10u
* blank high from the edge's start until settle after its end
.param blank=1 settle=3u
* measured windows and the least end of the run
.param anchor=0 rest=1 skip=0 intervals=2 stop_frame=7
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* time of a count of a frame, frames from 1, while no frame is withheld
.func tcount(f, c) {first_count + (frame_clocks * (f - 1) + c) * clock_period}

* supply and shunt
vsupply vdd   0 {vdd}
vshunt  shunt 0 pwl(0 {vin} {tcount(frame, count)} {vin} {tcount(frame, count) + ramp} {vin + vstep})
rsource shunt inp 100
csource inp   0 1p

* device under test, loaded by the next stage
xdut  inp 0 out short2 null2 sense1 corr1 vdd 0 stayzero
cload out 0 10p

* sequencer, blank high from the edge's start until settle after its end
.include sequencer.inc
vblank blank_s 0 pwl(0 0 {tcount(frame, count)} 0 {tcount(frame, count) + 1n} {blank * vdd}
+                    {tcount(frame, count) + ramp + settle} {blank * vdd}
+                    {tcount(frame, count) + ramp + settle + 1n} 0)
rload_busy  busy    0      100k
rload_stale stale   0      100k

* The edge's lead is taken against busy rising (anchor 0) or corr1 opening
* (anchor 1). A withheld frame restarts earlier than the next frame would
* start, so stop_frame ends the run late enough unless blank is held longer
* than a frame; then the run goes on for two frames after blank falls.
* tools/measure.py takes every window from the simulated edges.
.csparam run_stop={max(tcount(stop_frame, 20.1), tcount(frame, count) + ramp + settle + 2 * frame_clocks * clock_period)}
.csparam window_period={clock_period}
.csparam lead_busy={(count_sense1 - count) * clock_period}
.csparam lead_corr1={(count_store1 - count) * clock_period}
.csparam by_corr1={anchor}
.csparam window_settle={settle}
.csparam window_rest={rest}
.csparam window_skip={skip}
.csparam window_intervals={intervals}
.csparam window_vdd={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(xdut.fb) v(shunt) v(corr1) v(null2) v(busy) v(stale) v(blank)
tran 5n $&run_stop
let verr = v(inp) - v(xdut.fb)
let vshunt = v(shunt)
let corr1 = v(corr1)
let null2 = v(null2)
let busy = v(busy)
let stale = v(stale)
let vblank = v(blank)
wrdata load_edge.dat verr vshunt corr1 null2 busy stale vblank
echo "period $&window_period" > window.txt
if by_corr1 > 0
  echo "lead_corr1 $&lead_corr1" >> window.txt
else
  echo "lead_busy $&lead_busy" >> window.txt
end
echo "settle $&window_settle" >> window.txt
echo "rest $&window_rest" >> window.txt
echo "skip $&window_skip" >> window.txt
echo "intervals $&window_intervals" >> window.txt
echo "vdd $&window_vdd" >> window.txt
.endc
.end
