.. ------------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=========================
dufay-thermo design notes
=========================

Each note in sections 1 to 5 records a failure met while the circuit was
built or drawn, its cause and its fix. In sections 1 to 4 every figure is from
the schematic, in a run of `signoff sim signoff/sensor.toml` made during design
on the bench that the note names, at the tt corner unless the note names
another. Section 5 covers the comparator layout and names its own runs.
Section 6 gives the reasons and figures of the mismatch rows, and section 7 the
runs at the crossings of process, supply and passives, each with its command.
Section 8 covers the model of the sensor and converter, the failures met
while it was built and its figures. Section 9 covers the trim procedure and
the map, with the figures of `make trim`, and section 10 the OpenROAD flow of
the SAR control with its own runs. Section 11 covers the cascoded reference
with its power-down, the wider trim range and their benches, section 12 the
power-down and accumulation modes of the SAR control with the runs of its
benches and flow, and section 13 the clock period as a bench parameter and the
conversions at 100 kS/s. Section 14 gives the whole circuit's power-down and
wake runs.


1 Comparator
============

1.1 Latch decided the wrong way at 1 mV
---------------------------------------
The SR latch loaded the two latch outputs unequally, depending on the state
that it held, and the preamplifier gain was only 7.5 with a 4/0.5 input pair
and 40 fF on X and Y. Two inverters now buffer each latch output ahead of the
SR latch, the pair is 8/0.5 and X and Y carry 25 fF, which raises the gain to
about 11.

1.2 Latch regeneration resolved by the simulator's tolerance
-------------------------------------------------------------
With the default reltol and trtol the latch outputs crossed back after they had
split, so a decision at 1 mV was set by the time step. The comparator benches
run with reltol=1e-4 and trtol=1, which agreed with a run at a 2 ps maximum
step.

1.3 Input loading moved the offset
----------------------------------
The preamplifier's kickback lands on both inputs, so an inp with less
capacitance than the top plate shifted the offset by about 1 mV. The comparator
benches give the VREF input the same 11.5 pF as the top plate.

1.4 comp_delay too slow
-----------------------
A print step of 0.1 ns also set the maximum step, and one run took 2 min 21 s.
The deck now prints at 1 ns with a 5 ns maximum step and runs in 3 to 4 s.

1.5 Temperature set in .control was lost at reset
-------------------------------------------------
comp_offset searches at 0 C and 70 C on the sample that it searched at the
corner's temperature, and each step of a search ends in alterparam and reset.
reset rereads the deck, so the corner's .temp applies again. In a scratch run
of the deck that signoff wrote for tt mismatch sample 3 (plain ngspice, with a
test NMOS added at a fixed bias), the NMOS drew 40.3 nA at 27 C and still
40.3 nA after `option temp=0` and `reset`. With `option temp=70` given after the
reset it drew 90.4 nA, and the comparator's supply current moved with it. The
input pair's threshold voltages kept their 1.84 mV difference across alterparam
and reset, so the sample keeps its mismatch. comp_offset sets the temperature
again after every reset.

1.6 Offset drift below the search step
--------------------------------------
The first searches at 0 C and 70 C ran within 10 mV of the offset at 27 C in
10 steps (0.02 mV), and tt mismatch sample 3 gave -3.84277 mV at both
temperatures. The same sample searched to 0.0006 mV gave -3.83286 mV at 0 C and
-3.85239 mV at 70 C, a drift of -0.020 mV (scratch runs of the signoff deck,
schematic). The later searches now run within 5 mV in 12 steps (0.0024 mV).

2 DAC and whole circuit
=======================

2.1 Inline comments broke the kit's parameters
----------------------------------------------
Device comments written after a dollar sign reached the kit's subcircuits as a
parameter value (swx_nrds=$) in ngspice's HSPICE compatibility mode, and every
run stopped. The generated DAC netlist writes its inline comments after a
semicolon.

2.2 A comparison in .control wrote a file
-----------------------------------------
An expression with a greater-than sign in a .control block is read as an output
redirection, so the code arithmetic wrote a file named after its right-hand side
and every figure was void. The decks use gt.

2.3 Measures in the netlist were not visible to .control
--------------------------------------------------------
The conversion decks first measured frame edges with netlist .meas lines and
used them in .control, where they did not exist in a batch run. Every measure of
the conversion decks now runs in .control.

2.4 MSB settling read 0.10 LSB at typical
-----------------------------------------
The check 6.15 us after the MSB edge fell 2 ns after the next clk rise and saw
the preamplifier's kickback on the top plate. The check is now 1 ns before that
clk rise, where the MSB is within 0.002 LSB.

2.5 Whole-circuit run of 2 minutes
----------------------------------
A print step of 10 ns also capped the time step, and one frame took 121 s. With a
print step of 100 ns the run takes 46 s at typical.

2.6 Test-mode code 4.5 LSB off at the fast corner
-------------------------------------------------
adc_testmode at ff_hot converted 0.75 of VREF to 772 against 768.5. The default
reltol of 1e-3 allows about 1 mV of error on the top plate, which sits at VREF,
and that is one LSB, so the comparator decided on the simulator's error.
Both conversion decks run with reltol=1e-4 and trtol=1, as the comparator
benches do, and the code is 769 (1.5 LSB) in 55 s (signoff sim adc_testmode
at ff_hot and vin_frac 0.75, schematic). reltol=1e-4 with the default trtol
gave the same code in 177 s, and reltol=3e-4 gave it in 50 s.

3 SAR control
=============

3.1 Output vector one bit short
-------------------------------
The output vector {done, code, dac, sample} is 22 bits and was declared with 21.
Verilator stopped on the width warning, but vlnggen still exited with 0. The
vector is now 22 bits, and the build checks that the library exists and prints
the build log if it does not.

3.2 Reset never reached the cosimulation
----------------------------------------
Verilator starts every signal at 0, so an rst_n that is low from the start has
no falling edge, and the controller was never reset. Every register now resets
to zero, and the all-zero state is the step before a frame, with sample high
through an inverted register.

3.3 echo in a batch .control block
----------------------------------
In the logic check deck, a .control block ran the transient a second time in
batch mode and lost the measures. That deck computes its figures with .meas
param and has no .control block.

4 Reference and sensor
======================

4.1 Start-up pull-up stopped the simulator at ss
------------------------------------------------
A single 0.42/20 pull-up in the start-up leg has a negative Pclm in the kit's
model at the ss corner, and ngspice stopped on it. The pull-up is a stack of
four 0.42/8 devices with the same total length.

4.2 Off trim legs gave steps of a unit's size
---------------------------------------------
The source node of an off trim leg floats on leakage, and with the default
tolerances the DC sweep left errors of about one unit's current at some words.
trim_range runs with reltol=1e-5 and abstol=1e-14.

4.3 False creep of the PNP current after a ramp
-----------------------------------------------
With the default tolerances, the floating off-leg nodes and the 11.5 pF on vbe
gave a slow drift of the PNP current in ref_startup that never settled into the
2% band. The deck runs with the same tighter tolerances as trim_range, which both take
from their shared fixture.

4.4 A reference that never starts scored 0 us
---------------------------------------------
settle_us first compared the current with its own final value, so a reference
held in its zero-current state by leakage was already settled and scored the
best figure. ref_startup now settles against the conducting-state current,
solved at the same corner from a conducting first guess, and prints the whole
window after the ramp when the band is never entered. With the start-up gate
tied to vss (the planted fault startup_leg_open), the deck printed 60 us for
both ramps at typical (signoff sim ref_startup at tt on a patched copy,
schematic), and `signoff run` catches that fault.

4.5 Generated sensor netlist ignored its target
-----------------------------------------------
The first gen_pnp_sensor.py always wrote spice/pnp_sensor.spice, so the build
step that types the netlist into build/ and compares it with the committed one
overwrote the committed file and then found nothing to compare. The script now
takes its target as an argument, as gen_cap_dac.py does.

5 Comparator layout
===================

The notes below come from runs on signoff/comparator.toml while
layout/comparator.py was drawn. Coupling capacitances are read from the netlist
that `signoff extract signoff/comparator.toml comparator` writes, and every
offset and delay is from that extracted layout.

5.1 First drawing broke implant, via and area rules
---------------------------------------------------
`signoff run signoff/comparator.toml --only drc` on the first drawing failed
on nsdm and psdm spacing, overlapping via1, met1 area and via1 enclosure in
KLayout's deck and in Magic's. Each device had its own implant, 0.12 um from the
next, stubs onto a rail placed a via1 beside the tap's own, and a gate pad whose
track sat at its centre was a met1 piece of 0.079 um2. Each row now has one
implant, a stub onto a rail ends on the tap's met1 without a via, and the first
gate track lies 0.1 um beyond the pads. The n-well then enclosed the latch
PMOS row's tap by only 0.095 um (Magic's diff/tap.10), so the well starts
0.1 um below the row.

5.2 Magic refused via2 beside the CT plate
------------------------------------------
The via2 that joins the CT bottom plate to the vdd rail was 0.12 um from capm,
which KLayout's deck accepts and Magic's capm.8 (0.1 um) refused, because
Magic measures from its via2 contact, which is larger than the cut. capm now
starts 0.3 um beyond the via2.

5.3 The quad's end dummies were counted in LVS
----------------------------------------------
`signoff extract` found 20 nfet_01v8 in the layout against 18 in the
schematic. The end dummies have source and drain on x or y and the gate on
vss, so they are not shorted on every terminal and the match keeps them. The
schematic now carries the four dummies, which also load x and y as drawn.

5.4 The extracted comparator never decided at 1 mV
--------------------------------------------------
The first full `signoff run signoff/comparator.toml` found no edge on out in
comp_delay at ss_cold. Every clock net had its side column on one side only, so
its tracks ran over the A half of the rows. clk1 coupled 0.68 fF into x and
0.04 fF into y, and 1.51 fF into la against 0.22 fF into lb, which held the
decision against the 1 mV input. The common nets (s, clk, clk1, clkb, vss and
vdd) now have a column on each side, a common net's lone track is drawn
symmetric about the axis, and la and lb run between vss shields. The delay was
then 2.16 ns at ss_cold, 70 C.

