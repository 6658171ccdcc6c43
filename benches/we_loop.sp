* we_loop bench: WE loop gain with the potentiostat loop closed
* ==============================================================================
* we_loop.sp  WE loop gain, broken at we_ota's input
* ==============================================================================
* The WE pin (force, mirror output and electrode) reaches WE_SENSE, the
* we_ota input, through 1 GH, a short at DC and open in AC, and the AC test
* signal drives WE_SENSE through 1 kF. The loop gain is -v(RET)/v(INJ).
* RE goes straight to the chip, so the potentiostat loop is closed. EN is
* low: RAMP rests at V2 and the channel has one DC solution. The deck
* prints the margin at the lowest-margin unity crossing and that crossing's
* frequency, and nothing when the AC run or the crossing is missing.
* A second copy of the channel, XPS, has its potentiostat loop broken at
* RE as in pstat_loop, so that the same AC run gives the ratio of the
* potentiostat's lowest unity crossing to the WE loop's highest one.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

* defaults; signoff's later .param lines override them
.param cdl=2n iwe=1u

XDUT VDDA VDDL 0 RET INJ RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_split
XEL  RET RE CE 0 electrode cdl={cdl} isens={iwe-65n}   ; Rct carries the other 65 nA

* loop break at WE_SENSE
LBRK RET INJ 1e9
CINJ INJ SRC 1e3
VSRC SRC 0 dc 0 ac 1

* second channel, potentiostat loop broken at RE
XPS  VDDA VDDL 0 WEP WEP INJP CEP VRE_SET VWE_SET V1 V2 IBIASP EN PULSEP ca_channel_split
XELP WEP RETP CEP 0 electrode cdl={cdl} isens={iwe-65n}
LBRP RETP INJP 1e9
CINP INJP SRCP 1e3
VSRP SRCP 0 dc 0 ac 1
IBBP VDDA IBIASP 1u
CPLP PULSEP 0 15f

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
let lgp = -v(retp)/v(injp)
.endc
.include $ROOT/benches/loop_margin.inc
.include $ROOT/benches/loop_order.inc
.end
