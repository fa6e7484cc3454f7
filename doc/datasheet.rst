.. ------------------------------------------------------------------------------
.. datasheet.rst    dufay-thermo datasheet
.. ------------------------------------------------------------------------------

======================
dufay-thermo datasheet
======================

1 Description
=============

dufay-thermo is a temperature sensor with a 10-bit SAR converter, a hard IP
block for SKY130 made for a wearable body-temperature patch. A
sky130_fd_pr__pnp_05v5_W3p40L3p40 diode is biased by a cascoded PMOS mirror
from a self-biased beta-multiplier reference, cascoded on both sides so that
the current does not follow the supply. Six binary-weighted trim legs set its
current from 0.658 to 1.456 of nominal. Its VBE, or in test mode the tester's
force pad, is sampled on the bottom plates of a binary-weighted MIM DAC of
1024 units and converted against VREF by a comparator with a charge-steering
preamplifier. The SAR control is synthesised from SystemVerilog. The host
subtracts the converter offset, measured once in test mode, and maps the code
to temperature with a table of the typical part. One trim at 30 C aligns each
part to that table. EN powers the analog core down between readings, and the
SAR control can sum 4, 16 or 64 frames into one reading. The block converts
at 10 kS/s, or at up to 100 kS/s with a faster clock.

The signal path is shown below. Pins are in capitals.

::

   VDD VSS EN       TRIM5..0         TM  VFORCE     VREF          CLK CLK1 RST_N EN AVG1..0
    |       |          |              |    |          |             |   |    |    |    |
  reference --> pnp_sensor --vbe--> input_mux --vin--> cap_dac --top--> comparator --> sar_control --> CODE9..0, DONE
  cascoded       52 units + legs     two TGs           1024 MIM units,  charge-steering    16-period      SUM15..0, SUM_DONE
  beta mult.,    of 1 to 32, PNP                       bottom plate     preamplifier        frame,
  power-down                                              ^                 ^               groups of N
                                                          |       clock_gate (EN, sample)    |
                                                          +---------- sample, d9..d0 --------+

2 Pins
======

The pins of the block are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.7 V to 1.9 V
   * - VSS
     - ground
     - Ground and substrate
   * - VREF
     - analog input
     - Converter reference, 1.0 V from the host, and the comparator's
       reference input. Section 9 gives its load.
   * - VFORCE
     - analog input
     - Tester force pad, converted while TM is high
   * - TM
     - digital input
     - Test mode. High converts VFORCE, low converts the sensor's VBE.
   * - TRIM5..TRIM0
     - digital input
     - Trim word of the sensor's bias current, 27 for nominal. Each step adds
       one of 79 mirror units at word 27.
   * - EN
     - digital input
     - Enable, high to convert. Low powers the analog core down at once and
       holds the SAR control before its next frame (section 6).
   * - AVG1..AVG0
     - digital input
     - Frames summed into one reading, N = 1, 4, 16 or 64 for 0 to 3
   * - CLK
     - digital input
     - Conversion clock, 160 kHz to 1.6 MHz with a 100 ns high phase
   * - CLK1
     - digital input
     - Latch clock, CLK delayed by 35% to 60% of its high phase
   * - RST_N
     - digital input
     - Asynchronous reset, active low, released in the low phase of CLK
   * - CODE9..CODE0
     - digital output
     - Result of the last frame
   * - DONE
     - digital output
     - High for one CLK period when CODE changes
   * - SUM15..SUM0
     - digital output
     - Sum of the N codes of the last complete group, at most 65472
   * - SUM_DONE
     - digital output
     - High for one CLK period when SUM changes, with the DONE of the
       group's last frame

3 Operating conditions
======================

Every figure of section 4 holds over the conditions below. The corners of
sign-off are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high resistors and
capacitors) and ff_hot (ff, 1.9 V, 70 C, low resistors and capacitors).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - supply VDD, V
     - 1.7
     - 1.8
     - 1.9
   * - temperature, C
     - 0
     - 27
     - 70
   * - VREF, V
     -
     - 1.0
     -
   * - CLK frequency, kHz
     - 
     - 160
     - 1600
   * - CLK high phase, ns
     -
     - 100
     -
   * - CLK1 delay after CLK, ns
     - 35
     - 45
     - 60
   * - conversion rate, kS/s
     - 
     - 10
     - 100
   * - VFORCE source resistance, kOhm
     -
     - 1
     -
   * - VREF source resistance, Ohm
     -
     - 100
     -
   * - tester supply and soak for the trim
     -
     - 1.8 V, 30 C
     -

4 Electrical characteristics
============================

Every row below was measured on the extracted core by `signoff run
signoff/sensor.toml` in one run of `.ci/run` on a clean clone of the project
at commit 0c98e38 on 2026-12-26 (signoff 1.6c, ngspice-45), the sign-off run of
this datasheet, in which every analog block is simulated from the netlist that
Magic extracts from its layout (capacitance only, the sensor's without its
couplings under 0.1 fF). It
ended in SIGNOFF PASS with 50 of 50 items and 6 of 6 planted faults caught.
Each figure is the worst over the corners of section 3, and over the
temperatures, inputs, clock rates and mismatch samples that the row names.
The schematic column gives the same row on the blocks' schematics, from
`signoff sim signoff/sensor.toml` with --schematic on the same circuits at
f64bf4b, and
the source column says whether a figure comes from transistors, the model or
the logic. Sections 5 to 9 give the figures of the earlier sign-off run at
0f1ba29, on schematics with the extracted comparator, where they name no
other run. The rows of the specification are given first.

