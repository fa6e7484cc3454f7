model comparator input-referred noise estimate
* ------------------------------------------------------------------------------
* comp_noise.sp    the comparator noise deck at one temperature
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* replaces the corner's temperature, and holds through every reset
.temp @TEMP@

.include $ROOT/benches/comp_noise.sp

.end
