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

* supply ramp from zero, reset released once the supply is up, and the first
* counting edge two clocks after the first rising edge past the release
.param supply_ramp=10u
.param reset_release=12u
.param first_count=14.5u
