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
                                                          |           clock_gate (EN)        |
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

Every row below was measured by `signoff run signoff/sensor.toml` in one run
of `.ci/run` on a clean clone of the project on 2026-12-25 (signoff 1.6c,
ngspice-45), the sign-off run of this datasheet. It ended in SIGNOFF PASS with
27 of 27 items and 4 of 4 planted faults caught. Each figure is the worst over
the corners of section 3, and over the temperatures, inputs and mismatch
samples that the row names. The source column says whether it comes
from the model, from schematics or from the extracted comparator. Whole-circuit
rows run the schematics of reference, pnp_sensor, input_mux and cap_dac with
the comparator extracted from its layout (capacitance only). Every row of the
specification is listed first.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 14 12 8

   * - Row
     - Quantity
     - Limit
     - Figure
     - Where
     - Source
   * - testmode_conversion
     - Test-mode conversion of 0.25, 0.5 and 0.75 VREF through 1 kOhm
     - at most 3 LSB
     - 1.5 LSB
     - tt, 0.5 VREF
     - schematic, extracted comparator
   * - sensor_conversion_typical
     - Conversion of the sensor VBE at typical
     - at most 3 LSB
     - 1.5781 LSB
     - tt
     - schematic, extracted comparator
   * - sensor_conversion_corners
     - Conversion of the sensor VBE at 0 C and 70 C
     - at most 3 LSB
     - 2.1482 LSB
     - ff_hot, 0 C
     - schematic, extracted comparator
   * - supply_current
     - Analog supply current converting 10 kS/s
     - at most 25 uA
     - 4.5113 uA
     - tt
     - schematic, extracted comparator
   * - comparator_delay
     - Comparator delay at 1 mV, slow corner
     - at most 4 ns
     - 1.4961 ns
     - ss_cold, 70 C
     - extracted
   * - comparator_offset
     - Comparator offset sigma, 30 samples
     - at most 12 mV
     - 4.304 mV
     - tt
     - extracted, mismatch
   * - comparator_noise (stretch)
     - Comparator input noise, .noise estimate
     - at most 0.5 mV
     - 0.30409 mV
     - ff_hot
     - extracted, estimate
   * - trim_range_low
     - Bias current at word 0 over word 27
     - at most 0.72
     - 0.70451
     - ff_hot
     - schematic
   * - trim_range_high
     - Bias current at word 63 over word 27
     - at least 1.38
     - 1.394
     - ff_hot
     - schematic
   * - trim_step
     - Largest step between adjacent words
     - at most 2 %
     - 1.1108 %
     - ss_cold
     - schematic
   * - reference_startup
     - Reference settling after 1 us and 1 ms ramps
     - at most 20 us
     - 3.4472 us
     - ss_cold, 1 us ramp
     - schematic
   * - model_agreement
     - Model against transistors on the VBE code
     - at most 2 LSB
     - 1 LSB
     - ff_hot
     - model, schematic, extracted comparator
   * - temperature_error
     - Error after one-point trim, 0 to 70 C, 1.7 to 1.9 V, 10 samples a corner
     - at most 2.5 C
     - 1.1572 C
     - ff_hot, sample 3
     - model
   * - temperature_error_body (stretch)
     - Error after one-point trim, 30 to 45 C
     - at most 1 C
     - 1.0632 C, missed
     - ff_hot, sample 7
     - model
   * - logic_bench, logic_bench_coverage
     - Self-checking bench of the SAR control
     - 0 failures, at least 1024 codes
     - 0, 1024
     - 
     - RTL, Verilator
   * - logic_reset, logic_reset_length
     - Reset test in Icarus
     - 0 unknown bits, at least 32 cycles
     - 0, 64
     - 
     - RTL, Icarus
   * - logic_setup_slack
     - Worst setup slack, routed, slow and fast, 5% derate
     - at least 0 ns
     - 7.1097 ns
     - ss, 1.60 V
     - routed netlist
   * - logic_hold_slack
     - Worst hold slack, routed, slow and fast, 5% derate
     - at least 0 ns
     - 0.2429 ns
     - ff, 1.95 V
     - routed netlist
   * - logic_routing
     - Routing violations
     - 0
     - 0
     - 
     - routed netlist