.. list-table::
   :header-rows: 1
   :widths: 20 26 12 11 13 11 7

   * - Row
     - Quantity
     - Limit
     - Extracted
     - Where
     - Schematic
     - Source
   * - testmode_conversion
     - Test-mode conversion of 0.25, 0.5 and 0.75 VREF through 1 kOhm
     - at most 3 LSB
     - 1.5 LSB
     - tt 0.5 VREF
     - 1.5 LSB, tt 0.5 VREF
     - transistors
   * - sensor_conversion_typical
     - Conversion of the sensor VBE at typical
     - at most 3 LSB
     - 0.83115 LSB
     - tt
     - 1.8293 LSB, tt
     - transistors
   * - sensor_conversion_corners
     - Conversion of the sensor VBE at 0 C and 70 C
     - at most 3 LSB
     - 1.6354 LSB
     - ss_cold 70 C
     - 2.2563 LSB, ff_hot 0 C
     - transistors
   * - supply_current
     - Analog supply current converting 10 kS/s
     - at most 25 uA
     - 4.6464 uA
     - tt
     - 4.6042 uA, tt
     - transistors
   * - comparator_delay
     - Comparator delay at 1 mV, slow corner
     - at most 4 ns
     - 2.2325 ns
     - ss_cold 70 C
     - 0.6063 ns, ss_cold 70 C
     - transistors
   * - comparator_offset
     - Comparator offset sigma, 30 samples
     - at most 12 mV
     - 2.9701 mV
     - tt
     - 2.9889 mV, tt
     - transistors, mismatch
   * - comparator_noise
     - Comparator input noise, .noise estimate (stretch)
     - at most 0.5 mV
     - 0.30411 mV
     - ff_hot
     - 0.36478 mV, ff_hot
     - transistors
   * - trim_range_low
     - Bias current at word 0 over word 27
     - at most 0.72
     - 0.6583
     - ff_hot
     - 0.6583, ff_hot
     - transistors
   * - trim_range_high
     - Bias current at word 63 over word 27
     - at least 1.38
     - 1.4556
     - ss_cold
     - 1.4556, ss_cold
     - transistors
   * - trim_step
     - Largest step between adjacent words
     - at most 2 %
     - 1.2658 %
     - ff_hot
     - 1.2658 %, ff_hot
     - transistors
   * - reference_startup
     - Reference settling after 1 us and 1 ms supply ramps
     - at most 20 us
     - 4.7387 us
     - ss_cold 1 us ramp
     - 3.9641 us, ss_cold 1 us ramp
     - transistors
   * - model_agreement
     - Model against transistors on the VBE code
     - at most 2 LSB
     - 0 LSB
     - tt
     - 0 LSB, tt
     - model against transistors
   * - temperature_error
     - Error after one-point trim, 0 to 70 C, 1.7 to 1.9 V, 10 samples a corner
     - at most 2.5 C
     - 1.1354 C
     - tt sample 7
     - 1.3302 C, tt sample 7
     - model
   * - temperature_error_body
     - Same over 30 to 45 C (stretch)
     - at most 1 C
     - 1.0641 C
     - ff_hot sample 4
     - 1.1207 C, ff_hot sample 3
     - model
   * - logic_bench
     - Failed checks of the SAR control bench
     - 0
     - 0
     - tt
     - same
     - RTL
   * - logic_bench_coverage
     - Codes converted and checked
     - at least 1024
     - 1024
     - tt
     - same
     - RTL
   * - logic_reset
     - Unknown output bits after reset
     - 0
     - 0
     - tt
     - same
     - RTL
   * - logic_reset_length
     - Clock cycles checked after reset
     - at least 32
     - 200
     - tt
     - same
     - RTL
   * - logic_setup_slack
     - Setup slack at 1.6 MHz, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 6.3725 ns
     - tt
     - same
     - routed netlist
   * - logic_hold_slack
     - Hold slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.1813 ns
     - tt
     - same
     - routed netlist
   * - logic_routing
     - Routing violations
     - 0
     - 0
     - tt
     - same
     - routed netlist

The rows below are the project's own. They hold the modes, the supply
rejection, the trim range's margins and the mismatch that the rows above
leave out.

