* bench: small deck for the model bench's include handling
.include ../ip/op2.spice
.include trim.inc
.param vin=0.005
vsupply vdd 0 {vdd}
.control
op
.endc
.end
