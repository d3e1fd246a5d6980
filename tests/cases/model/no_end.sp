* bench: deck without an end line
.include ../ip/op2.spice
vsupply vdd 0 {vdd}
.control
op
.endc