5.5 The extracted layout had an offset of 1.05 mV
-------------------------------------------------
comp_offset without mismatch on the extracted layout, the run that `signoff sim
signoff/comparator.toml comp_offset --corner tt --samples 0` makes, gave 1.05
mV after the fix of 5.4, and the delay at 1 mV differed by 0.5 ns between the
two signs of the input. x had 0.42 fF more to vss than y, because its lowest
track ran over the edge of the CX bottom plate, the clock inverter's PMOS
crossed only the B-side tracks, the x column ran 0.42 um longer than the y
column beside the inp and inn columns, and lb lay nearer the vdd rails than la.
The quad now sits 1.2 um higher, MPCK is drawn as two halves at the ends of its
row, partner columns span the same length, and la and lb swap order between the
two latch rows. Partner tracks are no longer stretched across the axis, which
also cut the wiring on x and la by about 3 fF each. The offset is 0.17 mV at tt
and ss_cold and 0.22 mV at ff_hot, and the delay at ss_cold is 1.50 ns.

5.6 CX and CY were kept at 25 fF beside 13 fF of wiring
-------------------------------------------------------
The drawn wiring adds about 13 fF to x and to y, so each node carries about
38 fF against the 25 fF of the schematic's CX and CY, and the preamplifier
gain falls. On the extracted layout, 30 fixed-seed samples at tt gave an offset
sigma of 4.30 mV against 2.74 mV on the schematic, and the drift from 0 C to
70 C a 3 sigma of 0.41 mV against the 0.358 mV of the error budget. Smaller
MIM devices were tried, each run with `signoff run signoff/comparator.toml`
and `signoff sim signoff/sensor.toml comp_offset comp_noise` on the extracted
layout, and the table below gives what they did.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - CX, CY
     - Delay at 1 mV, ss_cold, 70 C
     - Offset sigma, tt
     - Drift, 3 sigma
     - Noise, ff_hot
   * - 3.4 x 3.4 um (25 fF)
     - 1.50 ns
     - 4.30 mV
     - 0.41 mV
     - 0.304 mV
   * - 2.8 x 2.8 um (17 fF)
     - 1.81 ns
     - 4.15 mV
     - 0.36 mV
     - 0.305 mV
   * - 2.3 x 2.3 um (12 fF)
     - 3.30 ns
     - 2.97 mV
     - 0.26 mV
     - 0.306 mV

With less capacitance X and Y fall further before clk1, and the latch input
pair then starts regeneration with less gate drive, so the delay grows faster
than the offset falls. At 12 fF the delay keeps only 18% of margin to the
specification's 4 ns at the slow corner, so CX and CY stay at 25 fF. The drift
row is a stretch row of the project's own and prints as missed, while the
specification's offset and delay rows keep a margin of almost three to one.

6 Mismatch rows
===============

The sign-off configuration repeats the figures below on 30 fixed-seed mismatch
samples, where the matching of repeated devices sets them. Every sample must
meet a row without a statistic. The limits are the specification's, except for
the drift, which is a stretch row bounded by the error budget's 0.2 C for offset
drift over 0 to 70 C, 0.358 mV at 1.79 mV/C. The rows and their reasons are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 12 30

   * - Row
     - Figure
     - Limit
     - Corner
     - Reason
   * - trim_monotonic
     - trim_range.steps_not_rising
     - at most 0
     - every corner, no mismatch
     - The trim procedure steps the word by one and keeps the word whose mean
       code straddles the target, which holds only while the current rises
       with the word.
   * - trim_step_mismatch
     - trim_range.step_max_pct
     - at most 2 %
     - tt
     - Each leg is built of repeated unit devices, each with its own mismatch
       draw, so a step at a carry (31 to 32) is the difference of two sums of
       31 and 32 units and varies from sample to sample.
   * - trim_monotonic_mismatch
     - trim_range.steps_not_rising
     - at most 0
     - tt
     - The same carries must still rise in every sample.
   * - reference_startup_mismatch
     - ref_startup.settle_us at a 1 us ramp
     - at most 20 us
     - ss_cold
     - The start-up leg is a weak pull-up against a quarter-unit pull-down,
       and its devices draw their own mismatch, so a leg that starts the
       typical part can fail in some samples. It has the least drive at the
       slow corner and 1.7 V, and the 1 us ramp gives it the least time.
   * - comparator_offset_cold, comparator_offset_hot
     - comp_offset.offset_cold_mv, offset_hot_mv, sigma
     - at most 12 mV
     - tt, searched at 0 C and 70 C
     - The specification's offset limit holds over the whole temperature
       range, and the model takes the offset at both ends from these runs.
   * - comparator_offset_drift (stretch)
     - comp_offset.drift_mv, 3 sigma about the mean
     - -0.358 to 0.358 mV
     - tt, 70 C less 0 C
     - The converter offset is measured once at the trim temperature, so its
       drift over temperature stays in the reading.

The figures of these rows are given below, from `signoff sim
signoff/sensor.toml BENCH --corner C -j 3` on the schematic. The wall time is
that of the whole command on three cores, which also ran the bench's rows
without mismatch at that corner.

.. list-table::
   :header-rows: 1
   :widths: 26 18 30 14 12

   * - Row
     - Bench, corner
     - Figure
     - Samples
     - Wall time
   * - trim_monotonic
     - trim_range, tt
     - 0 (also 0 at ss_cold and ff_hot in the whole run below)
     - none
     - 11 s
   * - trim_step_mismatch
     - trim_range, tt
     - 1.448 % (sample 2), from 1.135 %
     - 30
     - 1 min 56 s
   * - trim_monotonic_mismatch
     - trim_range, tt
     - 0 in every sample
     - 30
     - same run
   * - reference_startup_mismatch
     - ref_startup, ss_cold
     - 3.516 us (sample 11), from 3.341 us
     - 30
     - 3 min 18 s
   * - comparator_offset_cold
     - comp_offset, tt
     - sigma 2.729 mV
     - 30
     - 3 min 29 s
   * - comparator_offset_hot
     - comp_offset, tt
     - sigma 2.758 mV
     - 30
     - same run
   * - comparator_offset_drift
     - comp_offset, tt
     - mean less 3 sigma -0.338 mV, mean plus 3 sigma 0.248 mV (sigma
       0.098 mV, samples from -0.239 to 0.168 mV)
     - 30
     - same run

The same comp_offset run gave a sigma of 2.739 mV at 27 C, unchanged by the
move of the readout to vdd/2. The offset at 27 C is searched to 0.05 mV and the
offsets at 0 C and 70 C to 0.0024 mV. The drift row is met with little margin.
The 30 samples of comp_offset took 3 min 29 s against 1 min 24 s before the
searches at 0 C and 70 C were added, both on three cores.

A whole `signoff run signoff/sensor.toml -j 3` with these rows took 27 min 17 s
on three cores shared with other work (69 min of CPU time), of which the spec
check took 1248 s and the three planted faults 389 s. It ended in SIGNOFF OPEN
with only the rows listed as open failing, and every row of this section met.
On the 8 cores of CI the same CPU time comes to roughly 10 minutes, an estimate
that was not measured.


7 Crossings
===========

The corners of the specification pair slow transistors with high resistors and
capacitors at 1.7 V and 0 C, and fast transistors with low ones at 1.9 V and
70 C. Before the corners count as closed, each block's shortest bench was run
once, without mismatch, at the crossings that the specification's ranges
(0 to 70 C, 1.7 to 1.9 V) allow. The crossings configuration includes the
sensor configuration and adds three corners, so every run is judged by the
same rows. `make crossings` runs them all outside CI. The crossings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 16 34

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors
     - Case
   * - ss_cold
     - ss
     - 1.7 V
     - 0 C
     - high
     - Slow and cold, the slow corner of the specification itself
   * - ff_hot_low
     - ff
     - 1.7 V
     - 70 C
     - low
     - Fast and hot at the lowest supply
   * - ss_cold_low_rc
     - ss
     - 1.7 V
     - 0 C
     - low
     - Slow transistors with low passives, the most reference current and
       the least headroom
   * - ff_hot_high_rc
     - ff
     - 1.9 V
     - 70 C
     - high
     - Fast transistors with high passives

Every run in the table below is on the schematic, before the comparator was
drawn. Each command is `signoff sim
signoff/crossings/crossings.toml` followed by the bench and its arguments in
the table and by `--corner` with the crossing, `--samples 0 -j 3`. The limits
are those of the rows that the run printed. comp_delay runs at 0 C and 70 C at
every crossing, because its row sets the temperature, and sensor_convert takes
the temperature from its arguments.

.. list-table::
   :header-rows: 1
   :widths: 14 22 38 26

   * - Crossing
     - Bench and arguments
     - Figure
     - Result
   * - ss_cold
     - ref_startup --at ramp_us=1
     - settle_us 3.447 us
     - met, at most 20 us
   * - ss_cold
     - trim_range
     - ratio_min 0.7001, ratio_max 1.3999, step_max_pct 1.111 %, steps_not_rising 0, vbe63 0.7556 V
     - met, at most 0.72, at least 1.38, at most 2 %, at most 0
   * - ss_cold
     - comp_delay
     - delay_ns 0.488 at 0 C, 0.502 at 70 C
     - met, at most 4 ns
   * - ss_cold
     - comp_offset
     - offset_mv 0.024, drift_mv -0.002
     - no limit, the row is a sigma over mismatch samples
   * - ss_cold
     - comp_noise
     - noise_mv 0.280
     - met, at most 0.5 mV (stretch)
   * - ss_cold
     - adc_testmode --at vin_frac=0.25,0.75
     - error_lsb 0.5 (code 256), 1.5 (code 769)
     - met, at most 3 LSB
   * - ss_cold
     - sensor_convert --at temp=0,70
     - error_lsb 0.989 at 0 C, 1.806 at 70 C
     - met, at most 3 LSB
   * - ff_hot_low
     - ref_startup --at ramp_us=1
     - settle_us 1.022 us
     - met, at most 20 us
   * - ff_hot_low
     - trim_range
     - ratio_min 0.7046, ratio_max 1.3939, step_max_pct 1.094 %, steps_not_rising 0, vbe63 0.6268 V
     - met, at most 0.72, at least 1.38, at most 2 %, at most 0
   * - ff_hot_low
     - comp_delay
     - delay_ns 0.319 at 0 C, 0.340 at 70 C
     - met, at most 4 ns
   * - ff_hot_low
     - comp_offset
     - offset_mv 0.024, drift_mv 0.002
     - no limit, the row is a sigma over mismatch samples
   * - ff_hot_low
     - comp_noise
     - noise_mv 0.357
     - met, at most 0.5 mV (stretch)
   * - ff_hot_low
     - adc_testmode --at vin_frac=0.25,0.75
     - error_lsb 0.5 (code 256), 1.5 (code 769)
     - met, at most 3 LSB
   * - ff_hot_low
     - sensor_convert --at temp=0,70
     - error_lsb 0.724 at 0 C, 0.817 at 70 C
     - met, at most 3 LSB
   * - ss_cold_low_rc
     - ref_startup --at ramp_us=1
     - settle_us 2.078 us
     - met, at most 20 us
   * - ss_cold_low_rc
     - trim_range
     - ratio_min 0.7001, ratio_max 1.3999, step_max_pct 1.111 %, steps_not_rising 0, vbe63 0.7541 V
     - met, at most 0.72, at least 1.38, at most 2 %, at most 0
   * - ss_cold_low_rc
     - comp_delay
     - delay_ns 0.489 at 0 C, 0.504 at 70 C
     - met, at most 4 ns
   * - ss_cold_low_rc
     - comp_offset
     - offset_mv 0.024, drift_mv -0.002
     - no limit, the row is a sigma over mismatch samples
   * - ss_cold_low_rc
     - comp_noise
     - noise_mv 0.309
     - met, at most 0.5 mV (stretch)
   * - ss_cold_low_rc
     - adc_testmode --at vin_frac=0.25,0.75
     - error_lsb 0.5 (code 256), 1.5 (code 769)
     - met, at most 3 LSB
   * - ss_cold_low_rc
     - sensor_convert --at temp=0,70
     - error_lsb 1.480 at 0 C, 1.804 at 70 C
     - met, at most 3 LSB
   * - ff_hot_high_rc
     - ref_startup --at ramp_us=1
     - settle_us 1.462 us
     - met, at most 20 us
   * - ff_hot_high_rc
     - trim_range
     - ratio_min 0.7057, ratio_max 1.3924, step_max_pct 1.090 %, steps_not_rising 0, vbe63 0.6292 V
     - met, at most 0.72, at least 1.38, at most 2 %, at most 0
   * - ff_hot_high_rc
     - comp_delay
     - delay_ns 0.228 at 0 C, 0.247 at 70 C
     - met, at most 4 ns
   * - ff_hot_high_rc
     - comp_offset
     - offset_mv 0.024, drift_mv 0.000
     - no limit, the row is a sigma over mismatch samples
   * - ff_hot_high_rc
     - comp_noise
     - noise_mv 0.321
     - met, at most 0.5 mV (stretch)
   * - ff_hot_high_rc
     - adc_testmode --at vin_frac=0.25,0.75
     - error_lsb 0.5 (code 256), 1.5 (code 769)
     - met, at most 3 LSB
   * - ff_hot_high_rc
     - sensor_convert --at temp=0,70
     - error_lsb 1.778 at 0 C, 1.397 at 70 C
     - met, at most 3 LSB

