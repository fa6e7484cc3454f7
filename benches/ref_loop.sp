dufay-thermo loop gain of the self-biased reference
* ------------------------------------------------------------------------------
* ref_loop.sp    beta-multiplier loop gain at its operating point
* ------------------------------------------------------------------------------

.include $ROOT/benches/sensor_fixture.inc

.param rsupply = 10
.param rtrim   = 1k
.param vforce  = 0
.param rbreak  = 1e12
.param vbreak  = 0
.param rhold   = 1e12

* ==============================================================================
* Supply and trim word 27
* ==============================================================================

vsupply  vdd_src 0 {vdd}
rsupply  vdd_src vdd {rsupply}

rtrim0 vdd trim0 {rtrim}
rtrim1 vdd trim1 {rtrim}
rtrim2 0   trim2 {rtrim}
rtrim3 vdd trim3 {rtrim}
rtrim4 vdd trim4 {rtrim}
rtrim5 0   trim5 {rtrim}

* ==============================================================================
* Loop break at pbias
* ==============================================================================
* Open (1e12 Ohm) for the operating point. For the sweeps it is 1 mOhm and
* holds pbias, the gate of the diode side, of every mirror and of the ncas
* feeder, 2 mV either side of its operating point. The source then takes the
* current that the NMOS side sinks from pbias less what the diode side gives,
* so its slope is gsink - gdiode. In a second sweep ngate is held too, which
* stops the return through xp2, the NMOS pair and the resistor, and the slope
* is -gdiode alone. The return ratio gsink/gdiode is below 1 for a stable
* operating point. The devices are not probed, because an extracted reference
* renumbers them. The cascode biases follow the held pbias, so their paths are
* inside the ratio.

vbreak   break_src 0 {vbreak}
rbreak   break_src pbias {rbreak}
vhold    hold_src 0 0
rhold    hold_src xreference.ngate {rhold}

.control
save v(pbias) v(xreference.ngate) i(vbreak)

* operating point, loop closed
op
let vop = v(pbias)
let vng = v(xreference.ngate)
let vop_v = vop
let vngate_v = vng
set vop_value = "$&vop"
set vng_value = "$&vng"
echo "vpbias_v = $&vop_v"
echo "vngate_v = $&vngate_v"
if vng lt 0.2
  echo "ref_loop: the operating point is not the conducting state"
  quit 1
end

* pbias held and stepped, ngate free
alterparam rbreak = 1m
reset
save v(pbias) i(vbreak)
let vlow = $vop_value - 2m
let vhigh = $vop_value + 2m
set vlow_value = "$&vlow"
set vhigh_value = "$&vhigh"
dc vbreak $vlow_value $vhigh_value 1m
let count = length(i(vbreak))
if count ne 5
  echo "ref_loop: expected 5 sweep points, got $&count"
  quit 1
end
let slope_free = (i(vbreak)[4] - i(vbreak)[0]) / (v(pbias)[4] - v(pbias)[0])
set slope_free_value = "$&slope_free"
destroy all

* ngate held at its operating point as well
alterparam rbreak = 1m
alterparam rhold = 1m
reset
alter vhold dc = $vng_value
save v(pbias) i(vbreak)
dc vbreak $vlow_value $vhigh_value 1m
let count = length(i(vbreak))
if count ne 5
  echo "ref_loop: expected 5 sweep points, got $&count"
  quit 1
end
let slope_held = (i(vbreak)[4] - i(vbreak)[0]) / (v(pbias)[4] - v(pbias)[0])
let loop_gain = 1 - $slope_free_value / slope_held
let gdiode_us = -slope_held * 1e6
echo "gdiode_us = $&gdiode_us"
echo "loop_gain = $&loop_gain"
.endc
.end
