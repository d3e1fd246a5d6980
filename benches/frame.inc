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

* first counting edge: reset released at 2 us, two clocks after the first
* rising edge past it
.param reset_release=2u
.param first_count=4.5u
