* load_edge: the whole circuit with the sequencer, a load edge and blank
*------------------------------------------------------------------------------
* load_edge.sp  offset after a load edge, with and without blank
*------------------------------------------------------------------------------
.include ../ip/stayzero.inc
.include frame.inc

* edge from vin to vin + vstep, starting at a count of a frame; vstep = 0
* leaves the shunt flat and blank alone
.param vin=0.005 vstep=0.065
.param frame=4 count=13.9 ramp=10u
* blank high from the edge's start until settle after its end
.param blank=1 settle=3u
* measured windows
.param anchor=0 rest=1 skip=0 intervals=2
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* time of a count of a frame, frames from 1, while no frame is withheld
.func tcount(f, c) {first_count + (frame_clocks * (f - 1) + c) * clock_period}

* supply ramp from zero through the source resistance, and shunt
vsupply vsrc  0   pwl(0 0 {supply_ramp} {vdd})
rsupply vsrc  vdd 10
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
rload_ready ready   0      100k
rload_stale stale   0      100k

* Every node starts at zero, the holds discharged as in a chip.
* The edge's lead is taken against busy rising (anchor 0) or corr1 opening
* (anchor 1). The run stops as corr1 closes after the last opening that the
* measured windows need, counted from the edge's end, blank's fall or the
* first window's start, whichever is latest. run_limit only bounds a run whose
* sequencer has stopped.
.csparam stop_after={tcount(frame, count) + ramp + max(rest, blank) * settle + (rest + 0.1) * clock_period}
.csparam stop_openings={skip + intervals}
.csparam run_limit={tcount(frame, count) + ramp + settle + (skip + intervals + 3) * frame_clocks * clock_period}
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

* transient, halted at each closing and opening of corr1
let high = 0.9 * window_vdd
let low = 0.1 * window_vdd
let counted = 0
let reached = 0
let done = 0
stop when v(corr1) > $&high
tran 5n $&run_limit uic
while done = 0
  let before = reached
  let reached = time[length(time) - 1]
  if reached >= run_limit
    let done = 1
  end
  if reached <= before
    let done = 1
  end
  if counted >= stop_openings
    let done = 1
  end
  if done = 0
    delete all
    stop when v(corr1) < $&low
    resume
    if time[length(time) - 1] > stop_after
      let counted = counted + 1
    end
    delete all
    stop when v(corr1) > $&high
    resume
  end
end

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
