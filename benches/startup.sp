* startup bench: power-up at 1 uA with EN high
* ==============================================================================
* startup.sp  supplies, set-points and bias ramp from zero, EN tied high
* ==============================================================================
* VDDA, VDDL, the set-points, V1, V2 and IBIAS all rise from zero over
* 10 us, with EN following VDDL, so every loop, bias and latch starts from
* nothing at once. The sensor's reaction current rises with them, since
* an unbiased cell carries none (held at 935 nA from zero volts it would
* drive 9 V across Rct). The run lasts until the cell is charged and the
* oscillator has run at least eight steady periods. It writes startup.txt
* for asapulse.startup_post.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0                                 ; WE pin current meter
XEL  WE RE CE 0 electrode cdl=2n isens=0
ISWE xel.nwe xel.sol pwl(0 0 10u 935n)          ; 1 uA at the pin
ISCE xel.sol xel.nce pwl(0 0 10u 935n)

* supplies, references and bias, all ramping over 10 us
VDDA VDDA 0 pwl(0 0 10u {vdd})
VDDL VDDL 0 pwl(0 0 10u {vddl})
VRES VRE_SET 0 pwl(0 0 10u 1.30)
VWES VWE_SET 0 pwl(0 0 10u 1.95)
VV1  V1S 0 pwl(0 0 10u 1.5)
RV1  V1S V1 100
VV2  V2S 0 pwl(0 0 10u 0.5)
RV2  V2S V2 100
IBB  VDDA IBIAS pwl(0 0 10u 1u)
CIB  IBIAS 0 2p

* enable tied to VDDL through the driver's resistance
REN  VDDL EN 10k
CPL  PULSE 0 15f

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xch.xcore.ramp) v(pulse) v(we_pin) v(re) v(vdda) v(vddl)
* steps of at most 30 ns, 2 mV of the 1 uA ramp; the solver's own error
* control takes each reset's edges in picoseconds. The run keeps its
* 600 us: the period and the cell voltage still creep at the end (by
* 0.0014 us and 0.06 mV a period at typ), and both are read there.
tran 30n 600u 0 30n
let ramp = v(xdut.xch.xcore.ramp)
let pulse = v(pulse)
let vcell = v(we_pin) - v(re)
let vdda = v(vdda)
let vddl = v(vddl)
wrdata startup.txt ramp pulse vcell vdda vddl
.endc
.end
