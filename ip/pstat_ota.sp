* ==============================================================================
* pstat_ota.sp  potentiostat amplifier, folded cascode and class-A output
* ==============================================================================
* INP takes VRE_SET, INN the RE pin, OUT drives CE. A PMOS-input folded
* cascode drives the gate of a class-A NMOS sink. The Miller capacitor runs
* from OUT to the source of the output-side NMOS cascode (Ahuja), so the
* amplifier is an integrator, gm1/Cc, whatever the cell capacitance. The
* potentiostat is therefore the fast loop (about 0.5 MHz) and holds CE for
* the WE loop, which sees Cdl.
* Junction areas are left to the kit's hv model, which derives them from w.

.subckt pstat_ota VDDA VSS INP INN OUT VBN VBP VCN VCP

* tail, 1 uA
XPT   TS   VBP  VDDA VDDA sg13_hv_pmos w=8u l=4u        ; PMOS unit

* input pair, RE on the left so that N1 rises with RE
XPIL  FL   INN  TS   TS   sg13_hv_pmos w=10u l=2u       ; 20 um2: 1 mV sigma per device
XPIR  FR   INP  TS   TS   sg13_hv_pmos w=10u l=2u

* folding sinks, 1 uA each
XNSL  FL   VBN  VSS  VSS  sg13_hv_nmos w=4u l=8u        ; NMOS unit
XNSR  FR   VBN  VSS  VSS  sg13_hv_nmos w=4u l=8u

* NMOS cascodes, 0.5 uA each
XNCL  DL   VCN  FL   VSS  sg13_hv_nmos w=2u l=1u
XNCR  N1   VCN  FR   VSS  sg13_hv_nmos w=2u l=1u

* wide-swing PMOS cascode mirror
XPML  SL   DL   VDDA VDDA sg13_hv_pmos w=4u l=4u        ; half unit, 0.5 uA
XPMR  SR   DL   VDDA VDDA sg13_hv_pmos w=4u l=4u
XPCL  DL   VCP  SL   VDDA sg13_hv_pmos w=8u l=1u
XPCR  N1   VCP  SR   VDDA sg13_hv_pmos w=8u l=1u

* class-A output: 2 uA source, NMOS sinks the cell current on top
XPO1  OUT  VBP  VDDA VDDA sg13_hv_pmos w=8u l=4u
XPO2  OUT  VBP  VDDA VDDA sg13_hv_pmos w=8u l=4u
XNO   OUT  N1   VSS  VSS  sg13_hv_nmos w=3u l=0.5u      ; small gate: keeps the Ahuja poles real

* Ahuja compensation into the cascode source
XCC   OUT  FR   cap_cmim w=41u l=41u                     ; 2.5 pF: unity gain near 0.5 MHz

.ends pstat_ota