Every block worked and met its rows at every crossing. The start-up leg was off
once the reference ran (at most 0.004 nA), and the conversion errors stayed
within 1.81 LSB. The whole `make crossings` took 19 min 11 s on three cores and
exited with 0.
The process crossings sf and fs, the supply of 1.9 V at the slow crossings,
1.7 V with high passives at the fast one and mismatch at any crossing were not
run.

Once the comparator was drawn, `make crossings CROSSINGS_JOBS=8` ran every
crossing again with the extracted comparator (capacitance only) in every bench
that simulates it. The loop-gain bench of the reference, since added to the
target, ran at each crossing in its own `signoff sim` command. The target run
took 19 min 41 s on eight cores, and every row was met. That run still
exited with 1, because the target's check took only "met " as a met row, while
a row on an extracted block prints "met:". The check now takes both, and the
logs of that run were read again row by row. The figures that
changed are given below, the worst of each bench at each crossing. The
reference and sensor benches gave the figures of the first table again, and
comp_offset without mismatch read 0.171 mV with a drift of at most 0.015 mV
at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 16 16

   * - Bench, figure
     - ss_cold
     - ff_hot_low
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - ref_loop, loop_gain at 0 C and 70 C
     - 0.436
     - 0.438
     - 0.442
     - 0.426
   * - comp_delay, delay_ns at 0 C and 70 C
     - 1.496
     - 1.014
     - 1.525
     - 0.778
   * - comp_noise, noise_mv
     - 0.248
     - 0.309
     - 0.261
     - 0.287
   * - adc_testmode, error_lsb at 0.25 and 0.75
     - 1.5
     - 1.5
     - 1.5
     - 1.5
   * - sensor_convert, error_lsb at 0 C and 70 C
     - 1.976
     - 1.797
     - 1.782
     - 1.762


8 Model
=======

The model in model/ gives the sensor's VBE and the converter's code from
equations whose parameters come from block runs at the bench's own corner and
mismatch sample. The sensor is

    VBE(T, w) = VG - (VG - VBE(Tr, w)) T/Tr - (XTI - m)(kT/q) ln(T/Tr)

    VBE(Tr, w) = VBE(Tr, 27) + n (kT/q) ln(I(w)/I(27)),  Tr = 303.15 K

and the converter is

    code = floor((VBE - Vos(T)/k + noise)/VLSB),  clamped to 0..1023,  VLSB = VREF/1024

where Vos is the comparator offset as comp_offset defines it (inp - inn at
which out goes high), k = Ctot/(Ctot + Cp) is the top plate's attenuation and
noise is Gaussian with the corner's .noise estimate as sigma. Between words
the trim table I(w)/I(27) is linear, because each word adds one mirror unit.
Each bench writes its decks from the templates in benches/model/ into its own
run folder, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the comparator
extracted by Magic, and shares no result with any other run. The block runs
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Run
     - Circuit and sweep
     - Gives
   * - sensor_dc
     - reference and pnp_sensor in sensor_fixture.inc; all 64 words at
       30 C, and words 0, 27 and 63 from 0 C to 70 C in steps of 10 C; every
       supply of the bench in one deck, changed with alter so that all share
       one mismatch draw
     - I(w)/I(27) at 30 C, and VG, VBE(Tr, 27), n and XTI - m by a linear
       least-squares fit to the 85 points of each supply
   * - converter_offset
     - cap_dac and comparator wired as in thermo_top, VREF pin behind
       100 Ohm, the code held on the bit pins and vin at code x VLSB plus a
       shift; binary search on the shift at 30 C, 0 C and 70 C, each at the
       sensor's code at that temperature
     - Vos(T)/k at the three temperatures, and Vos(T) as a line in T
   * - attenuation
     - cap_dac and comparator with both clocks low; the top plate's step
       when bit 9 rises
     - k, from this short simulation
   * - comp_noise
     - benches/comp_noise.sp as it stands
     - noise sigma
   * - sensor_convert
     - benches/sensor_convert.sp at 0 C and 70 C, word 27, TM low, one frame
     - transistor codes for model_vbe

model_vbe fits the model at the corner's supply without mismatch and compares
its noiseless codes with the whole circuit's. model_trim fits it at 1.7, 1.8
and 1.9 V, trims it at 30 C and 1.8 V with run_trim and a tester whose codes
come from the model with seeded noise, and reads it out over 0 to 70 C at each
supply with that supply's own VBE and the committed map.

8.1 The lumped top plate missed the converter's offset
------------------------------------------------------
The first offset search held inn on a lumped 11.5 pF top plate, released by a
copy of the DAC's top-plate switch and its sample inverter at the end of
sampling, and inp on VREF through 100 Ohm. In a scratch run of that deck on the
tt header and the netlist of the five cells that signoff writes for a command
bench (extracted comparator, no mismatch) it found +0.156 mV at 0 C and
+0.158 mV at 30 C. In
the whole-circuit frame at tt and 0 C (sensor_convert with the top plate and
the bits written out) the comparator decided high at code 766 with the top
plate 1.76 mV above VREF and low at 767 with it 2.73 mV above, so its offset
in the converter lay between -1.8 and -2.7 mV. With the lumped offset the model
gives code 764 against the transistors' 766, which is the limit of
model_agreement. In the
converter the top plate reaches vss and VREF only through the MIM units and
the bottom-plate switches, and the kickback of the preamplifier returns through
the switches of the set bits into the VREF pin, which is inp itself. The search
now runs on cap_dac with its own switches, the code held on the bit pins and
the sampled input moved instead of inn. At tt and 0 C it gives -1.72 mV at
code 766, and the model code is 766.

8.2 The converter's offset depends on the code
----------------------------------------------
The same search at tt and 0 C gave -1.05 mV at code 512 and -1.72 mV at code
766 (scratch runs as in 8.1). The share of the array that hangs on the VREF
pin sets how much kickback reaches inp, so each search runs at the code that
the sensor gives at its temperature (word 27 in model_vbe, the exactly trimmed
word in model_trim). The line through the three searches does not follow the
code exactly. At tt the searches gave -1.69, -1.43 and -1.57 mV at 0, 30 and
70 C (codes 764, 709 and 633, `signoff sim signoff/sensor.toml model_vbe
--corner tt -j 3`), and the line misses the middle one by 0.14 mV
(0.14 LSB). The tester's test-mode offset takes Vos at 30 C, although the
circuit converts VREF/2 at code 512. An offset reading that is off by 0.7 LSB
is subtracted at trim and at readout alike, and only its PTAT part of
0.7 x (343.15/303.15 - 1) = 0.09 LSB (0.05 C) stays at 70 C. It is not in the
model's figures.

8.3 The full DC grid took 70 s
------------------------------
A nested sweep of all 64 words at eight temperatures (512 points) took 70 s
for one supply with the default solver, in a scratch run of the sensor_dc
circuit at tt on the schematic. The fit needs the whole trim table at 30 C
only, and three words over temperature, so the run sweeps 85 points a supply.
With KLU the 64 words at 30 C took 3.4 s against 8.1 s and agreed to 0.1 uV in
the same scratch runs. The three supplies take 17 to 27 s in model_trim.

8.4 ngspice's notes split a figure
----------------------------------
The first `signoff sim signoff/sensor.toml model_trim --corner tt --samples 2
-j 3` failed in both samples with a trim table that lacked a word. ngspice
wrote its notes on gmin stepping to stderr, and with both streams on one pipe
they landed inside a buffered stdout line (ipnp[1.8,30,55] was cut in two).
The bench refused the point, as it must. Figures are now read from stdout
alone, and both streams are still searched for errors.

8.5 model_vbe over its time at ff_hot
-------------------------------------
`signoff sim signoff/sensor.toml model_vbe --corner ff_hot -j 3` took 5 min
11 s, of which the two whole-circuit frames took 109 s and 133 s and the offset
searches 60 s. The frames now run with KLU, which converted the 70 C frame to
the same code in 68 s against 98 s (scratch runs side by side), and without
mismatch the searches span 4 mV either side of zero and 1 mV about the first
result, to 0.03 mV, in 20 steps against 30. The same command then took 2 min
40 s, and the offset moved by at most 0.02 mV.

