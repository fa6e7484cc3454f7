model sensor VBE over trim word, temperature and supply
* ------------------------------------------------------------------------------
* sensor_dc.sp    reference and sensor DC runs for the model fit
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param rsupply = 10
.param rtrim   = 1k
.param vforce  = 0.5

.include $ROOT/benches/sensor_fixture.inc

* ==============================================================================
* Supply
* ==============================================================================

vsupply  vdd_src 0 {vdd}
rsupply  vdd_src vdd {rsupply}

* ==============================================================================
* Trim word
* ==============================================================================
* The pin levels follow the supply source, so a high pin stays at the supply
* when the supply is changed in .control.

vword word 0 27
rword word 0 1meg
btrim0 trim0_src 0 v = v(vdd_src) * (floor(v(word) / 1 + 0.25) - 2 * floor(v(word) / 2 + 0.125))
btrim1 trim1_src 0 v = v(vdd_src) * (floor(v(word) / 2 + 0.125) - 2 * floor(v(word) / 4 + 0.0625))
btrim2 trim2_src 0 v = v(vdd_src) * (floor(v(word) / 4 + 0.0625) - 2 * floor(v(word) / 8 + 0.03125))
btrim3 trim3_src 0 v = v(vdd_src) * (floor(v(word) / 8 + 0.03125) - 2 * floor(v(word) / 16 + 0.015625))
btrim4 trim4_src 0 v = v(vdd_src) * (floor(v(word) / 16 + 0.015625) - 2 * floor(v(word) / 32 + 0.0078125))
btrim5 trim5_src 0 v = v(vdd_src) * (floor(v(word) / 32 + 0.0078125) - 2 * floor(v(word) / 64 + 0.00390625))
rtrim0 trim0_src trim0 {rtrim}
rtrim1 trim1_src trim1 {rtrim}
rtrim2 trim2_src trim2 {rtrim}
rtrim3 trim3_src trim3 {rtrim}
rtrim4 trim4_src trim4 {rtrim}
rtrim5 trim5_src trim5 {rtrim}

* ==============================================================================
* Sweeps
* ==============================================================================
* Every supply is set with alter, so that all sweeps share one mismatch draw.
* Each point prints as vbe[supply,temperature,word] and ipnp[...]. KLU is used
* because it runs these sweeps in less than half the time of the default
* solver and agrees with it to 0.1 uV.
.control
option klu
save v(vbe) i(vpnp)
foreach supply @SUPPLIES@
  alter vsupply dc = $supply

  * all words at the reference temperature
  option temp = @TEMP_REFERENCE@
  dc vword 0 63 1
  let vbe = v(vbe)
  let ipnp = abs(i(vpnp))
  if length(vbe) ne 64
    echo "sensor_dc: a word sweep ended early at $supply V"
    quit 1
  end
  let index = 0
  while index < 64
    let value = vbe[index]
    let current = ipnp[index]
    echo "vbe[$supply,@TEMP_REFERENCE@,$&index] = $&value"
    echo "ipnp[$supply,@TEMP_REFERENCE@,$&index] = $&current"
    let index = index + 1
  end
  destroy all

  * temperature at a few words
  foreach word @WORDS@
    alter vword dc = $word
    dc temp @TEMP_START@ @TEMP_STOP@ @TEMP_STEP@
    let vbe = v(vbe)
    let count = length(vbe)
    let index = 0
    while index < count
      let value = vbe[index]
      let temperature = @TEMP_START@ + index * @TEMP_STEP@
      echo "vbe[$supply,$&temperature,$word] = $&value"
      let index = index + 1
    end
    destroy all
  end
end

.endc

.end
