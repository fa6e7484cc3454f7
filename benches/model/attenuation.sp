model top-plate attenuation of the DAC
* ------------------------------------------------------------------------------
* attenuation.sp    DAC and comparator, top-plate step of the MSB
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param vin_level = 0.5
.param rpin      = 1k

* ==============================================================================
* Supplies and pins
* ==============================================================================

vsupply vdd 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 100
vin_src vin_in 0 {vin_level}
rin vin_in vin 1k
vsample sample_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rsample sample_in sample {rpin}
vmsb msb_in 0 pwl(0 0 10u 0 10.001u {vdd})
rmsb msb_in d9 {rpin}

* ==============================================================================
* DAC and comparator
* ==============================================================================
* Both clocks stay low, so the comparator loads the top plate as it does
* between decisions.

xdac vdd 0 vin vref sample 0 0 0 0 0 0 0 0 0 d9 top cap_dac
xcomparator vdd 0 0 0 vref top out comparator

* ==============================================================================
* MSB step
* ==============================================================================
* Bit 9 holds 512 of the 1024 units, so the top plate moves by k/2 of the step
* of its bottom plate, k = Ctot/(Ctot + Cp).
.control
tran 10n 20u
meas tran top_low find v(top) at=9.9u
meas tran top_high find v(top) at=19.9u
meas tran bottom_low find v(xdac.bottom9) at=9.9u
meas tran bottom_high find v(xdac.bottom9) at=19.9u
let attenuation = 2 * (top_high - top_low) / (bottom_high - bottom_low)
echo "attenuation = $&attenuation"
.endc

.end
