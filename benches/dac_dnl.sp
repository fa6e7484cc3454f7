dac_dnl DAC differential nonlinearity at the major carries from small-signal bit weights
* ------------------------------------------------------------------------------
* dac_dnl.sp    DNL at the major carries from each bit's weight
* ------------------------------------------------------------------------------

.include $ROOT/spice/cap_dac.spice
.include $ROOT/spice/comparator.spice

.param rpin   = 100
.param rlogic = 1k

* the supply as a vector for the control section
.csparam vdd_level = {vdd}

* ==============================================================================
* Supplies, pins and bits
* ==============================================================================
* The DAC holds its code with sample low. VREF carries the small signal, so
* every bit at 1 couples it onto the top plate through its own capacitors.
* VREF and vin come through their pins, sample and the bits through the
* logic's output drive.

vsupply vdd 0 {vdd}
vref_src vref_in 0 dc {vref} ac 1
rref vref_in vref {rpin}
vin_src vin_in 0 0
rin vin_in vin {rpin}
vsample sample_in 0 0
rsample sample_in sample {rlogic}

vd0 d0_src 0 0
vd1 d1_src 0 0
vd2 d2_src 0 0
vd3 d3_src 0 0
vd4 d4_src 0 0
vd5 d5_src 0 0
vd6 d6_src 0 0
vd7 d7_src 0 0
vd8 d8_src 0 0
vd9 d9_src 0 0

rd0 d0_src d0 {rlogic}
rd1 d1_src d1 {rlogic}
rd2 d2_src d2 {rlogic}
rd3 d3_src d3 {rlogic}
rd4 d4_src d4 {rlogic}
rd5 d5_src d5 {rlogic}
rd6 d6_src d6 {rlogic}
rd7 d7_src d7 {rlogic}
rd8 d8_src d8 {rlogic}
rd9 d9_src d9 {rlogic}

* ==============================================================================
* DAC and its load
* ==============================================================================
* Both clocks stay low, so the comparator loads the top plate as it does
* between decisions. The top plate floats in the converter. Here an inductor
* holds its operating point at vref and is open at 10 kHz (omega^2 L C is
* about 5e7), where each bit's switch and capacitors pass VREF within 1e-9.

xdac vdd 0 vin vref sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 top cap_dac
xcomparator vdd 0 0 0 vref top out comparator
lhold top vref 1e12

* ==============================================================================
* Bit weights and carries
* ==============================================================================
* The top plate's response with every bit at 0 is VREF's own coupling through
* the top switch and the comparator, and is taken off each bit's, which leaves
* k w_i. The LSB is the mean step, the sum of the weights over 1023, so k
* drops out. The step at the carry into bit k is w_k less the weights below
* it. The weights are read from the runs' own plots, because a value passed
* through a control variable keeps six digits, which is 5e-4 LSB. A weight
* that is not positive stops the run before any figure is printed.
.control
option klu
let weight = vector(10) * 0
ac lin 1 10k 10k
set none = $curplot
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vd$bit dc = $&vdd_level
  ac lin 1 10k 10k
  set here = $curplot
  setplot const
  let weight[$bit] = real({$here}.v(top)) - real({$none}.v(top))
  alter vd$bit dc = 0
end
if vecmin(weight) <= 0
  echo "dac_dnl: a bit weight is not positive"
  quit 1
end
let lsb = mean(weight) * 10 / 1023
let below = weight[0]
let dnl = vector(10) * 0
foreach bit 1 2 3 4 5 6 7 8 9
  let carry = (weight[$bit] - below) / lsb - 1
  let dnl[$bit] = carry
  let below = below + weight[$bit]
  echo "dnl_carry$bit = $&carry"
end
let dnl_max = vecmax(abs(dnl))
echo "dnl_max_lsb = $&dnl_max"
.endc

.end
