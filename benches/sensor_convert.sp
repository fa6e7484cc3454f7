dufay-thermo conversion of the sensor VBE
* ------------------------------------------------------------------------------
* sensor_convert.sp    whole circuit, TM low, second frame at any clock
* ------------------------------------------------------------------------------

.param tm = 0
.param vin_frac = 0.5
.param clk1_delay = 45n
.param ten = 0
.include convert.inc

.csparam tclk = {tclk}
.csparam thigh = {thigh}
.csparam tfirst = {tfirst}

.control
save v(vdd) v(vref_in) v(vref) v(clk) v(sample) v(done) v(d9) i(vsupply) i(vref_src)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
save v(xdut.vbe) v(xdut.vin) v(xdut.top)
save v(xdut.xdac.bottom0) v(xdut.xdac.bottom1) v(xdut.xdac.bottom2) v(xdut.xdac.bottom3)
save v(xdut.xdac.bottom4) v(xdut.xdac.bottom5) v(xdut.xdac.bottom6) v(xdut.xdac.bottom7)
save v(xdut.xdac.bottom8) v(xdut.xdac.bottom9)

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
meas tran t_sample when v(sample)=$&half fall=2
let t_held = t_sample - 10n
meas tran t_msb when v(d9)=$&half rise=1 td=$&t_held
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

* code against the VBE held at the end of sampling
let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
let code = code + 16 * (bit4 gt half) + 32 * (bit5 gt half) + 64 * (bit6 gt half)
let code = code + 128 * (bit7 gt half) + 256 * (bit8 gt half) + 512 * (bit9 gt half)
let vlsb = vref_level / 1024
meas tran vbe_v find v(xdut.vbe) at=$&t_held
let error_lsb = abs(code + 0.5 - vbe_v / vlsb)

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

* settling at the end of sampling
meas tran top_held find v(xdut.top) at=$&t_held
meas tran ref_held find v(vref) at=$&t_held
meas tran msb_held find v(xdut.xdac.bottom9) at=$&t_held
meas tran vin_held find v(xdut.vin) at=$&t_held
let top_sample_lsb = abs(top_held - ref_held) / vlsb
let msb_sample_lsb = abs(msb_held - vin_held) / vlsb

* settling of the MSB trial, as its comparison starts
* The check is 1 ns before the next clk rise, a low phase after the edge,
* because the preamplifier kicks the top plate once clk rises. The top plate floats, so its
* error is the capacitance-weighted error of the bottom plates against vref
* (bit 9) and vss (bits 8 to 0).
meas tran t_compare when v(clk)=$&half rise=1 td=$&t_msb
let t_check = t_compare - 1n
meas tran ref_msb find v(vref) at=$&t_check
meas tran b9 find v(xdut.xdac.bottom9) at=$&t_check
meas tran b8 find v(xdut.xdac.bottom8) at=$&t_check
meas tran b7 find v(xdut.xdac.bottom7) at=$&t_check
meas tran b6 find v(xdut.xdac.bottom6) at=$&t_check
meas tran b5 find v(xdut.xdac.bottom5) at=$&t_check
meas tran b4 find v(xdut.xdac.bottom4) at=$&t_check
meas tran b3 find v(xdut.xdac.bottom3) at=$&t_check
meas tran b2 find v(xdut.xdac.bottom2) at=$&t_check
meas tran b1 find v(xdut.xdac.bottom1) at=$&t_check
meas tran b0 find v(xdut.xdac.bottom0) at=$&t_check
let msb_trial_lsb = abs(b9 - ref_msb) / vlsb
let low_bits = 256 * abs(b8) + 128 * abs(b7) + 64 * abs(b6) + 32 * abs(b5) + 16 * abs(b4)
let low_bits = low_bits + 8 * abs(b3) + 4 * abs(b2) + 2 * abs(b1) + abs(b0)
let top_trial_lsb = (512 * abs(b9 - ref_msb) + low_bits) / 1024 / vlsb

let msb_settle_lsb = msb_sample_lsb
if msb_trial_lsb gt msb_settle_lsb
  let msb_settle_lsb = msb_trial_lsb
end
let top_settle_lsb = top_sample_lsb
if top_trial_lsb gt top_settle_lsb
  let top_settle_lsb = top_trial_lsb
end

print vbe_v
print code
print error_lsb
print ivdd_ua
print energy_pj
print conversion_rate_ksps
print iref_ua
print qref_pc
print qref_source_pc
print qref_sink_pc
print msb_settle_lsb
print top_settle_lsb
.endc
.end
