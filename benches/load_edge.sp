* load_edge: the whole circuit with the sequencer, a load edge and blank
*------------------------------------------------------------------------------
* load_edge.sp  offset after a load edge, with and without blank
*------------------------------------------------------------------------------
.include ../ip/stayzero.inc

* edge from vin to vin + vstep, starting at a count of a frame
.param vin=0.005 vstep=0.065
.param frame=4 count=13.9 ramp=10u
* blank high from the edge's start until settle after its end
.param blank=1 settle=3u
* measured windows and end of the run
.param anchor=0 rest=1 skip=0 intervals=2 stop_frame=7
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* Time of a count of a frame (frames from 1). The first counting edge is
* 4.5 us: reset is released at 2 us, and the sequencer starts two clocks
* after the first edge past it.
.func tcount(f, c) {4.5u + (32 * (f - 1) + c) * 1u}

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
rbusy   busy     0      100k

* The edge's lead is taken against busy rising (anchor 0) or corr1 opening
* (anchor 1), at count 14 or 24 of its frame.
.csparam run_stop={tcount(stop_frame, 20.1)}
.csparam lead_busy={(14 - count) * 1u}
.csparam lead_corr1={(24 - count) * 1u}
.csparam by_corr1={anchor}
.csparam window_settle={settle}
.csparam window_rest={rest}
.csparam window_skip={skip}
.csparam window_intervals={intervals}

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(xdut.fb) v(shunt) v(corr1) v(busy)
tran 5n $&run_stop
let verr = v(inp) - v(xdut.fb)
let vshunt = v(shunt)
let corr1 = v(corr1)
let busy = v(busy)
wrdata load_edge.dat verr vshunt corr1 busy
echo "period 1e-6" > window.txt
if by_corr1 > 0
  echo "lead_corr1 $&lead_corr1" >> window.txt
else
  echo "lead_busy $&lead_busy" >> window.txt
end
echo "settle $&window_settle" >> window.txt
echo "rest $&window_rest" >> window.txt
echo "skip $&window_skip" >> window.txt
echo "intervals $&window_intervals" >> window.txt
.endc
.end
