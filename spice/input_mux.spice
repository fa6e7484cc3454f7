* ------------------------------------------------------------------------------
* input_mux.spice    test-mode input multiplexer
* ------------------------------------------------------------------------------

.subckt input_mux vdd vss tm vbe vforce vin

* tm inverter
xinvp tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.24 ps=2.24
xinvn tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sensor path, on while tm is low
xsenn vin tmb vbe vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsenp vin tm vbe vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* force path, on while tm is high
xforn vin tm vforce vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforp vin tmb vforce vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends input_mux
