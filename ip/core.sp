* ==============================================================================
* core.sp  mirror, integrator and comparator with local bias
* ==============================================================================
* The core is one leaf cell for layout and extraction. RAMP (the ramp
* capacitor's plate) and CIN (the mirror's output and the comparator's
* input, RL above the plate) have no pins: their wiring and the devices on
* them add to the 15 pF, so they are kept short.

.include mirror.sp
.include integrator.sp
.include comparator.sp
.include core_bias.sp

.subckt core VDDA VSS GATE WE V1 V2 EN IBCORE OUT

XBIAS VDDA VSS IBCORE NCL VCASP core_bias
XMIR VDDA GATE VCASP WE CIN mirror
XINT CIN RAMP V2 RST RSTB BYP BYPB VSS integrator
XCMP VDDA VSS CIN V1 V2 EN IBCORE NCL OUT RST RSTB BYP BYPB comparator

.ends core
