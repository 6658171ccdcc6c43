* model bench: whole channel on transistors at one WE current
* ==============================================================================
* model_channel.sp  period of the channel beside the model's
* ==============================================================================
* As the channel bench at one current: from the DC point with EN low, EN
* rising at 2 us, then the first period and three steady ones (the channel
* bench runs four): the run stops a fifth of a period and 2 us after the
* fourth PULSE that the block parameters predict, since a 40 nA period
* takes about 390 us. Writes ch_<current>.txt in the channel bench's
* columns, the plate as ramp. asapulse.model_bench fills in the fields
* marked with a dollar sign.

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

* enable: VDDL-level edge from a driver
VEN  ENS 0 pulse(0 {vddl} 2u 20n 20n 1 2)
REN  ENS EN 10k
CPL  PULSE 0 15f

* the operating point, EN low: the reset asserted (RST high, RSTB low), the
* bypass off (BYP low, BYPB high), OUT and PULSE low. Without the nodeset
* the point at 0 C and 3.0 V, 40 nA, converged only by ngspice's transient
* fallback once RST came from an inverter on RSTB.
.nodeset v(xdut.out)=0 v(pulse)=0 v(xdut.xch.xcore.rst)={vdd} v(xdut.xch.xcore.rstb)=0
+ v(xdut.xch.xcore.byp)=0 v(xdut.xch.xcore.bypb)={vdd}

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xch.xcore.ramp) v(pulse) v(en) v(we_pin) v(re) i(vmwe)
+ i(vdda) i(vddl) v(vdda) v(vddl)
* steps of at most T/5000, as in the channel bench
tran $TSTEP $TSTOP 0 $TSTEP
let ramp = v(xdut.xch.xcore.ramp)
let pulse = v(pulse)
let en = v(en)
let vcell = v(we_pin) - v(re)
let iwe = i(vmwe)
let ivdda = -i(vdda)
let ivddl = -i(vddl)
let vdda = v(vdda)
let vddl = v(vddl)
wrdata ch_$LABEL.txt ramp pulse en vcell iwe ivdda ivddl vdda vddl
.endc
.end
