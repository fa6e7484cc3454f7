.. ------------------------------------------------------------------------------
.. design_review.rst    review findings and what covers them
.. ------------------------------------------------------------------------------

==========================
dufay-thermo design review
==========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand from the SKY130 model cards, and
each finding below carries a case that failed. The plan was then changed, and
no limit was eased. The table gives each finding, its fix and the test or run
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the top plate on inp, a controller that keeps the bit on a high
       cmp converts 0.25 VREF to 1023 and 0.75 VREF to 0, and a logic bench
       with a textbook comparator model passes anyway.
     - serious
     - The top plate drives inn and VREF drives inp, so a high cmp means that
       the trial code lies below vin and the bit is kept. The logic bench
       models cmp as vin above code x VLSB.
     - adc_testmode at 0.25, 0.5 and 0.75 of VREF at every corner, sar_sim
       over 1024 codes, sar_cosim_check
   * - R2
     - The error allocation summed to more than 2.5 C, and a single noisy trim
       reading is frozen into the trim word.
     - serious
     - pnp_05v5_W3p40L3p40 at -1.79 mV/C, trim reading as the mean of 16
       conversions refined by stepping the word, CT of 60 fF or more, budget
       restated as bounded terms plus 3 sigma of noise (2.15 C).
     - model_trim at every corner on 10 mismatch samples (temperature_error),
       printing each contribution beside the total; CT is 80 fF in the
       comparator. Known answers of the map tests and of the model tests read
       a +0.5 LSB offset error as 0 C at 30 C and 0.035 C at 70 C. The
       worst error of the last sign-off run is given in README section 4.
   * - R3
     - At ss, 1.7 V and 0 C a minimum PMOS passing 1.0 V leaves the 5.75 pF
       MSB unsettled after 6.15 us.
     - moderate
     - Every switch to VREF and the top-plate reset are pfet_01v8_lvt, sized
       with the bit weight.
     - sensor_convert prints msb_settle_lsb and top_settle_lsb at every
       corner
   * - R4
     - pnp_05v5_W0p68L0p68 at word 63, ss and 0 C leaves too little headroom
       for the mirror.
     - moderate
     - pnp_sensor uses pnp_05v5_W3p40L3p40.
     - trim_range prints vbe63 at every corner
   * - R5
     - settle_us counted from the ramp start is large and counted from its
       end is negative; a fixed 1 mV input gives comp_delay no edge to time.
     - moderate
     - settle_us counts from the end of the ramp and is 0 inside the band.
       comp_delay alternates the sign of its input every period.
     - ref_startup at ramp_us of 1 and 1000, comp_delay
   * - R6
     - A conversion begun before TM fell still converts VFORCE, and an
       unclamped trim word wraps to the wrong end.
     - moderate
     - The first done after a change of TM or of the word is discarded, the
       word is clamped to 0 to 63 with an out-of-range flag, and implausible
       codes are rejected.
     - Known-answer trim cases at +12 and -12 LSB (words 0 and 63, flagged),
       a rejected sensor code of 512 and a dropped first done in every
       reading. In `make trim-mode-change` the first done after TM falls
       holds 513 and the second the VBE code.
   * - R7
     - A trim slope taken from the card's nf overcorrects a part that is
       9 LSB off by up to 0.8 LSB.
     - moderate
     - The slope is the device's own, from the word sweep of reference and
       pnp_sensor at typical and 30 C, stored with the map.
     - trim_map stores n = 1.0146, and a part 9 LSB either way on the
       device's own curve trims to under 0.3 LSB. With n = nf the part 9 LSB
       high is left 0.33 LSB off at the formula's word and fails, while the
       part 9 LSB low stays under 0.3 LSB (0.24 LSB) and is kept as an
       expected failure. Reading the curve at the unrounded word tells the
       two slopes apart.
   * - R8
     - Planted faults rerun their row at every corner, which pushes the run
       past its CPU budget.
     - moderate
     - Circuit faults aim at short benches, and a whole-circuit transient stays
       under 2 minutes.
     - bench wall times in the README's table of results. The fault that
       moves a model figure reruns one model_trim run at tt (about 80 s).

2 Second review of the plan
===========================

A second reading of the plan and the specification, with no simulation,
raised the case below. It was then run on the schematic, and the table gives
what was found and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A reference whose start-up leg never fires stays in its zero-current
       state, whose leakage current is already within 2% of its own final
       value, so settle_us reads 0, the best score.
     - serious
     - ref_startup first solves the conducting state at the same corner and
       supply (an operating point from a conducting first guess), and settles
       against that current. A run that never enters the band, or an operating
       point that finds no conducting state, prints the whole 60 us window
       after the ramp, which fails the row.
     - ref_startup at ramp_us of 1 and 1000 at every corner, and at the
       1 us ramp on 30 mismatch samples at ss_cold
       (reference_startup_mismatch); the planted fault startup_leg_open,
       which ties the start-up gate to vss, prints 60 us at typical

