* supply bench: period at 1 uA against VDDA, at DC and after a step
* ==============================================================================
* supply.sp  period at 1 uA against held and stepped VDDA
* ==============================================================================
* The process and temperature are the corner's; VDDA is set here. Three
* runs hold VDDA at 3.0, 3.3 and 3.6 V; the fourth steps it by 100 mV in
* 1 us toward 3.3 V during a ramp, 67.5 us after EN rises, and runs about
* twenty periods more. The runs write supply_3.0.txt, supply_3.3.txt,
* supply_3.6.txt and step.txt for asapulse.datasheet_supply.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

.param vheld=0 step=0 tstep=1
.param vbase={vheld > 0 ? vheld : vdd}
.param vstep={step * (vdd > 3.15 ? -0.1 : 0.1)}

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0                                 ; WE pin current meter
XEL  WE RE CE 0 electrode cdl=2n isens=935n      ; 1 uA at the pin

* supplies and references
VDDA VDDA 0 pwl(0 {vbase} {tstep} {vbase} {tstep + 1u} {vbase + vstep})
VDDL VDDL 0 {vddl}
VRES VRE_SET 0 1.30
VWES VWE_SET 0 1.95
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBB  VDDA IBIAS 1u
CIB  IBIAS 0 2p

* enable, as in the channel bench
VEN  ENS 0 pulse(0 {vddl} 2u 20n 20n 1 2)
REN  ENS EN 10k
CPL  PULSE 0 15f

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xch.xcore.ramp) v(pulse) v(en) v(we_pin) v(re) i(vmwe)
+ i(vdda) i(vddl) v(vdda) v(vddl)

* VDDA held: first period plus four steady ones
foreach level 3.0 3.3 3.6
  alterparam vheld = $level
  reset
  tran 3n 80u 0 3n
  let ramp = v(xdut.xch.xcore.ramp)
  let pulse = v(pulse)
  let en = v(en)
  let vcell = v(we_pin) - v(re)
  let iwe = i(vmwe)
  let ivdda = -i(vdda)
  let ivddl = -i(vddl)
  let vdda = v(vdda)
  let vddl = v(vddl)
  set fname = supply_{$level}.txt
  wrdata $fname ramp pulse en vcell iwe ivdda ivddl vdda vddl
  destroy all
end

* VDDA step toward 3.3 V
alterparam vheld = 0
alterparam step = 1
alterparam tstep = 69.5u
reset
tran 3n 380u 0 3n
let ramp = v(xdut.xch.xcore.ramp)
let pulse = v(pulse)
let en = v(en)
let vcell = v(we_pin) - v(re)
let iwe = i(vmwe)
let ivdda = -i(vdda)
let ivddl = -i(vddl)
let vdda = v(vdda)
let vddl = v(vddl)
wrdata step.txt ramp pulse en vcell iwe ivdda ivddl vdda vddl
.endc
.end