8.6 Figures of the model
------------------------
Every figure below is from the model, fitted to block runs of the schematic
of reference, pnp_sensor, input_mux and cap_dac and of the extracted
comparator. The model_vbe figures come from `signoff sim signoff/sensor.toml
model_vbe --corner C -j 3`, and the transistor codes from the whole-circuit
frames of the same run. The wall times are those of the whole command, on a
machine shared with other work.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VG, V
     - 1.1153
     - 1.1143
     - 1.1203
   * - XTI - m
     - 4.887
     - 4.860
     - 4.737
   * - n
     - 1.0147
     - 1.0148
     - 1.0138
   * - fit residual, largest, uV
     - 22.5
     - 11.2
     - 132.6
   * - k (attenuation run)
     - 0.98557
     - 0.98802
     - 0.98244
   * - Vos at 0, 30, 70 C, mV
     - -1.69, -1.43, -1.57
     - -1.73, -1.47, -1.61
     - -1.66, -1.43, -1.57
   * - code at 0 C, model and transistors
     - 766, 766
     - 767, 767
     - 764, 765
   * - code at 70 C, model and transistors
     - 635, 635
     - 637, 637
     - 633, 633
   * - code_error_lsb (at most 2)
     - 0
     - 0
     - 1
   * - wall time
     - 2 min 58 s
     - 2 min 8 s
     - 2 min 37 s

At ff_hot and 0 C the model's level lies 0.05 LSB below the edge of code 765.
The line through the three searches is 0.07 mV above the search at 0 C there,
and with the searched value itself the model would give 765. The fit of VBE
is least close at ff_hot, where the largest residual of 133 uV is 0.14 LSB.

The readout figures of model_trim are defined below. Each contribution is a
readout with that one effect, against the part trimmed exactly (at the
continuous word that puts VBE at 30 C on the map) at 1.8 V, read without
quantization and with its offset at 30 C removed exactly. Each is the worst
absolute error in degC over its range.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Readout
   * - temp_error_c
     - The whole chain without noise (applied word, the trim's offset reading,
       Vos(T), the floor, each supply with its own VBE, the map), worst over
       0 to 70 C and the three supplies, plus err_noise_c
   * - temp_error_body_c
     - The same over 30 to 45 C
   * - err_quantization_c
     - The floor of the converter on the trimmed part
   * - err_trim_step_c
     - The trim as done (integer word, noise of the means of 16, test-mode
       offset reading)
   * - err_offset_drift_c
     - Vos at each temperature against Vos at 30 C
   * - err_supply_c
     - 1.7 V and 1.9 V, each with its own fit, against 1.8 V
   * - err_curvature_c
     - The exactly trimmed part against the map
   * - err_noise_c
     - 3 sigma of one conversion through the map's least slope

The noise of the trim's own readings is one seeded draw in each run, so it
stands in the noiseless error and not in err_noise_c. The figures of
`signoff sim signoff/sensor.toml model_trim --corner C --samples 10 -j 3` are
given below, for the sample with the largest temp_error_c at each corner and
as the range over the 10 samples.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - tt (sample 7)
     - ss_cold (sample 1)
     - ff_hot (sample 7)
   * - temp_error_c (at most 2.5)
     - 1.057 (0.904 to 1.057)
     - 1.118 (0.852 to 1.118)
     - 1.164 (0.955 to 1.164)
   * - temp_error_body_c (stretch, at most 1)
     - 0.993 (0.875 to 0.993)
     - 0.987 (0.831 to 0.999)
     - 1.092 (0.940 to 1.092)
   * - noiseless part
     - 0.604
     - 0.705
     - 0.656
   * - err_quantization_c
     - 0.274
     - 0.275
     - 0.273
   * - err_trim_step_c
     - 0.101
     - 0.102
     - 0.139
   * - err_offset_drift_c
     - 0.085
     - 0.009
     - 0.063
   * - err_supply_c
     - 0.159
     - 0.170
     - 0.156
   * - err_curvature_c
     - 0.019
     - 0.210
     - 0.075
   * - err_noise_c
     - 0.453
     - 0.414
     - 0.508
   * - noise estimate, mV
     - 0.268
     - 0.244
     - 0.300
   * - applied word (range)
     - 27 (27 to 30)
     - 24 (21 to 24)
     - 32 (32 to 36)
   * - trim_residual_lsb (range)
     - -0.104 (-0.166 to 0.271)
     - 0.084 (-0.104 to 0.209)
     - -0.166 (-0.229 to 0.084)
   * - wall time of the 10 runs
     - 6 min 16 s
     - 6 min 43 s
     - 6 min 29 s

temperature_error is met at every corner with a margin of more than 2 to 1.
Noise and quantization make up about two thirds of it. The stretch row
temperature_error_body is missed at ff_hot (4 of 10 samples above 1 C), where
the noise estimate is largest, as the error budget expected for a single
conversion. One model_trim run took 90 to 112 s, three running side by side.

The whole spec check, `signoff run signoff/sensor.toml --only spec -j 3`, gave
the same figures of both model rows (model_agreement 1 LSB at ff_hot and 0 at
tt and ss_cold, temperature_error 1.164 C at ff_hot sample 7). Its model_vbe
runs took 167 to 186 s and its model_trim runs 77 to 110 s, beside the other
benches on three cores of a machine shared with other work. The check took
34 min 56 s and was open only on the three rows of the SAR control's flow,
which was not built at the time.

8.7 A part that the trim rejects stopped the bench
--------------------------------------------------
A slip that types the sensing transistor as pnp_05v5_W0p68L0p68 moves VBE
at 30 C by about 66 LSB, and run_trim rejects such a reading as no plausible
VBE. model_trim then stopped with the rejection, so the slip gave no figure,
and the model's DC deck read the PNP current by the device's instance name,
which the slip changes too. The sensor fixture now returns the sensor's ground
through a 0 V source (vpnp), whose current the DC deck reads, and model_trim
reads out a rejected part at word 27 with its test-mode offset, as the host
would see it if it were shipped, and prints trim_rejected = 1. The planted
fault pnp_device_small makes that slip. In `signoff sim signoff/sensor.toml
model_trim --corner tt --samples 0 -j 1` on a patched copy it read code 777 at
word 27 against the map's 709.3, and temp_error_c was 40.66 C, against
0.969 C without the patch. The row temperature_error_typical, model_trim at tt
without mismatch, holds it to 2.5 C.

8.8 The DAC runs took their input from ideal sources
----------------------------------------------------
The offset search and the attenuation run drove vin and the bit pins of
cap_dac straight from voltage sources, where the converter takes vin through
the mux and the bits from the SAR control's outputs. vin now comes through the
force pad's 1 kOhm and each bit through the 1 kOhm output drive of
sar_logic.inc. In `signoff sim signoff/sensor.toml model_trim --corner tt
--samples 0 -j 1` the offset at 30 C moved from -1.432 to -1.463 mV and at
70 C from -1.571 to -1.602 mV, k stayed at 0.98557, and temp_error_c moved
from 0.969 to 0.973 C. The figures of 8.6 are from the runs before this
change, and the datasheet gives those of the sign-off run after it.


9 Trim procedure
================

The trim procedure and the code-to-temperature map are Python in trim/. The
map of the typical part (trim/vbe_map.csv) is written by
scripts/gen_trim_map.py, which runs as the command bench trim_map. `make
trim-map` runs that bench through signoff at tt without mismatch and copies
the map into trim/ and the curve of VBE against word at 30 C into tests/cases/.
The bench takes the kit's models and the cells from signoff, as every row
does, so the map has no model line of its own to drift from theirs. It sweeps
reference, pnp_sensor and input_mux with the DAC's load at word 27 over 0 to
70 C in steps of 0.5 C, stores every degree, and checks the stored table
against the points between. It also sweeps the 64 words at 30 C for the slope
n. The figures of that run (`make trim-map`, tt at 1.8 V, schematic, 19 s)
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - c30, value at 30 C and word 27 (VBE 0.69267 V)
     - 709.291
     - LSB
   * - VBE at 0 C and at 70 C
     - 0.74648, 0.61898
     - V
   * - slope n, (VBE(63) - VBE(0)) / ((kT/q) ln 2) at 30 C
     - 1.0146
     - 
   * - step from word 0 to 1, and from 62 to 63
     - 0.427, 0.220
     - LSB
   * - largest error of interpolating the stored table
     - 0.0001
     - C

9.1 The map's slope was written as a numpy expression
-----------------------------------------------------
The first map held the line slope_n = np.float64(1.0146...), the printed form
of a numpy scalar, which load_map refuses as no number. The generator now
converts every setting to a plain float before it writes it.

9.2 The card's slope does not miss by 0.3 LSB
---------------------------------------------
The test of a part 9 LSB off, built from the typical part's own VBE against
word at 30 C, must leave under 0.3 LSB at the formula's word with the measured
n, and more with n = nf (1.0). The measured n of pnp_05v5_W3p40L3p40 is only
1.5% above nf, and with nf the formula's word still leaves 0.24 LSB at +9 LSB
and 0.14 LSB at -9 LSB. That case stays in the tests as an expected failure.
A further test reads the curve at the unrounded word, where the measured n
leaves 0.008 LSB and nf leaves 0.12 to 0.14 LSB, so a slope taken from the
card is still caught.

With 52 base units (section 11) the device curve and the map were made
again, and with nf the formula's word now leaves 0.33 LSB for the part 9 LSB
high, which the test catches, and 0.24 LSB for the part 9 LSB low, which
stays an expected failure (python3 -m pytest on tests/test_trim.py).

9.3 Known answers read through a 16-frame dither
------------------------------------------------
The tests convert a simulated part with an even dither across one LSB, which
resolves the mean of 16 frames to 1/32 LSB. A known answer typed from such a
run (77.053 for a part 12 LSB low) missed the formula's 77.042, and a crossing
0.05 LSB from its word read 0.10 LSB. The known answers are now typed from the
formula alone, and the tests that need hundredths of an LSB convert 256
frames. Note that 16 noiseless frames cannot tell which of two straddling
words is nearer when their means differ by less than about 0.03 LSB.

9.4 Two checks that no test covered
-----------------------------------
Each check of the procedure, the map and the code files was broken in turn in
a scratch copy of the package (22 slips, among them a flipped sign, n left out
or doubled, the stepping past the clamp, the crossing word always kept and the
first done kept), and the tests were run on each. Three slips passed every
test. Clearing the flag of a formula's word outside -0.5 to 63.5 went unseen,
because every flagged case also ended more than half a step from c30 at the
end of the range. A file cut inside its last code keeps its count of codes and
reads back with a short code (71 for 712), and no test removed the final
newline that the reader requires. Both are now tested. The third slip
reverses the map's interpolation into an equal form and changes nothing.

