dufay-thermo test-mode conversion of a forced voltage
* ------------------------------------------------------------------------------
* adc_testmode.sp    whole circuit, VFORCE through 1 kOhm, TM high
* ------------------------------------------------------------------------------

.param tm = 1
.param vin_frac = 0.5
.param clk1_delay = 45n
.param ten = 0
.include convert.inc

.csparam tclk = {tclk}
.csparam thigh = {thigh}
.csparam tfirst = {tfirst}

.control
save v(vdd) v(vref_in) v(vforce_in) v(sample) v(done) i(vsupply) i(vref_src)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

* Reset, the start-up frame and the frame after it, which done reports one
* clk fall after its last trial
let frame = 16 * tclk
let t_stop = tfirst + 2 * frame + thigh
tran 500n $&t_stop

* frame edges
* Every edge of the read frame is found by time, from the end of its sampling
* on, so the deck reads it whether the start-up frame is reported or not.
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level / 2
meas tran vref_level find v(vref_in) at=1u
meas tran vin_level find v(vforce_in) at=1u
meas tran t_sample when v(sample)=$&half fall=2
meas tran t_done when v(done)=$&half fall=1 td=$&t_sample
meas tran bit0 find v(code0) at=$&t_done
meas tran bit1 find v(code1) at=$&t_done
meas tran bit2 find v(code2) at=$&t_done
meas tran bit3 find v(code3) at=$&t_done
meas tran bit4 find v(code4) at=$&t_done
meas tran bit5 find v(code5) at=$&t_done
meas tran bit6 find v(code6) at=$&t_done
meas tran bit7 find v(code7) at=$&t_done
meas tran bit8 find v(code8) at=$&t_done
meas tran bit9 find v(code9) at=$&t_done

let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
let code = code + 16 * (bit4 gt half) + 32 * (bit5 gt half) + 64 * (bit6 gt half)
let code = code + 128 * (bit7 gt half) + 256 * (bit8 gt half) + 512 * (bit9 gt half)
let vlsb = vref_level / 1024
let error_lsb = abs(code + 0.5 - vin_level / vlsb)

* supply current and energy over the 16 periods that end with done
let t_start = t_done - frame
meas tran ivdd avg i(vsupply) from=$&t_start to=$&t_done
let ivdd_ua = -ivdd * 1e6
let energy_pj = -vdd_level * ivdd * frame * 1e12
let conversion_rate_ksps = 1e-3 / frame

* load on the VREF pin over the same frame
meas tran iref avg i(vref_src) from=$&t_start to=$&t_done
let iref_ua = -iref * 1e6
let qref_pc = -iref * frame * 1e12
let iref_out = -i(vref_src)
let iref_source = (iref_out + abs(iref_out)) / 2
let iref_sink = (abs(iref_out) - iref_out) / 2
meas tran qsource integ iref_source from=$&t_start to=$&t_done
meas tran qsink integ iref_sink from=$&t_start to=$&t_done
let qref_source_pc = qsource * 1e12
let qref_sink_pc = qsink * 1e12

print code
print error_lsb
print ivdd_ua
print energy_pj
print conversion_rate_ksps
print iref_ua
print qref_pc
print qref_source_pc
print qref_sink_pc
.endc
.end
