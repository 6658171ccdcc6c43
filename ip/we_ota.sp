* ==============================================================================
* we_ota.sp  WE amplifier, folded cascode and gate follower
* ==============================================================================
* INP senses WE, INN takes VWE_SET, GATE drives the mirror gates through a
* PMOS source follower. WE above VWE_SET raises GATE. The output node carries
* the dominant pole, Cz, with a series resistor Rz: above the 0.37 kHz zero
* the gain is gm Rz, about 100. The WE loop drives Cdl through the mirror, so
* it crosses at gm Rz gm_mirror/(2 pi Cdl), 0.7 to 140 kHz, and the zero must
* sit below the lowest crossing (40 nA, 10 nF, fast corner).
* Junction areas are left to the kit's hv model, which derives them from w.

.subckt we_ota VDDA VSS INP INN GATE VBN VBP VCN VCP

* tail, 1 uA
XNT   TS   VBN  VSS  VSS  sg13_hv_nmos w=4u l=8u        ; NMOS unit

* input pair
XNIL  FL   INP  TS   VSS  sg13_hv_nmos w=10u l=4u       ; 40 um2: 1.1 mV sigma per device
XNIR  FR   INN  TS   VSS  sg13_hv_nmos w=10u l=4u

* folding sources, 1 uA each
XPSL  FL   VBP  VDDA VDDA sg13_hv_pmos w=8u l=4u        ; PMOS unit
XPSR  FR   VBP  VDDA VDDA sg13_hv_pmos w=8u l=4u

* PMOS cascodes, 0.5 uA each
XPCL  DL   VCP  FL   VDDA sg13_hv_pmos w=8u l=1u
XPCR  OUT  VCP  FR   VDDA sg13_hv_pmos w=8u l=1u

* wide-swing NMOS cascode mirror, OUT reaches about 0.35 V
XNML  BL   DL   VSS  VSS  sg13_hv_nmos w=2u l=8u        ; half unit, 0.5 uA
XNMR  BR   DL   VSS  VSS  sg13_hv_nmos w=2u l=8u
XNCL  DL   VCN  BL   VSS  sg13_hv_nmos w=2u l=1u
XNCR  OUT  VCN  BR   VSS  sg13_hv_nmos w=2u l=1u

* dominant pole and zero: Rz 13.5 Mohm, Cz 60 pF
XRZ1  OUT  RZ1  VSS  rhigh w=0.5u l=92u b=9           ; 2.7 Mohm each
XRZ2  RZ1  RZ2  VSS  rhigh w=0.5u l=92u b=9
XRZ3  RZ2  RZ3  VSS  rhigh w=0.5u l=92u b=9
XRZ4  RZ3  RZ4  VSS  rhigh w=0.5u l=92u b=9
XRZ5  RZ4  NZ   VSS  rhigh w=0.5u l=92u b=9
XCZ1  NZ   VSS  cap_cmim w=115u l=115u                 ; 20 pF each
XCZ2  NZ   VSS  cap_cmim w=115u l=115u
XCZ3  NZ   VSS  cap_cmim w=115u l=115u

* follower, n-well tied to GATE (no body effect), 2 uA
XPF   VSS  OUT  GATE GATE sg13_hv_pmos w=8u l=1u
XPF1  GATE VBP  VDDA VDDA sg13_hv_pmos w=8u l=4u
XPF2  GATE VBP  VDDA VDDA sg13_hv_pmos w=8u l=4u

.ends we_ota
