dufay-thermo trim range of the PNP bias current
* ------------------------------------------------------------------------------
* trim_range.sp    reference and sensor over all 64 trim words
* ------------------------------------------------------------------------------

.include $ROOT/benches/sensor_fixture.inc

.param rsupply = 10
.param rtrim   = 1k
.param vforce  = 0.5

* ==============================================================================
* Supply
* ==============================================================================

vsupply  vdd_src 0 {vdd}
rsupply  vdd_src vdd {rsupply}

* ==============================================================================
* Trim word from the host
* ==============================================================================
* The swept word is split into pin levels, each behind the pin driver's
* resistance.

vword word 0 0
rword word 0 1meg
btrim0 trim0_src 0 v = {vdd} * (floor(v(word) / 1 + 0.25) - 2 * floor(v(word) / 2 + 0.125))
btrim1 trim1_src 0 v = {vdd} * (floor(v(word) / 2 + 0.125) - 2 * floor(v(word) / 4 + 0.0625))
btrim2 trim2_src 0 v = {vdd} * (floor(v(word) / 4 + 0.0625) - 2 * floor(v(word) / 8 + 0.03125))
btrim3 trim3_src 0 v = {vdd} * (floor(v(word) / 8 + 0.03125) - 2 * floor(v(word) / 16 + 0.015625))
btrim4 trim4_src 0 v = {vdd} * (floor(v(word) / 16 + 0.015625) - 2 * floor(v(word) / 32 + 0.0078125))
btrim5 trim5_src 0 v = {vdd} * (floor(v(word) / 32 + 0.0078125) - 2 * floor(v(word) / 64 + 0.00390625))
rtrim0 trim0_src trim0 {rtrim}
rtrim1 trim1_src trim1 {rtrim}
rtrim2 trim2_src trim2 {rtrim}
rtrim3 trim3_src trim3 {rtrim}
rtrim4 trim4_src trim4 {rtrim}
rtrim5 trim5_src trim5 {rtrim}

* The PNP's current is read in vpnp, the sensor's ground return, because an
* extracted sensor renumbers its devices and has no xpnp to probe.
.control
save v(vbe) i(vpnp)
dc vword 0 63 1

* PNP current and ratios to word 27
let ipnp = abs(i(vpnp))
let count = length(ipnp)
if count ne 64
  echo "trim_range: expected 64 words, got $&count"
  quit 1
end
let i27 = ipnp[27]
let ratio = ipnp / i27
let ratio_min = ratio[0]
let ratio_max = ratio[63]
let step = abs(ipnp[1,63] - ipnp[0,62]) / i27 * 100
let step_max_pct = vecmax(step)
let smallest_na = vecmin(ipnp[1,63] - ipnp[0,62]) * 1e9
let vbe0 = v(vbe)[0]
let vbe27 = v(vbe)[27]
let vbe63 = v(vbe)[63]
let i27_ua = i27 * 1e6
let word_worst = 0
let index = 0
while index < 63
  if step[index] eq step_max_pct
    let word_worst = index
  end
  let index = index + 1
end

echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "step_max_pct = $&step_max_pct"
echo "vbe0 = $&vbe0"
echo "vbe27 = $&vbe27"
echo "vbe63 = $&vbe63"
echo "i27_ua = $&i27_ua"
echo "largest step from word $&word_worst, smallest step $&smallest_na nA"

* current ratio and VBE of every word, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata trim_curve.txt ratio v(vbe)

* monotonicity
.include $ROOT/benches/trim_monotonic.inc
.endc
.end
