* model bench: mirror ratio at one WE current, RAMP held
* ==============================================================================
* model_ratio.sp  current into RAMP over WE pin current, core alone
* ==============================================================================
* WE is held at its set-point by a source that measures the current, and
* the mirror's gate is driven through the follower's output resistance at
* the voltage that a DC sweep finds for the target current. The plate RAMP
* is then swept up from 0.4 V, where only OUT low is a solution, to
* mid-ramp, so the reset switch and the bypass stay open, and the copy
* crosses RL into the source holding the plate.
* asapulse.model_bench fills in the fields marked with a dollar sign.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

XDUT VDDA 0 GATE WE V1 V2 EN IBCORE OUT core
XLS  VDDA VDDL 0 OUT PULSE level_shifter
VWE  WE 0 1.95                                   ; WE held, current meter
VG   GATE_S 0 {vdd - 1}
RG   GATE_S GATE 50k                             ; follower output
VRAMP xdut.ramp 0 0.4                            ; holds the plate, takes the copy

* supplies, references and the core's bias sink
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBC  IBCORE 0 1u
CIB  IBCORE 0 30f
VEN  EN 0 {vdd}
CPL  PULSE 0 15f

.control
set num_threads=1

* gate search; a one-element vector would be a scalar, which ngspice
* cannot index, so half the current comes along
let itargets = vector(2)
let itargets[0] = $WE_CURRENT
let itargets[1] = $WE_CURRENT / 2
dc vg 1.0 3.6 2m
.endc
.include $ROOT/benches/vgate_search.inc
.control
if nfound < 2
  echo "error: the gate sweep does not reach the WE current"
  quit 1
end
let vgj = vgsets[0]
alter vg dc = $&vgj

dc vramp 0.4 $RAMP_HOLD 0.01
let n = length(v(out)) - 1
let we_current = i(vwe)[n]
let ramp_current = i(vramp)[n]
let out_high = v(out)[n] - 0.5 * v(vdda)[n]
print we_current
print ramp_current
print out_high
.endc
.end
