.. ------------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=========================
dufay-thermo design notes
=========================

Each note records one failure met while the block was designed, with its cause
and its fix. The figures of the design are given in the datasheet and the
README, which the notes cite by section. In sections 1 to 4 every figure is
from the schematic, in a run of `signoff sim signoff/sensor.toml` made during
design on the bench that the note names, at the tt corner unless the note names
another. The later notes name their own runs.

1 Comparator
============

1.1 Latch decided the wrong way at 1 mV
---------------------------------------
The SR latch loaded the two latch outputs unequally, depending on the state
that it held, and the preamplifier gain was only 7.5 with a 4/0.5 input pair
and 40 fF on X and Y. Two inverters now buffer each latch output ahead of the
SR latch, the pair is 8/0.5 and X and Y carry 25 fF, which raises the gain to
about 11.

1.2 Decisions resolved by the simulator's tolerance
---------------------------------------------------
With the default reltol and trtol the latch outputs crossed back after they had
split, so a decision at 1 mV was set by the time step. The comparator benches
run with reltol=1e-4 and trtol=1, which agreed with a run at a 2 ps maximum
step. The default reltol of 1e-3 also let adc_testmode at ff_hot convert 0.75
of VREF to 772 against 768.5, because it allows about 1 mV, one LSB, of error
on the top plate, which sits at VREF. Both conversion decks now run with the
comparator benches' tolerances, and the code is 769 (1.5 LSB) in 55 s (signoff
sim adc_testmode at ff_hot and vin_frac 0.75, schematic). With the default
trtol it took 177 s.

1.3 Input loading moved the offset
----------------------------------
The preamplifier's kickback lands on both inputs, so an inp with less
capacitance than the top plate shifted the offset by about 1 mV. The comparator
benches give the VREF input the same 11.5 pF as the top plate.

1.4 Temperature set in .control was lost at reset
-------------------------------------------------
comp_offset searches at 0 C and 70 C on the sample that it searched at the
corner's temperature, and each step of a search ends in alterparam and reset,
which rereads the deck, so the corner's .temp applied again. In a scratch run
of the deck that signoff wrote for tt mismatch sample 3 (plain ngspice, with a
test NMOS added at a fixed bias), the NMOS drew 40.3 nA at 27 C, still 40.3 nA
after `option temp=0` and `reset`, and 90.4 nA with `option temp=70` given
after the reset. The input pair's threshold voltages kept their 1.84 mV
difference, so the sample keeps its mismatch. comp_offset now sets the
temperature again after every reset.

1.5 Offset drift below the search step
--------------------------------------
The first searches at 0 C and 70 C ran within 10 mV of the offset at 27 C in
10 steps (0.02 mV), and tt mismatch sample 3 gave -3.84277 mV at both. Searched
to 0.0006 mV it gave -3.83286 mV at 0 C and -3.85239 mV at 70 C, a drift of
-0.020 mV (scratch runs of the signoff deck, schematic). The searches now run
within 5 mV in 12 steps (0.0024 mV).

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
redirection, so the code arithmetic wrote a file named after its right-hand
side and every figure was void. ref_startup later made the same slip (`let
outside = abs(ipnp / ion - 1) > 0.02`), which wrote a file named 0.02 and took
settle_us from the largest deviation times its index. The decks use gt.

2.3 Measures in the netlist were not visible to .control
--------------------------------------------------------
The conversion decks first measured frame edges with netlist .meas lines and
used them in .control, where they did not exist in a batch run. Every measure
of the conversion decks now runs in .control.

2.4 MSB settling read 0.10 LSB at typical
-----------------------------------------
The check 6.15 us after the MSB edge fell 2 ns after the next clk rise and saw
the preamplifier's kickback on the top plate. The check is now 1 ns before that
clk rise, where the MSB is within 0.002 LSB.

2.5 The print step capped the time step
---------------------------------------
A print step of 0.1 ns in comp_delay and of 10 ns in the whole-circuit decks
also set the maximum time step, and one comp_delay run took 2 min 21 s and one
frame 121 s. comp_delay now prints at 1 ns with a 5 ns maximum step and runs in
3 to 4 s, and with a print step of 100 ns the whole-circuit run takes 46 s at
typical.

3 SAR control
=============

3.1 Output vector one bit short
-------------------------------
The output vector {done, code, dac, sample} is 22 bits and was declared
with 21. Verilator stopped on the width warning, but vlnggen still exited
with 0. The vector is now 22 bits, and the build checks that the library
exists and prints the build log if it does not.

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

4.2 Floating off-leg nodes upset the DC sweep and the start-up
--------------------------------------------------------------
The source node of an off trim leg floats on leakage. With the default
tolerances the DC sweep of trim_range left errors of about one unit's current
at some words, and in ref_startup these nodes and the 11.5 pF on vbe gave a
slow drift of the PNP current that never settled into the 2% band. Both decks
take reltol=1e-5 and abstol=1e-14 from their shared fixture.

4.3 A reference that never starts scored 0 us
---------------------------------------------
settle_us first compared the current with its own final value, so a reference
held in its zero-current state by leakage was already settled and scored the
best figure. ref_startup now settles against the conducting-state current,
solved at the same corner from a conducting first guess, and prints the whole
window when the band is never entered. With the planted fault startup_leg_open
it printed 60 us for both ramps (signoff sim ref_startup at tt on a patched
copy, schematic).

