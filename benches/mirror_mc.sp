* mirror_mc bench: current copy and cell voltage, one mismatch sample
* ==============================================================================
* mirror_mc.sp  mirror ratio and cell voltage, RAMP held
* ==============================================================================
* EN high and RAMP held at 1.0 V by a source on the core's internal node, at
* 40 nA and 1 uA WE pin current. With RAMP between V2 and V1 the comparator
* could rest in either state, so each point is reached by a DC sweep of RAMP
* up from 0 V, where only OUT low is a solution, and a nodeset says so for
* OUT, PULSE and the reset and bypass drives (reset off, bypass off). From
* 0.4 V with no nodeset, one mismatch sample of the mirror's planted fault
* found its first point only by ngspice's transient fallback. The deck writes
* mirror.txt; asapulse.mirror_post prints the figures. signoff seeds the
* mismatch: the deck sets no seed.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

* sensor source: nominal pin current less 0.65 V over the 10 Mohm Rct
.param isens=935n

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0                                 ; WE pin current meter
XEL  WE RE CE 0 electrode cdl=2n isens={isens}
VRAMP xdut.xch.xcore.ramp 0 1.0                  ; holds RAMP, takes its current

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
VEN  EN 0 {vddl}
CPL  PULSE 0 15f

.nodeset v(xdut.out)=0 v(pulse)=0 v(xdut.xch.xcore.rst)=0 v(xdut.xch.xcore.rstb)={vdd}
+ v(xdut.xch.xcore.byp)=0 v(xdut.xch.xcore.bypb)={vdd}

.control
set num_threads=1
echo "inom iwe iramp vcell out vdda" > mirror.txt
foreach lab 40n 1u
  let inom = $lab
  let isv = inom - 65n
  alterparam isens = $&isv
  reset
  dc vramp 0 1.0 0.05
  let n = length(v(re)) - 1
  let iwe = i(vmwe)[n]
  let iramp = i(vramp)[n]
  let vcell = v(we_pin)[n] - v(re)[n]
  let out = v(xdut.out)[n]
  let va = v(vdda)[n]
  echo "$&inom $&iwe $&iramp $&vcell $&out $&va" >> mirror.txt
  destroy all
end
.endc
.end
