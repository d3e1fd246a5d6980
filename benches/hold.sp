* hold: correct-and-hold of the whole analog circuit, controls from the bench
*------------------------------------------------------------------------------
* hold.sp  residual offset and drift over one hold interval
*------------------------------------------------------------------------------
.include ../ip/stayzero.inc

.param vin=0.005
.param vstep=0 tstep=46.5u
.param vos1=0 dvt_op2=0
.param rail=0
.param delay=0
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* supply and shunt, with an optional load step at tstep
vsupply vdd 0 {vdd}
vshunt  shunt 0 dc {vin+vstep} pwl(0 {vin} {tstep} {vin} {tstep+1n} {vin+vstep})
rsource shunt inp 100
csource inp 0 1p

*------------------------------------------------------------------------------
* Device under test, wired as in stayzero
*------------------------------------------------------------------------------

* The offset case of OP1 is a source in series with its non-inverting input,
* because the extracted core's devices are renumbered and cannot be altered by
* name. OP2 and the input selector still see the shunt node itself.
vos1 core_inp inp {vos1}

xbias ib1 ib2 vref vdd 0 bias
xdut  inp core_inp fb out out 0 out2 out2 out2 vref ib1 ib2 short2 null2 sense1 corr1 vdd 0
+ stayzero_blocks
cload out 0 10p

* For the rail cases OP2's output is pulled towards one rail over the measured
* hold interval, harder than its 12 uA output stage can resist.
iforce 0 out2 pwl(0 0 47.1u 0 47.2u {rail*40u} 74u {rail*40u} 74.1u 0)

* Probe of the adjust ratio k1. It ties out2, and so adjin, to vprobe only in
* the DC sweep after the transient, and draws under 2 pA until then.
rprobe out2 probe 1e12
vprobe probe 0 0.4

*------------------------------------------------------------------------------
* Controls
*------------------------------------------------------------------------------

* Controls start in the null OP2 step, so the operating point is OP2's DC trim.
* OP1's hold has no DC path there, so one real correct step trims it before
* the measured frame, which also starts null OP2 from OP1's hold level.
* The transient starts from each waveform's value at time zero. The DC values
* of vshunt and vcorr1 serve only the k1 sweep, with the shunt after the edge
* and corr1 closed.
vshort2 short2_d 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 19.5u 0 19.501u {vdd} 37u {vdd} 37.001u 0
+                      51.5u 0 51.501u {vdd} 69u {vdd} 69.001u 0)
vnull2  null2_d  0 pwl(0 {vdd} 1u {vdd} 1.001u 0 28.5u 0 28.501u {vdd} 33u {vdd} 33.001u 0
+                      60.5u 0 60.501u {vdd} 65u {vdd} 65.001u 0)
vsense1 sense1_d 0 pwl(0 0 5.5u 0 5.501u {vdd} 19u {vdd} 19.001u 0 37.5u 0 37.501u {vdd}
+                      51u {vdd} 51.001u 0 69.5u 0 69.501u {vdd})
vcorr1  corr1_d  0 dc {vdd} pwl(0 0 10.5u 0 10.501u {vdd} 15u {vdd} 15.001u 0 42.5u 0 42.501u {vdd}
+                      47u {vdd} 47.001u 0)
rshort2 short2_d short2 1k
rnull2  null2_d  null2  1k
rsense1 sense1_d sense1 1k
rcorr1  corr1_d  corr1  1k

* measured window, from delay after the last corr1 opening to the end
.csparam window_delay={delay}
.csparam edge_time={tstep}
.csparam edge_step={vstep}

.control
set wr_singlescale
set wr_vecnames

* The OP2 case reaches its device through alter, because .param cannot set an
* instance parameter inside the kit's subcircuits. The shift is added to the
* device's own delvto, which already holds its corner and mismatch.
let shift2 = @vdvt2[dc]
if shift2 <> 0
  let shifted2 = @m.xdut.xop2.xinp.msky130_fd_pr__pfet_01v8[delvto] + shift2
  alter @m.xdut.xop2.xinp.msky130_fd_pr__pfet_01v8[delvto] = $&shifted2
end

save v(inp) v(fb) v(corr1) v(xdut.xcore.holdp) v(xdut.xcore.holdn)
tran 5n 74.2u
let verr = v(inp) - v(fb)
let corr1 = v(corr1)
let vhold = v(xdut.xcore.holdp) - v(xdut.xcore.holdn)
wrdata hold.dat verr corr1 vhold
echo "delay $&window_delay" > window.txt
echo "period 1e-6" >> window.txt

* k1 around the hold level at the end of a run with an edge
if edge_step <> 0
  echo "edge $&edge_time" >> window.txt
  let last = length(vhold) - 1
  let low = v(xdut.xcore.holdp)[last] - 5m
  let high = v(xdut.xcore.holdp)[last] + 5m
  set low = "$&low"
  set high = "$&high"
  destroy all
  alter rprobe = 1
  dc vprobe $low $high 5m
  let vhold = v(xdut.xcore.holdp) - v(xdut.xcore.holdn)
  let verr = v(inp) - v(fb)
  wrdata k1.dat vhold verr
end
.endc

* OP2 threshold shift, read by the control block
vdvt2 dvt2 0 {dvt_op2}
.end
