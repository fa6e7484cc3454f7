dufay-thermo sensor VBE shift over the supply range
* ------------------------------------------------------------------------------
* supply_shift.sp    VBE at 1.7 V against 1.9 V, three words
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

.include $ROOT/benches/trim_word.inc

* ==============================================================================
* Sweeps
* ==============================================================================
* Both supplies are set with alter, so one mismatch draw covers both. Each
* temperature sweep runs from 0 to 70 C in 10 C steps, and points 0, 3 and 7
* are 0, 30 and 70 C. A point whose PNP current is below 0.5 uA is not the
* conducting state and stops the run, because two zero-current states would
* show no shift.
.control
save v(vbe) i(vpnp)
let worst = 0
set worst_mv = 0
set worst_word = none
set worst_temp = none

foreach word 0 27 63
  alter vword dc = $word

  * 1.7 V
  alter vsupply dc = 1.7
  dc temp 0 70 10
  let count = length(v(vbe))
  if count ne 8
    echo "supply_shift: expected 8 temperatures at 1.7 V, got $&count"
    quit 1
  end
  if vecmin(abs(i(vpnp))) lt 0.5e-6
    echo "supply_shift: no conducting state at word $word and 1.7 V"
    quit 1
  end
  let low = v(vbe)
  let low0 = low[0]
  let low30 = low[3]
  let low70 = low[7]
  set low0_v = "$&low0"
  set low30_v = "$&low30"
  set low70_v = "$&low70"

  * 1.9 V
  alter vsupply dc = 1.9
  dc temp 0 70 10
  let count = length(v(vbe))
  if count ne 8
    echo "supply_shift: expected 8 temperatures at 1.9 V, got $&count"
    quit 1
  end
  if vecmin(abs(i(vpnp))) lt 0.5e-6
    echo "supply_shift: no conducting state at word $word and 1.9 V"
    quit 1
  end
  let high = v(vbe)
  let shift0 = (high[0] - $low0_v) * 1000
  let shift30 = (high[3] - $low30_v) * 1000
  let shift70 = (high[7] - $low70_v) * 1000
  echo "word $word: VBE(1.9 V) - VBE(1.7 V) = $&shift0 mV at 0 C, $&shift30 mV at 30 C, $&shift70 mV at 70 C"

  * largest so far
  let worst = $worst_mv
  if abs(shift0) gt worst
    let worst = abs(shift0)
    set worst_word = $word
    set worst_temp = 0
  end
  if abs(shift30) gt worst
    let worst = abs(shift30)
    set worst_word = $word
    set worst_temp = 30
  end
  if abs(shift70) gt worst
    let worst = abs(shift70)
    set worst_word = $word
    set worst_temp = 70
  end
  set worst_mv = "$&worst"
  destroy all
end

echo "vbe_shift_mv = $worst_mv"
echo "largest shift at word $worst_word and $worst_temp C"
.endc
.end
