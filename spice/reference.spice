* ------------------------------------------------------------------------------
* reference.spice    cascoded beta-multiplier reference with power-down
* ------------------------------------------------------------------------------

.subckt reference vdd vss en pbias pcas

* ==============================================================================
* Enable
* ==============================================================================

xenp  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static pin, L=0.5 for low leakage
xenn  enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static pin, L=0.5 for low leakage

* ==============================================================================
* NMOS pair 1:4
* ==============================================================================
* The pair runs near weak inversion, so the branch current is about
* n kT/q ln 4 / R and rises with temperature. Both drains sit under NMOS
* cascodes, so the pair's drain-source voltage no longer follows vdd.

xn1   d1 ngate vss  vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; unit, L=2 for matching and low DIBL
xn2a  d2 ngate nres vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; four units give the ratio 4
xn2b  d2 ngate nres vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2c  d2 ngate nres vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2d  d2 ngate nres vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

xnc1  ngate ncas d1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; wide-swing diode, ngate on the cascode drain
xnc2a pbias ncas d2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; one cascode on each pair unit
xnc2b pbias ncas d2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc2c pbias ncas d2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc2d pbias ncas d2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ==============================================================================
* Source resistor
* ==============================================================================

* Five equal segments of the kit's 0.35 um high-resistance poly, the device
* that the drawn segments extract as, with its own contact resistance.
xr1a  nres r1  vss sky130_fd_pr__res_high_po_0p35 l=9.2                                          ; 50.6 kOhm in all at 27 C, 1 uA a branch
xr1b  r1   r2  vss sky130_fd_pr__res_high_po_0p35 l=9.2
xr1c  r2   r3  vss sky130_fd_pr__res_high_po_0p35 l=9.2
xr1d  r3   r4  vss sky130_fd_pr__res_high_po_0p35 l=9.2
xr1e  r4   vss vss sky130_fd_pr__res_high_po_0p35 l=9.2

* ==============================================================================
* PMOS mirror 1:1
* ==============================================================================
* Wide-swing cascodes on pcas hold both mirror drains 0.27 to 0.37 V below vdd,
* as in the sensor's own units. Each side's sources sit behind a replica of
* the sensor's trim switch, because the switch drop falls as vdd rises and
* would otherwise move the unit current against pbias.

xps1  sp1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.5 ad=4.872 as=4.872 pd=34.18 ps=34.18  ; 40 trim switches, the same drop at 40 times a unit's current
xps2  sp2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.5 ad=4.872 as=4.872 pd=34.18 ps=34.18  ; same as the diode side
xp1a  a1 pbias sp1 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58        ; five fingers, 45/4 against the 1.2/11.3 sensor unit
xp1b  a1 pbias sp1 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1c  a1 pbias sp1 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1d  a1 pbias sp1 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1e  a1 pbias sp1 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2a  a2 pbias sp2 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58        ; same as the diode side
xp2b  a2 pbias sp2 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2c  a2 pbias sp2 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2d  a2 pbias sp2 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2e  a2 pbias sp2 vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58

xpc1a pbias pcas a1 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58       ; wide-swing diode, 22 nA a square, near the 25 nA of a sensor cascode
xpc1b pbias pcas a1 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpc1c pbias pcas a1 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpc1d pbias pcas a1 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpc1e pbias pcas a1 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpc2a ngate pcas a2 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58       ; same as the diode side
xpc2b ngate pcas a2 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpc2c ngate pcas a2 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpc2d ngate pcas a2 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpc2e ngate pcas a2 vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ==============================================================================
* Cascode bias
* ==============================================================================
* ncas comes from a long diode in strong inversion, 0.23 to 0.27 V above ngate,
* which leaves the pair 0.19 to 0.23 V of drain-source voltage. Its feeder has
* no cascode, so that pulling pbias down is enough to start the cascode
* biases. pcas follows vdd about 1.3 V below it from a narrow long diode,
* which keeps xcna and xcnb out of triode at ss, 1.7 V and 0 C, also with low
* resistors.

xbp   ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58      ; one mirror finger, 0.19 uA
xbn   ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; strong inversion for a large VGS
xcna  pcas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two copies of xbn, 0.39 uA
xcnb  pcas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp   pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; strong inversion for a large VSG

* ==============================================================================
* Start-up
* ==============================================================================
* While ngate is low, su is high and xsin pulls pbias down. Once the loop
* conducts, xsdn holds su within a few tens of mV of vss and xsin is off.
* The pull-up is a stack of four because a single 0.42/20 device has a
* negative Pclm at the ss corner and stops the simulator.

xsue  su0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; opens the pull-up while en is low
xsupa su1 ngate su0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up, 50 nA at tt in the conducting state
xsupb su2 ngate su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupc su3 ngate su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupd su  ngate su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn  su  ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; quarter unit, overpowers the pull-up
xsin  pbias su  sleg vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; start-up leg, pulls the 16 pF of pbias in about 1 us
xsen  sleg en   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; opens the leg while en is low

* ==============================================================================
* Power-down
* ==============================================================================
* With en low the bias nodes go to the rails that turn their devices off, and
* the start-up leg and its pull-up are open, so no path from vdd to vss
* conducts.

xpdb  pbias en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L=1 for low leakage while en is high
xpdc  pcas  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdn  ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdk  ncas  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpds  su    enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends reference