.. list-table::
   :header-rows: 1
   :widths: 20 26 12 11 13 11 7

   * - Row
     - Quantity
     - Limit
     - Extracted
     - Where
     - Schematic
     - Source
   * - reference_loop_gain
     - Return ratio of the reference loop at 0 C and 70 C
     - at most 1
     - 0.44013
     - ff_hot 0 C
     - 0.44012, ff_hot 0 C
     - transistors
   * - supply_shift
     - VBE change from 1.7 V to 1.9 V at 0, 30, 70 C and words 0, 27, 63
     - at most 0.1 mV
     - 0.012085 mV
     - ff_hot
     - 0.012685 mV, ff_hot
     - transistors
   * - trim_range_low_margin
     - Bias current at word 0 over word 27, 3% inside 0.72
     - at most 0.6984
     - 0.6583
     - ff_hot
     - 0.6583, ff_hot
     - transistors
   * - trim_range_high_margin
     - Bias current at word 63 over word 27, 3% beyond 1.38
     - at least 1.4214
     - 1.4556
     - ss_cold
     - 1.4556, ss_cold
     - transistors
   * - trim_monotonic
     - Words whose current does not rise
     - 0
     - 0
     - tt
     - 0, tt
     - transistors
   * - sensor_conversion_fast
     - Conversion of the sensor VBE at 0 C and 70 C, 100 kS/s
     - at most 3 LSB
     - 1.7067 LSB
     - ss_cold 100 kS/s 70 C
     - 2.2564 LSB, ff_hot 100 kS/s 0 C
     - transistors
   * - testmode_conversion_fast
     - Test-mode conversion of 0.25 and 0.75 VREF, 100 kS/s
     - at most 3 LSB
     - 1.5 LSB
     - tt 100 kS/s 0.75 VREF
     - 1.5 LSB, tt 100 kS/s 0.75 VREF
     - transistors
   * - power_down_current
     - Analog supply with EN low, clocks running, typical
     - at most 100 nA
     - 3.8135 nA
     - tt 10 kS/s
     - 3.851 nA, tt 10 kS/s
     - transistors
   * - power_down_current_corners
     - Analog supply with EN low, clocks running
     - at most 500 nA
     - 319.95 nA
     - ff_hot 10 kS/s
     - 319.95 nA, ff_hot 10 kS/s
     - transistors
   * - wake_time
     - Wake from EN to PNP current within 2% and vbe within 0.25 LSB
     - at most 20 us
     - 4.936 us
     - ss_cold
     - 4.4215 us, ss_cold
     - transistors
   * - wake_conversion
     - Second frame after EN rises, 10 kS/s
     - at most 3 LSB
     - 1.4666 LSB
     - ss_cold 10 kS/s
     - 1.8289 LSB, tt 10 kS/s
     - transistors
   * - wake_conversion_fast
     - Second frame after EN rises, 100 kS/s
     - at most 3 LSB
     - 1.5778 LSB
     - ss_cold 100 kS/s
     - 1.8285 LSB, tt 100 kS/s
     - transistors
   * - wake_dropped_frame
     - DONE pulses in the dropped frame, 10 and 100 kS/s
     - 0
     - 0
     - tt 10 kS/s
     - 0, tt 10 kS/s
     - transistors
   * - logic_leakage
     - Leakage of the routed SAR control, tt Liberty
     - at most 20 nA
     - 1.1384 nA
     - tt
     - same
     - routed netlist
   * - macro_power_down_current
     - Macro supply with EN low, CLK at 160 kHz, typical
     - at most 100 nA
     - 12.555 nA
     - tt
     - 12.554 nA, tt
     - transistors, routed netlist as kit cells
   * - macro_power_down_current_corners
     - Macro supply with EN low, CLK stopped
     - at most 500 nA
     - 339.64 nA
     - ff_hot
     - 339.63 nA, ff_hot
     - transistors, routed netlist as kit cells
   * - logic_power_down_hold
     - Gated registers that moved with EN low, or wakes that kept their first frame
     - 0
     - 0
     - tt
     - same
     - RTL
   * - logic_routed_netlist
     - Committed routed netlist differs from the flow's
     - 0
     - 0
     - tt
     - same
     - routed netlist
   * - temperature_error_typical
     - Error after one-point trim, typical part without mismatch
     - at most 2.5 C
     - 0.98295 C
     - tt
     - 1.1739 C, tt
     - model
   * - temperature_error_3sigma
     - Error after one-point trim, mean plus 3 sigma of 10 samples
     - at most 2.5 C
     - 1.2215 C
     - tt
     - 1.4592 C, tt
     - model
   * - temperature_error_avg16
     - Error of a mean of 16 frames, 0 to 70 C, 1.7 to 1.9 V, 10 samples a corner
     - at most 1 C
     - 0.60759 C
     - ss_cold sample 7
     - 0.77053 C, tt sample 7
     - model
   * - temperature_error_avg16_body
     - Same over 30 to 45 C
     - at most 0.6 C
     - 0.5338 C
     - ff_hot sample 4
     - 0.51633 C, ff_hot sample 3
     - model
   * - temperature_error_avg16_body_stretch
     - Same against a stretch goal
     - at most 0.3 C
     - 0.5338 C
     - ff_hot sample 4
     - 0.51633 C, ff_hot sample 3
     - model
   * - reading_noise_avg16
     - rms of the comparator's noise in a mean of 16 frames
     - at most 0.05 C
     - 0.04219 C
     - ff_hot sample 1
     - 0.049111 C, ff_hot sample 10
     - model
   * - trim_step_mismatch
     - Largest word step, 30 samples
     - at most 2 %
     - 1.828 %
     - tt sample 9
     - 1.8341 %, tt sample 18
     - transistors, mismatch
   * - trim_monotonic_mismatch
     - Words whose current does not rise, 30 samples
     - 0
     - 0
     - tt sample 1
     - 0, tt sample 1
     - transistors, mismatch
   * - trim_range_low_margin_mismatch
     - Word 0 over word 27, 30 samples
     - at most 0.6984
     - 0.66107
     - tt sample 8
     - 0.66175, tt sample 22
     - transistors, mismatch
   * - trim_range_high_margin_mismatch
     - Word 63 over word 27, 30 samples
     - at least 1.4214
     - 1.451
     - tt sample 19
     - 1.4513, tt sample 29
     - transistors, mismatch
   * - reference_startup_mismatch
     - Reference settling after a 1 us ramp, 30 samples
     - at most 20 us
     - 5.1071 us
     - ss_cold 1 us ramp sample 13
     - 4.0815 us, ss_cold 1 us ramp sample 14
     - transistors, mismatch
   * - wake_time_mismatch
     - Wake time, 30 samples
     - at most 20 us
     - 5.3483 us
     - ss_cold sample 13
     - 4.5372 us, ss_cold sample 14
     - transistors, mismatch
   * - comparator_offset_cold
     - Comparator offset sigma at 0 C, 30 samples
     - at most 12 mV
     - 2.949 mV
     - tt
     - 2.9857 mV, tt
     - transistors, mismatch
   * - comparator_offset_hot
     - Comparator offset sigma at 70 C, 30 samples
     - at most 12 mV
     - 2.9936 mV
     - tt
     - 2.9844 mV, tt
     - transistors, mismatch
   * - comparator_offset_drift
     - Offset drift 0 C to 70 C, 3 sigma about the mean (stretch)
     - within 0.358 mV
     - 0.30156 mV
     - tt (mean plus 3 sigma)
     - -0.30233 mV, tt
     - transistors, mismatch

The stretch rows print and gate nothing. temperature_error_body and
temperature_error_avg16_body_stretch are missed. comparator_offset_drift is
met since CX and CY were drawn at 15 fF (design note 5.7), which also brought
the comparator's offset sigma from 4.30 to 3.02 mV.