3 Review of the model, trim, layout and flow plan
=================================================

The plan of the comparator layout, the model, the trim procedure and the logic
flow was reviewed after the first circuit had landed, by reading and by hand
calculation against the landed netlists. Each finding below carries a case
that failed, and the plan was changed. No limit was eased. Every part that
the findings name is now built, and the table gives the test or run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - A circuit fault in the reference or the sensor current moves the
       model's fit and the whole-circuit conversion alike, and a one-point
       trim removes any pure current scaling, so neither model row can catch
       it.
     - serious
     - The model-moving fault is a slip that the trim cannot absorb (caught
       by an own row that runs model_trim at typical without mismatch), or a
       slip in the DAC's bit weights, which the model does not refit (caught
       by model_agreement).
     - The planted fault pnp_device_small types the sensing transistor as
       pnp_05v5_W0p68L0p68. Its VBE lies beyond the trim's reach, the
       procedure rejects the part, and the row temperature_error_typical
       (model_trim at tt without mismatch, at most 2.5 C) reads about 41 C
       in `signoff run`.
   * - R10
     - The model added the comparator offset with the wrong sign and took it
       from a bench with equal loads on both inputs, so a perfect VBE model
       already printed 2.0 LSB against transistors at ss_cold and 70 C.
     - serious
     - The model enters minus Vos over the top-plate attenuation, with Vos
       from a search in the converter's own input network, and compares
       noiseless codes.
     - model_vbe at every corner (model_agreement), with the search on the
       DAC itself (design note 8.1); the model test that a positive offset
       lowers the code
   * - R11
     - The model's VBE had no supply argument, so the readouts at 1.7, 1.8
       and 1.9 V were one curve and the supply term printed 0.
     - serious
     - The trim runs at 1.8 V, and model_trim makes the sensor's DC runs at
       each supply and reads out each with its own VBE.
     - model_trim at every corner, which prints err_supply_c beside the
       total
   * - R12
     - Stepping from word 63 went to 64, which six pins read as word 0, and
       the part kept a word about 10 C off or never ended.
     - moderate
     - Every stepped word is clamped to 0 to 63. Stepping stops at either end
       and flags the part only if its mean is still more than half a step
       from the target.
     - Known-answer trim cases at both ends. Parts at 90 r - 63 = 63.3 and
       -0.3 stay at 63 and 0 unflagged, parts at 63.6 and -0.6 are flagged,
       and parts that step into an end more than half a step short are
       flagged.
   * - R13
     - Keeping the first word past the target leaves up to a full step
       (0.23 C) against the budget's half step.
     - moderate
     - Of the two words whose means straddle the target, the nearer is kept.
     - Known-answer trim cases crossing 0.2 of a word from the nearer word,
       stepping up and down, each keeping the new word once and the previous
       word once

4 Review of the modes and the drawn core
========================================

