* model bench: comparator trip points, core alone
* ==============================================================================
* model_trips.sp  DC trip points of the comparator for the model
* ==============================================================================
* The comparator's input CIN is forced through RF with the mirror off (GATE
* at VDDA). The run starts from a defined state: EN low, so the reset is
* asserted and every NAND's output is set by EN alone, and CIN below V1, so
* only OUT low is a solution. EN rises at 2 us; RF's source then ramps CIN
* up at 20 V/s through the upper trip (OUT rises, CIN against V1), drops
* to 0.56 V within the reset, and ramps down at 20 V/s through the lower
* trip (OUT falls, CIN against V2, which the reset switch pulls through the
* bypass, the plate and its 100 ohm source as it does in a reset). Each trip
* is read where OUT has just begun to move. DC sweeps found the trips
* before, but a sweep meets a fold at each trip, and its first point or its
* fold then needed ngspice's transient fallback in some runs. The trips are
* read on CIN, the comparator's input, and not on the plate, which sits
* below CIN by the drop on RL or the bypass. RF is 10 mohm because the
* closed switches draw a few mA through it just past the upper trip: 1 ohm
* pulled the input down by 2.6 mV there.
* asapulse.model_bench fills in the fields marked with a dollar sign.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

XDUT VDDA 0 GATE WE V1 V2 EN IBCORE OUT core
XLS  VDDA VDDL 0 OUT PULSE level_shifter
VWE  WE 0 1.95
VG   GATE 0 {vdd}                                ; mirror off
VRF  CINF 0 dc 1.47 pwl(0 1.47 5u 1.47 4.505m 1.56 4.515m 1.56 4.525m 0.56 7.525m 0.50)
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
VEN  EN 0 dc 0 pulse(0 {vdd} 2u 20n 20n 1 2)      ; low at the operating point
CPL  PULSE 0 15f
RT1  VDDA NINE 100k                              ; 9 VDDA/10 and VDDA/10, where OUT
RT2  NINE TENTH 800k                             ; has just begun to move at a trip
RT3  TENTH 0 100k

* the defined start: EN low asserts the reset (RST high, RSTB low) and
* holds the bypass off (BYP low, BYPB high); CIN below V1 leaves OUT and
* PULSE low
.nodeset v(out)=0 v(pulse)=0 v(xdut.rst)={vdd} v(xdut.rstb)=0 v(xdut.byp)=0 v(xdut.bypb)={vdd}

.control
set num_threads=1

tran 2u 7.53m 0 2u
meas tran cin_up find v(xdut.cin) when v(out)=v(tenth) rise=1
meas tran cin_lo find v(xdut.cin) when v(out)=v(nine) fall=1

let upper_trip_v = cin_up
let lower_trip_v = cin_lo
print upper_trip_v
print lower_trip_v
.endc
.end
