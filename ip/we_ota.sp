* ==============================================================================
* we_ota.sp  WE amplifier, folded cascode and VDDA-referred gate drive
* ==============================================================================
* INP senses WE, INN takes VWE_SET. WE above VWE_SET lowers OUT, which
* lowers the current of a V-I NMOS into a PMOS diode from VDDA, and GATE,
* the diode's gate, rises. GATE thus sits one Vsg below VDDA, set by a
* current, so a step of VDDA does not reach the mirror's source-gate
* voltage; OUT, the NMOS's gate, is referred to VSS with its source.
* The output node carries the dominant pole, Cz, with a series resistor Rz:
* above the 0.15 kHz zero the gain is gm Rz, about 100. The WE loop drives
* Cdl through the mirror, so it crosses at gm Rz gm_vi gm_mirror/gm_diode
* over 2 pi Cdl, 0.27 to 100 kHz, and the zero must sit below the lowest
* crossing (10 nA, 10 nF, fast corner).
* Junction areas are left to the kit's hv model, which derives them from w.

.subckt we_ota VDDA VSS INP INN GATE VBN VBP VCN VCP

* tail, 1 uA
XNT   TS   VBN  VSS  VSS  sg13_hv_nmos w=4u l=8u        ; NMOS unit

* input pair, WE on the output side: WE up pulls OUT down
XNIL  FL   INN  TS   VSS  sg13_hv_nmos w=10u l=4u       ; 40 um2: 1.1 mV sigma per device
XNIR  FR   INP  TS   VSS  sg13_hv_nmos w=10u l=4u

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

* dominant pole and zero: Rz 13.5 Mohm, Cz 80 pF; the rhigh model carries its
* body capacitance to the substrate
XRZ1  OUT  RZ1  VSS  rhigh w=0.5u l=92u b=9           ; 2.7 Mohm each
XRZ2  RZ1  RZ2  VSS  rhigh w=0.5u l=92u b=9
XRZ3  RZ2  RZ3  VSS  rhigh w=0.5u l=92u b=9
XRZ4  RZ3  RZ4  VSS  rhigh w=0.5u l=92u b=9
XRZ5  RZ4  NZ   VSS  rhigh w=0.5u l=92u b=9
* each 20 pF is four 57.5 um units: one MIM may not exceed 5,625 um2 (the
* kit's MIM.g), and the drawn units are these, so the perimeter matches too
XCZ1  NZ   VSS  cap_cmim w=57.5u l=57.5u m=4            ; 20 pF each
XCZ2  NZ   VSS  cap_cmim w=57.5u l=57.5u m=4
XCZ3  NZ   VSS  cap_cmim w=57.5u l=57.5u m=4
XCZ4  NZ   VSS  cap_cmim w=57.5u l=57.5u m=4            ; the fourth holds 10 nA at fast to 51 deg

* gate drive, 3 I: the diode has three times the mirror's W/L, so it runs
* at the mirror's current density and its gm tracks the mirror's from
* 10 nA to 1 uA; GATE's pole, gm_diode over the mirror's gate capacitance,
* is about 0.9 MHz at 1 uA and typ. The V-I NMOS is long and narrow so that OUT
* stays at 0.5 V or more at 30 nA, ff and 85 C.
XNV   GATE OUT  VSS  VSS  sg13_hv_nmos w=1u l=8u
XPD   GATE GATE VDDA VDDA sg13_hv_pmos w=8u l=10u       ; one mirror unit

.ends we_ota
