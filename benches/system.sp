* system: the whole circuit with the sequencer in d_cosim over four frames
*------------------------------------------------------------------------------
* system.sp  offset before and after auto-zero, supply current, glitch
*------------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/op1.spice
.include ../ip/hold.spice
.include ../ip/az_core.spice
.include ../ip/fbnet.spice
.include ../ip/insw.spice
.include ../ip/op2.spice
.include ../ip/stayzero.spice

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

* 1 MHz clock with rising edges on the half microsecond, reset released at
* 2 us, blank held low through the load driver's 1 kohm
vclk   clk     0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrstn  rst_n   0 pwl(0 0 2u 0 2.001u {vdd})
vblank blank_s 0 0
rblank blank_s blank 1k
cblank blank   0 5f

* sequencer
aseq_in  [blank rst_n clk] [blank_d rst_n_d clk_d] seq_in
aseq     [blank_d rst_n_d clk_d] [busy_d ready_d corr1_d sense1_d null2_d short2_d] seq
aseq_out [short2_d null2_d sense1_d corr1_d ready_d busy_d] [short2_o null2_o sense1_o corr1_o ready busy] seq_out
.model seq_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model seq     d_cosim simulation="$ROOT/build/cosim/az_sequencer_cosim.so"
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* switch controls through 1 kohm
rshort2 short2_o short2 1k
rnull2  null2_o  null2  1k
rsense1 sense1_o sense1 1k
rcorr1  corr1_o  corr1  1k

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