9.5 Figures of make trim
------------------------
`make trim` runs the procedure on the whole circuit through signoff (`signoff
sim signoff/sensor.toml trim_circuit --corner tt --samples 0 --at temp=30 --at
vdd=1.8 -j 3`), with the schematics of the other four blocks and the extracted
comparator. Every reading is a new transient of three frames, whose first is
dropped, so the two kept frames are averaged. The final run took 12 min 52 s
for three readings, and its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - offset, test mode at VREF/2 (codes 513, 513, 513)
     - 1.5
     - LSB
   * - raw code at word 27 (codes 710, 710, 710)
     - 710
     - 
   * - computed word, 90 r - 63
     - 27.971
     - 
   * - words read in sensor mode
     - 27, 28
     - 
   * - applied word
     - 27
     - 
   * - residual against c30
     - -0.291 (0.157 C)
     - LSB
   * - out of range
     - no
     - 

The transistors are noiseless, so every frame of a reading gives the same
code and each mean is a whole code. The residual is therefore known only to
within one LSB, and the stepping moves the word until the code changes. Word
28 read 711, a residual of +0.709 LSB, so word 27 is the nearer and was kept.
`make trim TRIM_CORNERS="tt ss_cold ff_hot"` trims each process corner at
30 C and 1.8 V and prints the worst residual. `make trim TRIM_CORNERS="ss_cold
ff_hot"` was run later (31 min 49 s on three cores for both, the same
schematics and extracted comparator, each corner's process and passives at
30 C and 1.8 V), and its figures are listed below beside those of tt.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Figure
     - tt
     - ss process
     - ff process
   * - offset, LSB
     - 1.5
     - 1.5
     - 1.5
   * - raw code at word 27
     - 710
     - 712
     - 709
   * - computed word
     - 27.971
     - 21.508
     - 31.385
   * - words read in sensor mode
     - 27, 28
     - 27, 22, 23
     - 27, 31, 32, 33, 34
   * - applied word
     - 27
     - 22
     - 33
   * - residual, LSB
     - -0.291
     - -0.291
     - -0.291
   * - out of range
     - no
     - no
     - no

Each residual is the offset-corrected whole code less c30, so all three read
-0.291 LSB (0.157 C). At the ff process words 31 to 33 all read 710 and word
34 read 711, so the means straddled c30 between 33 and 34, and 33, the nearer,
was kept.

`make trim-mode-change` converts two frames with TM falling 1 us after sample
falls (`signoff sim signoff/sensor.toml trim_mode_change --corner tt --samples
0 --at temp=30 -j 3`, schematics with the extracted comparator, 2 min 8 s).
TM fell 0.998 us after sample, the first done held 513, the force pad, and the
second held 710, the VBE code of the trim's reading at word 27. That first
done is why the procedure drops the first conversion after every change.

10 Logic flow
=============

The SAR control is taken through the stock OpenROAD flow of the kit's sky130hd
platform (sky130_fd_sc_hd cells) by flow/run.sh, which `make flow` and the
bench sar_flow run. The flow builds into build/flow from an empty folder on
three cores. Synthesis gives 26 registers (sky130_fd_sc_hd__dfrtn_1), every one
on the falling edge of clk with the asynchronous reset, and 98 other cells.
The block is placed in a die of 67.4 um by 67.4 um, and its cells fill 40% of
the core. No tie cell is left in the netlist, so no placement padding is
set for conb_1, which breaks npc.2 beside some cells. The script stops if one
appears.

Once routed, the netlist is timed in OpenSTA with the parasitics that OpenRCX
extracts from the routed database, the clock propagated through the built tree
and a 5% derate on cells and nets (0.95 early, 1.05 late). Each corner is
loaded alone. The kit has no sky130_fd_sc_hd Liberty at 1.7 V or 1.9 V, so both
corners lie beyond the supply range. Both are taken at -40 C, because a
register and three gates were 2% slower there than at 100 C at 1.60 V, and 5%
faster at 1.95 V. The corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 20 20

   * - Corner
     - Liberty
     - Supply
     - Temperature
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - 1.60 V
     - -40 C
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - 1.95 V
     - -40 C

Both corners read the one set of parasitics that the flow extracts, because the
platform has extraction rules for a single corner. Four drivers carry none: the
unused sum outputs of three half adders and the clock tree's dummy load, none
of which drives a pin. The flow repairs at both corners with a hold margin of
0.1 ns, because the derate is not in the SDC, and it found no setup or hold
violation to repair.

The SDC counts every port budget from the edges of clk at its port. The
budgets are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Port
     - Budget
     - Reason
   * - clk
     - 6250 ns period, high from 0 to 100 ns
     - 160 kHz, and every register takes the fall
   * - cmp
     - settled 35 to 64 ns after the rise
     - clk1 rises 35 to 60 ns after clk, and the decision follows within 4 ns
   * - rst_n
     - released 1000 to 5150 ns after the fall
     - The host must release the reset in the low phase, at least 1 us from
       either edge of clk, as the conversion benches do.
   * - sample, dac, code, done
     - settled within 10 ns of the fall, and not moved before 64 ns after the
       rise
     - The DAC settles in the low phase and must hold until cmp has settled.
   * - every input and output
     - 1 ns edges, 10 fF load
     - The benches' sources, and two gates of the DAC's switch drivers with
       their wiring

The whole-circuit benches move the DAC about 2.5 ns after the fall (bridge and
cosimulation delays) and find the MSB within 0.002 LSB 1 ns before the next
rise (note 2.4), so 10 ns of the 6.15 us low phase is given to the logic.

The figures below are from `signoff sim signoff/sensor.toml sar_flow -j 3`
(routed netlist, extracted parasitics). `signoff run signoff/sensor.toml
--only spec -j 3` gave the same three figures, and `make flow` the same
database bit for bit.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Figure
     - slow
     - fast
     - Limit
     - Worst path
   * - setup slack
     - 7.110 ns
     - 8.989 ns
     - at least 0
     - dac[3] register to its output port
   * - hold slack
     - 0.743 ns
     - 0.243 ns
     - at least 0
     - count[0] register to itself through one inverter
   * - route violations
     - 0
     -
     - at most 0
     - one routed database

The bench prints the worst of both corners, setup_slack_ns = 7.1097,
hold_slack_ns = 0.2429 and route_violations = 0, and the rows
logic_setup_slack, logic_hold_slack and logic_routing are met. The output path
spends 1.2 ns in the clock tree, 1.0 ns in the register and 0.6 ns in the port
buffer (the clkdlybuf4s15_1 that the stock port buffering chose). At the slow
corner cmp has 34.1 ns of setup slack, and rst_n 1100 ns of recovery and
999 ns of removal slack. The outputs hold for 36.8 ns beyond the decision at
the fast corner. The detailed router left 39, 15, 39 and 0 violations after its
four iterations, and check_antennas found none. The flow took 87 s and the
whole bench 90 s on three cores shared with other work, and the spec check
with it took 1078 s.

10.1 The falling edge moved to half the period after global routing
-------------------------------------------------------------------
The stock global route step writes a reference SDC with a shorter period and
then creates the clock again from its period alone, so every SDC from the
global route on lost the 100 ns high phase. The flow's own final report timed
the outputs against a fall at 3125 ns and gave a worst setup slack of
-3017.69 ns. config.mk now has the SDC read again after that step
(POST_GLOBAL_ROUTE_TCL), and every later SDC keeps the waveform. In that
trial, which placed at a density of 0.5, the script's figures were the same
before and after the fix, because it reads the committed SDC and the router
does not use timing.


11 Supply-rejecting reference and power-down
============================================

The reference keeps the beta multiplier of the first circuit (the 1:4 NMOS
pair, the 51 kOhm res_high_po and the 1:1 PMOS mirror) and adds wide-swing
cascodes on both sides. The NMOS cascodes take ncas from a 0.42/16 diode in
strong inversion, 0.23 to 0.27 V above ngate, fed by one uncascoded mirror
finger (0.19 uA at tt). The PMOS cascodes take pcas, the same gate that the
sensor's unit cascodes use, from a 0.42/6 diode fed by two copies of the ncas
diode, so pcas follows vdd about 1.3 V below it. The drains of the pair and of
the mirror therefore no longer move with vdd. Each side of the mirror sits
behind a 16.8/0.5 PMOS with its gate on vss, a replica of 40 of the sensor's
trim switches, so that the switch drop, which falls as vdd rises, is the same
under pbias as under every unit. The start-up leg pulls pbias down, which
starts the ncas feeder, then pcas and the loop, so one leg starts the cascode
biases too.

The sensor has 52 always-on units and legs of 1 to 32 units, so that
I(w)/I(27) = (52 + w)/79, from 0.658 to 1.456 of nominal in steps of 1.27%.
The mirror unit is 1.2/11.3, which sets 2.01 uA at word 27 at tt and 27 C, and
the trim switch is 0.42/0.5. The reference grows from 23 to 52 MOSFETs and the
sensor falls from 390 to 357.

The ports of the reference are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - vdd, vss
     - Supply
   * - en
     - Enable, high to run. The inverter that makes enb is inside the block.
   * - pbias
     - Gate of every PMOS mirror device, vdd while en is low
   * - pcas
     - Gate of every PMOS cascode, vdd while en is low

With en low, every bias node goes to the rail that turns its devices off, and
the start-up leg and its pull-up are opened by series switches, so no path
from vdd to vss conducts. The power-down devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Device
     - Node, en low
     - Size and gate
   * - xpdb
     - pbias to vdd
     - PMOS 0.42/1 on en
   * - xpdc
     - pcas to vdd
     - PMOS 0.42/1 on en
   * - xpdn
     - ngate to vss
     - NMOS 0.42/1 on enb
   * - xpdk
     - ncas to vss
     - NMOS 0.42/1 on enb
   * - xpds
     - su to vss
     - NMOS 0.42/1 on enb
   * - xsue
     - pull-up open
     - PMOS 0.42/0.5 on enb, in series with the four pull-up devices
   * - xsen
     - start-up leg open
     - NMOS 2/0.5 on en, in series with xsin