4.4 Generated sensor netlist ignored its target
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
`signoff run signoff/comparator.toml --only drc` on the first drawing failed on
nsdm and psdm spacing, overlapping via1, met1 area and via1 enclosure in
KLayout's deck and in Magic's. Each device had its own implant 0.12 um from the
next, stubs onto a rail placed a via1 beside the tap's own, and a gate pad with
its track at its centre was a met1 piece of 0.079 um2. Each row now has one
implant, a stub onto a rail ends on the tap's met1 without a via, the first
gate track lies 0.1 um beyond the pads, and the n-well starts 0.1 um below the
latch PMOS row, whose tap it enclosed by only 0.095 um (Magic's diff/tap.10).

5.2 Magic refused via2 beside the CT plate
------------------------------------------
The via2 that joins the CT bottom plate to the vdd rail was 0.12 um from capm,
which KLayout's deck accepts and Magic's capm.8 (0.1 um) refused, because Magic
measures from its via2 contact, which is larger than the cut. capm now starts
0.3 um beyond the via2.

5.3 The quad's end dummies were counted in LVS
----------------------------------------------
`signoff extract` found 20 nfet_01v8 in the layout against 18 in the schematic.
The end dummies have source and drain on x or y and the gate on vss, so they
are not shorted on every terminal and the match keeps them. The schematic now
carries the four dummies, which also load x and y as drawn.

5.4 The extracted comparator never decided at 1 mV
--------------------------------------------------
The first full `signoff run signoff/comparator.toml` found no edge on out in
comp_delay at ss_cold. Every clock net had its side column on one side only, so
its tracks ran over the A half of the rows. clk1 coupled 0.68 fF into x and
0.04 fF into y, and 1.51 fF into la against 0.22 fF into lb, which held the
decision against the 1 mV input. The common nets (s, clk, clk1, clkb, vss and
vdd) now have a column on each side, a common net's lone track is drawn
symmetric about the axis, and la and lb run between vss shields.

5.5 The extracted layout had an offset of 1.05 mV
-------------------------------------------------
comp_offset without mismatch on the extracted layout (`signoff sim
signoff/comparator.toml comp_offset --corner tt --samples 0`) gave 1.05 mV
after the fix of 5.4. x had 0.42 fF more to vss than y, because its lowest
track ran over the edge of the CX bottom plate, the clock inverter's PMOS
crossed only the B-side tracks, the x column ran 0.42 um longer than the y
column, and lb lay nearer the vdd rails than la. The quad now sits 1.2 um
higher, MPCK is split into two halves at the ends of its row, partner columns
span the same length, and la and lb swap order between the latch rows. The
offset is 0.17 mV at tt and ss_cold and 0.22 mV at ff_hot.

5.6 CX and CY were kept at 25 fF beside 13 fF of wiring
-------------------------------------------------------
The drawn wiring adds about 13 fF to x and to y beside the 25 fF of CX and CY,
and the preamplifier gain falls. On the extracted layout, 30 fixed-seed samples
at tt gave an offset sigma of 4.30 mV against 2.74 mV on the schematic, and a
drift from 0 C to 70 C of 0.41 mV (3 sigma) against the 0.358 mV of the error
budget. Smaller MIM devices, each run with `signoff run
signoff/comparator.toml` and `signoff sim signoff/sensor.toml comp_offset
comp_noise` on the extracted layout, gave the results below.

===================  =============  ============  ==============  =============
CX, CY               Delay at 1 mV  Offset sigma  Drift, 3 sigma  Noise
                     ss_cold, 70 C  tt                            ff_hot
===================  =============  ============  ==============  =============
3.4 x 3.4 um, 25 fF  1.50 ns        4.30 mV       0.41 mV         0.304 mV
2.8 x 2.8 um, 17 fF  1.81 ns        4.15 mV       0.36 mV         0.305 mV
2.3 x 2.3 um, 12 fF  3.30 ns        2.97 mV       0.26 mV         0.306 mV
===================  =============  ============  ==============  =============

With less capacitance X and Y fall further before clk1 and the latch pair
regenerates with less gate drive, so the delay grows faster than the offset
falls, and at 12 fF it keeps only 18% of margin to the specification's 4 ns. CX
and CY stayed at 25 fF, and the stretch row comparator_offset_drift printed as
missed, until note 5.7.

5.7 The offset moved with the supply
------------------------------------
The averaged readout of the model (note 8.7) searches the converter offset at
1.7 and 1.9 V as well as 1.8 V, and under mismatch the offset moved by about 5%
of itself over 0.1 V: ss_cold sample 6 read 5.71, 6.08 and 6.42 mV at 1.7, 1.8
and 1.9 V (vshift at 30 C and code 709, scratch searches on the sample's
netlist). Its supply term of 0.196 C set temperature_error_avg16_body to
0.624 C against 0.6 C (`signoff sim signoff/sensor.toml model_trim --corner
ss_cold,ff_hot -j 6`). Most of the offset is the latch's mismatch divided by
the preamplifier's gain, and the latch pair's drive follows X and Y, which
start from vdd. Smaller CX and CY raise the gain, and the same scratch
searches with CX and CY edited in the extracted netlist gave the following
(delay from the comp_delay deck at ss_cold and 70 C on the same edited
netlists).

===================  =============  ==============  ===================
CX, CY               Delay          Offset, 1.8 V   Offset, 1.7 to 1.9 V
===================  =============  ==============  ===================
3.4 x 3.4 um, 25 fF  1.50 ns        6.08 mV         0.70 mV
2.8 x 2.8 um, 17 fF  1.77 ns        4.51 mV         0.44 mV
2.6 x 2.6 um, 15 fF  2.06 ns        4.09 mV         0.36 mV
2.3 x 2.3 um, 12 fF  2.95 ns        3.57 mV         0.23 mV
===================  =============  ==============  ===================

CX and CY are now drawn 2.6 um square, which halves the supply's move and
keeps half the specification's 4 ns of delay as margin. On the redrawn and
extracted comparator `signoff sim signoff/sensor.toml comp_delay comp_noise
comp_offset -j 7` gave 2.15 ns of delay, an offset sigma of 3.02 mV, a drift
of 0.242 mV (3 sigma), which meets its stretch row, and 0.306 mV of noise.
Note 5.6's trade-off weighed delay against the drift alone.

5.8 The input quad shared its substrate tie with the clock edges
----------------------------------------------------------------
The quad's nearest tie was 1.27 um from its second row and shared with the tail
row, whose clock inverter and CT reset switch return their edge current there.
clk1 ran 0.16 um from the x/y gate track in the latch channel and clkb beside
x/y in the PMOS channel, which gave 0.10 of the layout's 0.17 mV of offset. The
quad now sits in a p-tap ring of its own (its two rails and a tap column at
each end of its rows), the tail row has its own rail 0.75 um above, and a vss
shield lies between x/y and each clock track. On the extracted comparator
`signoff sim signoff/sensor.toml comp_offset --corner tt --samples 0` gave 0.073
mV, and `signoff sim signoff/comparator.toml comp_delay --corner ss_cold` 2.23
ns against 2.15 ns, the shields' load on x and y.

6 Mismatch rows
===============

The rows of the specification's limits are repeated on 30 fixed-seed mismatch
samples where the matching of repeated devices sets the figure, and every
sample must meet a row without a statistic. Datasheet section 4 gives their
limits and figures. The trim procedure steps the word by one and keeps the word
whose mean code straddles the target, which works only while the current rises
with the word (trim_monotonic at every corner, trim_monotonic_mismatch in every
sample). A step at a carry (31 to 32) is the difference of sums of 31 and 32
unit devices, each with its own mismatch draw (trim_step_mismatch), and the
margin rows hold the trim range 3% inside the specification's 0.72 and 1.38 in
every sample too.

The start-up leg is a weak pull-up against a quarter-unit pull-down whose
devices draw their own mismatch, so a leg that starts the typical part can fail
in some samples. It has the least drive at ss_cold and the least time after a
1 us ramp (reference_startup_mismatch), and the sensor current that charges the
DAC is least there too (wake_time_mismatch).

The specification's offset limit holds over the whole temperature range, and
the model takes the offset at both ends from comparator_offset_cold and
comparator_offset_hot. The offset is measured once at the trim temperature, so
its drift stays in the reading, and the stretch row comparator_offset_drift
bounds it by the error budget's 0.2 C over 0 to 70 C, 0.358 mV at 1.79 mV/C.

7 Crossings
===========

Each block's shortest bench was run without mismatch at the crossings of
process, supply and passives that the specification's ranges allow (README
section 4), which signoff/crossings/crossings.toml adds as corners and `make
crossings` runs outside CI. Every row was met at every crossing, on the
schematic (`make crossings`, conversion errors within 1.81 LSB) and with the
extracted comparator (`make crossings CROSSINGS_JOBS=8`, within 1.976 LSB).
Datasheet section 12 lists what has not been run there.

