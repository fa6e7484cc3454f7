* ------------------------------------------------------------------------------
* reference.spice    self-biased beta-multiplier current reference
* ------------------------------------------------------------------------------

.subckt reference vdd vss pbias pcas

* ==============================================================================
* NMOS pair 1:4
* ==============================================================================
* The pair runs near weak inversion, so the branch current is about
* n kT/q ln 4 / R and rises with temperature.

xn1   ngate ngate vss  vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit, L=2 for matching and low DIBL
xn2a  pbias ngate nres vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; four units give the ratio 4
xn2b  pbias ngate nres vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2c  pbias ngate nres vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2d  pbias ngate nres vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ==============================================================================
* Source resistor
* ==============================================================================

xr1   nres vss vss sky130_fd_pr__res_high_po w=0.35 l=50                                     ; about 51 kOhm, 1 uA a branch at 27 C

* ==============================================================================
* PMOS mirror 1:1
* ==============================================================================

xp1a  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; five fingers, 45/4 against the 1/13 sensor unit
xp1b  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1c  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1d  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1e  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2a  ngate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; same as the diode side
xp2b  ngate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2c  ngate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2d  ngate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2e  ngate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ==============================================================================
* Cascode bias
* ==============================================================================
* A narrow long diode holds pcas about 1.5 V below vdd, which leaves the
* sensor's mirror units 0.45 to 0.65 V of drain-source voltage.

xcn   pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; half a unit, 0.4 uA
xcp   pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; strong inversion for a large VSG

* ==============================================================================
* Start-up
* ==============================================================================
* While ngate is low, su is high and xsin pulls pbias down. Once the loop
* conducts, xsdn holds su within a few tens of mV of vss and xsin is off.
* The pull-up is a stack of four because a single 0.42/20 device has a
* negative Pclm at the ss corner and stops the simulator.

xsupa su1 ngate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, 50 nA at tt in the conducting state
xsupb su2 ngate su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupc su3 ngate su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupd su  ngate su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn  su  ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; quarter unit, overpowers the pull-up
xsin  pbias su  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; start-up leg, pulls the 15 pF of pbias in about 1 us
.ends reference
