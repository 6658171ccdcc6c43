* ==============================================================================
* core.sp  mirror, integrator and comparator with local bias
* ==============================================================================
* The core is one leaf cell for layout and extraction. RAMP has no pin: its
* wiring and the devices on it add to the 15 pF, so it is kept short.

.include mirror.sp
.include integrator.sp
.include comparator.sp
.include core_bias.sp

.subckt core VDDA VSS GATE WE V1 V2 EN IBCORE OUT

XBIAS VDDA VSS IBCORE NCL VCASP core_bias
XMIR VDDA GATE VCASP WE RAMP mirror
XINT RAMP V2 RST RSTB VSS integrator
XCMP VDDA VSS RAMP V1 V2 EN IBCORE NCL OUT RST RSTB comparator

.ends core