7.1 make crossings failed on met rows
-------------------------------------
With the extracted comparator every row was met, but the target exited with 1,
because its check took only "met " as a met row, while a row on an extracted
block prints "met:". The check now takes both, and the logs of that run were
read again row by row.

8 Model
=======

The model (README section 4) enters the converter offset as -Vos(T)/k, where
Vos is the comparator offset as comp_offset defines it (inp - inn at which out
goes high) and k = Ctot/(Ctot + Cp) is the top plate's attenuation. Datasheet
section 4 gives the figures of model_vbe and model_trim.

8.1 The lumped top plate missed the converter's offset
------------------------------------------------------
The first offset search held inn on a lumped 11.5 pF top plate and inp on VREF
through 100 Ohm, and found +0.156 mV at 0 C in a scratch run on the tt header
and the netlist of the five cells that signoff writes for a command bench
(extracted comparator, no mismatch). In the whole-circuit frame at tt and 0 C
(sensor_convert with the top plate and the bits written out) the comparator
decided high at code 766 with the top plate 1.76 mV above VREF and low at 767
with it 2.73 mV above, an offset of -1.8 to -2.7 mV, and the model gave code
764 against the transistors' 766, the limit of model_agreement. In the
converter the preamplifier's kickback returns through the MIM units and the
switches of the set bits into the VREF pin, which is inp itself. The search now
runs on cap_dac with its own switches, the code held on the bit pins and the
sampled input moved instead of inn. At tt and 0 C it gives -1.72 mV at code
766, and the model code is 766.

8.2 The converter's offset depends on the code
----------------------------------------------
The same search at tt and 0 C gave -1.05 mV at code 512 and -1.72 mV at code
766 (scratch runs as in 8.1), because the share of the array on the VREF pin
sets how much kickback reaches inp. Each search therefore runs at the code that
the sensor gives at its temperature, and the line through the three searches
misses the one at 30 C by 0.14 mV (0.14 LSB) at tt (`signoff sim
signoff/sensor.toml model_vbe --corner tt -j 3`). The model's test-mode offset
took Vos at 30 C, although the circuit converts VREF/2 at code 512. Note 8.7
gives the repair and a correction of the cause.

8.3 The model's block runs were slow
------------------------------------
A nested sweep of all 64 words at eight temperatures took 70 s for one supply
with the default solver, in a scratch run of the sensor_dc circuit at tt on the
schematic. The fit needs the whole trim table only at 30 C and three words over
temperature, so the run sweeps 85 points a supply. With KLU the 64 words at
30 C took 3.4 s against 8.1 s and agreed to 0.1 uV in the same scratch runs.
`signoff sim signoff/sensor.toml model_vbe --corner ff_hot -j 3` took 5 min
11 s, of which the two whole-circuit frames took 109 s and 133 s and the offset
searches 60 s. The frames now run with KLU, which converted the 70 C frame to
the same code in 68 s against 98 s (scratch runs side by side), and without
mismatch the searches take 20 steps against 30. The same command then took
2 min 40 s, and the offset moved by at most 0.02 mV.

8.4 ngspice's notes split a figure
----------------------------------
The first `signoff sim signoff/sensor.toml model_trim --corner tt --samples 2
-j 3` failed in both samples with a trim table that lacked a word. ngspice
wrote its notes on gmin stepping to stderr, and with both streams on one pipe
they landed inside a buffered stdout line (ipnp[1.8,30,55] was cut in two).
Figures are now read from stdout alone, and both streams are still searched for
errors.

8.5 A part that the trim rejects stopped the bench
--------------------------------------------------
A slip that types the sensing transistor as pnp_05v5_W0p68L0p68 moves VBE at
30 C by about 66 LSB, which run_trim rejects as no plausible VBE, so model_trim
stopped and the slip gave no figure. The DC deck now reads the PNP current from
a 0 V source (vpnp) in the sensor's ground rather than by the device's name,
and model_trim reads a rejected part out at word 27 with its test-mode offset,
as the host would, and prints trim_rejected = 1. With the planted fault
pnp_device_small, `signoff sim signoff/sensor.toml model_trim --corner tt
--samples 0 -j 1` on a patched copy read code 777 at word 27 against the map's
709.3, and temp_error_c was 40.66 C against 0.969 C, which
temperature_error_typical (at most 2.5 C) catches.

8.6 The DAC runs took their input from ideal sources
----------------------------------------------------
The offset search and the attenuation run drove vin and the bit pins of cap_dac
straight from voltage sources. vin now comes through the force pad's 1 kOhm and
each bit through the 1 kOhm output drive of sar_logic.inc, as in the converter.
In `signoff sim signoff/sensor.toml model_trim --corner tt --samples 0 -j 1`
the offset at 30 C moved from -1.432 to -1.463 mV and at 70 C from -1.571 to
-1.602 mV, k stayed at 0.98557, and temp_error_c moved from 0.969 to 0.973 C.

