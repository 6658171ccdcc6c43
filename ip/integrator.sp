* ==============================================================================
* integrator.sp  15 pF ramp capacitor with reset switch to V2
* ==============================================================================
* One NMOS switch is both the reset and the precharge: its gate RST is
* OUT OR NOT EN, so the ramp always restarts from V2 and never from VSS.

.subckt integrator RAMP V2 RST OUTB VSS

* ramp capacitor, 4 x 3.75 pF, top plate on RAMP
XC1 RAMP VSS cap_cmim w=50u l=50u
XC2 RAMP VSS cap_cmim w=50u l=50u
XC3 RAMP VSS cap_cmim w=50u l=50u
XC4 RAMP VSS cap_cmim w=50u l=50u

* reset and precharge switch
XMRS RAMP RST V2 VSS sg13_hv_nmos w=6u l=0.45u   ; about 280 ohm: tau 6 ns with the 100 ohm V2 source

* half-size dummy on OUTB, which rises as RST falls
* It takes back the switch's channel charge, which would otherwise pull
* the released ramp about 1 mV below where the reset left it.
XMRD RAMP OUTB RAMP VSS sg13_hv_nmos w=3u l=0.45u

.ends integrator
