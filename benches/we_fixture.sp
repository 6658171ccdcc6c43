* we_fixture bench: WE loop gain on the electrical test fixture
* ==============================================================================
* we_fixture.sp  WE loop gain with a current source and a capacitor on WE
* ==============================================================================
* The electrical test of the channel: a current source from WE to ground
* stands in for the sensor, the fixture's dummy cell (RSD in series with
* CWE) and the 2 pF pad are all that WE sees, and RE is tied to CE, so the
* potentiostat is a follower. The loop is broken at we_ota's input as in
* we_loop.

.include $ROOT/ip/ca_channel.sp

* defaults; signoff's later .param lines override them
.param cwe=400p rsd=1m iwe=1u

XDUT VDDA VDDL 0 RET INJ RC RC VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_split
IWE  RET 0 {iwe}
CPAD RET 0 2p
RSD  RET NF {rsd}
CWE  NF 0 {cwe}
CPRC RC 0 4p                                     ; RE and CE pads

* loop break at WE_SENSE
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
