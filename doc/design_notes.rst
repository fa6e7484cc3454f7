.. ------------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=========================
dufay-thermo design notes
=========================

Each note below records a failure met while the first circuit was built, its
cause and its fix. In sections 1 to 4 every figure is from the schematic, in a
run of `signoff sim signoff/sensor.toml` made during design on the bench that
the note names, at the tt corner unless the note names another. Section 5
covers the comparator layout and names its own runs.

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