8.7 The model was optimistic in six places
------------------------------------------
A reading of the model found that it took VREF as exact and equal at trim and
in use, the DAC as ideal, the offset as a least-squares line through its three
searches at the corner's own supply, the noise from one temperature and not
referred through k, and the trim's reading as one seeded noise draw, and that
it offered no figure for the averaged readout. Each is repaired in model/, and
datasheet section 4 gives the figures.

- The converter takes VREF at use as VREF at trim times (1 + e) and
  (1 + tc (T - 30 C)), and model_trim prints the change of a reading for
  e = 0.1% and tc = 10 ppm/K. Every other figure holds at e = tc = 0.
- dac_weights drives VREF with a small signal at 10 kHz and sets one bit at a
  time, with an inductor of 1e12 H holding the floating top plate's operating
  point at VREF. Each bit's share of the top plate's response, less the
  response with every bit at 0, is k w_i. A transient that stepped each bit
  alone took 18.6 s at reltol = 1e-6 and 5.9 s at 1e-4 with the MSB 0.015 LSB
  off, and the small-signal runs take 0.8 s and give the weights of the
  schematic to 4e-4 LSB (scratch runs at tt). The converter decides against
  the sums of the weights, and each search's vshift has the DAC's own error at
  its code taken off before it is used as an offset.
- The offset passes through every search. At the tester's 1.8 V the sensor's
  codes at 0, 30 and 70 C and the test-mode code 512 at 30 C are searched; at
  1.7 and 1.9 V the sensor's code at 30 C, and the 1.8 V curve is moved to meet
  it. In scratch searches at tt (code 710, 0.006 mV steps) the supply range
  moved the offset by 0.006 to 0.018 mV and that move changed by at most
  0.006 mV from 0 to 70 C.
- The noise deck runs at 0 and 70 C (0.256 and 0.296 mV at tt), is
  interpolated and divided by k. A reading of N frames is the mean code under
  that noise, its dither ripple included, and its spread is the code's whole
  variance over N, so the quantizer's share under dither counts. The trim reads
  SUMs of 64 frames, which the model's tester writes as the nearest whole
  number to 64 expected codes, and the two means' spread enters as a 3-sigma
  bound.

8.8 The test-mode offset differs from the sensor's
--------------------------------------------------
With the test-mode code searched in its own right, the trim's offset reading
at tt was -1.325 mV at code 512 against -1.648 mV at code 708 (`signoff sim
signoff/sensor.toml model_trim --corner tt --samples 0 -j 1`, CX and CY at
25 fF), 0.33 LSB, and the applied word moved from 27 to 26. With CX and CY at
15 fF (note 5.7) the sign-off run of datasheet section 4 gives -1.448 and
-1.802 mV. Note 8.2 put the cause in the VREF pin's
100 Ohm, but with the pin at 1 mOhm the searches at 0 C still gave -1.392 mV
at code 512 against -1.726 mV at 710 (scratch runs, tt). The kickback on the
floating top plate returns through the set bits' pfets to VREF and the clear
bits' nfets to ground, and the two paths differ, so the share of the array on
each moves the offset. Searches at codes 700, 710 and 720 gave -1.708, -1.614
and -1.667 mV (scratch runs, tt, 0 C), so the offset also moves by up to
0.1 mV between nearby codes, which three searches do not follow. The trim
subtracts its reading at both ends, so only the PTAT part of the 0.33 LSB
stays, 0.04 C at 70 C, and the model now carries it.

9 Trim procedure
================

The trim procedure and the map of the typical part are given in datasheet
section 8. The map is written by scripts/gen_trim_map.py in the command bench
trim_map, so it takes the kit's models and the cells from signoff as every row
does.

9.1 The map's slope was written as a numpy expression
-----------------------------------------------------
The first map held the line slope_n = np.float64(1.0146...), the printed form
of a numpy scalar, which load_map refuses as no number. The generator now
converts every setting to a plain float before it writes it.

9.2 The card's slope does not miss by 0.3 LSB
---------------------------------------------
The test of a part 9 LSB off, built from the typical part's own VBE against
word at 30 C, must leave under 0.3 LSB at the formula's word with the measured
n, and more with n = nf (1.0). The measured n is only 1.5% above nf, and with
nf the formula's word still left 0.24 LSB at +9 LSB and 0.14 LSB at -9 LSB. A
further test reads the curve at the unrounded word, where the measured n leaves
0.008 LSB and nf 0.12 to 0.14 LSB. With 52 base units (section 11) the device
curve and the map were made again, and nf now leaves 0.33 LSB for the part
9 LSB high, which the test catches, and 0.24 LSB for the part 9 LSB low, which
stays an expected failure (python3 -m pytest on tests/test_trim.py).

9.3 Known answers read through a 16-frame dither
------------------------------------------------
The tests convert a simulated part with an even dither across one LSB, which
resolves the mean of 16 frames to 1/32 LSB. A known answer typed from such a
run (77.053 for a part 12 LSB low) missed the formula's 77.042, and a crossing
0.05 LSB from its word read 0.10 LSB. The known answers are now typed from the
formula alone, and the tests that need hundredths of an LSB convert 256 frames.

9.4 Two checks that no test covered
-----------------------------------
Each check of the procedure, the map and the code files was broken in turn in a
scratch copy of the package (22 slips), and the tests were run on each. Three
slips passed every test. Clearing the flag of a formula's word outside -0.5 to
63.5 went unseen, because every flagged case also ended more than half a step
from c30 at the end of the range. A file cut inside its last code keeps its
count of codes and reads back with a short code (71 for 712), and no test
removed the final newline that the reader requires. Both are now tested. The
third slip reverses the map's interpolation into an equal form.

10 Logic flow
=============

The SAR control is taken through the stock OpenROAD flow of the kit's sky130hd
platform by flow/run.sh, and datasheet section 5 gives its constraints and
figures. The kit has no sky130_fd_sc_hd Liberty at 1.7 V or 1.9 V, so the
corners are ss at 1.60 V and ff at 1.95 V, both at -40 C, because a register
and three gates were 2% slower there than at 100 C at 1.60 V, and 5% faster at
1.95 V. The outputs must settle within 10 ns of the fall of clk, because the
whole-circuit benches move the DAC about 2.5 ns after the fall and read the MSB
1 ns before the next rise (note 2.4).

