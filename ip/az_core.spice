*------------------------------------------------------------------------------
* az_core.spice  OP1 with its adjust hold network
*------------------------------------------------------------------------------
.subckt az_core inp inn out adjin vref corr1 ibias vdd vss

* main amplifier
xop1  inp inn out holdp holdn ibias vdd vss op1

* correction hold, p side from adjin and n side from vref
xhold adjin vref corr1 holdp holdn vdd vss hold

* Wire loads come from the extraction of layout/az_core.tcl: LVS refuses
* ideal elements, so the schematic carries none.

.ends az_core
