* electrode_fault bench: overload, open and shorted WE, then recovery
* ==============================================================================
* electrode_fault.sp  the channel at 1 uA through a fault and back
* ==============================================================================
* The channel runs at 1 uA from EN, the fault is applied from 100 us to
* 200 us and removed, and the run goes on to tstop, 1 ms unless the record
* sets it (the short's slow electrode relaxation). iovl is the extra
* sensor current during the fault (2u makes a 3 uA overload); open = 1
* cuts the WE pin from the electrode; short = 1 ties WE to CE through
* 10 ohm. The switches belong to the bench and stand for the fault, not
* for any part of the channel. The WE pad sits on the pin side of the cut,
* past the current meter, so an open lead leaves the pad alone on WE and
* its discharge into a short does not count as pin current. It writes
* fault.txt for asapulse.fault_post.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

.param iovl=0 open=0 short=0 tstop=1m
.csparam tstop={tstop}

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE_SW 0                              ; WE pin current meter
SOPN WE_SW WE COPN 0 swopen                      ; open while COPN is high
SSHT WE CE CSHT 0 swshort                        ; closed while CSHT is high
CPWE WE_SW 0 2p                                  ; WE pad, between the meter and the cut
XEL  WE RE CE 0 electrode cdl=2n isens=935n cpwe=0
IFLT XEL.NWE XEL.SOL pwl(0 0 100u 0 100.1u {iovl} 200u {iovl} 200.1u 0)

VOPN COPN 0 pwl(0 0 100u 0 100.1u {open} 200u {open} 200.1u 0)
VSHT CSHT 0 pwl(0 0 100u 0 100.1u {short} 200u {short} 200.1u 0)
.model swopen  sw vt=0.5 vh=0.1 ron=1e12 roff=1
.model swshort sw vt=0.5 vh=0.1 ron=10 roff=1e12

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

* enable at 2 us
VEN  ENS 0 pulse(0 {vddl} 2u 20n 20n 1 2)
REN  ENS EN 10k
CPL  PULSE 0 15f

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xch.xcore.ramp) v(pulse) v(we_pin) v(re) v(ce) v(vdda) v(vddl) i(vmwe)
tran 3n $&tstop 0 3n
let ramp = v(xdut.xch.xcore.ramp)
let pulse = v(pulse)
let vcell = v(we_pin) - v(re)
let we = v(we_pin)
let ce = v(ce)
let iwe = i(vmwe)
let vdda = v(vdda)
let vddl = v(vddl)
wrdata fault.txt ramp pulse vcell we ce iwe vdda vddl
.endc
.end
