model bit weights and top-plate attenuation of the DAC
* ------------------------------------------------------------------------------
* dac_weights.sp    each bit's share of the top plate, from small-signal runs
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param rpin = 1k

* ==============================================================================
* Supplies, pins and bits
* ==============================================================================
* The DAC holds its code with sample low. VREF carries the small signal, so
* every bit at 1 couples it onto the top plate through its own capacitors.

vsupply vdd 0 {vdd}
vref_src vref_in 0 dc {vref} ac 1
rref vref_in vref 100
vin vin 0 0
vsample sample 0 0

vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0

* ==============================================================================
* DAC and comparator
* ==============================================================================
* Both clocks stay low, so the comparator loads the top plate as it does
* between decisions. The top plate floats in the converter. Here an inductor
* holds its operating point at vref and is open at 10 kHz (omega^2 L C is
* about 5e7), where each bit's switch and capacitors pass VREF within 1e-9.

xdac vdd 0 vin vref sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 top cap_dac
xcomparator vdd 0 0 0 vref top out comparator
lhold top vref 1e12

* ==============================================================================
* Bits one at a time
* ==============================================================================
* The top plate's response with every bit at 0 is VREF's own coupling through
* the top switch and the comparator, and is taken off each bit's. step[i] is
* then k w_i, with w_i the bit's share of the array and k = Ctot/(Ctot + Cp).
.control
option klu
ac lin 1 10k 10k
let none = real(v(top))
set none = $&none
destroy all
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vd$bit dc = @VDD@
  ac lin 1 10k 10k
  let step = real(v(top)) - $none
  echo "dac_step[$bit] = $&step"
  destroy all
  alter vd$bit dc = 0
end
.endc

.end
