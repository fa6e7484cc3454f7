* ------------------------------------------------------------------------------
* comparator.spice    charge-steering preamplifier latch comparator
* ------------------------------------------------------------------------------
* The preamplifier follows "A 1.2V High-speed Low-power Preamplifier Latch based
* Comparator" (Proposed design). Its latch tail is a switch to vss rather than
* a capacitor, so that the latch outputs reach the rails.

.subckt comparator vdd vss clk clk1 inp inn out

* ==============================================================================
* Clock inverter
* ==============================================================================

* minimum inverter, drives only the reset of node A; the PMOS is drawn as two
* halves at the ends of the latch PMOS row
xmpcka clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpckb clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnck clkb clk  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ==============================================================================
* Preamplifier
* ==============================================================================

* precharge, small because X and Y have the whole low phase to recover
xmp1  x    clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp2  y    clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* input pair, long for matching and wide to stay near weak inversion; four
* fingers each in a common-centroid quad, every finger between two shared
* diffusions
xmn1a x    inp  s   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn1b x    inp  s   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn1c x    inp  s   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn1d x    inp  s   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2a y    inn  s   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2b y    inn  s   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2c y    inn  s   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.29 as=0.29 pd=2.29 ps=2.29
xmn2d y    inn  s   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.29 as=0.29 pd=2.29 ps=2.29

* end dummies of the quad, off and shorted across x or y
xmdx1 x    vss  x   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdx2 x    vss  x   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdy1 y    vss  y   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdy2 y    vss  y   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.29 pd=4.58 ps=2.29

* tail switch, a few hundred Ohm against CT
xmn3  s    clk  a   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset of node A, empties CT within the low phase
xmn4  a    clkb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CT sets the charge of one evaluation and so the noise (80 fF)
xct   a    vdd  sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

* X and Y loads, 15 fF each beside about 13 fF of wiring, small enough that
* the preamplifier's gain keeps the latch's mismatch and its move with the
* supply off the input (design note 5.7)
xcx   x    vss  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcy   y    vss  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ==============================================================================
* Latch
* ==============================================================================

* tail switch and input pair, sized for a decision well under 1 ns
xmn9  t    clk1 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5  p    x    t   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6  q    y    t   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled inverters, minimum width for low load on la and lb
xmn7  la   lb   p   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8  lb   la   q   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp7  la   lb   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp8  lb   la   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while clk1 is low, inner nodes too to clear any memory
xmp3  la   clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp4  lb   clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp5  p    clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp6  q    clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ==============================================================================
* Buffers
* ==============================================================================

* The SR latch would load la and lb unequally, depending on the state that it
* holds, and shift the latch threshold towards the last decision. Buffers give
* the latch the same small load on both sides.
xmpia ia   la   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnia ia   la   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpib ib   lb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnib ib   lb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage, sized like a unit logic inverter
xmpra ra   ia   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnra ra   ia   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmprb rb   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnrb rb   ib   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ==============================================================================
* SR latch
* ==============================================================================

* NAND pair sized like unit logic gates. rb falls when inp is above inn and
* sets out.
xmpa1 out  rb   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa2 out  outb vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna1 out  rb   na  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmna2 na   outb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmpb1 outb ra   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb2 outb out  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb1 outb ra   nb  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmnb2 nb   out  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends comparator
