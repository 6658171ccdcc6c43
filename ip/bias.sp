* ==============================================================================
* bias.sp  bias voltages for both OTAs and the core sink
* ==============================================================================
* IBIAS (1 uA into the pin) is mirrored into VBP and back into VBN, so the
* OTAs get a clean NMOS bias net apart from the pin. Every current in the
* OTAs is a copy of the 4/8 um NMOS unit (1 uA at VBN) or of the 8/4 um
* PMOS unit (1 uA at VBP). VCN and VCP hold the cascodes about 0.2 V off
* the rails of their current sources (wide swing).
* Junction areas are left to the kit's hv model, which derives them from w.

.subckt bias VDDA VSS IBIAS IBCORE VBN VBP VCN VCP

* IBIAS diode
XN0   IBIAS IBIAS VSS   VSS  sg13_hv_nmos w=4u l=8u     ; NMOS unit, long for matching

* VBP: PMOS unit diode, 1 uA
XN1   VBP   IBIAS VSS   VSS  sg13_hv_nmos w=4u l=8u
XP1   VBP   VBP   VDDA  VDDA sg13_hv_pmos w=8u l=4u     ; PMOS unit

* VBN: NMOS unit diode, 1 uA
XP2   VBN   VBP   VDDA  VDDA sg13_hv_pmos w=8u l=4u
XN2   VBN   VBN   VSS   VSS  sg13_hv_nmos w=4u l=8u

* VCN: 0.5 uA into an NMOS diode 4x weaker than the unit
XP3   VCN   VBP   VDDA  VDDA sg13_hv_pmos w=4u l=4u
XN3   VCN   VCN   VSS   VSS  sg13_hv_nmos w=0.5u l=8u

* VCP: 0.5 uA out of a PMOS diode 4x weaker than the unit
XP4   VCP   VCP   VDDA  VDDA sg13_hv_pmos w=1u l=4u
XN4   VCP   VBN   VSS   VSS  sg13_hv_nmos w=2u l=8u

* IBCORE: cascoded 1 uA sink
XN5   NC5    VBN  VSS   VSS  sg13_hv_nmos w=4u l=8u
XN5C  IBCORE VCN  NC5   VSS  sg13_hv_nmos w=2u l=1u

.ends bias