11.1 Benches and rows
---------------------
supply_shift runs the reference and pnp_sensor with the converter's load
(sensor_fixture.inc). The supply is set to 1.7 V and to 1.9 V with alter, so
one mismatch draw covers both, at words 0, 27 and 63, and a temperature sweep
from 0 to 70 C gives 0, 30 and 70 C. It prints vbe_shift_mv, the largest
change of VBE over the nine points, and names the point. A point whose PNP
current is below 0.5 uA stops the run. wake starts from an operating point
with EN low, raises EN at 1 us through 1 kOhm with a 1 ns edge and prints
wake_us, the later of the times after which the PNP current stays within 2% of
its conducting-state value and vbe, loaded by the mux and the 11.5 pF of the
DAC at word 27, within 0.244 mV of its own. A reference that never gets there
prints the whole window of 30 us. EN falls again after the window, and ipd_na
is the supply current averaged from 10 to 20 us after that. The fixture is
split so that wake can drive en: sensor_core.inc holds the blocks and their
load, and sensor_fixture.inc adds en tied to the supply through 1 kOhm for
every other deck. thermo_top ties en to vdd.

ref_loop still breaks the loop at pbias. The held pbias now also drives the
ncas feeder, and the diode side reaches pbias through its cascodes, so the
diode current is read at xpc1a to xpc1e, the devices whose drains are on
pbias. The rows of the project's own that these benches add are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 16 24

   * - Row
     - Figure
     - Limit
     - Corners
   * - supply_shift
     - supply_shift.vbe_shift_mv
     - at most 0.1 mV
     - every corner
   * - wake_time
     - wake.wake_us
     - at most 20 us
     - every corner
   * - wake_time_mismatch
     - wake.wake_us
     - at most 20 us
     - ss_cold, 30 samples
   * - trim_range_low_margin
     - trim_range.ratio_min
     - at most 0.6984
     - every corner
   * - trim_range_high_margin
     - trim_range.ratio_max
     - at least 1.4214
     - every corner
   * - trim_range_low_margin_mismatch
     - trim_range.ratio_min
     - at most 0.6984
     - tt, 30 samples
   * - trim_range_high_margin_mismatch
     - trim_range.ratio_max
     - at least 1.4214
     - tt, 30 samples

The margin rows hold the trim range 3% inside the specification's 0.72 and
1.38. The wake rows hold the 20 us of section 11.1 of the architecture. The
slow corner has the least start-up drive and the least sensor current to
charge the DAC, so the wake mismatch row runs there.

11.2 Figures
------------
Every figure below is from the schematic, in `signoff sim signoff/sensor.toml
BENCH --corner C --samples 0 -j 2` with the bench and corner of the table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Bench, figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - supply_shift, vbe_shift_mv
     - 0.0075 mV
     - 0.0037 mV
     - 0.0121 mV
     - at most 0.1 mV
   * - wake, wake_us
     - 4.03 us
     - 4.42 us
     - 3.67 us
     - at most 20 us
   * - wake, ipd_na
     - 4.20 nA
     - 0.58 nA
     - 0.56 nA
     - printed
   * - ref_loop, loop_gain at 0 C, 70 C
     - 0.445, 0.443
     - 0.444, 0.441
     - 0.447, 0.445
     - below 1
   * - ref_startup, settle_us at a 1 us ramp
     - 3.44 us
     - 3.97 us
     - 2.96 us
     - at most 20 us
   * - ref_startup, settle_us at a 1 ms ramp
     - 0
     - 0
     - 0
     - at most 20 us
   * - ref_startup, supply_ua
     - 4.57 uA
     - 3.89 uA
     - 5.66 uA
     - printed
   * - trim_range, ratio_min
     - 0.6583
     - 0.6583
     - 0.6583
     - at most 0.72 and 0.6984
   * - trim_range, ratio_max
     - 1.4556
     - 1.4556
     - 1.4556
     - at least 1.38 and 1.4214
   * - trim_range, step_max_pct
     - 1.266 %
     - 1.266 %
     - 1.266 %
     - at most 2 %
   * - trim_range, steps_not_rising
     - 0
     - 0
     - 0
     - at most 0
   * - trim_range, i27_ua
     - 2.009 uA
     - 1.760 uA
     - 2.380 uA
     - printed
   * - trim_range, vbe27
     - 0.6979 V
     - 0.7480 V
     - 0.6163 V
     - printed

The landed reference gave vbe_shift_mv = 0.549 at tt on the same bench (a copy
of the landed tree with supply_shift.sp added), a current change of 2.1%.
ipd_na takes one of two values, about 0.5 nA or about 4 nA, depending on the
run's history (section 11.6). Both lie far below the power-down limits of the
architecture, 100 nA at tt and 500 nA at every corner, which no row of this
section holds.

The mismatch rows were run with `--samples 30` (`--samples 6` for
supply_shift, which has no mismatch row), on the schematic. The wall times are
those of the whole command on two cores.

.. list-table::
   :header-rows: 1
   :widths: 28 16 32 24

   * - Row
     - Bench, corner
     - Worst, range
     - Wall time
   * - supply_shift (no mismatch row)
     - supply_shift, tt
     - 0.0077 mV, from 0.0058 mV (6 samples)
     - 1 min 21 s
   * - wake_time_mismatch
     - wake, ss_cold
     - 4.647 us (sample 15), from 4.225 us
     - 3 min 5 s
   * - reference_startup_mismatch
     - ref_startup, ss_cold
     - 4.163 us (sample 15), from 3.789 us
     - 2 min 44 s
   * - trim_step_mismatch
     - trim_range, tt
     - 1.746 % (sample 25), from 1.310 %
     - 6 min 48 s
   * - trim_monotonic_mismatch
     - trim_range, tt
     - 0 in every sample
     - same run
   * - trim_range_low_margin_mismatch
     - trim_range, tt
     - 0.6616 (sample 25), from 0.6549
     - same run
   * - trim_range_high_margin_mismatch
     - trim_range, tt
     - 1.4521 (sample 11), up to 1.4599
     - same run

The crossings of section 7 were run for the new benches with `signoff sim
signoff/crossings/crossings.toml BENCH --corner C --samples 0 -j 2`, and
supply_shift and wake are now in the `make crossings` list.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench, figure
     - ff_hot_low
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - supply_shift, vbe_shift_mv
     - 0.0121 mV
     - 0.0077 mV
     - 0.0066 mV
   * - wake, wake_us
     - 3.77 us
     - 3.55 us
     - 4.64 us
   * - wake, ipd_na
     - 0.53 nA
     - 0.59 nA
     - 0.56 nA
   * - ref_startup, settle_us at a 1 us ramp
     - 3.14 us
     - 3.21 us
     - 3.77 us

The operating points below were read in plain ngspice from the kit's corner
files, with the signoff settings (ngbehavior hsa, model checks off), on the
trim_range fixture at word 63, where vbe is highest. Each pair is the
drain-source voltage against the saturation voltage.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Device
     - ss_cold
     - ss, 1.7 V, 0 C, low R and C
     - ff_hot
   * - xn1, pair unit
     - 0.194 / 0.053 V
     - 0.221 / 0.058 V
     - 0.229 / 0.073 V
   * - xp1a, mirror
     - 0.274 / 0.058 V
     - 0.313 / 0.063 V
     - 0.367 / 0.075 V
   * - xpc1a, cascode on pbias
     - 0.801 / 0.047 V
     - 0.779 / 0.049 V
     - 0.583 / 0.061 V
   * - xcna, pcas sink
     - 0.381 / 0.226 V
     - 0.317 / 0.261 V
     - 0.605 / 0.289 V
   * - sensor mirror unit
     - 0.325 / 0.083 V
     - 0.366 / 0.091 V
     - 0.432 / 0.105 V
   * - sensor cascode, vbe at word 63
     - 0.617 / 0.053 V
     - 0.577 / 0.055 V
     - 0.840 / 0.066 V

11.3 Planted faults
-------------------
Each fault below was applied with `patch -p1` to a copy of the tree under
/tmp, and its bench was run at tt with `signoff sim signoff/sensor.toml BENCH
--corner tt --samples 0 -j 2`. startup_switch_inverted is new. It puts the
gate of xsen on enb, so the start-up leg is open while EN is high.

.. list-table::
   :header-rows: 1
   :widths: 28 16 32 24

   * - Fault
     - Bench
     - Figure
     - Row
   * - startup_leg_open
     - ref_startup
     - settle_us 60 us at both ramps, the whole window
     - reference_startup, missed
   * - trim_legs_swapped
     - trim_range
     - step_max_pct 32.6 %
     - trim_step, missed
   * - startup_switch_inverted
     - wake
     - wake_us 30 us, the whole window
     - wake_time, missed

11.4 A comparison in ref_startup wrote a file
---------------------------------------------
`let outside = abs(ipnp / ion - 1) > 0.02` was read as an output redirection
(note 2.2), so outside held the deviation itself, a file named 0.02 appeared
in the run folder, and settle_us came from the largest deviation times its
index rather than from the last point outside the band. The deck now compares
with gt. On a copy of the landed tree with only that fix, ref_startup at a
1 us ramp gave 3.00, 5.15 and 2.32 us at tt, ss_cold and ff_hot. The start-up
figures of sections 6 and 7 were made before the fix.

11.5 The PNP current rang under the trapezoidal rule
----------------------------------------------------
After a 1 us ramp the cascoded reference settled, but the PNP current then
alternated between 2.050 and 1.941 uA from one time point to the next (vbe by
5 uV), around the 1.996 uA of the operating point, and the ringing never
decayed. ref_startup found no settling (60 us at tt, 50.7 us at ff_hot).
ref_startup and wake now integrate with Gear's method, and the same tt run
then held 1.99564 uA against 1.99566 uA from the operating point.

11.6 Power-down pumps floating nodes beyond the rails
-----------------------------------------------------
When en falls, pbias and pcas rise by 1 V or more while the mirror devices and
cascodes turn off, and their channel charge lands on nodes that nothing holds
any more. In a scratch run of the wake deck at ss_cold the mirror drains a1
and a2 and the sensor's cascode sources rose to about 0.36 V above vdd, and
d1, d2 and sleg fell to about 0.15 V below vss. These junctions stay below
0.4 V of forward bias and draw about 10 pA each. The charge had not left
300 us after en fell in a longer scratch run at ss_cold, and together with the
floating sources of the off trim legs it makes the supply current after
power-down depend on the run's history. The
same wake deck at tt gave 4.20 nA, and 0.54 nA with a 0 V source added in
series with the reference's supply, while the channel and junction currents
of all MOSFETs together differed by at most 0.67 nA between the two runs at
the end of the sleep. The
difference was not traced further, and no change was made for it.

11.7 The first ncas left the pair in triode
-------------------------------------------
The first ncas diode, 0.42/4 fed by a 2/4 device (0.09 uA), sat only 0.05 V
above ngate and left xn1 0.05 V of drain-source voltage (scratch operating
points at the three corners). The feeder is one mirror finger (9/4, 0.19 uA)
and the diode is 0.42/16, which give the pair 0.19 to 0.23 V.

