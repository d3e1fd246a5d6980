* bench: small deck that includes the top level
.include ../ip/stayzero.inc
.param vin=0.005
vsupply vdd 0 {vdd}
.control
op
.endc
.end
