* supply_step bench: period at 1 uA across a 100 mV step of VDDA
* ==============================================================================
* supply_step.sp  period at 1 uA across a 100 mV VDDA step in 1 us
* ==============================================================================
* The channel runs at 1 uA into 2 nF from EN at 2 us. VDDA steps by 100 mV
* in 1 us at 40 us, during the third ramp, and the run goes on until
* every period that starts within 100 us of the step has ended. The step
* goes toward 3.3 V (up at 3.0 V, down at 3.6 V); at 3.3 V it runs both
* ways, one run each. The runs write step_up.txt and step_down.txt for
* asapulse.step_post.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

.param dir=1
.param vstep={0.1 * dir}

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0                                 ; WE pin current meter
XEL  WE RE CE 0 electrode cdl=2n isens=935n      ; 1 uA at the pin

* supplies and references
VDDA VDDA 0 pwl(0 {vdd} 40u {vdd} 41u {vdd + vstep})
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

* up at 3.0 and 3.3 V, down at 3.6 and 3.3 V
op
let vbase = v(vdda)
set ways = ( )
if vbase < 3.45
  set ways = ( 1 )
end
if vbase > 3.15
  set ways = ( $ways -1 )
end
destroy all

foreach way $ways
  alterparam dir = $way
  reset
  tran 3n 160u 0 3n
  let ramp = v(xdut.xch.xcore.ramp)
  let pulse = v(pulse)
  let en = v(en)
  let vcell = v(we_pin) - v(re)
  let iwe = i(vmwe)
  let ivdda = -i(vdda)
  let ivddl = -i(vddl)
  let vdda = v(vdda)
  let vddl = v(vddl)
  set fname = step_down.txt
  if $way > 0
    set fname = step_up.txt
  end
  wrdata $fname ramp pulse en vcell iwe ivdda ivddl vdda vddl
  destroy all
end
.endc
.end
