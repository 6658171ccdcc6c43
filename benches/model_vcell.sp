* model bench: cell voltage at DC, whole channel
* ==============================================================================
* model_vcell.sp  V_WE - V_RE of the potentiostat and WE loop at DC
* ==============================================================================
* The channel with the electrode at one WE pin current, EN low, so RAMP is
* held at V2 and the operating point has one solution. asapulse.model_bench
* fills in the fields marked with a dollar sign.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $CHANNEL_TOP
.include $ROOT/benches/electrode.sp

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0                                 ; WE pin current meter
XEL  WE RE CE 0 electrode cdl=2n isens=$SENSOR_CURRENT   ; pin current less 65 nA in Rct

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
CIB  IBIAS 0 2p
VEN  EN 0 0
CPL  PULSE 0 15f

.control
set num_threads=1
op
let vcell_err = v(we_pin) - v(re) - 0.65
let we_current = i(vmwe)
print vcell_err
print we_current
.endc
.end
