* loop_vref: loop gain of the vref buffer, loaded by both hold networks
*------------------------------------------------------------------------------
* loop_vref.sp  stability of the vref buffer
*------------------------------------------------------------------------------
.include ../ip/stayzero.inc

.param vin=0.005
.param closed=1

* supply and shunt
vsupply vdd 0 {vdd}
vshunt  shunt 0 {vin}
rsource shunt inp 100
csource inp 0 1p

* bias with its buffer drawn out, so that the loop can be broken at its output
xcore    bias_p bias_n cascode_n vdd 0 bias_core
xdivider tap vdd 0 vref_divider
xbuffer  tap vref buffer_out bias_p bias_n vdd 0 vref_buffer
xsinks   ib1 ib2 bias_n cascode_n 0 bias_sinks

* blocks as wired in stayzero, OP2's hold fed from its trim
xdut   inp inp fb out out 0 out2 out2 trim2 vref ib1 ib2 short2 null2 sense1 corr1 vdd 0
+      stayzero_blocks
cload  out 0 10p
vtrim2 trim2 0 0.4

* controls through 1 kohm, start in the null OP2 step for the trim
vshort2 short2_d 0 {vdd}
vnull2  null2_d  0 {vdd}
vsense1 sense1_d 0 0
vcorr1  corr1_d  0 0
rshort2 short2_d short2 1k
rnull2  null2_d  null2  1k
rsense1 sense1_d sense1 1k
rcorr1  corr1_d  corr1  1k

* loop break between the follower and everything that vref feeds
vinj vref buffer_out dc 0 ac 1
iinj 0 buffer_out dc 0 ac 0

* DC trim of OP2
.include trim_op2.inc

.control
set wr_singlescale
set wr_vecnames

* One hold closed onto vref as in service: 1 for the correct OP1 step, 2 for
* the null OP2 step.
op
set supply = "$&v(vdd)"
destroy
if @vclosed[dc] = 1
  alter vshort2 dc = 0
  alter vnull2 dc = 0
  alter vsense1 dc = $supply
  alter vcorr1 dc = $supply
end

save v(buffer_out) i(vinj)
ac dec 40 10 1g
let vv = v(buffer_out)
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1g
let ii = i(vinj)
let vv = {$voltage_run}.vv
wrdata loop.dat vv ii
.endc

* hold choice, read by the control block
vclosed closed 0 {closed}
.end
