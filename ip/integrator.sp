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

* lead resistor: rppd and rsil in series, so that RL C follows td over
* temperature as well as over the corners. td (comparator delay, reset and
* release, 143 to 182 ns over the corners and crossings) grows about
* 1800 ppm/K; rppd alone (+170 ppm/K) left the 10 nA point 2.3% below the
* stretch line at ss, 3.0 V, 85 C with bcs passives. rsil (+3100 ppm/K)
* spreads -14 to +14% against rppd's -10 to +10%, and the MIM spreads
* -10 to +10% as well, so more rsil moves the worst case to ff, 3.6 V,
* 85 C with wcs passives: a fifth of RL in rsil (RL about +760 ppm/K)
* balanced the stretch figure over the three corners and seven crossings
* of core_tb on the extracted core. RL C sits about 25 ns below td at typ:
* td is some 40 ns longer at 100 nA than at 1 uA (the comparator's delay
* grows as the ramp slows), which bends the transfer the other way.
XRL  CIN RLM  VSS rppd w=1u l=27.5u              ; about 7.1 kohm
XRS1 RLM RS1  VSS rsil w=0.5u l=33u              ; four units, about 1.8 kohm in all
XRS2 RS1 RS2  VSS rsil w=0.5u l=33u
XRS3 RS2 RS3  VSS rsil w=0.5u l=33u
XRS4 RS3 RAMP VSS rsil w=0.5u l=33u              ; RL about 9.0 kohm, RL C about 137 ns at typ

* bypass of RL during the lower-trip search
XMBY CIN BYP RAMP VSS sg13_hv_nmos w=12u l=0.45u ; about 140 ohm, half the reset switch
XMBD RAMP BYPB RAMP VSS sg13_hv_nmos w=12u l=0.45u ; dummy: all of the bypass's charge ends on the plate

* reset and precharge switch, on the plate
XMRS RAMP RST V2 VSS sg13_hv_nmos w=6u l=0.45u   ; about 280 ohm: tau 6 ns with the 100 ohm V2 source

* dummy on RSTB, the complement of RST, two thirds of the switch
* It takes back the switch's channel charge at every release, the one by
* EN included, which would otherwise pull RAMP below V2. RSTB rises an
* inverter delay before RST falls, so the dummy acts while the switch still
* conducts; a half-size dummy left RAMP 0.13 to 0.26 mV below V2 after the
* release by EN, and with 4 um the plate starts some 0.1 mV above V2.
XMRD RAMP RSTB RAMP VSS sg13_hv_nmos w=4u l=0.45u

.ends integrator
