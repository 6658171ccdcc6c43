* model bench: comparator trip points, core alone
* ==============================================================================
* model_trips.sp  DC trip points of the comparator for the model
* ==============================================================================
* The comparator's input CIN is forced through RF with the mirror off (GATE
* at VDDA) and EN high. A sweep up finds the upper trip (OUT rises, CIN
* against V1), and a sweep down from above V1 the lower one (OUT falls, CIN
* against V2, which the reset switch pulls through the bypass, the plate
* and its 100 ohm source as it does in a reset). The trips are read on CIN,
* the comparator's input, and not on the plate, which sits below CIN by the
* drop on RL or the bypass. Each sweep starts where only one state is a
* solution and follows it. RF is 10 mohm because the closed switches draw a
* few mA through it just past the upper trip: 1 ohm pulled the input down
* by 2.6 mV there, and the trip interpolated between the two sweep points
* came out 1.3 mV low.
* asapulse.model_bench fills in the fields marked with a dollar sign.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

XDUT VDDA 0 GATE WE V1 V2 EN IBCORE OUT core
XLS  VDDA VDDL 0 OUT PULSE level_shifter
VWE  WE 0 1.95
VG   GATE 0 {vdd}                                ; mirror off
VRF  CINF 0 0.45
RF   CINF xdut.cin 10m                           ; forcing path

* supplies, references and the core's bias sink
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBC  IBCORE 0 1u
CIB  IBCORE 0 30f
VEN  EN 0 {vdd}
CPL  PULSE 0 15f
RH1  VDDA HALF 1Meg                              ; VDDA/2, OUT's decision level
RH2  HALF 0 1Meg

.nodeset v(out)=0

.control
set num_threads=1

dc vrf 0.45 1.6 0.2m
meas dc cin_up find v(xdut.cin) when v(out)=v(half) rise=1
dc vrf 1.6 0.45 -0.2m
meas dc cin_lo find v(xdut.cin) when v(out)=v(half) fall=1

let upper_trip_v = dc1.cin_up
let lower_trip_v = dc2.cin_lo
print upper_trip_v
print lower_trip_v
.endc
.end
