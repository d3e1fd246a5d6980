* sequencer.inc  sequencer in d_cosim driving stayzero's switch controls

* 1 MHz clock with rising edges on the half period, reset released at
* reset_release, so counting starts at first_count
.include frame.inc
vclk   clk     0 pulse(0 {vdd} {clock_period / 2} 1n 1n {clock_period / 2 - 1n} {clock_period})
vrstn  rst_n   0 pwl(0 0 {reset_release} 0 {reset_release + 1n} {vdd})

* blank from the deck's source blank_s, through the load driver's 1 kohm
rblank blank_s blank 1k
cblank blank   0 5f

* sequencer
aseq_in  [blank rst_n clk] [blank_d rst_n_d clk_d] seq_in
aseq     [blank_d rst_n_d clk_d] [stale_d busy_d ready_d corr1_d sense1_d null2_d short2_d] seq
aseq_out [short2_d null2_d sense1_d corr1_d ready_d busy_d stale_d]
+        [short2_o null2_o sense1_o corr1_o ready busy stale_o] seq_out
.model seq_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model seq     d_cosim simulation="$ROOT/build/cosim/az_sequencer_cosim.so"
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* switch controls through 1 kohm
rshort2 short2_o short2 1k
rnull2  null2_o  null2  1k
rsense1 sense1_o sense1 1k
rcorr1  corr1_o  corr1  1k

* stale through 1 kohm to the load driver
rstale  stale_o  stale  1k