10.1 The falling edge moved to half the period after global routing
-------------------------------------------------------------------
The stock global route step writes a reference SDC with a shorter period and
then creates the clock again from its period alone, so every SDC from the
global route on lost the 100 ns high phase. The flow's own final report timed
the outputs against a fall at 3125 ns and gave a worst setup slack of
-3017.69 ns. config.mk now has the SDC read again after that step
(POST_GLOBAL_ROUTE_TCL). In that trial the script's figures were the same
before and after the fix, because it reads the committed SDC and the router
does not use timing.

11 Supply-rejecting reference and power-down
============================================

The cascoded reference, its power-down and the sensor are described in
datasheet sections 1 and 6, and their figures are given in section 7. The
sensor has 52 always-on units and legs of 1 to 32 units, so that
I(w)/I(27) = (52 + w)/79. supply_shift sets the supply to 1.7 V and to 1.9 V
with alter, so that one mismatch draw covers both, at words 0, 27 and 63 and at
0, 30 and 70 C, and prints the largest change of VBE (row supply_shift).
Scratch runs of this section use signoff's settings (ngbehavior hsa, model
checks off), because a plain ngspice run of the signoff wake deck gave 2.456 uA
at ff_hot where signoff gave 2.390 uA.

11.1 VBE followed the supply
----------------------------
The uncascoded reference gave vbe_shift_mv = 0.549 at tt on the supply_shift
bench (a copy of the landed tree with supply_shift.sp added, schematic), a
current change of 2.1%. The pair and the mirror now have wide-swing cascodes,
so their drains no longer move with vdd, and each side of the mirror sits
behind a replica of 40 of the sensor's trim switches (note 11.7).

11.2 The PNP current rang under the trapezoidal rule
----------------------------------------------------
After a 1 us ramp the cascoded reference settled, but the PNP current then
alternated between 2.050 and 1.941 uA from one time point to the next, around
the 1.996 uA of the operating point, and never decayed, so ref_startup found no
settling (60 us at tt, 50.7 us at ff_hot). ref_startup and wake now integrate
with Gear's method, and the same tt run then held 1.99564 uA against 1.99566 uA
from the operating point.

11.3 Power-down pumps floating nodes beyond the rails
-----------------------------------------------------
When en falls, pbias and pcas rise by 1 V or more while the mirror devices and
cascodes turn off, and their channel charge lands on nodes that nothing holds.
In a scratch run of the wake deck at ss_cold the mirror drains and the sensor's
cascode sources rose to about 0.36 V above vdd and d1, d2 and sleg fell to
about 0.15 V below vss, and the charge had not left 300 us after en fell. With
the floating sources of the off trim legs it makes the current after power-down
depend on the run's history. The same wake deck at tt gave 4.20 nA, and 0.54 nA
with a 0 V source in series with the reference's supply, while the currents of
all MOSFETs differed by at most 0.67 nA between the two runs. The difference
was not traced further, and no change was made for it.

11.4 The cascode biases left too little headroom
------------------------------------------------
The first ncas diode, 0.42/4 fed by a 2/4 device (0.09 uA), sat only 0.05 V
above ngate and left xn1 0.05 V of drain-source voltage (scratch operating
points at the three corners). A 0.42/16 diode fed by one mirror finger (9/4,
0.19 uA) gives the pair 0.19 to 0.23 V. The pcas sink xcna had 0.230 V against
a saturation voltage of 0.224 V at ss_cold with xcp at 0.42/12 and two sinks,
and 0.251 V against 0.260 V at ss, 1.7 V and 0 C with low resistors with xcp at
0.42/8. At 0.42/6 it has 0.317 V there, and the mirrors keep at least 0.27 V
(plain ngspice operating points from the kit's corner files with the signoff
settings, trim_range fixture at word 63).

11.5 The W = 1 pfet bin has a negative Pclm at ss
-------------------------------------------------
A plain ngspice run at ss with the kit's model checks on stopped with
"Pclm = -0.00876203 is not positive" on the 1/11.4 mirror unit, as on the
landed 1/13 unit, which signoff's runs hide by turning the checks off. The unit
is 1.2 um wide, in a bin without the fault, and its length of 11.3 um sets
2.01 uA at tt, because width barely moves the current near W = 1 (1.742 uA at
word 27 for 1.1/13 against 1.751 uA for 1/13, scratch runs with the first
cascoded reference).

11.6 Off trim legs leaked at ff_hot
-----------------------------------
An off 0.42/0.15 trim switch let about 0.7 nA into its leg at ff_hot, which
raised ratio_min to 0.663 and left a slow tail in which vbe needed 6.9 us to
settle instead of 3.6 us. The switch is 0.42/0.5.

11.7 The longer trim switch moved VBE with the supply
-----------------------------------------------------
The 0.42/0.5 switch drops about 0.5 mV at 25 nA, and the drop falls as vdd
rises, which raised vbe_shift_mv from 0.018 to 0.052 mV at tt. Replica switches
under the reference mirror (16.8/0.5, gate on vss) make the same drop under
pbias as under every unit, and brought it to 0.0075 mV.

11.8 wake lost its message on the planted fault
-----------------------------------------------
On the patched copy for startup_switch_inverted the wake deck stopped, because
its message for a current that never settles printed ion_ua, a vector of the
operating point's plot. The deck defines it again after the transient.

12 SAR control modes
====================

The power-down, wake and accumulation modes of the SAR control are given in
datasheet section 6, and its timing at 1.6 MHz in section 5.

12.1 Output port past 32 bits wrapped in the cosimulation
---------------------------------------------------------
The 39-bit output vector {sum_done, sum, done, code, dac, sample} built without
a warning, but the vlnggen shim reads each output bit with a shift of a 32-bit
integer, so bits 32 to 38 came out as copies of bits 0 to 6 (sum read 38912 in
the logic check deck). The wrapper now has two output ports of at most 32 bits,
{sum_done, sum} then {done, code, dac, sample}, which Verilator keeps in that
order. The cosim build checks the ports that vlnggen read, and a test holds
every wrapper port to 32 bits.

12.2 A tie cell in the enable synchroniser
------------------------------------------
The first synchroniser register took a constant 1, which synthesis tied with a
conb_1, and the detailed router spent 612 s of a 672 s flow on four violations.
The flow script stops on any tie cell, because conb_1 breaks npc.2 beside some
cells and has no placement padding. The register now takes en, which is the
same while en is high and is overridden by the clear when it is low.