Every accuracy figure holds with VREF equal at trim and in use: the same
reference, stable over temperature. A VREF at use 0.1% above VREF at trim
moves a reading by up to 0.418 C over 0 to 70 C, and a VREF coefficient of
10 ppm/K by up to 0.132 C (model_trim at tt without mismatch; 0.415 to 0.421 C
and 0.130 to 0.133 C over every run). A reading is taken as
T = map(mean + 0.5 - offset), with the mean of N codes. For N = 1 the model
takes the noiseless code and adds 3 sigma of the comparator's noise; for a
mean it takes the expected code under that noise, whose dither ripple it
keeps, and adds 3 sigma of the mean's spread. Both add 3 sigma of the trim's
two means of 64 frames.

The contributions that model_trim prints are given below for the sample with
the largest temperature_error at each corner. Each is a readout with that one
effect alone, against the part trimmed exactly at 1.8 V, read without
decisions through an ideal DAC. The noiseless part and the bounds are taken
at each temperature and summed there, so the total is less than the sum of
the contributions.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - One conversion, C
     - tt (sample 7)
     - ss_cold (sample 5)
     - ff_hot (sample 5)
   * - temp_error_c
     - 1.108
     - 1.181
     - 1.107
   * - noiseless part (at 59.5 C and 1.7 V, 69.5 C and 1.9 V, 68.9 C and 1.9 V)
     - 0.524
     - 0.618
     - 0.499
   * - quantization, the floor of one code
     - 0.272
     - 0.272
     - 0.270
   * - noise, 3 sigma of one conversion
     - 0.475
     - 0.480
     - 0.513
   * - trim reading, test-mode offset and 3 sigma of two means
     - 0.142
     - 0.117
     - 0.136
   * - trim step, applied word against the word read
     - 0.112
     - 0.082
     - 0.066
   * - offset drift over temperature
     - 0.140
     - 0.128
     - 0.093
   * - supply, 1.7 V and 1.9 V against 1.8 V
     - 0.079
     - 0.097
     - 0.078
   * - curvature against the map
     - 0.056
     - 0.089
     - 0.023
   * - DAC weights, after the trim
     - 0.018
     - 0.038
     - 0.037
   * - comparator noise at 0 C and 70 C, mV
     - 0.254, 0.294
     - 0.258, 0.298
     - 0.275, 0.316
   * - applied trim word
     - 24
     - 23
     - 32

The readings averaged over 16 and 64 frames are given below: the largest
over 10 samples of each corner, and the typical part at tt. A reading of 16
frames lies within 0.65 C over 0 to 70 C and within 0.56 C over 30 to 45 C.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Averaged reading, C
     - tt typical
     - tt
     - ss_cold
     - ff_hot
   * - N = 16, 0 to 70 C
     - 0.461
     - 0.586
     - 0.652
     - 0.609
   * - N = 16, 30 to 45 C
     - 0.317
     - 0.556
     - 0.507
     - 0.458
   * - N = 64, 0 to 70 C
     - 0.367
     - 0.493
     - 0.560
     - 0.517
   * - N = 64, 30 to 45 C
     - 0.225
     - 0.462
     - 0.414
     - 0.363

The contributions of an N = 16 reading are given below for the worst sample
of each corner over each range, in the order of the averaged budget. The
trim step, offset drift, supply, curvature and DAC terms are those of a
single conversion over the same range.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - N = 16, C
     - tt, 0-70
     - ss_cold, 0-70
     - ff_hot, 0-70
     - tt, 30-45
     - ss_cold, 30-45
     - ff_hot, 30-45
   * - sample
     - 7
     - 5
     - 7
     - 7
     - 10
     - 5
   * - total
     - 0.586
     - 0.652
     - 0.609
     - 0.556
     - 0.507
     - 0.458
   * - quantizer ripple under dither
     - 0.044
     - 0.042
     - 0.040
     - 0.035
     - 0.037
     - 0.027
   * - noise, 3 sigma of the mean
     - 0.205
     - 0.205
     - 0.205
     - 0.200
     - 0.200
     - 0.201
   * - trim reading
     - 0.142
     - 0.117
     - 0.117
     - 0.126
     - 0.138
     - 0.113
   * - trim step
     - 0.112
     - 0.082
     - 0.012
     - 0.105
     - 0.138
     - 0.062
   * - offset drift
     - 0.140
     - 0.128
     - 0.139
     - 0.020
     - 0.025
     - 0.004
   * - supply
     - 0.079
     - 0.097
     - 0.077
     - 0.076
     - 0.010
     - 0.075
   * - curvature
     - 0.056
     - 0.089
     - 0.082
     - 0.021
     - 0.003
     - 0.010
   * - DAC weights
     - 0.018
     - 0.038
     - 0.016
     - 0.013
     - 0.021
     - 0.012

The rms resolution of one reading, the spread of its code under the
comparator's noise with the quantizer's share, over the map's slope at its
flattest, is 0.273 C at N = 1, 0.0683 C at N = 16 and 0.0342 C at N = 64 at
tt without mismatch, and within 0.0002 C of those at every corner and sample.
The comparator's noise alone is 0.040 C rms in an N = 16 reading
(reading_noise_avg16). Over the 30 mismatch samples the applied word ranged
from 18 to 33, and no part was flagged out of range or rejected.


5 Conversion frame
==================

A frame has 16 periods of CLK, so it converts at CLK/16: 10 kS/s at 160 kHz
and 100 kS/s at 1.6 MHz, each with a 100 ns high phase. Every register of
the SAR control changes on the falling edge of CLK. sample is high for five
periods, and bits 9 to 0 are then tried for one period each. In each trial
period the preamplifier evaluates while CLK is high, the latch fires on CLK1
and the decision is held by the SR latch. While sample is high, clock_gate
holds the comparator in reset, so it spends no energy and puts no kickback on
the sampled input. At the falling edge the control keeps the
bit under trial if the comparator is high and sets the next bit. CODE and
DONE are updated in the last period. The result is code = floor(vin / VLSB)
with VLSB = VREF/1024 = 0.977 mV. The timing of one period is given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Time after CLK rises
   * - preamplifier settled, X and Y held
     - within 20 ns
   * - CLK1 rises
     - 35 to 60 ns
   * - decision held at the comparator output
     - CLK1 plus at most 4 ns (1.50 ns extracted, ss_cold)
   * - CLK falls, bit registered and next bit set
     - 100 ns
   * - DAC and top plate settled to 0.1 LSB
     - before the next rise, 6.25 us at 160 kHz and 625 ns at 1.6 MHz