The rows below are the project's own, on stability, start-up, monotonicity
and matching, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 14 12 8

   * - Row
     - Quantity
     - Limit
     - Figure
     - Where
     - Source
   * - reference_loop_gain
     - Return ratio of the reference loop, 0 C and 70 C
     - at most 1
     - 0.43577
     - ss_cold, 0 C
     - schematic
   * - temperature_error_typical
     - Error after one-point trim, typical part without mismatch
     - at most 2.5 C
     - 0.97285 C
     - tt
     - model
   * - trim_monotonic
     - Adjacent words whose current does not rise
     - 0
     - 0
     - every corner
     - schematic
   * - trim_step_mismatch
     - Largest trim step, 30 samples
     - at most 2 %
     - 1.4476 %
     - tt, sample 2
     - schematic, mismatch
   * - trim_monotonic_mismatch
     - Words whose current does not rise, 30 samples
     - 0
     - 0
     - tt
     - schematic, mismatch
   * - reference_startup_mismatch
     - Reference settling after a 1 us ramp, 30 samples
     - at most 20 us
     - 3.5156 us
     - ss_cold, sample 11
     - schematic, mismatch
   * - comparator_offset_cold
     - Comparator offset sigma at 0 C, 30 samples
     - at most 12 mV
     - 4.2837 mV
     - tt
     - extracted, mismatch
   * - comparator_offset_hot
     - Comparator offset sigma at 70 C, 30 samples
     - at most 12 mV
     - 4.3359 mV
     - tt
     - extracted, mismatch
   * - comparator_offset_drift (stretch)
     - Offset drift from 0 C to 70 C, 3 sigma about the mean
     - within 0.358 mV
     - 0.40969 mV, missed
     - tt
     - extracted, mismatch

The two stretch rows print and gate nothing. temperature_error_body is
missed at ff_hot, where 4 of 10 samples lie above 1 C, because a single
conversion carries 0.4 to 0.5 C of comparator noise at 3 sigma. An averaging
mode, which is not part of this block, would meet it. comparator_offset_drift
is missed because the drawn wiring lowers the preamplifier's gain. The offset
drift enters the temperature error as err_offset_drift_c, at most 0.151 C in
the 31 model_trim runs of the same sign-off run.

The contributions to temperature_error that model_trim prints are given below
for the worst sample of each corner in the same run. Each is a readout with
that one effect alone, against the part trimmed exactly at 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, C
     - tt (sample 7)
     - ss_cold (sample 1)
     - ff_hot (sample 3)
   * - temp_error_c, noiseless part plus 3 sigma of noise
     - 1.053
     - 1.118
     - 1.157
   * - noiseless part (at 69.3 C, 69.1 C, 0.5 C)
     - 0.600
     - 0.705
     - 0.646
   * - quantization
     - 0.273
     - 0.275
     - 0.274
   * - trim step, means of 16 and offset reading
     - 0.094
     - 0.102
     - 0.119
   * - offset drift
     - 0.085
     - 0.009
     - 0.151
   * - supply, 1.7 V and 1.9 V against 1.8 V
     - 0.159
     - 0.170
     - 0.161
   * - curvature against the map
     - 0.019
     - 0.210
     - 0.022
   * - noise, 3 sigma of one conversion
     - 0.453
     - 0.414
     - 0.511
   * - comparator noise estimate, mV
     - 0.268
     - 0.244
     - 0.302
   * - applied trim word
     - 27
     - 24
     - 36

Over the 30 mismatch samples the applied word ranged from 21 to 36, and no part
was flagged out of range or rejected.


5 Conversion frame
==================

A frame has 16 periods of CLK, so it converts at CLK/16: 10 kS/s at 160 kHz
and 100 kS/s at 1.6 MHz, each with a 100 ns high phase. Every register of
the SAR control changes on the falling edge of CLK. sample is high for five
periods, and bits 9 to 0 are then tried for one period each. In each period
the preamplifier evaluates while CLK is high, the latch fires on CLK1 and the
decision is held by the SR latch. At the falling edge the control keeps the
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
     - 7.110
     - 8.989
     - 7.1097
   * - hold slack, ns
     - 0.743
     - 0.243
     - 0.2429
   * - routing violations
     - 
     - 
     - 0

The per-corner slacks are from `signoff sim signoff/sensor.toml sar_flow`
during design, and the last column from the sign-off run. The SDC takes cmp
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
low, and clears the group of frames in progress. CODE, SUM and the registered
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

@@POWER@@

8 Trim procedure and map
========================

The trim runs at one soak temperature of 30 C at the tester's supply of
1.8 V, on the pins TM, VFORCE and TRIM5..TRIM0. The procedure is the Python
package trim/, which reads the tester's code files.

1. TM is set high, VFORCE is forced to VREF/2 and 16 conversions are read
   after the first is dropped. The offset is mean(code) + 0.5 - 512 LSB. The
   host stores it.
2. TM is set low at word 27 and 16 conversions are read after the first is
   dropped. A reading more than 40 LSB from the map at 30 C is no VBE that a
   trim can use, and the part is rejected.
3. With c the offset-corrected mean, the first word is round(79 r - 52),
   r = exp(-(c - c30) VLSB / (n kT/q)), because word w turns on 52 + w mirror
   units. The word is clamped to 0..63, and the part is flagged out of range
   when 79 r - 52 lies outside -0.5..63.5.
4. The word is stepped by one while the mean of 16 readings is watched, each
   reading after a change dropping its first conversion. Of the two words
   whose means straddle c30 the nearer is kept. Stepping stops at 0 or 63,
   and flags the part only if its mean is still more than half a step from
   c30.