12.3 Pins beside the power grid held the router
-----------------------------------------------
The larger die placed three sum pins on met3 at its right edge, beside the via
stacks of the power grid's last met4 strap, whose met3 reaches to within 0.9 um
of the edge. The detailed router kept four to six met3 spacing violations for
over 60 iterations (1217 s of flow). The pins now go on met2 along the top and
bottom edges only (PLACE_PINS_ARGS in flow/config.mk), and the flow takes 89 s.

12.4 A false path left the synchronisers unconstrained
------------------------------------------------------
With a false path from en and avg, OpenSTA's check_setup reported the D pins of
the three first synchroniser registers as unconstrained endpoints, which the
flow script counts as a failure. en and avg now have a zero input delay and no
false path. Their checks are met with about 100 ns of margin and bound nothing,
because the second register resolves the first one's metastability.

12.5 The first conversion after a change of TM held the force pad
-----------------------------------------------------------------
`signoff sim signoff/sensor.toml trim_mode_change --corner tt --samples 0 --at
temp=30 -j 3` (schematics with the extracted comparator) converts two reported
frames with TM falling 1 us after sample falls. TM fell 0.998 us after sample
in the first reported frame, whose done held 513, the force pad, while the
second held 710, the sensor at word 27. The trim procedure therefore drops the
first conversion after every change (datasheet section 8).

13 Conversion rate
==================

The conversion benches take the clock period as the parameter tclk_ns, 6250 ns
(10 kS/s) by default, with a 100 ns high phase at every period. Datasheet
sections 4, 7 and 9 give the conversions, the energy and the VREF load at
100 kS/s.

13.1 Second frame 18 LSB off at 100 kS/s
----------------------------------------
With the reset released 0.2 us into the run, the second frame at 100 kS/s
converted at tt with error_lsb 18.07 at 27 C and 21.45 at 0 C. The logic's
bridges sit at vdd/2 in the operating point, and the first step of the
transient pulled vbe to -0.456 V, from which 2 uA into the DAC's 11.5 pF
brought it back about 8 us into the run (plain ngspice on the deck that signoff
wrote for tt, at the default period). The first frame sampled vbe on that ramp,
and its wrong code left the bottom plates so far from vin that the second
frame's sampling phase could not recover. The kick comes from the bench's
operating point, not from the circuit. The reset is now held until the first
sampling phase ends 12 us or more into the run, and is released 0.18 of a
period before a clk rise.

13.2 The decks read the frame that the control drops
----------------------------------------------------
Once the enable synchroniser was in, the control no longer reported the first
frame after reset, and `signoff sim signoff/sensor.toml sensor_convert --corner
tt --at temp=27 -j 1` (schematics with the extracted comparator) found no done
in its 108 us. Both conversion decks now run the reset and two frames and read
the second. In plain ngspice on the decks that signoff wrote, with the
cosimulation built from a copy of sar_control.sv that holds done low in the
first frame, they read the codes of the landed control (635 at tt, 70 C and
100 kS/s, 716 at tt, 27 C and 10 kS/s). The first frame's window had also held
the start-up, and at tt, 27 C and 10 kS/s the second frame took qref_sink_pc
from 7.28 to 0.44 pC, while error_lsb stayed at 1.578.

14 Sign-off CPU time
====================

The notes below concern the CPU time of `.ci/run`, whose times are given in
README section 4. The power-down and wake figures of the whole circuit are
given in datasheet sections 6 and 7.

14.1 The sign-off run took 209 minutes of CPU
---------------------------------------------
The first clean-clone `.ci/run` with the modes, the cascoded reference and
the 100 kS/s rows passed, but took 209 minutes of user time against the
budget of 200. Every point of the DC sweeps of reference and pnp_sensor
failed plain Newton iteration and went on to gmin stepping (62 of the
64 words of trim_range at tt, 245 of the 264 points of the model's
sensor_dc), which made trim_range 3.6 times slower than on the uncascoded
reference. The operating point converged directly with both NMOS cascodes
shorted out, and with pbias held fixed. The fixture now sets noopiter, which
goes to gmin stepping at once. On the same runs at tt it gave the same
figures to every printed digit (temp_error_c 0.86391 C, reference_startup
3.443 us, reference_loop_gain 0.4453, supply_shift 0.00745 mV, wake_time
4.030 us), while trim_range took 17 s instead of 27 s and model_trim 87 s
instead of 106 s. A trial with gminsteps=5 printed a largest trim step of
1.464% against 1.266%, so the off legs' floating nodes settle where the
solver's path leaves them, and the rows stay on the dynamic stepping. At
words 0 and 1 its vbe agreed to 0.1 nV with operating points that converged
by plain Newton iteration once 5000 iterations were allowed (464 and 1017 of
them), and the other words were not checked that way.

14.2 The 10 kS/s wake runs were made twice
------------------------------------------
The row wake_dropped_frame named tclk_ns = 6250 and the other wake rows did
not, so signoff ran the three 10 kS/s wake_convert runs twice. Those rows now
name the same period. With the fix of 14.1 this brought the second clean-clone
run to 202 minutes, still over the budget.

14.3 The reset periods were clocked
-----------------------------------
In that run the whole-circuit conversions took two thirds of the time, about
150 s each. At 100 kS/s the comparator fired in every one of the 14 periods of
the reset (note 13.1). The clocks now start with the last period of the reset,
and the conversion decks print every 500 ns in place of 100 ns, which raises
the largest time step in the long low phases at 10 kS/s. At tt (`signoff sim
signoff/sensor.toml sensor_convert adc_testmode wake_convert --corner tt
--samples 0 -j 8`) every code was the same as in the sign-off run, error_lsb
moved by at most 0.0001 LSB and ipd_na by 0.01 nA, and a 100 kS/s conversion
alone took 115 s instead of 164 s.

14.4 The comparator decided in every sampling period
----------------------------------------------------
The comparator clocks ran through the six sampling periods of every frame, so
the comparator spent energy on decisions that nothing read, each sampling
period cost the simulator about 300 time points, and the kickback of the last
one, 57 ns before the hold, was still on vbe when the DAC let go of it (the
held vbe read 57 uV high at tt). clock_gate now also gates both clocks with
sample, taken through a latch that is transparent while clk1 is low, because
sample changes while clk1 is still high. The first latch was clocked from an
inverter on CLK1, which toggled in power-down and raised power_down_current
from 3.83 to 4.45 nA at tt; its clock is now a NAND with EN (3.85 nA). With
the comparator idle before the MSB trial the converter offset moved from
-1.46 to -1.67 mV at tt and 30 C, which moved one test-mode code at tt and
the sensor's code at ff_hot and 0 C by one, so the worst sensor conversion
error rose from 1.86 to 2.28 LSB (README section 4). The model's offset search
gates the comparator in the same way.

