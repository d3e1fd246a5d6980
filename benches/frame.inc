* frame.inc  frame timing of the sequencer
*
* tools/frame.py reads these lines for tools/measure.py and the model, so
* each stays one .param with plain numbers and SPICE suffixes.

* clock period and frame length in clocks
.param clock_period=1u
.param frame_clocks=32

* counts at which the steps after the first start
.param count_null2=5
.param count_store2=10
.param count_sense1=14
.param count_correct1=19
.param count_store1=24
.param count_repeat=28

* age in clocks past which the last correction is stale
.param stale_clocks=64

* Supply ramp from zero, and reset released at the bias's start-up limit, so
* that OP1 has reached its output before the first frame at every corner. The
* first counting edge is two clocks after the first rising edge past it.
.param supply_ramp=10u
.param reset_release=20u
.param first_count=22.5u
