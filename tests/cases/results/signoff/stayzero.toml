# Test configuration for tools/results.py
include = "signoff/stayzero.limits.toml"

[[spec]]
name    = "offset_stretch"
figure  = "system.offset_after_uv"
min     = -15
max     = 15
unit    = "uV"
about   = "Offset at tt, stretch goal"
stretch = true

[[spec]]
name   = "hold_load_step"
figure = "hold.offset_uv"
min    = -50
max    = 50
unit   = "uV"
about  = "Offset after a load step before corr1 opens"

[[spec]]
name   = "null1_sense"
figure = "loop_null1.dc_loop_sign"
min    = 1
about  = "Correct OP1 loop negative at DC"

[[spec]]
name    = "offset_before"
figure  = "system.offset_before_uv"
unit    = "uV"
about   = "Offset before nulling"
stretch = true

[[spec]]
name   = "seq_bench"
figure = "seq_bench.errors"
max    = 0
about  = "Sequencer bench errors"
