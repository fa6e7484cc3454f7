model whole-circuit conversion of the sensor VBE
* ------------------------------------------------------------------------------
* sensor_convert.sp    the sensor conversion deck at a set temperature
* ------------------------------------------------------------------------------
* The temperature line follows the header, so it replaces the corner's.

.include @HEADER@
.include @NETLIST@
.temp @TEMP@

.include $ROOT/benches/sensor_convert.sp

.end
