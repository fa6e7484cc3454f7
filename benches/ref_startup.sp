dufay-thermo reference start-up after a supply ramp
* ------------------------------------------------------------------------------
* ref_startup.sp    reference and sensor settling from 0 V
* ------------------------------------------------------------------------------

.include $ROOT/benches/sensor_fixture.inc

.param ramp_us = 1
.param window_us = 60
.param rsupply = 10
.param rtrim   = 1k
.param vforce  = 0

* ==============================================================================
* Supply ramp
* ==============================================================================
* The dc value is the final supply, so a plain op gives the conducting state
* while the transient starts from 0 V.

vsupply  vdd_src 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
rsupply  vdd_src vdd {rsupply}

* host logic rails for the trim pins, ramped with the supply
vhost    host_src 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})

* timing constants for .control
vramp    ramp_level 0 {ramp_us}
rramp    ramp_level 0 1meg
vwindow  window_level 0 {window_us}
rwindow  window_level 0 1meg

* The trapezoidal rule left a point-to-point ringing of 2.7% on the PNP current
* of the cascoded reference that never decayed, so the deck integrates with
* Gear's method.
.option method=gear

* ==============================================================================
* Trim word 27
* ==============================================================================

rtrim0 host_src trim0 {rtrim}
rtrim1 host_src trim1 {rtrim}
rtrim2 0        trim2 {rtrim}
rtrim3 host_src trim3 {rtrim}
rtrim4 host_src trim4 {rtrim}
rtrim5 0        trim5 {rtrim}

.control
save time v(vdd) i(vsupply) v(ramp_level) v(window_level) v(pcas) v(xreference.ngate) v(xreference.su)
* the PNP current in vpnp, the sensor's ground return
save i(vpnp)

* conducting state at the final supply
op
let ion = abs(i(vpnp))
let ion_ua = ion * 1e6
* The start-up leg's gate voltage stands for its current, because the
* extracted reference renumbers its devices and xsin cannot be probed there.
let startup_vgs_mv = v(xreference.su) * 1000
let ramp = v(ramp_level) * 1e-6
let window = v(window_level) * 1e-6
let tstop = ramp + window
let tstep = ramp / 2000
if tstep < 20e-9
  let tstep = 20e-9
end
let conducting = ion gt 0.5e-6
set conducting_value = "$&conducting"
set ion_value = "$&ion"
set ramp_value = "$&ramp"
set window_value = "$&window"
echo "ion_ua = $&ion_ua"
echo "startup_vgs_mv = $&startup_vgs_mv"

* ramp from 0 V
tran $&tstep $&tstop 0 $&tstep
let ion = $ion_value
let ion_ua = ion * 1e6
let conducting = $conducting_value
let ramp = $ramp_value
let window = $window_value
let tstop = ramp + window
let ipnp = abs(i(vpnp))
let count = length(time)
let index = vector(count)
let outside = abs(ipnp / ion - 1) gt 0.02
let last_out = vecmax(outside * index)

* supply current over the last 5 us
let tfrom = tstop - 5e-6
meas tran ivdd avg i(vsupply) from=$&tfrom to=$&tstop
let supply_ua = -ivdd * 1e6
echo "supply_ua = $&supply_ua"

if conducting eq 0
  echo "ref_startup: the op found no conducting state, so there is no band"
  echo "to settle into, and settle_us below is the whole window after the ramp"
  let settle_us = window * 1e6
else
if last_out gt count - 2
  echo "ref_startup: the PNP current never entered the 2% band around its"
  echo "conducting-state current $&ion_ua uA, so settle_us below is the whole"
  echo "window after the ramp, a lower bound"
  let settle_us = window * 1e6
else
  let t_in = time[last_out + 1]
  let settle_us = (t_in - ramp) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
end
end
echo "settle_us = $&settle_us"
.endc
.end
