* ==============================================================================
* up_shifter.sp  VDDL input up to a VDDA output, low without VDDL
* ==============================================================================
* A cross-coupled latch on VDDA with weak PMOS loads, so that 1.08 V of gate
* drive wins against them. X is pulled down by XN1 with its gate on IN, Y by
* XN2 with its gate on VDDL and its source on IN: XN2 conducts while IN is
* low and is off while IN is at VDDL, so it stands in for an inverter on
* VDDL and the block needs no thin-oxide device and no well on VDDL. IN
* sinks Y's charge at each falling edge and no current at DC. An inverter
* on VDDA buffers X out to OUT.
* With VDDL off both pull-downs are off and a plain latch would keep its
* state, OUT high included. OFF resets it: a starved pull-up (two NMOS
* diodes and a PMOS with its gate on VDDL) against an NMOS with its gate on
* VDDL. While VDDL is on, the PMOS sees VDDA - VDDL less the diodes' drop
* and passes a few nA at most, which the NMOS sinks; with VDDL at 0 its
* gate is low, the NMOS is off, and some nA lift OFF to about VDDA - 1.2 V.
* OFF turns on XNR, which pulls Y down; the latch regenerates and holds
* OUT low, the only DC state while VDDL is at 0.
* The diodes' sources sit well above VSS, and the body effect raises their
* thresholds, so that two of them and the PMOS hold the current down.
* Junction areas are left to the kit's models, which derive them from w.

.subckt up_shifter VDDA VDDL VSS IN OUT

* latch: 1.08 V of gate drive against a 0.3/1 load at 3.6 V
XN1 X     IN    VSS   VSS  sg13_hv_nmos w=1.5u l=0.45u
XN2 Y     VDDL  IN    VSS  sg13_hv_nmos w=1.5u l=0.45u
XP1 X     Y     VDDA  VDDA sg13_hv_pmos w=0.3u l=1u
XP2 Y     X     VDDA  VDDA sg13_hv_pmos w=0.3u l=1u
XNR Y     OFF   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u  ; reset, OFF at 1.8 V or more

* output inverter into the core's EN buffer and 30 fF
XPO OUT   X     VDDA  VDDA sg13_hv_pmos w=1u   l=0.4u
XNO OUT   X     VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u

* VDDL-off detector: starved pull-up against a VDDL-gated sink
XD1 VDDA  VDDA  DROP1 VSS  sg13_hv_nmos w=1u   l=0.6u   ; diodes, L above minimum for a
XD2 DROP1 DROP1 DROP2 VSS  sg13_hv_nmos w=1u   l=0.6u   ; steadier threshold over corners
XU  OFF   VDDL  DROP2 VDDA sg13_hv_pmos w=1u   l=0.6u   ; cut off by VDDL while it is on
XNS OFF   VDDL  VSS   VSS  sg13_hv_nmos w=1u   l=0.45u  ; sinks the pull-up's few nA

.ends up_shifter
