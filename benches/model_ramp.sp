* model bench: ramp, comparator delay and reset, core alone
* ==============================================================================
* model_ramp.sp  one ramp of a known current, its decision and its reset
* ==============================================================================
* The mirror is off (GATE at VDDA) and an ideal source of a known current
* takes its place on CIN, so the current crosses RL to the plate, whose
* slope gives the capacitance, and the comparator trips on CIN, RL C early,
* as in the channel. EN rises at 1 us from the DC point with RAMP held at
* V2, and the run stops after the first reset. The level shifter is the
* comparator's load. Writes ramp.txt with the plate (ramp) and CIN (cin).
* asapulse.model_bench fills in the fields marked with a dollar sign.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

XDUT VDDA 0 GATE WE V1 V2 EN IBCORE OUT core
XLS  VDDA VDDL 0 OUT PULSE level_shifter
VWE  WE 0 1.95
VG   GATE 0 {vdd}                                ; mirror off
IRAMP 0 xdut.cin $RAMP_CURRENT                   ; known current, in at the mirror's output

* supplies, references and the core's bias sink
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBC  IBCORE 0 1u
CIB  IBCORE 0 30f

* enable: VDDA-level edge from a driver
VEN  ENS 0 pulse(0 {vdd} 1u 20n 20n 1 2)
REN  ENS EN 10k
CPL  PULSE 0 15f

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.ramp) v(xdut.cin) v(out) v(en) v(vdda)
tran $TSTEP $TSTOP 0 $TSTEP
let ramp = v(xdut.ramp)
let cin = v(xdut.cin)
let out = v(out)
let en = v(en)
let vdda = v(vdda)
wrdata ramp.txt ramp cin out en vdda
.endc
.end
