clock_gate_delay gated comparator clocks behind the drawn clock gate
* ------------------------------------------------------------------------------
* clock_gate_delay.sp    clock gate delays into the comparator's clock pins
* ------------------------------------------------------------------------------

.param tclk_ns    = 625
.param clk1_delay = 45n
.param rlogic     = 1k
.param vref       = 1.0

.include $ROOT/spice/clock_gate.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/benches/clocks.inc

.option klu

* ==============================================================================
* Supply, enable and sample
* ==============================================================================
* EN and sample come from the SAR control's outputs. sample low holds the
* converter in its trial periods, so both clocks pass.

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en {rlogic}
vsample sample_src 0 0
rsample sample_src sample {rlogic}

* ==============================================================================
* Gate and its load
* ==============================================================================
* The comparator's clock pins are the whole load, its inputs 1 mV apart behind
* the DAC's source resistance so that it decides every period.

xdut vdd 0 en sample clk clk1 clk_gated clk1_gated clock_gate
vinp inp_src 0 {vref}
rinp inp_src inp 1k
vinn inn_src 0 {vref - 1m}
rinn inn_src inn 1k
xload vdd 0 clk_gated clk1_gated inp inn out comparator

* ==============================================================================
* Measurements
* ==============================================================================
* Rising and falling edges of the third and fourth periods, at half the
* supply.

.meas tran c_r3  when v(clk)={vdd/2} rise=3
.meas tran g_r3  when v(clk_gated)={vdd/2} rise=3
.meas tran c_f3  when v(clk)={vdd/2} fall=3
.meas tran g_f3  when v(clk_gated)={vdd/2} fall=3
.meas tran c1_r3 when v(clk1)={vdd/2} rise=3
.meas tran g1_r3 when v(clk1_gated)={vdd/2} rise=3
.meas tran c1_f3 when v(clk1)={vdd/2} fall=3
.meas tran g1_f3 when v(clk1_gated)={vdd/2} fall=3
.meas tran c_r4  when v(clk)={vdd/2} rise=4
.meas tran g_r4  when v(clk_gated)={vdd/2} rise=4
.meas tran c1_r4 when v(clk1)={vdd/2} rise=4
.meas tran g1_r4 when v(clk1_gated)={vdd/2} rise=4

.meas tran clk_rise_ns  param='max(g_r3 - c_r3, g_r4 - c_r4) * 1e9'
.meas tran clk_fall_ns  param='(g_f3 - c_f3) * 1e9'
.meas tran clk1_rise_ns param='max(g1_r3 - c1_r3, g1_r4 - c1_r4) * 1e9'
.meas tran clk1_fall_ns param='(g1_f3 - c1_f3) * 1e9'
.meas tran delay_ns     param='max(max(clk_rise_ns, clk_fall_ns), max(clk1_rise_ns, clk1_fall_ns))'
.meas tran skew_ns      param='abs(clk1_rise_ns - clk_rise_ns)'

.tran 0.1n {4.7 * tclk} 0 1n

.end
