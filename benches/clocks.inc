* ------------------------------------------------------------------------------
* clocks.inc    bench clocks clk and clk1 with real edges
* ------------------------------------------------------------------------------
* The deck sets clk1_delay. Both clocks come from 1 ns edges through 500 Ohm,
* the drive of a small clock buffer. The high phase stays 100 ns at every
* period.

* 10 kS/s, 16 periods a frame
.param tclk_ns = 6250
.param tclk = {tclk_ns * 1n}
.param thigh = 100n
.param tedge = 1n
.param rclk = 500

* A fixture may start both clocks a whole number of periods late.
.param tclk_start = 0

vclk  clk_src  0 pulse(0 {vdd} {tclk_start + tclk/2} {tedge} {tedge} {thigh - tedge} {tclk})
rclk  clk_src  clk {rclk}
vclk1 clk1_src 0 pulse(0 {vdd} {tclk_start + tclk/2 + clk1_delay} {tedge} {tedge} {thigh - tedge} {tclk})
rclk1 clk1_src clk1 {rclk}
