sar_cosim_check: three frames of the cosimulated SAR control, the first dropped
* ------------------------------------------------------------------------------
* sar_cosim_check.sp    cosimulated SAR control against an ideal comparator
* ------------------------------------------------------------------------------

.param clk1_delay = 45n
.param vin_first  = 0.3
.param vin_second = 0.7
.param t_second   = 218u
.param vlsb       = {vref/1024}

.include benches/clocks.inc
.include spice/sar_logic.inc

* ==============================================================================
* Supply and reset
* ==============================================================================
vvdd vdd 0 {vdd}
vvss vss 0 0

* Reset across the first fall of clk (3.23 us)
vrst rst_src 0 pwl(0 0 5u 0 {5u + tedge} {vdd})
rrst rst_src rst_n 1k

* Enabled, one frame a group
ven en_src 0 {vdd}
ren en_src en 1k
vavg avg_src 0 0
ravg0 avg_src avg0 1k
ravg1 avg_src avg1 1k

* ==============================================================================
* Controller
* ==============================================================================
xlogic vdd vss clk rst_n en avg0 avg1 cmp sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
+ sum0 sum1 sum2 sum3 sum4 sum5 sum6 sum7 sum8 sum9 sum10 sum11 sum12 sum13 sum14 sum15
+ sum_done sar_logic

* Input of the DAC drivers, estimated
csample sample vss 10f
cd0 d0 vss 10f
cd1 d1 vss 10f
cd2 d2 vss 10f
cd3 d3 vss 10f
cd4 d4 vss 10f
cd5 d5 vss 10f
cd6 d6 vss 10f
cd7 d7 vss 10f
cd8 d8 vss 10f
cd9 d9 vss 10f

* Output pins, estimated
ccode0 code0 vss 100f
ccode1 code1 vss 100f
ccode2 code2 vss 100f
ccode3 code3 vss 100f
ccode4 code4 vss 100f
ccode5 code5 vss 100f
ccode6 code6 vss 100f
ccode7 code7 vss 100f
ccode8 code8 vss 100f
ccode9 code9 vss 100f
cdone  done  vss 100f
csum0  sum0  vss 100f
csum1  sum1  vss 100f
csum2  sum2  vss 100f
csum3  sum3  vss 100f
csum4  sum4  vss 100f
csum5  sum5  vss 100f
csum6  sum6  vss 100f
csum7  sum7  vss 100f
csum8  sum8  vss 100f
csum9  sum9  vss 100f
csum10 sum10 vss 100f
csum11 sum11 vss 100f
csum12 sum12 vss 100f
csum13 sum13 vss 100f
csum14 sum14 vss 100f
csum15 sum15 vss 100f
csum_done sum_done vss 100f

* ==============================================================================
* Ideal comparator
* ==============================================================================
* The decision is taken from the DAC bits, latched on clk1 with the
* comparator's 4 ns delay and held, as the SR latch does.
btrial trial 0 v = (v(d0) > vdd/2) + 2*(v(d1) > vdd/2) + 4*(v(d2) > vdd/2)
+ + 8*(v(d3) > vdd/2) + 16*(v(d4) > vdd/2) + 32*(v(d5) > vdd/2)
+ + 64*(v(d6) > vdd/2) + 128*(v(d7) > vdd/2) + 256*(v(d8) > vdd/2)
+ + 512*(v(d9) > vdd/2)
bvin vin 0 v = (time < t_second ? vin_first : vin_second) * vref
bdecide decide 0 v = (v(vin) > v(trial) * vlsb) ? vdd : 0

adecide [decide clk1] [decide_d clk1_d] bench_in
alatch decide_d clk1_d null null cmp_d null bench_latch
acmp [cmp_d] [cmp_src] bench_out
rcmp cmp_src cmp 1k

.model bench_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model bench_latch d_dff clk_delay=4n set_delay=1n reset_delay=1n ic=0
.model bench_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

* ==============================================================================
* Result
* ==============================================================================
bcode code 0 v = (v(code0) > vdd/2) + 2*(v(code1) > vdd/2) + 4*(v(code2) > vdd/2)
+ + 8*(v(code3) > vdd/2) + 16*(v(code4) > vdd/2) + 32*(v(code5) > vdd/2)
+ + 64*(v(code6) > vdd/2) + 128*(v(code7) > vdd/2) + 256*(v(code8) > vdd/2)
+ + 512*(v(code9) > vdd/2)

bsum sum 0 v = (v(sum0) > vdd/2) + 2*(v(sum1) > vdd/2) + 4*(v(sum2) > vdd/2)
+ + 8*(v(sum3) > vdd/2) + 16*(v(sum4) > vdd/2) + 32*(v(sum5) > vdd/2)
+ + 64*(v(sum6) > vdd/2) + 128*(v(sum7) > vdd/2) + 256*(v(sum8) > vdd/2)
+ + 512*(v(sum9) > vdd/2) + 1024*(v(sum10) > vdd/2) + 2048*(v(sum11) > vdd/2)
+ + 4096*(v(sum12) > vdd/2) + 8192*(v(sum13) > vdd/2) + 16384*(v(sum14) > vdd/2)
+ + 32768*(v(sum15) > vdd/2)

.tran 10n 322u

* The enable synchroniser takes the falls at 9.5 and 15.7 us, and each frame
* is 100 us from there. The first frame ends at 115.7 us without done, and
* done and sum_done are high from 215.7 to 222.0 us and from 315.7 to
* 322.0 us. code and sum hold until the next frame ends.
.meas tran code_dropped     find v(code)     at=118u
.meas tran sum_dropped      find v(sum)      at=118u
.meas tran done_dropped     find v(done)     at=118u
.meas tran sum_done_dropped find v(sum_done) at=118u
.meas tran code_first       find v(code)     at=218u
.meas tran sum_first        find v(sum)      at=218u
.meas tran done_first       find v(done)     at=218u
.meas tran sum_done_first   find v(sum_done) at=218u
.meas tran done_gap         find v(done)     at=260u
.meas tran sum_done_gap     find v(sum_done) at=260u
.meas tran code_second      find v(code)     at=318u
.meas tran sum_second       find v(sum)      at=318u
.meas tran done_second      find v(done)     at=318u
.meas tran sum_done_second  find v(sum_done) at=318u

.meas tran err_first  param='abs(code_first - floor(vin_first*1024))'
.meas tran err_second param='abs(code_second - floor(vin_second*1024))'
.meas tran code_err   param='max(err_first, err_second)'
.meas tran sum_err    param='max(abs(sum_first - code_first), abs(sum_second - code_second))'
.meas tran dropped_ok param='(code_dropped < 0.5) * (sum_dropped < 0.5)'
.meas tran done_ok    param='(done_dropped < vdd/2) * (done_first > vdd/2) * (done_gap < vdd/2) * (done_second > vdd/2)'
.meas tran sum_done_ok param='(sum_done_dropped < vdd/2) * (sum_done_first > vdd/2) * (sum_done_gap < vdd/2) * (sum_done_second > vdd/2)'


.end
