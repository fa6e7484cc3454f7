comp_offset comparator input offset by binary search behind the DAC top plate
* ------------------------------------------------------------------------------
* comp_offset.sp    comparator offset by binary search
* ------------------------------------------------------------------------------

.param clk1_delay = 45n
.param rsource    = 1k
.param vdiff      = 0

.include $ROOT/spice/comparator.spice
.include $ROOT/benches/clocks.inc

* ==============================================================================
* Supplies
* ==============================================================================

vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* ==============================================================================
* Inputs
* ==============================================================================

* vdiff is inp minus inn
vref vref_src 0 {vref}
rref vref_src inp {rsource}
vtop top_src 0 {vref - vdiff}
rtop top_src inn {rsource}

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
* Comparator and its load
* ==============================================================================

xdut vdda 0 clk clk1 inp inn out comparator

* flip-flop input of the SAR control
xloadp outn out vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn outn out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ==============================================================================
* Search
* ==============================================================================

* The default tolerances let the latch settle the wrong way in one step, so
* they are tightened.
.option reltol=1e-4 trtol=1

* Each step simulates two decisions and reads out just before the second falling
* edge of clk. The offset is the vdiff at which out turns high, found between
* -100 and +100 mV to 0.05 mV. out is read from the last point of each
* transient, so that no measure can keep a stale value.
.control
let low = -0.1
let high = 0.1
let steps = 0
while steps < 12
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 1n 9.47u 0 5n
  let decision = v(out)[length(v(out)) - 1]
  if decision > 0.9
    let high = middle
  else
    let low = middle
  end
  destroy all
  let steps = steps + 1
end
let offset_mv = 1000 * (low + high) / 2
echo "offset_mv = $&offset_mv"
.endc

.end
