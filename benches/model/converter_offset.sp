model comparator offset in the converter's input network
* ------------------------------------------------------------------------------
* converter_offset.sp    comparator offset by binary search behind the DAC
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param clk1_delay = 45n
.param rpin       = 100
.param rlogic     = 1k
.param rsource    = 1k
.param t_release  = 3.227u
.param code       = 512
.param vshift     = 0

.include $ROOT/benches/clocks.inc

* ==============================================================================
* Supply, reference and input
* ==============================================================================
* The DAC holds code from the end of sampling. vin is code x VLSB plus vshift,
* so the top plate settles at vref + k vshift and vshift is the offset referred
* to the sampled input, Vos/k. vin comes through the force pad's 1 kOhm and
* the bits through the logic's output drive.

vsupply vdd 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref {rpin}
vin_src vin_in 0 {code * vref / 1024 + vshift}
rin vin_in vin {rsource}
vsample sample_in 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
rsample sample_in sample {rlogic}

vd9 d9_src 0 {vdd * (floor(code / 512) - 2 * floor(code / 1024))}
vd8 d8_src 0 {vdd * (floor(code / 256) - 2 * floor(code / 512))}
vd7 d7_src 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}
vd6 d6_src 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
vd5 d5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vd4 d4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd3 d3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd2 d2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd1 d1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd0 d0_src 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}

rd9 d9_src d9 {rlogic}
rd8 d8_src d8 {rlogic}
rd7 d7_src d7 {rlogic}
rd6 d6_src d6 {rlogic}
rd5 d5_src d5 {rlogic}
rd4 d4_src d4 {rlogic}
rd3 d3_src d3 {rlogic}
rd2 d2_src d2 {rlogic}
rd1 d1_src d1 {rlogic}
rd0 d0_src d0 {rlogic}

* ==============================================================================
* DAC and comparator as wired in thermo_top
* ==============================================================================

xdac vdd 0 vin vref sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 top cap_dac
xclockgate vdd 0 vdd sample clk clk1 clk_gated clk1_gated clock_gate
xcomparator vdd 0 clk_gated clk1_gated vref top cmp comparator

* flip-flop input of the SAR control
ccmp cmp 0 2f

* The default tolerances let the latch settle the wrong way in one step. KLU
* solves each step faster than the default solver.
.option reltol=1e-4 trtol=1 klu

* ==============================================================================
* Search
* ==============================================================================
* Each search sets its own supply, temperature and code. The clock gate holds
* the comparator in reset through sampling, as in the converter, so it decides
* once, on the floating top plate. cmp is read from the last point before the
* second falling edge of clk, against vdd/2, and the offset is the vshift at
* which cmp turns high. A search spans its window either side of zero or of an
* earlier search's result, because drift, supply and code move the offset far
* less than mismatch does. reset rereads the deck and restores the corner's
* temperature, so the temperature is set again after every reset. A search
* whose crossing lies outside its window stops the run. The time step is
* limited to 100 ns, which gave the same offset as 5 ns in half the time.
.control
compose supplies values @SUPPLIES@
compose temps values @TEMPS@
compose codes values @CODES@
compose centres values @CENTRES@
compose windows values @WINDOWS_MV@
compose step_counts values @STEPS@
let results = 0 * vector(length(temps))
let pass = 0
let low = 0
let high = 0
let low_start = 0
let high_start = 0
let middle = 0
let centre = 0
let steps = 0
let step_count = 0
let result = 0
let supply_now = 0
let temperature = 0
let code_now = 0

while pass < length(temps)
  let supply_now = supplies[pass]
  let temperature = temps[pass]
  let code_now = codes[pass]
  alterparam vdd = $&supply_now
  alterparam code = $&code_now
  let centre = 0
  if centres[pass] ge 0
    let centre = results[centres[pass]]
  end
  let low = centre - windows[pass] / 1000
  let high = centre + windows[pass] / 1000
  let low_start = low
  let high_start = high
  let step_count = step_counts[pass]

  let steps = 0
  while steps < step_count
    let middle = (low + high) / 2
    alterparam vshift = $&middle
    reset
    option temp = $&temperature
    tran 1n 9.47u 0 100n
    let last = length(v(cmp)) - 1
    let half = v(vdd)[last] / 2
    if v(cmp)[last] gt half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let steps = steps + 1
  end

  if low eq low_start
    echo "converter_offset: cmp was high over the whole window at $&supply_now V, $&temperature C, code $&code_now"
    quit 1
  end
  if high eq high_start
    echo "converter_offset: cmp was low over the whole window at $&supply_now V, $&temperature C, code $&code_now"
    quit 1
  end

  let results[pass] = (low + high) / 2
  let result = 1000 * results[pass]
  echo "input_offset_mv[$&supply_now,$&temperature,$&code_now] = $&result"
  let pass = pass + 1
end
.endc

.end
