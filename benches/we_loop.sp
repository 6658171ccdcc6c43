* we_loop bench: WE loop gain with the potentiostat loop closed
* ==============================================================================
* we_loop.sp  WE loop gain, broken at we_ota's input
* ==============================================================================
* The WE pin (force, mirror output and electrode) reaches WE_SENSE, the
* we_ota input, through 1 GH, a short at DC and open in AC, and the AC test
* signal drives WE_SENSE through 1 kF. The loop gain is -v(RET)/v(INJ).
* RE goes straight to the chip, so the potentiostat loop is closed. EN is
* low: RAMP rests at V2 and the channel has one DC solution. The deck
* prints the margin at the lowest-margin unity crossing and that crossing's
* frequency, and nothing when the AC run or the crossing is missing.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

* defaults; signoff's later .param lines override them
.param cdl=2n iwe=1u

XDUT VDDA VDDL 0 RET INJ RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_split
XEL  RET RE CE 0 electrode cdl={cdl} isens={iwe-65n}   ; Rct carries the other 65 nA

* loop break at WE_SENSE
LBRK RET INJ 1e9
CINJ INJ SRC 1e3
VSRC SRC 0 dc 0 ac 1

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
VEN  EN 0 0
CPL  PULSE 0 15f

.control
set num_threads=1
op
ac dec 40 1 100Meg
let lg = -v(ret)/v(inj)
let mg = mag(lg)
let phd = 180/pi*cph(lg)
let n = length(mg)
let i = 0
let ncr = 0
let worst = 1000
let fworst = 0
* every unity crossing, interpolated; margin wrapped to -180..180 degrees
while i < n-1
  let a = mg[i] - 1
  let b = mg[i+1] - 1
  if a*b <= 0
    if a <> b
      let t = a/(a-b)
      let p = phd[i] + t*(phd[i+1]-phd[i]) + 180
      let p = p - 360*floor((p+180)/360)
      let fc = real(frequency[i]) + t*real(frequency[i+1]-frequency[i])
      let ncr = ncr + 1
      if p < worst
        let worst = p
        let fworst = fc
      end
    end
  end
  let i = i + 1
end
if ncr > 0
  let pm_deg = worst
  let fc_khz = fworst/1000
  print pm_deg
  print fc_khz
end
.endc
.end
