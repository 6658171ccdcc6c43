* comparator_mc bench: trip points and oscillation, one mismatch sample
* ==============================================================================
* comparator_mc.sp  comparator trip points above V1 and V2, core alone
* ==============================================================================
* The comparator's input CIN is forced through RF with the mirror off (GATE
* at VDDA). Every analysis starts from a defined state: EN low, so the
* reset is asserted and every NAND's output is set by EN alone, and CIN
* below V1, so only OUT low is a solution. EN rises at 2 us, and RF's
* source then ramps CIN up at 20 V/s through the upper trip (OUT rises,
* CIN against V1), drops to 0.56 V within the reset, and ramps down at
* 20 V/s through the lower trip (OUT falls, CIN against V2, held by the
* reset switch through the bypass). Each trip is read where OUT has just
* begun to move, against the reference's own node at that moment. In the
* model's bench the same ramps put the trips within 0.06 mV of the DC
* sweeps'. DC sweeps found the trips before, but
* a sweep meets a fold at each trip, where the state jumps, and some
* mismatch samples crossed it, or found their first point, only by
* ngspice's transient fallback. Then RF opens,
* the mirror is set to 1 uA and then to 3 uA, the overload, and the core
* runs from EN each time: the deck prints the third period and the third
* reset's length (OUT high) at each. With the lead resistor, 3 uA holds CIN
* about 30 mV above the plate; the reset must still end on the plate's own
* voltage. A sample whose oscillator stalls, or whose reset does not end,
* prints no period. signoff seeds the mismatch.

.include $ROOT/ip/core.sp
.include $ROOT/ip/level_shifter.sp

XDUT VDDA 0 GATE WE V1 V2 EN IBCORE OUT core
XLS  VDDA VDDL 0 OUT PULSE level_shifter
VWE  WE 0 1.95                                   ; WE held, current meter
VG   GATE_S 0 {vdd}
RG   GATE_S GATE 50k                             ; follower output
CG   GATE 0 100f
VRF  RAMPF 0 dc 1.47 pwl(0 1.47 5u 1.47 4.505m 1.56 4.515m 1.56 4.525m 0.56 7.525m 0.50)
RF   RAMPF xdut.cin 1                            ; forcing path, opened for the oscillator

* supplies, references and the core's bias sink
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBC  IBCORE 0 1u
CIB  IBCORE 0 30f
RH1  VDDA HALF 1Meg                              ; VDDA/2, OUT's decision level
RH2  HALF 0 1Meg
RT1  VDDA NINE 100k                              ; 9 VDDA/10 and VDDA/10, where OUT
RT2  NINE TENTH 800k                             ; has just begun to move at a trip
RT3  TENTH 0 100k

* enable: low at every operating point, rising at 2 us in each transient
VEN  ENS 0 dc 0 pulse(0 {vdd} 2u 20n 20n 1 2)
REN  ENS EN 10k
CPL  PULSE 0 15f

* the defined start: EN low asserts the reset (RST high, RSTB low) and
* holds the bypass off (BYP low, BYPB high); CIN below V1 leaves OUT and
* PULSE low
.nodeset v(out)=0 v(pulse)=0 v(xdut.rst)={vdd} v(xdut.rstb)=0 v(xdut.byp)=0 v(xdut.bypb)={vdd}

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1

* gate search targets: 1 uA and the 3 uA overload
let itargets = vector(2)
let itargets[0] = 1u
let itargets[1] = 3u

* trip points, from the slow ramps of CIN, each read where OUT has just
* begun to move: a moment later the reference or the reset switch has
* switched, and V1's or V2's node with it (V2 carries the reset's current)
tran 2u 7.53m 0 2u
meas tran ramp_up find v(xdut.cin) when v(out)=v(tenth) rise=1
meas tran v1_up find v(v1) when v(out)=v(tenth) rise=1
meas tran ramp_lo find v(xdut.cin) when v(out)=v(nine) fall=1
meas tran v2_lo find v(v2) when v(out)=v(nine) fall=1
let upper_trip_mv = 1000 * (ramp_up - v1_up)
let lower_trip_mv = 1000 * (ramp_lo - v2_lo)
print upper_trip_mv
print lower_trip_mv

* mirror gate for 1 uA and 3 uA, CIN still held at V2
alter vrf dc = 0.5
dc vg 1.0 3.6 2m
.endc
.include $ROOT/benches/vgate_search.inc
.control
if nfound < 2
  echo "error: the gate sweep does not reach 1 uA and 3 uA"
  quit 1
end
* the gate values as variables: the transient's plot no longer holds the
* sweep's vectors
let vg1u = vgsets[0]
let vg3u = vgsets[1]
set vg1u = $&vg1u
set vg3u = $&vg3u
alter rf 1e12
save v(out) v(half)

* free-running core from EN at 1 uA, in steps of at most 20 ns (1.3 mV
* of the ramp); the solver's own error control takes each reset's edges
* in picoseconds
alter vg dc = $vg1u
tran 20n 60u 0 20n
meas tran rise2 when v(out)=v(half) rise=2
meas tran rise3 when v(out)=v(half) rise=3
meas tran fall3 when v(out)=v(half) fall=3
let period_1u_us = (rise3 - rise2) * 1e6
let reset_1u_ns = (fall3 - rise3) * 1e9
print period_1u_us
print reset_1u_ns

* and at 3 uA, the overload, in steps of at most 10 ns (2 mV of the ramp)
alter vg dc = $vg3u
tran 10n 20u 0 10n
meas tran rise2_3u when v(out)=v(half) rise=2
meas tran rise3_3u when v(out)=v(half) rise=3
meas tran fall3_3u when v(out)=v(half) fall=3
let period_3u_us = (rise3_3u - rise2_3u) * 1e6
let reset_3u_ns = (fall3_3u - rise3_3u) * 1e9
print period_3u_us
print reset_3u_ns
.endc
.end