11.8 The pcas sink at the edge of triode
----------------------------------------
With xcp at 0.42/12 and two sinks, pcas sat 1.47 V below vdd at ss_cold, and
xcna had 0.230 V against a saturation voltage of 0.224 V. At 0.42/8 it had
0.32 V at ss_cold, but only 0.251 V against 0.260 V at ss, 1.7 V and 0 C with
low resistors. At 0.42/6 it has 0.317 V there, and the mirrors keep at least
0.27 V.

11.9 The W = 1 pfet bin has a negative Pclm at ss
-------------------------------------------------
A plain ngspice run at ss with the kit's model checks on stopped with "Pclm =
-0.00876203 is not positive" on the 1/11.4 mirror unit, and the landed 1/13
unit gives the same. signoff runs ngspice with model checks off, so the landed
sensor ran at ss with that parameter. The unit is 1.2 um wide, in a bin
without the fault. Width is no use for setting the current near W = 1 (a
1.1/13 unit drew 1.742 uA at word 27 against 1.751 uA for 1/13 in scratch
runs with the first cascoded reference), so the length sets it, 11.3 um for 2.01 uA at tt.

11.10 Scratch runs disagreed with signoff at ff_hot
---------------------------------------------------
A plain ngspice run of the signoff wake deck gave 2.456 uA at ff_hot where
signoff gave 2.390 uA, because signoff starts ngspice with ngbehavior hsa and
model checks off. The scratch runs of this section use the same settings.

11.11 Off trim legs leaked at ff_hot
------------------------------------
An off 0.42/0.15 trim switch let about 0.7 nA into its leg at ff_hot, which
raised ratio_min to 0.663 and left a slow tail in which vbe needed 6.9 us to
settle instead of 3.6 us. The switch is 0.42/0.5, and ratio_min is 0.6583 at
every corner.

11.12 The longer trim switch moved VBE with the supply
------------------------------------------------------
The 0.42/0.5 switch drops about 0.5 mV at 25 nA, and the drop falls as vdd
rises, which raised vbe_shift_mv from 0.018 to 0.052 mV at tt. The replica
switches under the reference mirror brought it to 0.0075 mV.

11.13 wake lost its message on the planted fault
------------------------------------------------
On the patched copy for startup_switch_inverted the wake deck stopped, because
its message for a current that never settles printed ion_ua, a vector of the
operating point's plot. The deck defines it again after the transient.

11.14 Open items
----------------
The trim procedure (the first word 90 r - 63), its tests and the map's slope
(ln 2 between words 0 and 63, in gen_trim_map.py) still assume 63 always-on
units. With 52 they are 79 r - 52 and ln(115/52). They are not changed here,
and trim/ was not regenerated. `signoff sim signoff/sensor.toml trim_map
--corner tt --samples 0 -j 1` ran once on the new netlists. The whole
`signoff run` was not made.

12 SAR control modes
====================

The SAR control has the host pins EN and AVG1..AVG0 and the outputs
SUM15..SUM0 and SUM_DONE beside its conversion ports. en is taken through two
falling-edge registers that en low clears at once, and the second of them
holds the frame and group registers in reset. sample therefore rises and the
DAC bits, done and sum_done fall within a few gate delays of en falling,
while a rising en is taken at the second falling edge of clk. avg is taken
through two registers into a third that holds the word in use, and the group
restarts when the last two differ. The first frame after reset or after the
enable is released is converted without done (the localparam
DROPPED_FRAMES), and neither it nor the first frame that ends after a
restart is counted in a group. code and sum are cleared by rst_n alone, so
they can still be read after EN falls. The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 10 20 36

   * - Registers
     - Bits
     - Cleared by
     - Content
   * - enable_meta, enabled
     - 2
     - en low or rst_n
     - enable synchroniser
   * - avg_meta, avg_sync, avg_held
     - 6
     - rst_n
     - averaging word synchroniser and the word in use
   * - count, sample_n, dac, done, dropped
     - 17
     - enabled low
     - frame
   * - frames, partial, skip, sum_done
     - 24
     - enabled low
     - group of N = 4^avg frames
   * - code, sum
     - 26
     - rst_n
     - results

The enable synchroniser moves every frame two clk periods later than before.
In the conversion fixture, which releases rst_n at 2 us, done of the n-th
frame after reset now falls at 15.7 + 100 n us at 10 kS/s, and the first done
is that of the second frame. The trim benches run one frame more for the one
dropped, and the logic check deck reads at 218 and 318 us. `signoff sim
signoff/sensor.toml trim_mode_change --corner tt --samples 0 --at temp=30
-j 3` (schematics with the extracted comparator, 2 min 24 s) then gave the
figures of section 9 again. TM fell 0.998 us after sample in the first
reported frame, and the two codes were 513 and 710.

The figures of the logic benches are given below, each from the command that
it names, at tt.

.. list-table::
   :header-rows: 1
   :widths: 42 58

   * - Run
     - Figures
   * - `signoff sim signoff/sensor.toml sar_sim --corner tt -j 1` (RTL in
       Verilator)
     - 21428 periods, 128013 checks, codes_checked = 1024, failures = 0
   * - `signoff sim signoff/sensor.toml sar_reset --corner tt -j 1` (RTL in
       Icarus)
     - cycles_checked = 96, unknown_bits = 0
   * - `signoff sim signoff/sensor.toml sar_cosim_check --corner tt -j 1`
       (cosimulated RTL, ideal comparator)
     - no done or sum_done in the first frame, then codes 307 and 716 with
       equal sums at N = 1, code_err = 0, sum_err = 0
   * - sar_sim on a scratch copy with tests/faults/keep_rule_inverted.patch
     - failures = 55800

sar_sim checks every N against known sums of distinct codes, the largest sum
(64 x 1023 = 65472), en falling and rising inside a group, en low for part of
one period, avg changing inside a group and changing back within one frame,
sum and code read after EN falls, and done and sum_done at every period.

The whole circuit was run with `signoff sim signoff/sensor.toml
sensor_convert --corner tt --at temp=27 -j 1` (schematics with the extracted
comparator). ngspice ran, and the deck's measures found no done in its
108 us, as expected of a deck that reads the first frame. The same deck run
in a scratch folder to 222 us gave no done in the first frame, done and
sum_done together from 209.5 to 215.7 us, and code 716 and sum 716 at the
fall of done, with VBE held at 0.69817 V (1.58 LSB from the code, the
converter offset included).

The flow bench `signoff sim signoff/sensor.toml sar_flow --corner tt -j 1`
(routed netlist, extracted parasitics, 89 s of flow on three cores) gave the
figures below. The clock is constrained at 625 ns, 1.6 MHz with the 100 ns
high phase, and the outputs must settle within 10 ns of the fall as before.
rst_n must be released at least 100 ns from either edge of clk.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 34

   * - Figure
     - slow
     - fast
     - Limit
     - Worst path
   * - setup slack
     - 6.865 ns
     - 8.886 ns
     - at least 0
     - dac[3] register to its output port
   * - hold slack
     - 0.128 ns
     - 0.116 ns
     - at least 0
     - removal of the group registers from enabled
   * - route violations
     - 0
     -
     - at most 0
     - one routed database

cmp reaches the sum registers through the 16-bit adder with 27.3 ns of setup
slack at the slow corner. The routed design has 377 cells, of which 75 are
registers (sky130_fd_sc_hd__dfrtn_1), 43 are port buffers and 16 belong to
the clock tree, plus 143 tap and 1066 fill cells in a die of 111.6 um by
111.6 um at 39% utilization.

The leakage is report_power on the routed netlist with its parasitics, over
the Liberty's nominal supply. It is 1.187 nA at sky130_fd_sc_hd__tt_025C_1v80
(row logic_leakage, at most 20 nA) and 2889 nA at
sky130_fd_sc_hd__ff_100C_1v95. At ff and 100 C the Liberty gives each
register 35.4 nW, so the 75 registers alone draw 1.36 uA, and the 43 port
buffers 0.33 uA. This is about ten times the few hundred nA that was
estimated for the hot fast corner, an estimate made for device leakage at
70 C, where the kit has no Liberty.

12.1 Output port past 32 bits wrapped in the cosimulation
---------------------------------------------------------
The 39-bit output vector {sum_done, sum, done, code, dac, sample} built
without a warning, but the vlnggen shim reads each output bit with a shift of
a 32-bit integer, so bits 32 to 38 came out as copies of bits 0 to 6. In the
logic check deck sum read 38912 and sum_done was high in the dropped frame.
The wrapper now has two output ports of at most 32 bits, {sum_done, sum} then
{done, code, dac, sample}, which Verilator keeps in declaration order, so the
d_cosim instance still lists one output word in that order. The cosim build
checks the ports that vlnggen read, and a test checks every wrapper port
against the 32-bit limit.

12.2 A tie cell in the enable synchroniser
------------------------------------------
The first synchroniser register took a constant 1, which synthesis tied with
a conb_1. The flow script stopped on it, and the detailed router had spent
612 s of a 672 s flow on four violations. The register now takes en, which
is the same while en is high and is overridden by the clear when it is low.

12.3 Pins beside the power grid held the router
-----------------------------------------------
The larger die placed three sum pins on met3 at its right edge, beside the
via stacks of the power grid's last met4 strap, whose met3 reaches to within
0.9 um of the edge. The detailed router kept four to six met3 spacing
violations for over 60 iterations before it cleared them (1217 s of flow). The pins now go on met2 along the top and bottom edges only
(PLACE_PINS_ARGS in flow/config.mk), and the flow takes 89 s.

12.4 A false path left the synchronisers unconstrained
------------------------------------------------------
With a false path from en and avg, OpenSTA's check_setup reported the D pins
of the three first synchroniser registers as unconstrained endpoints, which
the flow script counts as a failure. en and avg now have a zero input delay
and no false path. Their checks are met with about 100 ns of margin and
bound nothing, because the second register resolves the first one's
metastability.

13 Conversion rate
==================

The conversion benches take the clock period as the parameter tclk_ns of the
bench clocks, 6250 ns (10 kS/s) by default. The high phase stays 100 ns at
every period, so at tclk_ns = 625 (CLK at 1.6 MHz, 100 kS/s) the DAC settles
in a low phase of 525 ns. Both conversion decks simulate the reset, two
frames and one more high phase, and read the second frame. The end of its
sampling is the second falling edge of sample, and its code is the one held
when done next falls, so the decks read the same frame whether or not the
control reports the first frame after reset. This was run in plain ngspice on
the decks that signoff wrote, with the cosimulation library built from a copy
of sar_control.sv that holds done low in the first frame. At tt, 70 C and
100 kS/s done first rose at 28.54 us and the code was 635 (error_lsb 1.60),
and at tt, 27 C and 10 kS/s the code was 716 (error_lsb 1.58), the codes of
the landed control. The supply current, the VREF load and the energy
(energy_pj, vdd times the mean supply current times 16 periods) are taken over
the 16 periods that end when done falls.

