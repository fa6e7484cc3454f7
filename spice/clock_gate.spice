* ------------------------------------------------------------------------------
* clock_gate.spice    enable and sampling gate of the comparator clocks
* ------------------------------------------------------------------------------

.subckt clock_gate vdd vss en sample clk clk1 clk_gated clk1_gated

* ==============================================================================
* Sampling enable latch
* ==============================================================================
* The comparator decides only in the ten trial periods of a frame. sample
* changes just after a clk fall, while clk1 is still high, so it is taken
* through a latch that is transparent while clk1 is low. A clk1 pulse is then
* never cut short or started in the middle, and both paths share the latched
* enable, which settles 45 ns before the next clk rise at the latest.

* clk1_b is a NAND with en, so that CLK1 toggles no node of the latch in
* power-down, where sample is high and the latch holds trial low.
xpka  clk1_b clk1 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpkb  clk1_b en   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnka  clk1_b clk1 clk1_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnkb  clk1_k en   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The latch devices are of minimum width, because trial drives six small
* gates and has 480 ns at 100 kS/s from the clk1 fall to the next clk rise.

* clocked inverter, sample in, trial enable out while clk1 is low
xpd1  latch_p  sample vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2  trial    clk1   latch_p  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd2  trial    clk1_b latch_n  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd1  latch_n  sample vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, closed while clk1 is high
xpq   trial_b  trial  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq   trial_b  trial  vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf1  keep_p   trial_b vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf2  trial    clk1_b keep_p   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf2  trial    clk1   keep_n   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf1  keep_n   trial_b vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==============================================================================
* clk path
* ==============================================================================
* Both paths are the same NAND and inverter with the same load, so clk1 keeps
* its delay after clk. en acts at once and trial from the next clock pulse.
* With either low both outputs sit at vss, the comparator's reset state.

xpca  clk_n clk   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND pull-up
xpcb  clk_n en    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcc  clk_n trial vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnca  clk_n clk   clk_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; clock on the top device, the faster input
xncb  clk_s en    clk_t vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; three in series, 1.5 times the two-input width
xncc  clk_t trial vss   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; static inputs at the bottom
xpco  clk_gated clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives about 10 fF of comparator gates in 0.2 ns
xnco  clk_gated clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ==============================================================================
* clk1 path
* ==============================================================================

xp1a  clk1_n clk1  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as the clk path
xp1b  clk1_n en    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1c  clk1_n trial vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1a  clk1_n clk1  clk1_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1b  clk1_s en    clk1_t vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1c  clk1_t trial vss    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp1o  clk1_gated clk1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1o  clk1_gated clk1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clock_gate