The routed SAR control meets this timing with margin at the fastest clock,
1.6 MHz, to which the SDC is set. The figures of `signoff run
signoff/sensor.toml` (bench sar_flow, stock OpenROAD flow with
sky130_fd_sc_hd, ss at 1.60 V and ff at 1.95 V, both at -40 C, 5% derate) are
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - row
   * - setup slack, ns
     - 6.373
     - 8.764
     - 6.3725
   * - hold slack, ns
     - 0.612
     - 0.181
     - 0.1813
   * - routing violations
     - 
     - 
     - 0

The per-corner slacks are from the bench's log in the sign-off run, and the
last column is the row. The routed design holds 375 cells, 75 of them
registers (dfrtn_1). Every register but the two of the enable synchroniser
runs on the output of a sky130_fd_sc_hd__dlclkp_1 clock gate, enabled by the
synchroniser's output, which feeds a tree of nine clkbuf_4. CLK itself
drives only the clock gate and the synchroniser. Hold is repaired with a
0.2 ns margin and without dlygate4sd3_1 (design note 14.10). The SDC takes cmp
from 35 to 64 ns after the rise of CLK and requires the outputs within 10 ns
of its fall. RST_N must be released in the low phase of CLK, at least 100 ns
from either edge. EN and AVG1..AVG0 have no timing relation to CLK, because
each enters through two synchroniser registers.

6 Power-down, wake and accumulation
===================================

EN high runs the block. EN low takes effect at once: the reference's bias
nodes go to the rails that turn their devices off, its start-up leg and the
leg's pull-up are opened by series switches, and clock_gate holds both clocks
of the comparator low, so that no static path from VDD to VSS conducts while
CLK and CLK1 keep running. The SAR control holds sample high and the DAC bits
low, and clears the group of frames in progress. Its own clock gate stops
every register but the two of the enable synchroniser, so with EN low CLK
toggles only the gate and those two registers (section 7). CODE, SUM and the registered
AVG keep their values, so a host may drop EN as soon as SUM_DONE has been seen
and read SUM later. Only RST_N clears them.

EN high is taken after two falling edges of CLK. The first frame is then
converted but not reported: DONE and SUM_DONE stay low, CODE and SUM keep their
values and the frame is not counted in a group. The second frame is the first
reading, and its sampling phase ends 23 CLK periods after EN rises, 14.8 us at
1.6 MHz and 148 us at 160 kHz. That covers the wake time of the analog core
(the PNP current within 2% and vbe on the DAC within 0.25 LSB) at every clock
up to 1.6 MHz, as section 7 gives. The first frame after RST_N is released is
dropped in the same way.

AVG1..AVG0 select N = 1, 4, 16 or 64 frames. SUM holds the sum of the N codes
of the last complete group, at most 64 x 1023 = 65472, and SUM_DONE is high
for one CLK period when SUM changes, with the DONE of the group's last frame.
A change of AVG, taken after its own two synchroniser registers, restarts the
group, and the first frame that ends after the change is not counted. EN
rising restarts the group too. A change of TM or of the trim word is the
host's to handle: it drops the first DONE, or the first SUM, after the
change. The host reads T = map(SUM/N + 0.5 - offset).

The timing of a reading is given below in CLK periods from EN rising.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - CLK periods after EN rises, about
   * - enable taken, dropped frame starts
     - 2
   * - dropped frame ends, no DONE
     - 18
   * - sampling of the first reported frame ends
     - 23
   * - DONE of the first reported frame
     - 34
   * - SUM_DONE of a group of N frames
     - 18 + 16 N

7 Power, energy and supply
==========================

The analog supply current of one reported frame and its energy are given
below at both rates (sensor_convert, whole circuit, the earlier sign-off run
at 0f1ba29 on schematics with the extracted comparator). The static bias of the reference and the sensor dominates, so the
current hardly changes with the rate and the energy of one conversion falls
tenfold at 100 kS/s. The comparator fires only in the ten trial periods of a
frame.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner, temperature
     - 10 kS/s, uA
     - 10 kS/s, pJ
     - 100 kS/s, uA
     - 100 kS/s, pJ
   * - tt, 0 C
     - 4.375
     - 787
     - 4.776
     - 86.0
   * - tt, 27 C
     - 4.617
     - 831
     - 5.033
     - 90.6
   * - tt, 70 C
     - 5.040
     - 907
     - 5.475
     - 98.5
   * - ss_cold, 0 C
     - 3.929
     - 668
     - 4.301
     - 73.1
   * - ss_cold, 70 C
     - 4.498
     - 765
     - 4.892
     - 83.2
   * - ff_hot, 0 C
     - 5.040
     - 958
     - 5.486
     - 104.2
   * - ff_hot, 70 C
     - 6.133
     - 1165
     - 6.633
     - 126.0

The tt, 27 C figure at 100 kS/s is the reported frame of wake_convert, the
only whole-circuit run of the sign-off at that rate and temperature.

