# Test configuration for tools/results.py: the drawn core

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name      = "core_offset"
figure    = "hold.offset_uv"
min       = -50
max       = 50
unit      = "uV"
about     = "Offset of the drawn core, 3 sigma"
