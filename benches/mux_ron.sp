mux_ron input mux on-resistance over each path's input range
* ------------------------------------------------------------------------------
* mux_ron.sp    incremental on-resistance from each input to vin
* ------------------------------------------------------------------------------

.param rsensor = 20k
.param rforce  = 1k

* ==============================================================================
* Sources and load
* ==============================================================================
* The sensor drives vbe through the PNP's own incremental resistance, kT/q
* over the 1.15 uA of trim word 0 at the slow corner and 0 C, and the tester
* drives vforce through the pad's 1 kOhm. Both lie outside the measured resistance. The DAC's sampling
* capacitance (11.5 pF of MIM) loads vin.

vdd      vdd 0 {vdd}
vtm      tm_src 0 0
rtm      tm_src tm 1k
vsensor  sensor_src 0 0.6
rsensor  sensor_src vbe {rsensor}
vforce   force_src 0 0
rforce   force_src vforce {rforce}
vvref    vref_level 0 {vref}
rvref    vref_level 0 1meg

xdut     vdd 0 tm vbe vforce vin input_mux

xcdac1   vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xcdac2   vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xcdac3   vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xcdac4   vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xcdac5   vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xcdac6   vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xcdac7   vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xcdac8   vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24

* test current into vin, zero at the operating point
itest    0 vin dc 0

* ==============================================================================
* Measurements
* ==============================================================================
* The transfer function from itest to v(vin) - v(input) is the incremental
* resistance of the path that is on, at the operating point of each input
* level. The other path's input sits at its idle level.

.control
op
let supply = v(vdd)
let reference = v(vref_level)
set supply_value = "$&supply"
set reference_value = "$&reference"

* sensor path, tm low, vbe from 0.4 to 0.8 V
set worst = 0
set worst_level = 0
foreach level 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800
  alter vsensor dc = $level
  tf v(vin, vbe) itest
  let ron = abs(transfer_function)
  let largest = $worst
  if ron gt largest
    set worst = "$&ron"
    set worst_level = $level
  end
end
echo "ron_sensor_max_ohm = $worst"
echo "ron_sensor_at_v = $worst_level"
set sensor_worst = $worst

* force path, tm high, vforce from 0.25 to 0.75 of vref; vbe idles mid-range
alter vsensor dc = 0.6
alter vtm dc = $supply_value
set worst = 0
set worst_level = 0
foreach fraction 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750
  let level = $fraction * $reference_value
  set level_value = "$&level"
  alter vforce dc = $level_value
  tf v(vin, vforce) itest
  let ron = abs(transfer_function)
  let largest = $worst
  if ron gt largest
    set worst = "$&ron"
    set worst_level = $level_value
  end
end
echo "ron_force_max_ohm = $worst"
echo "ron_force_at_v = $worst_level"

let sensor_ron = $sensor_worst
let force_ron = $worst
let ron_max = sensor_ron
if force_ron gt sensor_ron
  let ron_max = force_ron
end
echo "ron_max_ohm = $&ron_max"
.endc
.end