The SAR control runs in the cosimulation, which draws no current, so its
power comes from OpenSTA's report_power on the routed netlist with its
parasitics at the kit's tt Liberty (sar_flow, same run). With EN low only the
enable synchroniser and the clock gate see CLK. While converting, the
activity is that of a gate-level simulation of the routed netlist (unit
delays) through 32 frames. The charging of the CLK pin itself is the host's
and is not counted.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - SAR control
     - 160 kHz, uW
     - 160 kHz, uA
     - 1.6 MHz, uW
     - 1.6 MHz, uA
   * - EN low
     - 0.01948
     - 0.01082
     - 0.1769
     - 0.09829
   * - converting
     - 0.8496
     - 0.472
     - 8.477
     - 4.709

At tt and 27 C one conversion therefore costs 831 pJ of the analog core
and 85.0 pJ of the logic at 10 kS/s, 916 pJ in all, and
90.6 pJ and 84.8 pJ at 100 kS/s, 175.4 pJ in all. A reading of N
frames costs N + 1 frames and the two periods of the enable's synchroniser
from EN rising, and its energy with the logic is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Reading
     - 10 kS/s
     - 100 kS/s
   * - N = 1, nJ
     - 1.94
     - 0.362
   * - N = 16, nJ
     - 15.68
     - 2.99
   * - N = 64, nJ
     - 59.65
     - 11.4

The resolution figure of merit of a reading is its energy times the square of
its rms resolution (section 4, tt without mismatch), and is given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Reading
     - rms resolution, C
     - 10 kS/s, pJ K^2
     - 100 kS/s, pJ K^2
   * - N = 1
     - 0.273
     - 145
     - 27.0
   * - N = 16
     - 0.0683
     - 73.2
     - 14.0
   * - N = 64
     - 0.0342
     - 69.6
     - 13.3

The quantizer's share of the spread falls with N, so the figure of merit
improves from N = 1 to N = 16 and hardly beyond.

Between readings EN is low. The current of the whole macro in power-down is
taken by macro_power_down from short transients at every corner: the analog
core (schematics with the extracted comparator) from its power-down operating
point with the SAR control's outputs at their power-down levels, and the SAR
control as the kit's sky130_fd_sc_hd cell subcircuits of its routed netlist
(no wire capacitance), after a reset, with EN low. The VREF pin's static
current flows out of the pin and its magnitude is counted. The figures are
given below in nA, VREF in pA.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Corner and clock
     - macro, nA
     - analog core, nA
     - SAR control, nA
     - VREF, pA
   * - tt, CLK stopped
     - 8.454
     - 3.694
     - 4.751
     - 10
   * - tt, CLK 160 kHz
     - 12.55
     - 3.733
     - 8.811
     - 10
   * - tt, CLK 1.6 MHz
     - 49.43
     - 4.117
     - 45.3
     - 10
   * - ss_cold, CLK stopped
     - 4.243
     - 0.3878
     - 3.846
     - 8
   * - ss_cold, CLK 160 kHz
     - 8.051
     - 0.4243
     - 7.618
     - 8
   * - ss_cold, CLK 1.6 MHz
     - 42.34
     - 0.7884
     - 41.55
     - 8
   * - ff_hot, CLK stopped
     - 339.6
     - 319.9
     - 19.77
     - 11
   * - ff_hot, CLK 160 kHz
     - 344.6
     - 319.9
     - 24.73
     - 11
   * - ff_hot, CLK 1.6 MHz
     - 389.5
     - 320.2
     - 69.27
     - 11

With CLK running, the SAR control's share grows with the clock rate, because
the clock gate and the two synchroniser registers still toggle. At one N = 16
reading a second at 10 kS/s and tt the average supply is about 8.7 nA
over 1.8 V plus the power-down current, 12.6 nA with CLK left at
160 kHz and 8.45 nA with CLK stopped. The rows power_down_current and
power_down_current_corners read the analog core alone in wake_convert, with
EN low from the start and the clocks at 10 kS/s, over whole periods 30 to
55 us into the run: 3.855, 0.558 and 320 nA at tt, ss_cold and ff_hot.
That window still carries some of the decay of the cosimulation's start-up
kick, which macro_power_down, starting from the power-down operating point,
does not have.

EN rising wakes the core from its zero-current state. The wake time, from EN
rising until the PNP current stays within 2% of its conducting value and vbe,
loaded by the DAC's 11.5 pF in its sampling state, within 0.25 LSB of its
final value, was 4.03 us at tt, 4.42 us at ss_cold and 3.67 us at ff_hot
(wake, trim word 27), and at most 4.64 us over 30 mismatch samples at
ss_cold. The first reported frame samples 23 periods after EN rises, 14.8 us
at 1.6 MHz, so every clock up to 1.6 MHz covers it.

The cascoded reference holds the sensor current against the supply. VBE moved
by at most 0.0075 mV at tt, 0.0037 mV at ss_cold and 0.0121 mV at ff_hot
between 1.7 V and 1.9 V, over 0, 30 and 70 C and trim words 0, 27 and 63
(supply_shift), against 0.1 mV for the row. The trim range is 0.6583 to
1.4556 of the current at word 27 at every corner, 8.6% inside the
specification's 0.72 and 5.5% beyond its 1.38. Over 30 mismatch samples at
tt the worst ends were 0.6616 and 1.4521 (8.1% and 5.2% to spare), and the
largest step 1.746%.


8 Trim procedure and map
========================

The trim runs at one soak temperature of 30 C at the tester's supply of
1.8 V, on the pins TM, VFORCE and TRIM5..TRIM0. The procedure is the Python
package trim/, which reads the tester's sum files. AVG selects 64 frames, and
each reading is two consecutive SUMs after a change of mode or word. The
first is dropped because its group holds the frame converted before the
change, and the mean code of the reading is the second SUM over 64.

1. TM is set high, VFORCE is forced to VREF/2 and one reading is taken. The
   offset is mean + 0.5 - 512 LSB. The host stores it.
2. TM is set low at word 27 and one reading is taken.
3. With c the offset-corrected mean, the first word is round(79 r - 52),
   r = exp(-(c - c30) VLSB / (n kT/q)), because word w turns on 52 + w mirror
   units. The word is clamped to 0..63, and the part is flagged out of range
   when 79 r - 52 lies outside -0.5..63.5.
