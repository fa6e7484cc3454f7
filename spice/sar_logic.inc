* ------------------------------------------------------------------------------
* sar_logic.inc    SAR control in d_cosim with its bridges
* ------------------------------------------------------------------------------
* The library is built by `make cosim`. Place one instance a deck, because
* instances loading the same library share its record of the last outputs.
* The bridge levels follow the vdd parameter, and the vdd pin carries no
* current.

.subckt sar_logic vdd vss clk rst_n en avg0 avg1 cmp sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
+ sum0 sum1 sum2 sum3 sum4 sum5 sum6 sum7 sum8 sum9 sum10 sum11 sum12 sum13 sum14 sum15
+ sum_done

* ==============================================================================
* Inputs
* ==============================================================================
* Input capacitance of a small logic gate, estimated
cclk   clk   vss 2f
crst   rst_n vss 2f
cen    en    vss 2f
cavg0  avg0  vss 2f
cavg1  avg1  vss 2f
ccmp   cmp   vss 2f

aclk  [%vd(clk vss)]   [clk_d]   sar_in
arst  [%vd(rst_n vss)] [rst_n_d] sar_in
aen   [%vd(en vss)]    [en_d]    sar_in
aavg0 [%vd(avg0 vss)]  [avg0_d]  sar_in
aavg1 [%vd(avg1 vss)]  [avg1_d]  sar_in
acmp  [%vd(cmp vss)]   [cmp_d]   sar_in

* d_cosim ignores an unknown input, so the band between in_low and in_high
* acts as 100 mV of hysteresis.
.model sar_in adc_bridge in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05}
+ rise_delay=0.5n fall_delay=0.5n

* ==============================================================================
* Control
* ==============================================================================
* Each port is listed from its MSB down to bit 0. The outputs are the
* wrapper's d_out_high then d_out_low, {sum_done, sum} then {done, code, dac,
* sample}.
acontrol [avg1_d avg0_d en_d cmp_d rst_n_d clk_d]
+ [sum_done_d
+  sum15_d sum14_d sum13_d sum12_d sum11_d sum10_d sum9_d sum8_d
+  sum7_d sum6_d sum5_d sum4_d sum3_d sum2_d sum1_d sum0_d
+  done_d
+  code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+  sample_d] sar_control

.model sar_control d_cosim simulation="$ROOT/build/cosim/sar_control_cosim.so"
+ delay=1n

* ==============================================================================
* Outputs
* ==============================================================================
aout [sample_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d
+     code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d
+     done_d
+     sum0_d sum1_d sum2_d sum3_d sum4_d sum5_d sum6_d sum7_d
+     sum8_d sum9_d sum10_d sum11_d sum12_d sum13_d sum14_d sum15_d
+     sum_done_d]
+    [%vd(sample_s vss) %vd(d0_s vss) %vd(d1_s vss) %vd(d2_s vss) %vd(d3_s vss)
+     %vd(d4_s vss) %vd(d5_s vss) %vd(d6_s vss) %vd(d7_s vss) %vd(d8_s vss)
+     %vd(d9_s vss) %vd(code0_s vss) %vd(code1_s vss) %vd(code2_s vss)
+     %vd(code3_s vss) %vd(code4_s vss) %vd(code5_s vss) %vd(code6_s vss)
+     %vd(code7_s vss) %vd(code8_s vss) %vd(code9_s vss) %vd(done_s vss)
+     %vd(sum0_s vss) %vd(sum1_s vss) %vd(sum2_s vss) %vd(sum3_s vss)
+     %vd(sum4_s vss) %vd(sum5_s vss) %vd(sum6_s vss) %vd(sum7_s vss)
+     %vd(sum8_s vss) %vd(sum9_s vss) %vd(sum10_s vss) %vd(sum11_s vss)
+     %vd(sum12_s vss) %vd(sum13_s vss) %vd(sum14_s vss) %vd(sum15_s vss)
+     %vd(sum_done_s vss)] sar_out

.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

* Output drive of a small logic gate
rsample   sample_s   sample   1k
rd0       d0_s       d0       1k
rd1       d1_s       d1       1k
rd2       d2_s       d2       1k
rd3       d3_s       d3       1k
rd4       d4_s       d4       1k
rd5       d5_s       d5       1k
rd6       d6_s       d6       1k
rd7       d7_s       d7       1k
rd8       d8_s       d8       1k
rd9       d9_s       d9       1k
rcode0    code0_s    code0    1k
rcode1    code1_s    code1    1k
rcode2    code2_s    code2    1k
rcode3    code3_s    code3    1k
rcode4    code4_s    code4    1k
rcode5    code5_s    code5    1k
rcode6    code6_s    code6    1k
rcode7    code7_s    code7    1k
rcode8    code8_s    code8    1k
rcode9    code9_s    code9    1k
rdone     done_s     done     1k
rsum0     sum0_s     sum0     1k
rsum1     sum1_s     sum1     1k
rsum2     sum2_s     sum2     1k
rsum3     sum3_s     sum3     1k
rsum4     sum4_s     sum4     1k
rsum5     sum5_s     sum5     1k
rsum6     sum6_s     sum6     1k
rsum7     sum7_s     sum7     1k
rsum8     sum8_s     sum8     1k
rsum9     sum9_s     sum9     1k
rsum10    sum10_s    sum10    1k
rsum11    sum11_s    sum11    1k
rsum12    sum12_s    sum12    1k
rsum13    sum13_s    sum13    1k
rsum14    sum14_s    sum14    1k
rsum15    sum15_s    sum15    1k
rsum_done sum_done_s sum_done 1k
.ends sar_logic
