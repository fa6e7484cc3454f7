* ------------------------------------------------------------------------------
* clock_gate.spice    enable gate of the comparator clocks
* ------------------------------------------------------------------------------

.subckt clock_gate vdd vss en clk clk1 clk_gated clk1_gated

* ==============================================================================
* clk path
* ==============================================================================
* Both paths are the same NAND and inverter with the same load, so clk1 keeps
* its delay after clk. With en low both outputs sit at vss, the comparator's
* reset state.

xpca  clk_n clk vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND pull-up
xpcb  clk_n en  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnca  clk_n clk clk_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clock on the top device, the faster input
xncb  clk_s en  vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static en at the bottom
xpco  clk_gated clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives about 10 fF of comparator gates in 0.2 ns
xnco  clk_gated clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cclk_wire clk_gated vss 5f                                                                          ; estimated wire load

* ==============================================================================
* clk1 path
* ==============================================================================

xp1a  clk1_n clk1 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as the clk path
xp1b  clk1_n en   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1a  clk1_n clk1 clk1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1b  clk1_s en   vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1o  clk1_gated clk1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1o  clk1_gated clk1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cclk1_wire clk1_gated vss 5f                                                                        ; estimated wire load
.ends clock_gate