4. The word is stepped by one and read at each step. Of the two words
   whose means straddle c30 the nearer is kept. Stepping stops at 0 or 63,
   and flags the part only if its mean is still more than half a step from
   c30.
5. The residual is the offset-corrected mean at the applied word less c30.

Every reading is checked on its mean. A test-mode mean more than 64 LSB from
mid-scale is not the force pad, and a sensor mean more than 40 LSB from the
map at 30 C is no VBE that a trim can use. Either rejects the part. A single
frame at the force pad moves a mean of 64 frames by about 3 LSB, so such a
frame is not caught.

In use the host computes T = map(code + 0.5 - offset). The map is the table
trim/vbe_map.csv of the typical part (tt, 1.8 V, word 27, schematic), made by
scripts/gen_trim_map.py through `make trim-map`. It holds c30 = 708.988 LSB,
the slope n = 1.0146 and the 52 base units that the trim formula uses. Some of its points are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Temperature, C
     - Value, LSB
     - VBE, V
   * - 0
     - 764.587
     - 0.74667
   * - 10
     - 746.206
     - 0.72872
   * - 20
     - 727.672
     - 0.71062
   * - 30
     - 708.988
     - 0.69237
   * - 40
     - 690.160
     - 0.67398
   * - 50
     - 671.193
     - 0.65546
   * - 60
     - 652.091
     - 0.63681
   * - 70
     - 632.860
     - 0.61803

`make trim` runs the procedure on the whole circuit at tt and 30 C, with the
schematics of five blocks and the extracted comparator. Each frame on the
transistors took about 35 s to simulate in the run below, so a SUM of 64
simulated frames is out of reach. The transistors are noiseless, so from
its second reported frame a settled reading repeats its code. Each reading
therefore converts three reported frames, fails if the second and third
codes differ, and gives the procedure the sums that the SAR control's
accumulator would hold: the first code plus 63 times the second, then 64
times the second. `make trim-model` runs the procedure on the model at tt.
Their figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - `make trim` (transistors)
     - `make trim-model` (model)
   * - offset, LSB
     - 1.5
     - 1.5
   * - raw code at word 27 (mean)
     - 710
     - 710.3125
   * - computed word, 79 r - 52
     - 26.964
     - 26.060
   * - words read in sensor mode
     - 27, 26, 25, 24
     - 27, 26, 25
   * - applied word
     - 25
     - 26
   * - residual, LSB
     - 0.012 (-0.007 C)
     - 0.028
   * - frames a reading
     - 3 simulated, as 2 SUMs of 64
     - 2 SUMs of 64
   * - wall time
     - 11 min 0 s
     - 67 s (alone)

`make trim` ran `signoff sim signoff/sensor.toml trim_circuit --corner tt
--samples 0 --at temp=30 --at vdd=1.8 -j 3` once at 3a491a8 after `make
all`, in a working copy rather than a clean clone. Each reading's transient
of four frames took about 130 s. The SAR control does not report the first
frame after reset, so each transient converts one frame more than it
reports. The transistors are noiseless, so each of their means is a whole
code and the residual is known only to within one LSB: words 27 to 25 all read
710, and the walk stopped at 24, which read 709. It was not run at the ss and
ff corners on these circuits. The model column is model_trim at tt without
mismatch in the earlier sign-off run at 0f1ba29 (the row
temperature_error_typical), which `make trim-model` reruns. Its tester writes
each SUM as the nearest whole number to 64 expected codes under the
comparator's noise, and the test-mode reading has the converter's own offset
at code 512 (design note 8.8). `make trim-mode-change` converts two reported
frames with TM falling 1 us after sample falls. Run at 0f1ba29, its first done
held 513, the force pad, and its second 710, the sensor, which is why every
reading drops its first SUM (design note 12.5).

9 VREF load
===========

VREF supplies the DAC's top plate while it samples and the bottom plates of
the bits set during the trials, and it is also the comparator's reference
input. Its charge depends on the input, so it is given below for the sensor
and for test-mode inputs, over the 16 periods of one reported frame, at
10 kS/s and at 100 kS/s (before and after the slash). The charge sourced and
sunk are taken apart because the host's reference must deliver the one and
absorb the other within each frame.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - Input
     - Code
     - Net charge, pC
     - Sourced, pC
     - Sunk, pC
   * - sensor, tt, 0 C
     - 766
     - 6.61 / 6.61
     - 7.16 / 7.14
     - 0.55 / 0.53
   * - sensor, tt, 27 C
     - 716
     - 7.02
     - 7.43
     - 0.41
   * - sensor, tt, 70 C
     - 634
     - 7.64 / 7.64
     - 8.08 / 8.07
     - 0.44 / 0.44
   * - sensor, ss_cold, 70 C
     - 636
     - 9.12 / 9.12
     - 9.57 / 9.55
     - 0.45 / 0.43
   * - sensor, ff_hot, 0 C
     - 765
     - 5.49 / 5.49
     - 6.03 / 6.02
     - 0.54 / 0.53
   * - VFORCE 0.25 VREF, tt
     - 257 / 256
     - 9.54 / 9.55
     - 9.65 / 9.64
     - 0.11 / 0.09
   * - VFORCE 0.5 VREF, tt
     - 513
     - 8.41
     - 8.54
     - 0.13
   * - VFORCE 0.75 VREF, tt
     - 769
     - 6.58 / 6.58
     - 6.75 / 6.73
     - 0.17 / 0.15
   * - VFORCE 0.25 VREF, ss_cold
     - 256
     - 11.42 / 11.42
     - 11.53 / 11.51
     - 0.11 / 0.10

