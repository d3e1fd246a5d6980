*------------------------------------------------------------------------------
* stayzero.inc  every block of stayzero, for the benches
*------------------------------------------------------------------------------
.include bias.spice
.include op1.spice
.include hold.spice
.include az_core.spice
.include fbnet.spice
.include insw.spice
.include op2.spice
.include stayzero.spice
