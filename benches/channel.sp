* channel bench: period against WE current, EN rising from DC
* ==============================================================================
* channel.sp  transfer, first period, cell voltage and power
* ==============================================================================
* One transient a WE current, each from the DC point with EN low (RAMP held
* at V2), EN rising at 2 us, then the first period and at least three
* steady ones. Each run writes ch_<current>.txt; asapulse.channel_post
* reduces them and prints every figure. The deck itself prints none.
* RAMP is the ramp capacitor's plate, where each ramp starts: the
* comparator's input CIN sits I RL above it while the ramp rises.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

* sensor source: nominal pin current less 0.65 V over the 10 Mohm Rct
.param isens=935n

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0                                 ; WE pin current meter
XEL  WE RE CE 0 electrode cdl=2n isens={isens}

* supplies and references
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VRES VRE_SET 0 1.30
VWES VWE_SET 0 1.95
VV1  V1S 0 1.5
RV1  V1S V1 100                                  ; reference buffer output
VV2  V2S 0 0.5
RV2  V2S V2 100
IBB  VDDA IBIAS 1u                               ; from VDDA, so in its power
CIB  IBIAS 0 2p                                  ; pad and package

* enable: VDDL-level edge from a driver
VEN  ENS 0 pulse(0 {vddl} 2u 20n 20n 1 2)
REN  ENS EN 10k

* counter input and its wire
CPL  PULSE 0 15f

* Tight charge and current tolerances carry the solver through the
* comparator's regenerative snap; the wire loads of signoff/asapulse.toml
* do the rest.
.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xch.xcore.ramp) v(pulse) v(en) v(we_pin) v(re) i(vmwe)
+ i(vdda) i(vddl) v(vdda) v(vddl)
* we_ota's folded-cascode output, the follower's gate
save v(xdut.xch.xwe.out)

foreach lab 10n 40n 100n 250n 500n 1u
  let inom = $lab
  let isv = inom - 65n
  alterparam isens = $&isv
  reset
* first period plus four steady ones at the nominal C; steps of at most
* T/5000, because coarser ones let the solver stall ('timestep too small')
* at the comparator's snap
  let tp = 15p / inom
  let tstop = 2u + 5.2 * tp
  let tmax = tp / 5000
  tran $&tmax $&tstop 0 $&tmax
  let ramp = v(xdut.xch.xcore.ramp)
  let pulse = v(pulse)
  let en = v(en)
  let vcell = v(we_pin) - v(re)
  let iwe = i(vmwe)
  let ivdda = -i(vdda)
  let ivddl = -i(vddl)
  let vdda = v(vdda)
  let vddl = v(vddl)
  let weo = v(xdut.xch.xwe.out)
  set fname = ch_{$lab}.txt
  wrdata $fname ramp pulse en vcell iwe ivdda ivddl vdda vddl weo
  destroy all
end
.endc
.end
