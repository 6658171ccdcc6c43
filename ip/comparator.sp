* ==============================================================================
* comparator.sp  two-stage ramp comparator with switched reference
* ==============================================================================
* INP (CIN, the lead resistor's mirror end, I RL above the capacitor's
* plate while the ramp rises) is compared against REF, which is V1 while
* the ramp rises and V2 during the reset (SEL = OUT AND EN). The pair is
* unequal on purpose: the INP side is 1.28 times the VREF side, so both
* trip points sit 20 to 30 mV above V1 and V2, and the reset toward V2
* always ends; the lead resistor is bypassed while the comparator looks
* for the lower trip (BYP), so it sees the plate's own voltage then. The
* reset switch holds the plate at V2 through the comparator's delay, so
* each ramp starts at V2 and the span is the upper trip less V2, about
* 1.02 V: the upper trip's offset does not cancel and is part of the gain
* error.
* The clamp holds X near its trip level while the ramp rises, so the first
* stage slews a small step at the trip.
* RST (OUT OR NOT EN), SEL, BYP and BYPB come from the same regenerated
* edge Y1.

.subckt comparator VDDA VSS INP V1 V2 EN PBIAS NCL OUT RST RSTB BYP BYPB

* tail, 4 uA from the 0.5 uA PBIAS units
* 2 uA left the extracted X node slewing through the lower trip, and the
* reset phase took 81 ns in place of 52 ns on the schematic
XT1 TL PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XT2 TL PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XT3 TL PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XT4 TL PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XT5 TL PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XT6 TL PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XT7 TL PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XT8 TL PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u

* input pair, wells on the tail; 8 x 0.8 : 5 x 1 sets the offset
XA1 DA INP TL TL sg13_hv_pmos w=0.8u l=1u
XA2 DA INP TL TL sg13_hv_pmos w=0.8u l=1u
XA3 DA INP TL TL sg13_hv_pmos w=0.8u l=1u
XA4 DA INP TL TL sg13_hv_pmos w=0.8u l=1u
XA5 DA INP TL TL sg13_hv_pmos w=0.8u l=1u
XA6 DA INP TL TL sg13_hv_pmos w=0.8u l=1u
XA7 DA INP TL TL sg13_hv_pmos w=0.8u l=1u
XA8 DA INP TL TL sg13_hv_pmos w=0.8u l=1u
XB1 X  REF TL TL sg13_hv_pmos w=1u l=1u
XB2 X  REF TL TL sg13_hv_pmos w=1u l=1u
XB3 X  REF TL TL sg13_hv_pmos w=1u l=1u
XB4 X  REF TL TL sg13_hv_pmos w=1u l=1u
XB5 X  REF TL TL sg13_hv_pmos w=1u l=1u

* mirror load
XLA DA DA VSS VSS sg13_hv_nmos w=3u l=3u
XLB X  DA VSS VSS sg13_hv_nmos w=3u l=3u

* X clamp, about 0.12 V below the trip level while the ramp rises
XCL VDDA NCL X VSS sg13_hv_nmos w=1u l=2u         ; 1/2 of the NCL diode

* second stage
XN2 Y X VSS VSS sg13_hv_nmos w=1u l=0.5u          ; trips at the balanced X
XP2A Y PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XP2B Y PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XP2C Y PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XP2D Y PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XP2E Y PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XP2F Y PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XP2G Y PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u
XP2H Y PBIAS VDDA VDDA sg13_hv_pmos w=2u l=2u

* reset-phase pull-up boost, a few uA while OUTB is low (OUT high); it
* speeds the rise of Y at the lower trip and costs nothing while the
* ramp rises. Long and narrow: Vsg = VDDA sets its current.
XBS Y OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=10u

* regeneration: Schmitt trigger, about 0.75 V of hysteresis
* The reference step couples through the VREF-side Cgd into X and pulls
* Y back by about 0.2 V right after the decision; the hysteresis holds it.
XH1P HP Y VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XH2P Y1 Y HP VDDA sg13_hv_pmos w=1u l=0.4u
XH3P HP Y1 VSS VDDA sg13_hv_pmos w=0.5u l=0.4u
XH1N HN Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XH2N Y1 Y HN VSS sg13_hv_nmos w=0.5u l=0.45u
XH3N HN Y1 VDDA VSS sg13_hv_nmos w=0.5u l=0.45u
XI2N OUTB Y1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XI2P OUTB Y1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u

* output buffer, level shifter load
XI3N OUT OUTB VSS VSS sg13_hv_nmos w=1u l=0.45u
XI3P OUT OUTB VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* EN buffer: EN arrives with a slow edge, and a slow RSTI lets the dummy
* act while the switch still conducts, so RAMP would dip at the release
XE1N ENB EN  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XE1P ENB EN  VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XE2N ENI ENB VSS  VSS  sg13_hv_nmos w=1u l=0.45u
XE2P ENI ENB VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* SELB = NAND(Y1, ENI)
XS1N SELB Y1 S1 VSS sg13_hv_nmos w=1u l=0.45u
XS2N S1 ENI VSS VSS sg13_hv_nmos w=1u l=0.45u
XS1P SELB Y1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XS2P SELB ENI VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XI4N SEL SELB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XI4P SEL SELB VDDA VDDA sg13_hv_pmos w=1u l=0.4u

* BYPB = NAND(Y1, ENI) again, apart from SELB, for the bypass's dummy
* (about 40 fF), and BYP = NOT BYPB for the bypass: BYP is high while the
* comparator looks for the lower trip and falls ahead of RST, and the
* dummy turns on an inverter delay before the bypass turns off
XS3N BYPB Y1   S3   VSS  sg13_hv_nmos w=2u l=0.45u
XS4N S3   ENI  VSS  VSS  sg13_hv_nmos w=2u l=0.45u
XS3P BYPB Y1   VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XS4P BYPB ENI  VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XI6N BYP  BYPB VSS  VSS  sg13_hv_nmos w=1u l=0.45u
XI6P BYP  BYPB VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* RSTI = NAND(OUTB, ENI) = OUT OR NOT EN, RSTB = NOT RSTI and
* RST = NOT RSTB, so RST moves only after RSTB has switched: at a release
* the dummy turns on an inverter delay before the switch turns off. RST
* once came from RSTI through an always-on transmission gate; its slow edge
* was slower overall but began with RSTI's, and its overlap charge pulled
* RAMP 3 to 19 uV below V2 before RSTB moved. A dummy one inverter delay
* late let RAMP dip 0.3 to 0.6 mV below V2 at each release.
XR1N RSTI OUTB R1   VSS  sg13_hv_nmos w=2u l=0.45u
XR2N R1   ENI  VSS  VSS  sg13_hv_nmos w=2u l=0.45u
XR1P RSTI OUTB VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XR2P RSTI ENI  VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XI7N RST  RSTB VSS  VSS  sg13_hv_nmos w=1u l=0.45u   ; drives the 6 um switch
XI7P RST  RSTB VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XI5N RSTB RSTI VSS  VSS  sg13_hv_nmos w=1u l=0.45u
XI5P RSTB RSTI VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* reference select
XG1N V1 SELB REF VSS sg13_hv_nmos w=1u l=0.45u
XG1P V1 SEL  REF VDDA sg13_hv_pmos w=1u l=0.4u
XG2N V2 SEL  REF VSS sg13_hv_nmos w=1u l=0.45u
XG2P V2 SELB REF VDDA sg13_hv_pmos w=1u l=0.4u

.ends comparator
