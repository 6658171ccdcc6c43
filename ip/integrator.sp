* ==============================================================================
* integrator.sp  15 pF ramp capacitor, dead-time lead resistor, reset to V2
* ==============================================================================
* The mirror charges the capacitor through RL, and the comparator watches
* the mirror's side, CIN = RAMP + I RL. Every ramp therefore trips RL C
* early, and T = C dV / I + td - RL C: with RL C equal to the dead time td
* (comparator delay, reset and release), the period is C dV / I alone.
* RAMP is the capacitor's plate, where the ramp starts and ends.
* One NMOS switch on the plate is both the reset and the precharge: its gate
* RST is OUT OR NOT EN, so the ramp always restarts from V2 and never from
* VSS. While the comparator looks for the lower trip (BYP, the reference
* select), the bypass shorts RL, so that the reset ends on the plate's own
* voltage and not I RL above it: a shorted electrode drives 6 to 9 uA, and
* 9 uA through RL would hold CIN about 95 mV above V2 and stall the reset.
* When the bypass opens, its channel charge lands on CIN and the plate
* (through RL within about a nanosecond), and the reset switch, with its
* 6 ns time constant, cannot take it back before it opens too: a full-size
* dummy on the plate, driven by BYPB, which rises just before BYP falls,
* takes it back. The plate then moves up and back, never below V2.

.subckt integrator CIN RAMP V2 RST RSTB BYP BYPB VSS

* ramp capacitor, 4 x 3.75 pF, top plate on RAMP
XC1 RAMP VSS cap_cmim w=50u l=50u
XC2 RAMP VSS cap_cmim w=50u l=50u
XC3 RAMP VSS cap_cmim w=50u l=50u
XC4 RAMP VSS cap_cmim w=50u l=50u

* lead resistor: rppd, +170 ppm/K and -10 to +10% over the corners, so that
* RL C follows td (about 160 ns, 170 at slow) within 110 to 165 ns; rhigh
* would move RL C from 94 to 232 ns. RL C sits about 25 ns below td at typ:
* td is some 40 ns longer at 100 nA than at 1 uA (the comparator's delay
* grows as the ramp slows), which bends the transfer the other way, and
* this centres the stretch row's 10 nA point over the corners.
XRL CIN RAMP VSS rppd w=1u l=34u                ; about 8.8 kohm, RL C about 134 ns at typ

* bypass of RL during the lower-trip search
XMBY CIN BYP RAMP VSS sg13_hv_nmos w=12u l=0.45u ; about 140 ohm, half the reset switch
XMBD RAMP BYPB RAMP VSS sg13_hv_nmos w=12u l=0.45u ; dummy: all of the bypass's charge ends on the plate

* reset and precharge switch, on the plate
XMRS RAMP RST V2 VSS sg13_hv_nmos w=6u l=0.45u   ; about 280 ohm: tau 6 ns with the 100 ohm V2 source

* half-size dummy on RSTB, the complement of RST
* It takes back the switch's channel charge at every release, the one by
* EN included, which would otherwise pull RAMP about 1 mV below V2.
XMRD RAMP RSTB RAMP VSS sg13_hv_nmos w=3u l=0.45u

.ends integrator
