comp_offset comparator input offset by binary search behind the DAC top plate
* ------------------------------------------------------------------------------
* comp_offset.sp    comparator offset by binary search
* ------------------------------------------------------------------------------

.param clk1_delay = 45n
.param rsource    = 1k
.param vdiff      = 0

.include $ROOT/benches/comp_fixture.inc

* ==============================================================================
* Inputs
* ==============================================================================

* vdiff is inp minus inn
vref vref_src 0 {vref}
rref vref_src inp {rsource}
vtop top_src 0 {vref - vdiff}
rtop top_src inn {rsource}

* ==============================================================================
* Comparator
* ==============================================================================

xdut vdda 0 clk clk1 inp inn out comparator

* ==============================================================================
* Search
* ==============================================================================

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