14.5 The transients used the default matrix solver
--------------------------------------------------
Only the model's sensor_dc and frames used KLU, and a whole-circuit run spent
24.5 of its 104 s factoring. KLU now solves every deck but comp_noise, whose
.noise it breaks. The whole-circuit run at tt took 79 s with the same code
and settling figures to every printed digit, and the short benches printed
the same rows at tt to the fifth digit.

14.6 comp_noise stepped 3.1 us at 0.1 ns before its evaluation
---------------------------------------------------------------
comp_noise reads the comparator's first evaluation, 3.17 us into the run, and
its 0.1 ns step limit held from time zero over an idle circuit. The first clk
rise now comes at 125 ns, and the run at tt took 2.5 s instead of 13 s with
noise_mv moving in the sixth digit.

14.7 comp_offset stepped its idle low phases at 5 ns
----------------------------------------------------
Each of the 36 search steps of comp_offset held a 5 ns step limit through
9.47 us. A 100 ns limit moved one offset at tt by a search step (0.0024 mV),
and 20 ns gave every offset to the printed digit in half the time, so the
limit is 20 ns.

14.8 The 100 kS/s wake runs idled for 96 periods
------------------------------------------------
wake_convert held EN low for 60 us at both rates, 96 clocked periods at
100 kS/s, although no row reads the power-down current at that rate. EN now
rises at 36 us at 100 kS/s, after six whole periods of power-down.

14.9 The model swept all 64 trim words at every supply
-------------------------------------------------------
Every model_trim run solved 264 DC points through about 210 iterations of
gmin stepping each (note 14.1). Plain Newton iteration failed even with every
leg on, and the reference alone took 312 iterations for its operating point,
so the cause lies in the reference's loop. KLU named the start-up pull-up
stack in a singular step, but a single pull-up device left every point on
gmin stepping, and looser tolerances, rshunt and another gmin factor gave no
faster sweep or moved vbe. The legs' currents add to within 6.3 ppm at tt
(0.17 uV of VBE), so sensor_dc now solves word 0, each leg alone and words 27
and 63, builds the table from the legs, and refuses a run whose sum misses
word 27 or 63 by more than 100 ppm (model_trim prints the miss as
table_sum_*_ppm). temp_error_c stayed the same to every printed digit, and
sensor_dc takes half the time.

14.10 One hold buffer set the macro's power-down current at ss_cold
-------------------------------------------------------------------
The first macro_power_down runs on the gated netlist gave 440 nA with CLK
stopped at ss_cold, 438 nA of it from three dlygate4sd3_1 hold buffers. At
the kit's ss corner the 0.42/0.5 pfet_01v8_hvt of that cell conducts about
146 nA at zero gate drive and 0 C, while every other device of the cells
leaks femtoamperes. The flow leaves that cell out of hold repair, with a
hold margin of 0.2 ns instead of 0.1 ns, because 0.1 ns then left -0.03 ns at
the slow corner. The figure at ss_cold is now in datasheet section 7.

14.11 The sign-off does not fit in 100 minutes of CPU
------------------------------------------------------
The plan gives today's rows 100 minutes of CPU, so that the model's repairs,
the drawn core and the assembled macro fit in 200. Notes 14.4 to 14.10 took
`.ci/run` from 202 to 120 minutes with nothing removed (README section 4).
What is left is spent in whole transients whose time points sit on the
trials' clock edges, about 350 a period with a 15 ps step through each 1 ns
edge, and in the offset searches' transients. trtol, which the XSPICE models
hold at 1, and itl4 left a whole-circuit run's time points unchanged, smooth
clock edges let the solver step over whole pulses, chgtol = 1e-13 and device
bypass each moved a code or an error figure, and merged sensor units would
not survive the drawn sensor's extraction (R21 of the design review). Reading
the dropped first frame from the DAC lines would halve the whole-circuit runs
but stop them checking the reported code, so it was not done. The shortfall
stands on signoff/pending. The minutes that the later sections add at the
methods chosen for them, estimated from this run's per-bench minutes, are
given below.

.. list-table::
   :header-rows: 1
   :widths: 60 15

   * - Item
     - Minutes
   * - today's `.ci/run` (cbc3680)
     - 120
   * - converter offset at 1.7 V and 1.9 V as well, at 0, 30 and 70 C, near
       searches of six steps about the 1.8 V result
     - 22
   * - noise at 0 and 70 C, DAC bit weights from one transient a sample,
       averaged readout and 3-sigma row in Python
     - 7
   * - extraction of the five undrawn cells (estimated)
     - 7
   * - five block configurations with DRC, LVS and one row each (estimated)
     - 12
   * - whole-circuit, model and block runs on the extracted core, 10 to 15%
       slower (the sensor is already simulated unit by unit)
     - 12
   * - macro DRC, LVS and extraction (estimated)
     - 12
   * - one conversion at tt with the SAR control as 4,908 cell transistors
     - 11
   * - end state
     - 203

The end state overruns 200 minutes at these methods, so today's rows must come
down further, or the readout supplies' offsets be searched at 30 C alone with
their temperature dependence taken from 1.8 V, which saves about 15 minutes.
The model's repairs took the second way (note 8.7). With them `.ci/run` took
131.8 minutes of CPU on a clean clone at 0f1ba29, and model_trim 40.9 minutes
against 31.0, so the first two items above came to about 12 minutes against
the 29 estimated, and the end state to about 186 minutes. With every block
drawn and extracted, the clean-clone run at 0c98e38 took 190.3 minutes (note
15.14), before the assembled macro of the plan's section 15.

15 Drawn core
=============

The notes below come from runs on each block's own configuration
(signoff/BLOCK.toml) while its script in layout/ was drawn.

15.1 Clock gate heads and series nodes broke npc and met1 rules
---------------------------------------------------------------
The first drawing of layout/clock_gate.py failed npc.2 in KLayout's deck (the
0.37 um npc squares of gate heads 0.55 um apart) and met1.6 in both decks (the
strip of a series node, which needs no wire, is 0.075 um2 on a 0.42 um device).
Each piece now has one npc over its heads, and a lone strip is lengthened
0.4 um on its channel side.

