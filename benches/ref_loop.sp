dufay-thermo loop gain of the self-biased reference
* ------------------------------------------------------------------------------
* ref_loop.sp    beta-multiplier loop gain at its operating point
* ------------------------------------------------------------------------------

.include $ROOT/benches/sensor_fixture.inc

.param rsupply = 10
.param rtrim   = 1k
.param vforce  = 0
.param rbreak  = 1e12
.param vbreak  = 0

* ==============================================================================
* Supply and trim word 27
* ==============================================================================

vsupply  vdd_src 0 {vdd}
rsupply  vdd_src vdd {rsupply}

rtrim0 vdd trim0 {rtrim}
rtrim1 vdd trim1 {rtrim}
rtrim2 0   trim2 {rtrim}
rtrim3 vdd trim3 {rtrim}
rtrim4 vdd trim4 {rtrim}
rtrim5 0   trim5 {rtrim}

* ==============================================================================
* Loop break at pbias
* ==============================================================================
* Open (1e12 Ohm) for the operating point. For the sweep it is 1 mOhm and holds
* pbias, the gate of the diode side, of every mirror and of the ncas feeder. A
* step of pbias then returns through xp2 and its cascode, the NMOS pair with its
* cascodes and the resistor as a change of the current sunk from pbias. The
* diode side reaches pbias through its cascodes xpc1, so its current is read
* there. The sunk change over the diode's own change is the return ratio of the
* loop, below 1 for a stable operating point. The cascode biases follow the held
* pbias, so their paths are inside the ratio too.

vbreak   break_src 0 {vbreak}
rbreak   break_src pbias {rbreak}

.control
save v(pbias) i(vbreak)
save @m.xreference.xpc1a.msky130_fd_pr__pfet_01v8[id]
save @m.xreference.xpc1b.msky130_fd_pr__pfet_01v8[id]
save @m.xreference.xpc1c.msky130_fd_pr__pfet_01v8[id]
save @m.xreference.xpc1d.msky130_fd_pr__pfet_01v8[id]
save @m.xreference.xpc1e.msky130_fd_pr__pfet_01v8[id]

* operating point, loop closed
op
let vop = v(pbias)
let idiode = (@m.xreference.xpc1a.msky130_fd_pr__pfet_01v8[id] + @m.xreference.xpc1b.msky130_fd_pr__pfet_01v8[id] + @m.xreference.xpc1c.msky130_fd_pr__pfet_01v8[id] + @m.xreference.xpc1d.msky130_fd_pr__pfet_01v8[id] + @m.xreference.xpc1e.msky130_fd_pr__pfet_01v8[id])
let idiode_ua = idiode * 1e6
let vop_v = vop
set vop_value = "$&vop"
echo "vpbias_v = $&vop_v"
echo "branch_ua = $&idiode_ua"
if idiode lt 0.1e-6
  echo "ref_loop: the operating point is not the conducting state"
  quit 1
end

* pbias held, stepped 2 mV either side of the operating point
alterparam rbreak = 1m
reset
* reset drops the save list
save v(pbias) i(vbreak)
save @m.xreference.xpc1a.msky130_fd_pr__pfet_01v8[id]
save @m.xreference.xpc1b.msky130_fd_pr__pfet_01v8[id]
save @m.xreference.xpc1c.msky130_fd_pr__pfet_01v8[id]
save @m.xreference.xpc1d.msky130_fd_pr__pfet_01v8[id]
save @m.xreference.xpc1e.msky130_fd_pr__pfet_01v8[id]
let vlow = $vop_value - 2m
let vhigh = $vop_value + 2m
dc vbreak $&vlow $&vhigh 1m
let ip1 = (@m.xreference.xpc1a.msky130_fd_pr__pfet_01v8[id] + @m.xreference.xpc1b.msky130_fd_pr__pfet_01v8[id] + @m.xreference.xpc1c.msky130_fd_pr__pfet_01v8[id] + @m.xreference.xpc1d.msky130_fd_pr__pfet_01v8[id] + @m.xreference.xpc1e.msky130_fd_pr__pfet_01v8[id])
let count = length(ip1)
if count ne 5
  echo "ref_loop: expected 5 sweep points, got $&count"
  quit 1
end

* sunk current: diode current plus what the break source takes from pbias
let isink = ip1 - i(vbreak)
let dv = v(pbias)[4] - v(pbias)[0]
let gdiode = (ip1[4] - ip1[0]) / dv
let gsink = (isink[4] - isink[0]) / dv
let loop_gain = gsink / gdiode
let rest = (isink[2] - ip1[2]) / ip1[2] * 100
echo "loop_gain = $&loop_gain"
echo "break residual $&rest % of the branch current at the centre point"
.endc
.end