The figures are from the whole-circuit frames of the earlier sign-off run at
0f1ba29 (sensor_convert and adc_testmode, schematics with the extracted
comparator).
Mid-scale, and the sensor at tt and 27 C, were converted at 10 kS/s only. The charge of a frame hardly
depends on the rate, so the average current is the net charge times the
frame rate: at most 0.114 uA at 10 kS/s and 1.14 uA at 100 kS/s (ss_cold,
0.25 VREF). The host's reference must hold VREF through at most 11.5 pC a
frame in either direction. The charge of the other corners and inputs lies
within the range of the table. In power-down the DAC holds its sampling
state, with the top plate on VREF and the bottom plates on vin, which follows
the unbiased vbe node. The pin's static current is then 8 to 11 pA out of the
pin at the three corners (macro_power_down, from the power-down operating
point, section 7). In the power-down window of wake_convert (30 to 55 us into
the run) the pin returned 8.1 to 9.1 nA at 10 kS/s, because vbe there still
settles from the cosimulation's start-up kick and the DAC's charge follows
it. That is a decaying tail, not a static path.

10 Curves
=========

The curves below are made by `make datasheet-plots` from the run folders of
the sign-off run of section 4.

VBE of the typical part from the map, and the codes of whole-circuit
conversions of the sensor at word 27 at each corner (extracted core):

.. image:: vbe_code.png

Bias current against the trim word at each corner, over its current at word
27 (trim_range, extracted). The dashed lines are the specification's limits
at words 0 and 63:

.. image:: trim_range.png

Temperature error after the one-point trim over 0 to 70 C at 1.7, 1.8 and
1.9 V, every mismatch sample of each corner (model_trim, model), for one
conversion (its noiseless code) and for the mean of 16 frames (its expected
code under the comparator's noise). The errors of section 4 add the 3-sigma
bounds of the reading's noise and of the trim's reading to these curves:

.. image:: temperature_error.png

Comparator offset at tt and 27 C over 30 mismatch samples (comp_offset,
extracted):

.. image:: comparator_offset.png

11 Layout
=========

Every analog block is drawn by its own script in layout/ and is free of DRC
errors in KLayout's deck and Magic's full rules, matches its schematic in LVS
and has a LEF abstract that signoff's lef check reads. Every row of section 4
simulates the netlists that Magic extracts from these layouts (capacitance
only), the sensor's without its couplings under 0.1 fF. The table below
gives each block's size and the wiring capacitance of its extracted netlist
from `signoff run` of the block's configuration in the run of section 4, and
the row that the configuration holds on the block alone, at the
worst of the specification's three corners.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 28 14 16

   * - Block
     - Size, um
     - Wiring, fF
     - Row
     - Limit
     - Extracted
   * - cap_dac
     - 164.0 x 136.1
     - 3,091
     - DNL at the major carries, 30 mismatch samples a corner
     - at most 0.5 LSB
     - 0.155 LSB
   * - pnp_sensor
     - 94.0 x 48.1
     - 921
     - largest trim step
     - at most 2 %
     - 1.2658 %
   * - reference
     - 77.8 x 61.7
     - 679
     - start-up after a 1 us ramp, ss_cold
     - at most 20 us
     - 4.58 us
   * - input_mux
     - 9.4 x 10.9
     - 14
     - on-resistance over the input range, ss_cold
     - at most 12 kOhm
     - 8,970 Ohm
   * - clock_gate
     - 21.0 x 18.2
     - 82
     - delay of the gated clocks, ss_cold
     - at most 2 ns
     - 0.538 ns
   * - comparator
     - 21.7 x 40.3
     - 164
     - delay at 1 mV, ss_cold at 0 and 70 C
     - at most 4 ns
     - 2.232 ns

The DAC's 1,024 units lie in a 32 x 32 common-centroid array inside a ring of
dummy units, the sensor's trim legs are spread point symmetric about the
centre of its 115-unit array, the reference's pair 1:4 and mirror are
interdigitated with dummies, and the comparator's input quad has a p-tap ring
of its own and vss shields against the clock tracks.

.. image:: cap_dac_layout.png

.. image:: pnp_sensor_layout.png

.. image:: reference_layout.png

.. image:: input_mux_layout.png

.. image:: clock_gate_layout.png

.. image:: comparator_layout.png

12 Open items
=============

The items below are known and not covered by this datasheet's figures.

- The blocks are drawn one by one. The macro with the routed SAR control,
  its floorplan and its straps is not assembled, so wiring between the blocks
  is not in any figure.
- The model follows the converter offset through searches at the sensor's
  codes at 0, 30 and 70 C and at the test-mode code. Between nearby codes
  the offset moves by up to 0.1 mV (design note 8.8), which three searches
  do not follow, and at 1.7 and 1.9 V the offset is searched at 30 C alone
  and follows the 1.8 V curve (design note 8.7).
- The trim checks each reading on its mean, so one frame at the force pad
  inside a sensor reading moves the mean by about 3 LSB and is not caught
  (section 8).
- The stretch rows temperature_error_body and
  temperature_error_avg16_body_stretch are missed, as section 4 says.
- Density rules were not run on any block. Magic's antennacheck on each
  flattened block printed no violation, and signoff checks neither.
- The whole-circuit and comparator benches were not run again at the
  crossings on these circuits (the reference's short benches were), the sf
  and fs crossings and mismatch at the crossings were not run, and `make trim`
  ran at tt only on these circuits.
- The SAR control's power-down current comes from the kit's cell
  subcircuits without wire capacitance and without source and drain
  junctions, which those subcircuits do not give. Its clock power with EN
  low and while converting comes from the tt Liberty only. The ff 100 C
  Liberty gives 2.6 uA of leakage, beyond the temperature range.
- The whole circuit has not converted with the SAR control on its cell
  transistors. The cosimulation draws no current, so the logic's share of
  the conversion energy is OpenSTA's figure of section 7.
- The sign-off's CPU time is above the 100 minutes that the plan sets for
  the rows before the model's repairs (README section 4, design note 14.11),
  and the item stands on signoff/pending.
