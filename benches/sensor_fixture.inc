* ------------------------------------------------------------------------------
* sensor_fixture.inc    reference and sensor enabled, converter's load
* ------------------------------------------------------------------------------
* The deck supplies vdd, drives the trim pins and sets vforce, the level of the
* idle force pad.

.include $ROOT/benches/sensor_core.inc

* ==============================================================================
* Enable
* ==============================================================================
* EN is tied to the supply through the pin driver's resistance, so it ramps
* with vdd.

ren vdd en 1k
