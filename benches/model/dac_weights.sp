model bit weights and top-plate attenuation of the DAC
* ------------------------------------------------------------------------------
* dac_weights.sp    each bit's share of the top plate, from small-signal runs
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param rpin    = 100
.param rlogic  = 1k
.param rsource = 1k

* ==============================================================================
* Supplies, pins and bits
* ==============================================================================
* The DAC holds its code with sample low. VREF carries the small signal, so
* every bit at 1 couples it onto the top plate through its own capacitors.
* vin comes through the force pad's 1 kOhm, and sample and the bits through
* the logic's output drive.

vsupply vdd 0 {vdd}
vref_src vref_in 0 dc {vref} ac 1
rref vref_in vref {rpin}
vin_src vin_in 0 0
rin vin_in vin {rsource}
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
