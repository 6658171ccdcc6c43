* ==============================================================================
* core_bias.sp  local bias of the core: PBIAS, clamp and cascode
* ==============================================================================
* IBCORE is sunk by the bias cell (1 uA). PBIAS units are 2/2 um at 0.5 uA.
* VCASP = VDDA - Vsg of a long PMOS diode, about 1.65 V below VDDA at every
* corner: the WE cascode stays saturated at 40 nA (VCASP > 1.2 V) and the
* mirror devices at 1 uA at 3.0 V (VCASP < 1.45 V).
* Junction areas are left to the kit's hv model, which derives them from w.

.subckt core_bias VDDA VSS IBCORE NCL VCASP

* PMOS diode, PBIAS is the IBCORE pin
XPB1 IBCORE IBCORE VDDA VDDA sg13_hv_pmos w=2u l=2u
XPB2 IBCORE IBCORE VDDA VDDA sg13_hv_pmos w=2u l=2u

* NMOS branch, 0.5 uA: clamp level NCL over NB
XPN  NCL  IBCORE VDDA VDDA sg13_hv_pmos w=2u l=2u
XNB2 NCL  NCL    NB   VSS  sg13_hv_nmos w=2u l=2u
XNB1 NB   NB     VSS  VSS  sg13_hv_nmos w=2u l=2u

* VCASP, 0.5 uA through a 1/27 PMOS diode
XNV  VCASP NB    VSS  VSS  sg13_hv_nmos w=2u l=2u
XPV1 VDDA  VCASP PV1  VDDA sg13_hv_pmos w=1u l=9u
XPV2 PV1   VCASP PV2  VDDA sg13_hv_pmos w=1u l=9u
XPV3 PV2   VCASP VCASP VDDA sg13_hv_pmos w=1u l=9u
XCV  VDDA  VCASP VDDA VDDA sg13_hv_pmos w=10u l=10u    ; about 0.5 pF: holds VCASP when RAMP resets

.ends core_bias
