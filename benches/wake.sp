dufay-thermo wake of the reference and sensor from power-down
* ------------------------------------------------------------------------------
* wake.sp    settling after EN rises, supply current with EN low
* ------------------------------------------------------------------------------

.include $ROOT/benches/sensor_core.inc

.param rsupply   = 10
.param rtrim     = 1k
.param ren       = 1k
.param vforce    = 0
.param window_us = 30
.param sleep_us  = 20

* Gear's method, as in ref_startup, because the trapezoidal rule rings on the
* PNP current of the cascoded reference.
.option method=gear

* ==============================================================================
* Supply and enable
* ==============================================================================
* The dc value of EN is high, so a plain op gives the conducting state. The
* transient starts from EN low, with vbe discharged. EN rises at 1 us and falls
* again after the wake window, and the supply current is averaged over the
* last half of the sleep that follows.

vsupply  vdd_src 0 {vdd}
rsupply  vdd_src vdd {rsupply}

ven      en_src 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd} {1u + window_us * 1u} {vdd}
+                              {1.001u + window_us * 1u} 0)
ren      en_src en {ren}

* timing constants for .control
vwindow  window_level 0 {window_us}
rwindow  window_level 0 1meg
vsleep   sleep_level 0 {sleep_us}
rsleep   sleep_level 0 1meg

* ==============================================================================
* Trim word 27
* ==============================================================================

rtrim0 vdd trim0 {rtrim}
rtrim1 vdd trim1 {rtrim}
rtrim2 0   trim2 {rtrim}
rtrim3 vdd trim3 {rtrim}
rtrim4 vdd trim4 {rtrim}
rtrim5 0   trim5 {rtrim}

* The PNP's current is read in vpnp, the sensor's ground return, because an
* extracted sensor renumbers its devices. It also carries the charging of the
* sensor's own capacitance to vss, a few hundred fF.
.control
save time v(vbe) i(vsupply) v(window_level) v(sleep_level) i(vpnp)

* conducting state with EN high
op
let ion = abs(i(vpnp))
let ion_ua = ion * 1e6
let vbe_on = v(vbe)
let conducting = ion gt 0.5e-6
let window = v(window_level) * 1e-6
let sleep = v(sleep_level) * 1e-6
set conducting_value = "$&conducting"
set ion_value = "$&ion"
set vbe_value = "$&vbe_on"
set window_value = "$&window"
set sleep_value = "$&sleep"
echo "ion_ua = $&ion_ua"
echo "vbe_on_v = $&vbe_on"

* EN low, rising at 1 us, falling after the window
let tstop = 1e-6 + window + sleep
tran 20n $&tstop 0 20n
let ion = $ion_value
let ion_ua = ion * 1e6
let vbe_on = $vbe_value
let conducting = $conducting_value
let window = $window_value
let sleep = $sleep_value
let ten = 1e-6
let tfall = ten + window
let tstop = tfall + sleep

* last point of the window outside either band
let ipnp = abs(i(vpnp))
let count = length(time)
let index = vector(count)
let awake = (time gt ten) * (time lt tfall)
let last_awake = vecmax(awake * index)
let current_out = abs(ipnp / ion - 1) gt 0.02
let vbe_out = abs(v(vbe) - vbe_on) gt 0.244e-3
let last_current = vecmax(awake * current_out * index)
let last_vbe = vecmax(awake * vbe_out * index)
let first_awake = last_awake - mean(awake) * count + 1
let current_us = (time[last_current + 1] - ten) * 1e6
if last_current lt first_awake
  let current_us = 0
end
let vbe_us = (time[last_vbe + 1] - ten) * 1e6
if last_vbe lt first_awake
  let vbe_us = 0
end

* supply current with EN low, over the last half of the sleep
let tfrom = tfall + sleep / 2
meas tran ivdd_low avg i(vsupply) from=$&tfrom to=$&tstop
let ipd_na = -ivdd_low * 1e9

if conducting eq 0
  echo "wake: the op found no conducting state, so there is no band to settle"
  echo "into, and wake_us below is the whole window after EN rises"
  let wake_us = window * 1e6
else
if last_current ge last_awake
  echo "wake: the PNP current never stayed within 2% of its conducting-state"
  echo "current $&ion_ua uA, so wake_us below is the whole window, a lower bound"
  let wake_us = window * 1e6
else
if last_vbe ge last_awake
  echo "wake: vbe never stayed within 0.244 mV of its conducting-state value,"
  echo "so wake_us below is the whole window, a lower bound"
  let wake_us = window * 1e6
else
  echo "current within 2% after $&current_us us, vbe within 0.244 mV after $&vbe_us us"
  let wake_us = current_us
  if vbe_us gt current_us
    let wake_us = vbe_us
  end
end
end
end
echo "wake_us = $&wake_us"
echo "ipd_na = $&ipd_na"
.endc
.end