The sensor conversions at 100 kS/s are listed below. They are from the
schematic with the extracted comparator, made by `signoff sim
signoff/sensor.toml sensor_convert --corner C --samples 0 -j 2` at each corner
C, which runs both rates.

.. list-table::
   :header-rows: 1
   :widths: 11 7 7 10 9 9 9 9 10 9 10 10

   * - Corner
     - Temp.
     - Code
     - vbe_v (V)
     - error_lsb
     - ivdd_ua
     - energy_pj
     - iref_ua
     - qref_source_pc
     - qref_sink_pc
     - msb_settle_lsb
     - top_settle_lsb
   * - tt
     - 0 C
     - 766
     - 0.74653
     - 2.055
     - 4.605
     - 82.9
     - 0.661
     - 7.17
     - 0.565
     - 0.0018
     - 0.028
   * - tt
     - 70 C
     - 635
     - 0.61904
     - 1.603
     - 5.400
     - 97.2
     - 0.763
     - 8.11
     - 0.478
     - 0.0016
     - 0.026
   * - ss_cold
     - 0 C
     - 767
     - 0.74756
     - 2.002
     - 4.090
     - 69.5
     - 0.788
     - 8.43
     - 0.550
     - 0.0012
     - 0.008
   * - ss_cold
     - 70 C
     - 637
     - 0.62079
     - 1.809
     - 4.795
     - 81.5
     - 0.911
     - 9.58
     - 0.467
     - 0.0015
     - 0.007
   * - ff_hot
     - 0 C
     - 765
     - 0.74546
     - 2.151
     - 5.358
     - 101.8
     - 0.549
     - 6.05
     - 0.566
     - 0.0016
     - 0.037
   * - ff_hot
     - 70 C
     - 633
     - 0.61743
     - 1.251
     - 6.536
     - 124.2
     - 0.634
     - 6.81
     - 0.474
     - 0.0015
     - 0.035

The same runs at 10 kS/s gave the same codes, and VBE at most 25 uV higher
(at ss_cold and 0 C). At tt
and 27 C a conversion at 10 kS/s took 812 pJ at 4.513 uA, and at 0 C and
70 C it took 761 and 899 pJ. The static bias sets the supply current, so the
energy of a conversion falls about ninefold at 100 kS/s, while the current
rises by 0.36 to 0.46 uA. The charge drawn from VREF in a frame does not depend
on the rate, so iref_ua grows tenfold.

The test-mode conversions at 100 kS/s are listed below, from `signoff sim
signoff/sensor.toml sensor_convert adc_testmode --corner C --samples 0 -j 3`.
They are from the schematic with the extracted comparator, like the sensor
conversions.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 12 12 12 14 14

   * - Corner
     - vin_frac
     - Code
     - error_lsb
     - ivdd_ua
     - energy_pj
     - qref_source_pc
     - qref_sink_pc
   * - tt
     - 0.25
     - 256
     - 0.5
     - 4.900
     - 88.2
     - 9.67
     - 0.128
   * - tt
     - 0.75
     - 769
     - 1.5
     - 4.893
     - 88.1
     - 6.77
     - 0.188
   * - ss_cold
     - 0.25
     - 256
     - 0.5
     - 4.095
     - 69.6
     - 11.54
     - 0.126
   * - ss_cold
     - 0.75
     - 769
     - 1.5
     - 4.086
     - 69.5
     - 8.03
     - 0.163
   * - ff_hot
     - 0.25
     - 256
     - 0.5
     - 6.444
     - 122.4
     - 8.05
     - 0.142
   * - ff_hot
     - 0.75
     - 769
     - 1.5
     - 6.486
     - 123.2
     - 5.68
     - 0.214

The rows sensor_conversion_fast and testmode_conversion_fast are met at all
three corners, with 2.151 LSB at ff_hot and 0 C the worst. The locked rows
testmode_conversion, sensor_conversion_typical, sensor_conversion_corners and
supply_current are met in the same runs at 10 kS/s. A whole-circuit run took
83 to 106 s of wall time at 10 kS/s and 100 to 118 s at 100 kS/s, two or
three at a time on a shared machine. The time step follows the clock edges
and decisions rather than the simulated time, so a run at 100 kS/s, with its
14 periods of reset, costs as much as one at 10 kS/s.

Reading the second frame moved the VREF figures at 10 kS/s, because the
window of the first frame held the start-up. At tt and 27 C qref_sink_pc fell
from 7.28 to 0.44 pC and iref_ua rose from -0.001 to 0.070 uA, while
error_lsb stayed at 1.578 and ivdd_ua went from 4.511 to 4.513 uA.

13.1 Second frame 18 LSB off at 100 kS/s
-----------------------------------------
With the reset released 0.2 us into the run, before the first clk rise, the
second frame at 100 kS/s converted at tt with error_lsb 18.07 at 27 C and
21.45 at 0 C. The sampled VBE was 0.6588 and 0.5888 V against 0.6981 and
0.7465 V, and the top plate was 17.5 mV above VREF at the end of sampling.
The bridges of the logic sit at vdd/2 in the operating point, and the first
step of the transient pulled vbe to -0.456 V. It came back at 2 uA into the
DAC's 11.5 pF, about 0.17 V/us, and reached its DC value about 8 us into the
run (plain ngspice on the deck that signoff wrote for tt, run at the default
period, with the waveforms of vbe, top and sample). The first frame sampled vbe at 3.5 us, still on that ramp, and
its wrong code left the bottom plates far from vin, so the second frame's
sampling phase of 3.1 us began with a large charge step on vbe and could not
recover. The kick comes from the bench's operating point, not from the
circuit. The reset is now held for whole periods until the first sampling
phase ends 12 us or more into the run (12.29 us at 100 kS/s), and is released
0.18 of a period before a clk rise, which leaves it at 2 us at 10 kS/s.
error_lsb is now 2.05 at 0 C and 1.60 at 70 C at tt.

14 Power-down and wake of the whole circuit
===========================================

The EN pin of the analog core drives the reference's en and clock_gate, a NAND
and an inverter for each of clk and clk1 with equal loads, so that both clocks
of the comparator sit low while EN is low and clk1 keeps its delay after clk.
The bench wake_convert holds EN low from the start with both clocks running,
takes the supply current over whole clock periods from 30 us to 55 us, then
raises EN at 60 us and reads the second frame after it. The SAR control holds
sample high and the DAC bits low while EN is low, so the DAC sits in its
sampling state on a discharged vbe, the worst case for the wake.

The figures of `signoff sim signoff/sensor.toml wake_convert --corner
tt,ss_cold,ff_hot --samples 0 -j 6` (schematics with the extracted comparator)
are given below. The VREF pin sinks about 8 nA in power-down at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - power-down supply current, nA
     - 3.82
     - 0.54
     - 318.4
   * - error_lsb of the second frame, 10 kS/s
     - 1.834
     - 1.463
     - 1.369
   * - error_lsb of the second frame, 100 kS/s
     - 1.839
     - 1.486
     - 1.375
   * - done in the dropped frame
     - 0
     - 0
     - 0
   * - end of sampling after EN rises, 100 kS/s, us
     - 14.78
     - 14.78
     - 14.78

The reference, the sensor and the mux draw 0.56 nA of that at ff_hot in the
wake bench (design note 11), so the rest of the 318 nA is the leakage of the
DAC's drivers and switches, the comparator and the clock gate at 1.9 V and
70 C. At 100 kS/s the reported frame samples 14.8 us after EN rises: two
periods of the enable's synchroniser, the dropped frame of 16 periods and five
periods of sampling. That covers the worst wake time of the wake bench
(4.65 us at ss_cold under mismatch) three times over. A wake as long as the
wake_time row's 20 us limit would be covered only by clocks up to 1.15 MHz
(72 kS/s), where the 23 periods take 20 us.
Each wake_convert run took 2 min 11 s of one core at 10 kS/s.

14.1 The sign-off run took 209 minutes of CPU
---------------------------------------------
The first clean-clone `.ci/run` with the modes, the cascoded reference and the
100 kS/s rows passed, but took 209 minutes of user time against the budget of
200, so that a machine of two cores would not finish within CI's two hours.
Two causes were found. Every point of the DC word and temperature sweeps of
reference and pnp_sensor failed plain Newton iteration and went on to gmin
stepping (62 of the 64 words of trim_range at tt, 245 of the 264 points of
the model's sensor_dc), which made trim_range 3.6 times slower than on the
uncascoded reference. The NMOS cascodes take part: with both of them shorted
out, the operating point converged directly, and holding pbias fixed did the
same. The fixture now sets noopiter, which goes to gmin stepping at once. On
the same runs at tt it gave the same figures to every printed digit
(temp_error_c 0.86391 C, reference_startup 3.443 us, reference_loop_gain
0.4453, supply_shift 0.00745 mV, wake_time 4.030 us), while trim_range took
17 s instead of 27 s and model_trim 87 s instead of 106 s. Secondly, the row
wake_dropped_frame named tclk_ns = 6250 and the other wake rows did not, so
signoff ran the three 10 kS/s wake_convert runs twice. Those rows now name
the same period.

Those two fixes brought the second clean-clone run to 202 minutes, still over
the budget. The whole-circuit conversions then took two thirds of it, about
150 s each under the load of the run. At 100 kS/s the reset is held for 14
periods while the kick of the operating point settles, and the comparator
fired in every one of them. The clocks now start with the last period of the
reset, so those periods have no edges. The conversion decks also take a
500 ns print step in place of 100 ns, which raises the largest time step that
ngspice allows in the long low phases at 10 kS/s. At tt (`signoff sim
signoff/sensor.toml sensor_convert adc_testmode wake_convert --corner tt
--samples 0 -j 8`) every code was the same as in the sign-off run, error_lsb
moved by at most 0.0001 LSB and ipd_na by 0.01 nA, and a 100 kS/s conversion
alone took 115 s instead of 164 s.

A trial with gminsteps=5 in place of the dynamic stepping printed a largest
trim step of 1.464% against 1.266%, so the solutions of the off legs' floating
nodes depend on the path that the solver takes. The rows were left on the
default dynamic stepping. At words 0 and 1 its vbe agreed to 0.1 nV with
operating points that converged by plain Newton iteration once 5000
iterations were allowed (464 and 1017 of them); the other words were not
checked that way.
