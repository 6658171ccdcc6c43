* pstat_loop bench: potentiostat loop gain with the WE loop closed
* ==============================================================================
* pstat_loop.sp  potentiostat loop gain, broken at RE
* ==============================================================================
* The electrode's RE reaches the chip's RE pin through 1 GH, a short at DC
* and open in AC, and the AC test signal drives the chip's RE pin through
* 1 kF. The loop gain is -v(RET)/v(INJ). WE_SENSE is tied to WE, so the WE
* loop is closed. EN is low: RAMP rests at V2 and the channel has one DC
* solution. The deck prints the margin at the lowest-margin unity crossing
* and that crossing's frequency, and nothing when the AC run or the
* crossing is missing.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

* defaults; signoff's later .param lines override them
.param cdl=2n iwe=1u

XDUT VDDA VDDL 0 WE WE INJ CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_split
XEL  WE RET CE 0 electrode cdl={cdl} isens={iwe-65n}   ; Rct carries the other 65 nA

* loop break at RE
LBRK RET INJ 1e9
CINJ INJ SRC 1e3
VSRC SRC 0 dc 0 ac 1

* supplies and references
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VRES VRE_SET 0 1.30
VWES VWE_SET 0 1.95
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBB  VDDA IBIAS 1u
VEN  EN 0 0
CPL  PULSE 0 15f

.control
set num_threads=1
op
ac dec 40 1 100Meg
let lg = -v(ret)/v(inj)
.endc
.include $ROOT/benches/loop_margin.inc
.end
