model comparator input-referred noise estimate
* ------------------------------------------------------------------------------
* comp_noise.sp    the comparator noise deck at the corner
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.include $ROOT/benches/comp_noise.sp

.end
