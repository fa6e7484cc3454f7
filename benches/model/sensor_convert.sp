model whole-circuit conversion of the sensor VBE
* ------------------------------------------------------------------------------
* sensor_convert.sp    the sensor conversion deck at a set temperature
* ------------------------------------------------------------------------------
* The temperature line follows the header, so it replaces the corner's. KLU
* converted the ff_hot frame at 70 C to the same code as the default solver in
* 68 s against 98 s.

.include @HEADER@
.include @NETLIST@
.temp @TEMP@
.option klu

.include $ROOT/benches/sensor_convert.sp

.end
