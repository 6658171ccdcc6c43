* model bench: lead resistor and its bypass, core alone
* ==============================================================================
* model_lead.sp  V(CIN) - V(RAMP) at a known current into CIN, at DC
* ==============================================================================
* The mirror is off (GATE at VDDA), EN is high, an ideal source forces a
* known current into CIN and a source holds the plate RAMP, so the current
* crosses RL (and the bypass, when it is on) into that source.
* Switch open: RAMP is swept up from 0.4 V, where only OUT low is a
* solution, to 50 mV below the upper trip, where RL acts in a ramp.
* Bypass on: RAMP is swept down from 1.6 V, where only OUT high is a
* solution, to 30 mV above the lower trip, where the reset ends; OUT stays
* high there, so BYP is high and the bypass shorts RL.
* The default tolerances give both drops to five digits (a tighter reltol
* or vntol reads the same and costs the operating point).
* asapulse.model_bench fills in the fields marked with a dollar sign.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

XDUT VDDA 0 GATE WE V1 V2 EN IBCORE OUT core
XLS  VDDA VDDL 0 OUT PULSE level_shifter
VWE  WE 0 1.95
VG   GATE 0 {vdd}                                ; mirror off
ILEAD 0 xdut.cin $LEAD_CURRENT                   ; known current into CIN
VRAMP xdut.ramp 0 0.4                            ; holds the plate, takes the current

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

* switch open
dc vramp 0.4 $RAMP_OPEN 0.01
let n = length(v(out)) - 1
let open_v = v(xdut.cin)[n] - v(xdut.ramp)[n]
let open_out = v(out)[n] - 0.5 * v(vdda)[n]
print open_v
print open_out

* bypass on
dc vramp 1.6 $RAMP_BYPASS -0.01
let n = length(v(out)) - 1
let bypass_v = v(xdut.cin)[n] - v(xdut.ramp)[n]
let bypass_out = v(out)[n] - 0.5 * v(vdda)[n]
print bypass_v
print bypass_out
.endc
.end
