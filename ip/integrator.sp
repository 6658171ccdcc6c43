* ==============================================================================
* integrator.sp  15 pF ramp capacitor with reset switch to V2
* ==============================================================================
* One NMOS switch is both the reset and the precharge: its gate RST is
* OUT OR NOT EN, so the ramp always restarts from V2 and never from VSS.

.subckt integrator RAMP V2 RST RSTB VSS

* ramp capacitor, 4 x 3.75 pF, top plate on RAMP
XC1 RAMP VSS cap_cmim w=50u l=50u
XC2 RAMP VSS cap_cmim w=50u l=50u
XC3 RAMP VSS cap_cmim w=50u l=50u
XC4 RAMP VSS cap_cmim w=50u l=50u

* reset and precharge switch
XMRS RAMP RST V2 VSS sg13_hv_nmos w=6u l=0.45u   ; about 280 ohm: tau 6 ns with the 100 ohm V2 source

* half-size dummy on RSTB, the complement of RST
* It takes back the switch's channel charge at every release, the one by
* EN included, which would otherwise pull RAMP about 1 mV below V2.
XMRD RAMP RSTB RAMP VSS sg13_hv_nmos w=3u l=0.45u

.ends integrator
