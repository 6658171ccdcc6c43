* vddl_off bench: the logic supply lost while the channel runs
* ==============================================================================
* vddl_off.sp  idle with VDDA on and VDDL off
* ==============================================================================
* The channel runs at 1 uA from EN at 2 us. At 40 us VDDL falls to zero in
* 1 us and EN's driver, which runs from it, with it, while VDDA stays on:
* the up-shifter must then hold the core's EN low, so the reset holds RAMP
* at V2 and the channel draws its idle current again. The idle current and
* RAMP's idle level are taken before EN rises, from the DC point with EN
* low and VDDL on; the end state over the last 20 us of the run. The peak
* of RAMP before VDDL falls shows that the converter did run.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0                                 ; WE pin current meter
XEL  WE RE CE 0 electrode cdl=2n isens=935n      ; 1 uA at the pin

* supplies and references; VDDL lost at 40 us
VDDA VDDA 0 {vdd}
VDDL VDDL 0 pwl(0 {vddl} 40u {vddl} 41u 0)
VRES VRE_SET 0 1.30
VWES VWE_SET 0 1.95
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBB  VDDA IBIAS 1u
CIB  IBIAS 0 2p

* enable from a VDDL driver: high at 2 us, lost with VDDL
VEN  ENS 0 pwl(0 0 2u 0 2.02u {vddl} 40u {vddl} 41u 0)
REN  ENS EN 10k
CPL  PULSE 0 15f

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
save v(xdut.xch.xcore.ramp) i(vdda) v(xdut.ena)
tran 3n 120u 0 3n
meas tran i_idle avg i(vdda) from=1u to=2u
meas tran i_off avg i(vdda) from=100u to=120u
meas tran ramp_idle avg v(xdut.xch.xcore.ramp) from=1u to=2u
meas tran ramp_high max v(xdut.xch.xcore.ramp) from=100u to=120u
meas tran ramp_low min v(xdut.xch.xcore.ramp) from=100u to=120u
meas tran ramp_peak_v max v(xdut.xch.xcore.ramp) from=2u to=40u
meas tran ena_off_v max v(xdut.ena) from=100u to=120u
let current_ratio = i_off / i_idle
let ramp_shift_mv = 1000 * max(abs(ramp_high - ramp_idle), abs(ramp_low - ramp_idle))
let idle_ua = -1e6 * i_idle
let off_ua = -1e6 * i_off
print current_ratio ramp_shift_mv ramp_peak_v ena_off_v idle_ua off_ua
.endc
.end
