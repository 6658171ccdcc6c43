* ==============================================================================
* mirror.sp  cascoded 1:1 PMOS current mirror
* ==============================================================================
* M1 feeds the working electrode, M2 the integrating capacitor. Each main
* device is 8/30 um: two 4 um wide strings of three 10 um units in series,
* every unit its own instance so that each draws its own mismatch.
* Junction areas are left to the kit's hv model, which derives them from w.

.subckt mirror VDDA GATE VCASP WE RAMP

* M1, WE side
XM1A1 VDDA  GATE M1A1 VDDA sg13_hv_pmos w=4u l=10u   ; 10 um: longest fitted hv L
XM1A2 M1A1  GATE M1A2 VDDA sg13_hv_pmos w=4u l=10u
XM1A3 M1A2  GATE D1   VDDA sg13_hv_pmos w=4u l=10u
XM1B1 VDDA  GATE M1B1 VDDA sg13_hv_pmos w=4u l=10u
XM1B2 M1B1  GATE M1B2 VDDA sg13_hv_pmos w=4u l=10u
XM1B3 M1B2  GATE D1   VDDA sg13_hv_pmos w=4u l=10u

* M2, RAMP side
XM2A1 VDDA  GATE M2A1 VDDA sg13_hv_pmos w=4u l=10u
XM2A2 M2A1  GATE M2A2 VDDA sg13_hv_pmos w=4u l=10u
XM2A3 M2A2  GATE D2   VDDA sg13_hv_pmos w=4u l=10u
XM2B1 VDDA  GATE M2B1 VDDA sg13_hv_pmos w=4u l=10u
XM2B2 M2B1  GATE M2B2 VDDA sg13_hv_pmos w=4u l=10u
XM2B3 M2B2  GATE D2   VDDA sg13_hv_pmos w=4u l=10u

* cascodes
XM1C WE   VCASP D1 VDDA sg13_hv_pmos w=8u l=1u        ; short and wide: low Vsd(sat)
XM2C RAMP VCASP D2 VDDA sg13_hv_pmos w=8u l=1u

.ends mirror
