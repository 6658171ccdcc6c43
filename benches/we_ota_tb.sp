* we_ota_tb bench: the WE amplifier alone, with the bias cell
* ==============================================================================
* we_ota_tb.sp  WE amplifier into a mirror's gate, DC error and loop gain
* ==============================================================================
* we_ota's GATE drives a replica of the core's mirror input (three 8/10 um
* PMOS units in series from VDDA), whose drain is the WE pin of the
* electrode model, with a sink of the WE current beside it. The
* potentiostat is replaced by its ideal: RE is held at its set-point and
* CE at its level, both AC grounds, so that the margin is the WE loop's
* own with an ideal cascode and no core. A DC sweep of the WE current from
* 40 nA to 1 uA moves GATE over its range, and the change of WE's error
* is the amplifier's DC error, the gate's swing over its DC gain ('CA
* channel architecture', section 8). An AC run broken at INP (1 GH from
* WE, the test signal through 1 kF) gives the loop gain -v(RET)/v(INJ),
* its margin at the worst crossing, and the amplifier's gain from INP to
* GATE at 10 kHz, the middle of its band.

.include $ROOT/ip/bias.sp
.include $ROOT/ip/we_ota.sp
.include $ROOT/benches/electrode.sp

* defaults; signoff's later .param lines override them
.param cdl=2n iwe=1u

XBIAS VDDA 0 IBIAS IBCORE VBN VBP VCN VCP     bias
XDUT  VDDA 0 INJ VWE_SET GATE VBN VBP VCN VCP  we_ota

* mirror input replica: 8/30 um as the core's, in 10 um units
XM1   M1  GATE VDDA VDDA sg13_hv_pmos w=8u l=10u
XM2   M2  GATE M1   VDDA sg13_hv_pmos w=8u l=10u
XM3   RET GATE M2   VDDA sg13_hv_pmos w=8u l=10u

* electrode, its sensor current drawn by IWE beside it (Rct carries the
* other 65 nA), so that a DC sweep can move it; RE and CE held
XEL   RET RE CE 0 electrode cdl={cdl} isens=0
IWE   RET 0 dc {iwe-65n}
VRE   RE 0 1.30
VCE   CE 0 0.65

* loop break at INP
LBRK  RET INJ 1e9
CINJ  INJ SRC 1e3
VSRC  SRC 0 dc 0 ac 1

* IBCORE sinks from the core's PMOS diode, about 1 V below VDDA
VIBC  IBCORE 0 {vdd-1}

VDDA  VDDA 0 {vdd}
VWES  VWE_SET 0 1.95
IBB   VDDA IBIAS 1u

.control
set num_threads=1
op
let gate_v = v(gate)
print gate_v
ac dec 40 1 100Meg
let lg = -v(ret)/v(inj)
meas ac gain_10k_db find vdb(gate) at=10k
.endc
.include $ROOT/benches/loop_margin.inc
.control
dc IWE -25n 935n 960n
let we_err = v(inj) - v(vwe_set)
let dc_err_mv = 1000*abs(we_err[1] - we_err[0])
print dc_err_mv
.endc
.end