5. The residual is the offset-corrected mean at the applied word less c30.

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
schematics of four blocks and the extracted comparator, three frames a
reading. `make trim-model` runs it on the model at tt. Their figures are given
below.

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
     - 710.375
   * - computed word, 79 r - 52
     - 27.971
     - 26.72
   * - words read in sensor mode
     - 27, 28
     - 27, 26
   * - applied word
     - 27
     - 27
   * - residual, LSB
     - -0.291 (0.157 C)
     - 0.084
   * - frames a reading, first dropped
     - 3
     - 17
   * - wall time
     - 12 min 52 s
     - 68 s (alone)

`make trim` ran `signoff sim signoff/sensor.toml trim_circuit --corner tt
--samples 0 --at temp=30 --at vdd=1.8 -j 3` once, and its figures are those of
design note 9.5. At the ss and ff process corners (`make trim
TRIM_CORNERS="ss_cold ff_hot"`, 30 C and 1.8 V) the applied words were 22 and
33, each with a residual of -0.291 LSB and no flag. The transistors are noiseless, so each of its means is a whole
code and its residual is known only to within one LSB. The model column is
model_trim at tt without mismatch in the sign-off run of section 4 (the row
temperature_error_typical), which `make trim-model` reruns. `make
trim-mode-change` converts two frames with TM falling 1 us after sample falls.
Its first done held 513, the force pad, and its second 710, the sensor, which
is why every reading drops its first conversion.

9 VREF load
===========

VREF supplies the DAC's top plate while it samples and the bottom plates of
the bits set during the trials, and it is also the comparator's reference
input. Its charge depends on the input, so it is given below for the sensor
and for test-mode inputs, over the 16 periods of one frame at 10 kS/s. The
charge sourced and sunk are taken apart because the host's reference must
deliver the one and absorb the other within each frame.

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
     - -1.71
     - 6.80
     - 8.51
   * - sensor, tt, 27 C
     - 716
     - -0.10
     - 7.18
     - 7.28
   * - sensor, tt, 70 C
     - 635
     - 2.62
     - 7.83
     - 5.21
   * - sensor, ss_cold, 0 C
     - 767
     - -4.20
     - 8.08
     - 12.28
   * - sensor, ff_hot, 70 C
     - 633
     - 4.34
     - 6.53
     - 2.19
   * - VFORCE 0.25 VREF, tt
     - 256
     - 9.55
     - 9.67
     - 0.12
   * - VFORCE 0.5 VREF, tt
     - 513
     - 8.42
     - 8.54
     - 0.13
   * - VFORCE 0.75 VREF, tt
     - 769
     - 6.59
     - 6.72
     - 0.13
   * - VFORCE 0.25 VREF, ss_cold
     - 256
     - 11.42
     - 11.52
     - 0.11

The figures are from the whole-circuit frames of the sign-off run of section
4 (sensor_convert and adc_testmode, schematics with the extracted comparator).
The average current at 10 kS/s is the net charge times 10 kHz, at most
0.114 uA (ss_cold, 0.25 VREF), and the host's reference must hold VREF
through at most 12.3 pC a frame in either direction. The charge of the other
corners and inputs lies within the range of the table.

10 Curves
=========

The curves below are made by `make datasheet-plots` from the run folders of
the sign-off run of section 4.

VBE of the typical part from the map, and the codes of whole-circuit
conversions of the sensor at word 27 at each corner (schematics with the
extracted comparator):

.. image:: vbe_code.png

Bias current against the trim word at each corner, over its current at word
27 (trim_range, schematic). The dashed lines are the specification's limits
at words 0 and 63:

.. image:: trim_range.png

Noiseless temperature error after the one-point trim over 0 to 70 C at 1.7,
1.8 and 1.9 V, every mismatch sample of each corner (model_trim, model). The
error of section 4 adds 3 sigma of noise to the worst of these curves:

.. image:: temperature_error.png

Comparator offset at tt and 27 C over 30 mismatch samples (comp_offset,
extracted):

.. image:: comparator_offset.png

11 Layout
=========

The comparator core is drawn by layout/comparator.py (21.72 um by 38.67 um),
with its input pair as a common-centroid quad of four fingers a side. It is
free of DRC errors in KLayout's deck and Magic's full rules and matches its
schematic in LVS. The rest of the block is not drawn yet.

.. image:: comparator_layout.png

12 Open items
=============

The items below are known and not covered by this datasheet's figures.

- Only the comparator is drawn. The reference, the sensor, the mux, the DAC
  and the routed SAR control are not yet placed in one layout, so their
  figures come from schematics with estimated wire loads.
- The stretch rows temperature_error_body and comparator_offset_drift are
  missed, as section 4 says.
- Antenna and density rules of the comparator layout were not run.
- The sf and fs crossings and mismatch at the crossings were not run, and
  `make trim` ran at the tt, ss and ff process corners without mismatch only.
- The converter offset that the model uses depends on the code (design note
  8.2). The test-mode offset is taken at code 512 and the sensor converts near
  code 700, and the model does not carry that difference, which is estimated
  at 0.05 C at 70 C.
