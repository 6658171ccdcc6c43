* psrr bench: WE pin and RAMP currents against VDDA, small signal
* ==============================================================================
* psrr.sp  WE pin and RAMP currents per volt of VDDA, 10 Hz to 1 MHz
* ==============================================================================
* VDDA carries the AC source. RAMP is held at 1.0 V by VRAMP, whose current
* is the mirror's copy, and EN is high, so the comparator rests on the
* ramp side as it does while a ramp rises. Both loops are closed, at 40 nA
* and 1 uA into 2 nF. The run writes psrr_40n.txt and psrr_1u.txt, with
* the magnitudes of both currents a volt and the nodes that carry the
* disturbance, and state.txt, for asapulse.psrr_post.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

.param isens=935n

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0                                 ; WE pin current meter
XEL  WE RE CE 0 electrode cdl=2n isens={isens}

* RAMP held, its current read
VRAMP xdut.xch.xcore.ramp 0 1.0

* supplies and references
VDDA VDDA 0 dc {vdd} ac 1
VDDL VDDL 0 {vddl}
VRES VRE_SET 0 1.30
VWES VWE_SET 0 1.95
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBB  VDDA IBIAS 1u
CIB  IBIAS 0 2p
VEN  EN 0 {vddl}
CPL  PULSE 0 15f

.nodeset v(xdut.out)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "point inom iwe iramp" > state.txt
foreach lab 40n 1u
  let inom = $lab
  let isv = inom - 65n
  alterparam isens = $&isv
  reset
  op
  let iwe = i(vmwe)
  let iramp = i(vramp)
  echo "$lab $&inom $&iwe $&iramp" >> state.txt
  ac dec 20 10 1Meg
  let we_a_v = mag(i(vmwe))
  let ramp_a_v = mag(i(vramp))
  let re_v_v = mag(v(re))
  let we_v_v = mag(v(we_pin))
  let vsg_v_v = mag(1 - v(xdut.gate))
  set fname = psrr_{$lab}.txt
  wrdata $fname we_a_v ramp_a_v re_v_v we_v_v vsg_v_v
  destroy all
end
.endc
.end
