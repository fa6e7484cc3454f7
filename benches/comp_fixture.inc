* ------------------------------------------------------------------------------
* comp_fixture.inc    comparator bench supplies, input and output loads
* ------------------------------------------------------------------------------
* The deck sets clk1_delay, drives inp and inn and places xdut on out.

.include $ROOT/spice/comparator.spice
.include $ROOT/benches/clocks.inc

* ==============================================================================
* Supplies
* ==============================================================================

vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* ==============================================================================
* Input loads
* ==============================================================================

* top-plate capacitance of the DAC, 8 x 1.44 pF = 11.5 pF
xctop1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xctop2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xctop3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xctop4 inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xctop5 inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xctop6 inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xctop7 inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xctop8 inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66

* The VREF pin carries the same capacitance through the DAC's reference
* switches and its decoupling. The preamplifier's kickback then settles alike on
* both inputs. With 1.44 pF on inp alone the offset moves by about 1 mV.
xcref1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xcref2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xcref3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xcref4 inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xcref5 inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xcref6 inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xcref7 inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
xcref8 inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66

* ==============================================================================
* Output load
* ==============================================================================

* flip-flop input of the SAR control
xloadp outn out vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn outn out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* The default tolerances let the latch settle the wrong way in one step, so
* they are tightened.
.option reltol=1e-4 trtol=1
