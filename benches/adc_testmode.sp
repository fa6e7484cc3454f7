dufay-thermo test-mode conversion of a forced voltage
* ------------------------------------------------------------------------------
* adc_testmode.sp    whole circuit, VFORCE through 1 kOhm, TM high
* ------------------------------------------------------------------------------

.param tm = 1
.param vin_frac = 0.5
.param clk1_delay = 45n
.include convert.inc

.control
save v(vdd) v(vref_in) v(vforce_in) v(sample) v(done) i(vref_src)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
tran 100n 108u

* frame edges
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level / 2
meas tran vref_level find v(vref_in) at=1u
meas tran vin_level find v(vforce_in) at=1u
meas tran t_sample when v(sample)=$&half fall=1
meas tran t_done when v(done)=$&half fall=1
meas tran bit0 find v(code0) when v(done)=$&half fall=1
meas tran bit1 find v(code1) when v(done)=$&half fall=1
meas tran bit2 find v(code2) when v(done)=$&half fall=1
meas tran bit3 find v(code3) when v(done)=$&half fall=1
meas tran bit4 find v(code4) when v(done)=$&half fall=1
meas tran bit5 find v(code5) when v(done)=$&half fall=1
meas tran bit6 find v(code6) when v(done)=$&half fall=1
meas tran bit7 find v(code7) when v(done)=$&half fall=1
meas tran bit8 find v(code8) when v(done)=$&half fall=1
meas tran bit9 find v(code9) when v(done)=$&half fall=1

let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
let code = code + 16 * (bit4 gt half) + 32 * (bit5 gt half) + 64 * (bit6 gt half)
let code = code + 128 * (bit7 gt half) + 256 * (bit8 gt half) + 512 * (bit9 gt half)
let vlsb = vref_level / 1024
let error_lsb = abs(code + 0.5 - vin_level / vlsb)

* load on the VREF pin over the frame that ends with done
let t_start = t_done - 100u
meas tran iref avg i(vref_src) from=$&t_start to=$&t_done
let iref_ua = -iref * 1e6
let qref_pc = -iref * 100u * 1e12
let iref_out = -i(vref_src)
let iref_source = (iref_out + abs(iref_out)) / 2
let iref_sink = (abs(iref_out) - iref_out) / 2
meas tran qsource integ iref_source from=$&t_start to=$&t_done
meas tran qsink integ iref_sink from=$&t_start to=$&t_done
let qref_source_pc = qsource * 1e12
let qref_sink_pc = qsink * 1e12

print code
print error_lsb
print iref_ua
print qref_pc
print qref_source_pc
print qref_sink_pc
.endc
.end
