* core_tb bench: the core alone, 1/T against its measured WE current
* ==============================================================================
* core_tb.sp  period of the core against WE current, EN rising from DC
* ==============================================================================
* WE is held at its set-point by a source that measures the current, as the
* potentiostat and the WE loop hold it in the channel. The mirror's gate is
* driven through the follower's output resistance, at the voltages that a
* DC sweep finds for 10, 40, 100, 250, 500 nA and 1 uA. Each current is one
* transient from the DC point with EN low, EN rising at 2 us, then the
* first period and at least three steady ones; each writes core_0.txt
* (10 nA) to core_5.txt (1 uA) for asapulse.core_post, which fits the
* five-point line from 40 nA and the stretch line from 10 nA. The level
* shifter is the comparator's load.
* RAMP is the ramp capacitor's plate, where each ramp starts.

.include $ROOT/ip/core.sp
.include $ROOT/ip/level_shifter.sp

XDUT VDDA 0 GATE WE V1 V2 EN IBCORE OUT core
XLS  VDDA VDDL 0 OUT PULSE level_shifter
VWE  WE 0 1.95                                   ; WE held, current meter
VG   GATE_S 0 {vdd - 1}
RG   GATE_S GATE 50k                             ; follower output
CG   GATE 0 100f                                 ; wire to we_ota

* supplies, references and the core's bias sink
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBC  IBCORE 0 1u
CIB  IBCORE 0 30f

* enable: VDDA-level edge from a driver
VEN  ENS 0 pulse(0 {vdd} 2u 20n 20n 1 2)
REN  ENS EN 10k
CPL  PULSE 0 15f

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let itargets = vector(6)
let itargets[0] = 10n
let itargets[1] = 40n
let itargets[2] = 100n
let itargets[3] = 250n
let itargets[4] = 500n
let itargets[5] = 1u
dc vg 1.0 3.6 2m
.endc
.include $ROOT/benches/vgate_search.inc
.control
if nfound < 6
  echo "error: the gate sweep reaches only some of the six WE currents"
  quit 1
end
* one run a current, index k into the sweep's targets; each run's plot is
* destroyed after it is written, and the sweep's plot dc1 is kept
save v(xdut.ramp) v(pulse) v(en) i(vwe) v(vdda) v(vddl)
foreach k 0 1 2 3 4 5
  let vgj = dc1.vgsets[$k]
  alter vg dc = $&vgj
  let tp = 15p / dc1.itargets[$k]
  let tstop = 2u + 5.2 * tp
  let tmax = tp / 5000
  tran $&tmax $&tstop 0 $&tmax
  let ramp = v(xdut.ramp)
  let pulse = v(pulse)
  let en = v(en)
  let iwe = i(vwe)
  let vdda = v(vdda)
  let vddl = v(vddl)
  set fname = core_{$k}.txt
  wrdata $fname ramp pulse en iwe vdda vddl
  destroy
end
.endc
.end