15.2 Sensor dummies were counted in LVS
---------------------------------------
The first pnp_sensor drawing gave 352 PMOS against 351. A dummy mirror device
is dropped only when its drain, gate and source are on one net, and the edge
dummies had their gate alone on pbias. Their source and drain now join the
pbias plate on li.

15.3 Sensor cascodes beyond the latch-up distance
-------------------------------------------------
Magic's LU.3 flagged 23 cascodes more than 15 um from an n-tap contact, because
the first tap column of the array had no contacts. Every tap column is now
contacted in every row.

15.4 Contact pitch, implant gaps and grid in the sensor
-------------------------------------------------------
The first pnp_sensor drawing also failed mcon spacing at the cascode plate
heads (mcons on the 0.34 um licon pitch, now 0.36 um), nsdm and psdm spacing
between the trim inverter pairs (0.35 um gaps, now one implant over the three
pairs) and put mcons of the PNP's ring off the 5 nm grid (the ring's centre
line now lies at 0.38 um).

15.5 Extracted blocks renumber their devices
--------------------------------------------
trim_range, wake and ref_startup read the PNP's emitter current, ref_startup the
start-up leg's drain current, and ref_loop the current of the diode side's
cascodes, all by device name. Magic's netlist names devices X0, X1 and so on,
so each bench failed on the first extracted block. The PNP's current is now read
in vpnp, the sensor's ground return, which at DC carries it alone (the trim
inverters add leakage only) and in a transient also charges the sensor's own
capacitance to vss. ref_startup gives the start-up leg's gate voltage in place
of its current. ref_loop holds ngate as well as pbias in a second sweep, which
stops the loop's return and leaves the diode side's conductance, and takes the
return ratio from the two slopes. On the schematics at tt that gave 0.437
against 0.444 from the device currents at 27 C.

15.6 The drawn resistor extracted as another model
--------------------------------------------------
The reference's res_high_po was drawn as five segments of 10 um. Magic extracts
each segment as sky130_fd_pr__res_high_po_0p35, whose model has its own sheet
and contact resistance, and LVS takes it for the schematic's generic
res_high_po with w = 0.35. The extracted reference ran 6.6% below the schematic
at every corner. The schematic now writes the five segments as the 0p35 device
of 9.2 um, 50.6 kOhm at tt and 27 C in the models that signoff uses against
50.7 kOhm of the generic device, and the drawn segments are 9.2 um. Its
temperature coefficient over 0 to 70 C is 3.4% against the generic device's
3.7%.

15.7 Faults in the schematic alone no longer reached the rows
-------------------------------------------------------------
trim_legs_swapped and pnp_device_small patched the sensor's generator, and
startup_leg_open and startup_switch_inverted the reference's schematic. Once
the blocks were drawn, every row simulated the extracted layout, which the
patches left as it was. Each patch now makes the same slip in the drawing
script too (the trim pin labels, the kit's small PNP cell, the start-up
devices' gates), so LVS still matches and the row catches it, and each fault
rebuilds the layout.

15.8 DAC bit lines coupled into the top plate
---------------------------------------------
In the first cap_dac drawing the middle rows' bottom-plate tracks ran exposed
through the gaps between plates, which gave each small bit 0.4 to 1.1 fF more
to the top plate, about -0.14 LSB at the carry into bit 6. The tracks now run
under the next row's plates and vss met2 covers them across the gaps, which
evens every bit to 0.630 to 0.641 fF a unit.

15.9 Magic refused via3 under the top plate's via4
--------------------------------------------------
Magic's full rules gave 2,048 errors of MiM cap contact width below 0.32 um,
because it reads a via3 under a via4 on the top plate as a broken contact. The
via3 array now leaves out the place under each via4.

15.10 DAC timing chain shorted in LVS
-------------------------------------
hold, enable and enable_b are both outputs inside the timing chain and nets on
the driver column's shared vertical wires. Their drain tracks were run out to
those wires and shorted the chain. Only their gate tracks now leave the band.

15.11 Six digits in the DNL bench
---------------------------------
An ngspice control variable keeps six digits, which left about 5e-4 LSB of noise
in dac_dnl's weights. The weights are read from each analysis's own vectors.

15.12 Duplicate vias on the reference's rails
---------------------------------------------
The reference's rows were drawn before their rails were registered, so a stub
onto a rail placed a via1 beside the tap's own, which failed via spacing in both
decks. Every rail is declared before the rows are drawn.

15.13 Metastable output latch in the power-down bench
-----------------------------------------------------
The schematic run of macro_power_down at ff_hot read 73.4 uA, because the
operating point left the comparator's output latch, which holds its last
decision in power-down, at its metastable point (cmp and outb at 0.92 V), and
the noiseless transient never left it. The extracted comparator's asymmetry
had settled it. The analog deck now starts from the decision 0, the level that
the logic deck holds, which gave 339.6 nA at ff_hot on both netlists.

15.14 The sensor's couplings took a third of a whole-circuit run
----------------------------------------------------------------
The first clean-clone `.ci/run` on the extracted core took 202 min 56 s of
user and 3 min 10 s of system CPU time, against 200. Magic's netlist of
pnp_sensor holds 1,600 capacitors, 1,543 of them couplings under 0.1 fF
between the units' inner nodes and the plate and strap nets, 52 of its 921 fF,
and ngspice loads each of them at every iteration. A whole-circuit run at tt
took 78 s with them and 51 s without any of the sensor's capacitors (ngspice
alone, one run each on an idle machine, whose speed varied by up to a third
between repeats). The sensor's rows now simulate Magic's netlist of the drawn
sensor with couplings under 0.1 fF left out (scripts/extract_reduced.py, `make
layout`), which signoff checks against the schematic like its own extraction.
At tt sensor_convert gave the same code and error, trim_range the same
figures, and at ss_cold and ff_hot reference_startup 4.739 us against 4.736
us, wake_time 4.934 us against 4.936 us and supply_shift the same figure. The
sensor's own configuration keeps Magic's whole netlist.
The clean-clone `.ci/run` at 0c98e38 then took 187 min 12 s of user and 3 min
7 s of system CPU time, and its rows differ from the run with the whole
netlist by at most 0.4% (README section 4).