The power-down and accumulation modes, the supply rejection of the sensor
current, the model's repairs and the drawn core were reviewed before they were
built, by reading the landed netlists, RTL and datasheet and by hand
calculation. R15 and R16 concern the model, and were built with its repairs
(design note 8.7).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The power-down row read a transient's supply, where the SAR control
       runs in d_cosim and draws nothing, so the logic's leakage (a few
       hundred nA at ff and 70 C) was never seen, and a comparator clocked by
       the host drew about 30 nA more.
     - serious
     - The flow bench reports the routed netlist's leakage at the kit's tt
       and ff 100 C Liberty, with a row at tt. EN gates the comparator's
       clocks inside the block (clock_gate), so the analog row holds with the
       clocks running.
     - power_down_current and power_down_current_corners (wake_convert,
       clocks running, EN low), logic_leakage (sar_flow at tt, the ff 100 C
       figure printed), and the planted fault startup_switch_inverted, which
       puts the start-up leg's series switch on the inverted enable and is
       caught by wake_time
   * - R15
     - The averaged readout's budget left out the trim's own reading (a mean
       with its own ripple and noise), took the quantizer ripple at 0.05 LSB
       where ss_cold's noise gives 0.09 LSB, scaled the offset drift over
       30 to 45 C from the whole range, and gave the VREF ratio no line.
     - serious
     - The trim reads every word as the second of two SUMs of 64 frames. The
       model's readings of N frames are the mean code under the noise at each
       temperature, with its ripple, and the trim's two means and the
       reading's spread enter as 3-sigma bounds. Each contribution of the
       averaged budget is printed beside its total, and the change of a
       reading for a VREF ratio of 0.1% and for 10 ppm/K is printed.
     - model_trim's err16 and err16_body figures and the rows
       temperature_error_avg16, temperature_error_avg16_body (and its 0.3 C
       stretch row) and reading_noise_avg16 on the corners and samples of
       temperature_error; tests/test_model.py (dither, spread, trim bound,
       VREF) and tests/test_trim.py (sums)
   * - R16
     - The model's DAC was ideal, so neither the DAC's systematic weights nor
       its mismatch reached any model row.
     - moderate
     - dac_weights measures every bit's share of the top plate in each run,
       in each mismatch sample, and the converter decides against the sums of
       the weights in the trim, in every readout and in model_vbe. The
       offset searches have the DAC's error at their code taken off.
     - model_trim (err_dac_c, err16_dac_c and the printed weights) and
       model_vbe; the DAC's own DNL row comes with its layout
   * - R17
     - pbias follows vdd, so the drains of the 1:4 pair took the whole
       supply step whether the mirror was cascoded or not, and the row looked
       only at 30 C and word 27.
     - moderate
     - The pair and the mirror both have wide-swing cascodes, the mirror's
       sources sit behind replicas of the sensor's trim switch, and the row
       holds at 0, 30 and 70 C and words 0, 27 and 63.
     - supply_shift at every corner (design note 11)
   * - R18
     - With en acting as a reset, a host that waited for SUM_DONE and then
       dropped EN read a SUM of 0.
     - moderate
     - CODE, SUM and the registered AVG are cleared by rst_n alone. en low
       holds the frame and clears the group.
     - sar_sim reads SUM and CODE after EN falls, and sar_reset checks that
       every output is known after reset

5 Review of the sign-off budget and the macro's power
=====================================================

The plan's budgets of the sign-off's CPU time, of the logic's power and of
the macro in power-down, and its later sections on the assembled macro and an
on-chip reference, were reviewed by reading the plan, the landed netlists,
RTL, sign-off configuration and datasheet, and by OpenSTA's report_power on
the routed netlist. The findings and what covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - sar_control had no clock gate, so with EN low its 75 registers and a
       tree of nine clkbuf_16 toggled on CLK, 1.01 uW at 160 kHz and
       10.1 uW at 1.6 MHz, which no power-down row, energy figure or figure
       of merit counted.
     - serious
     - Every register but the enable synchroniser's runs on a clock gated by
       the kit's sky130_fd_sc_hd__dlclkp. The clock tree is built for the
       gated clock from clkbuf_4. The flow bench reports the logic's power
       with EN low and while converting at 160 kHz and 1.6 MHz, and the
       datasheet's energies count it.
     - sar_sim and sar_reset (gated registers hold while EN is low, the wake
       drops its first frame; logic_power_down_hold), sar_flow's power
       figures, macro_power_down_current at tt with CLK at 160 kHz, and the
       planted fault clock_gate_always_on, which ties the gate's enable high
       and is caught by that row
   * - R20
     - The on-chip reference's drift, supply term and gain reading took the
       averaged budget over the rows of the accumulation mode.
     - serious
     - The on-chip reference gets rows of its own.
     - belongs to the on-chip reference, not built yet
   * - R21
     - Writing the sensor's units with m and mult saves simulation time only
       while the sensor is simulated from its schematic, because the drawn
       array extracts as separate units.
     - serious
     - The sensor stays written unit by unit. The CPU time of the end state
       counts the sensor's units as they will be extracted.
     - the CPU table of the end state in design note 14.9, and
       signoff/pnp_sensor.toml, whose LVS matches the 115 units drawn and
       extracted one by one; every sensor row runs on that extracted netlist
   * - R22
     - At 200 minutes of CPU for today's rows, the model's repairs, the drawn
       core and the assembled macro left no room within the budget.
     - moderate
     - Today's rows were brought from 202 to the figure of README section 4
       by the changes of design notes 14.4 to 14.8. They do not reach the
       100 minutes that the plan asks, and the shortfall is on
       signoff/pending.
     - the CPU time of `.ci/run` printed at its end, and the per-bench
       minutes that scripts/bench_minutes.py prints from the sign-off run
   * - R23
     - A reservoir capacitor cannot hold the DAC's bit trials within
       0.25 LSB.
     - moderate
     - The on-chip reference drives the DAC through a buffer.
     - belongs to the on-chip reference, not built yet
