* gain
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.temp 125
.param vdd=1.9
.include /work/main/ip/bias.spice
.include /work/main/ip/op1.spice
.include /work/main/ip/hold.spice
.include /work/main/ip/az_core.spice
.include /work/main/ip/fbnet.spice
.include /work/main/ip/op2.spice
.param vin=0.005
vsupply vdd 0 {vdd}
vshunt shunt 0 {vin}
rsource shunt inp 100
xbias ib1 ib2 vref vdd 0 bias
xcore inp fb out adjin vref corr1 ib1 vdd 0 az_core
xfb out fb 0 0 fbnet
cload out 0 10p
xop2 inp inp out2 vref vref ib2 vdd 0 op2
vadjin adjin 0 0.4
vcorr1 corr1 0 {vdd}
.include /work/main/benches/trim_op1.inc
.control
dc vshunt 0.004 0.006 0.001
let e = v(inp)-v(fb)
print v(out) e v(xcore.xop1.first)
print i(vsupply)
.endc
.end