* noise bench: front-end current noise and comparator input noise
* ==============================================================================
* noise.sp  current noise into RAMP and comparator input noise
* ==============================================================================
* ngspice has no periodic noise analysis, so both parts are small-signal
* estimates about a DC point. RAMP is held by VRAMP, and HOUT turns the
* current into it into a voltage (1 V a A) for .noise; the sensor source
* ISENS is the input. The comparator part finds the upper trip by a DC
* sweep with EN high, then holds RAMP 1 mV below it, where the first stage
* is off its clamp, and takes the noise at X against VRAMP. The run writes
* noise_40n.txt, noise_1u.txt, noise_cmp.txt and state.txt for
* asapulse.datasheet_noise, and each device's share beside them
* (devices_*.txt): the kit's models can give a fully-on switch negative
* thermal noise, which the post script looks for there.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

.param isens=935n vhold=1.0 ven={vddl}

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0                                 ; WE pin current meter
XEL  WE RE CE 0 electrode cdl=2n isens=0
ISENS xel.nwe xel.sol dc {isens} ac 1            ; sensor, the noise input
ISCE  xel.sol xel.nce {isens}                    ; its counter reaction

* RAMP held, its current read as a voltage
VRAMP xdut.xch.xcore.ramp 0 dc {vhold} ac 1
HOUT  IOUT 0 VRAMP 1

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
VEN  EN 0 {ven}
CPL  PULSE 0 15f

* KLU breaks .noise
.options sparse
.nodeset v(xdut.out)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "point inom iwe out vdda ramp ref" > state.txt

* front end at 40 nA and 1 uA, EN high: with RAMP between V2 and V1 the
* comparator rests with OUT low, as on the ramp
foreach lab 40n 1u
  let inom = $lab
  let isv = inom - 65n
  alterparam isens = $&isv
  reset
  op
  let iwe = i(vmwe)
  let out = v(xdut.out)
  let va = v(vdda)
  let vr = v(xdut.xch.xcore.ramp)
  let vref = v(xdut.xch.xcore.xcmp_ref)
  echo "$lab $&inom $&iwe $&out $&va $&vr $&vref" >> state.txt
  noise v(iout) isens dec 20 0.1 100Meg 1
  setplot noise1
  set fname = noise_{$lab}.txt
  wrdata $fname onoise_spectrum inoise_spectrum
  set fname = devices_{$lab}.txt
  wrdata $fname all
  destroy all
end

* comparator: upper trip at 1 uA, found by a DC sweep of the held RAMP up
* from 1.0 V, the level of the front end's operating points, which
* converge there with OUT low (from 0.45 V, below V2, the sweep's first
* point needed the transient fallback at slow once the OTAs were drawn);
* then 1 mV below the trip with EN low. Either
* OUT is a DC solution there with EN high, and the operating point found
* OUT high at the slow corner; with EN low the reference stays at V1
* whatever OUT does, so X is biased as on the ramp. The reset switch then
* ties the held RAMP to V2, which only the reference buffer's 100 ohm sees.
alterparam isens = 935n
reset
dc vramp 1.0 1.6 0.5m
meas dc upper_trip_v find v(xdut.xch.xcore.ramp) when v(xdut.out)=v(half) rise=1
let vhold = upper_trip_v - 1m
alterparam vhold = $&vhold
alterparam ven = 0
reset
op
let iwe = i(vmwe)
let out = v(xdut.out)
let va = v(vdda)
let vr = v(xdut.xch.xcore.ramp)
let vref = v(xdut.xch.xcore.xcmp_ref)
echo "cmp 1e-6 $&iwe $&out $&va $&vr $&vref" >> state.txt
noise v(xdut.xch.xcore.xcmp_x) vramp dec 20 0.1 100Meg 1
setplot noise1
wrdata noise_cmp.txt onoise_spectrum inoise_spectrum
wrdata devices_cmp.txt all
.endc

* OUT's decision level
RH1 VDDA HALF 1Meg
RH2 HALF 0 1Meg
.end
