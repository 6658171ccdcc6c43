* ==============================================================================
* level_shifter.sp  VDDA comparator output down to VDDL pulse
* ==============================================================================
* The first inverter runs from VDDL but takes the VDDA-level gate, so it is
* thick oxide; its PMOS gate rises above its source, which shuts it hard and
* leaves no static current at either input level. The lv inverter after it
* sees only VDDL levels and restores the polarity and the edges.
* The input trips near 0.6 V, low in the VDDA swing, and the weak pull-up
* answers IN's fall late, so a slow IN edge widens the pulse by a few ns
* and never shortens it.
* Junction areas are left to the kit's models, which derive them from w.
* VDDA is a pin of the interface only: no device draws from it.

.subckt level_shifter VDDA VDDL VSS IN OUT

* thick-oxide inverter, VDDL supply
XP1 NB IN VDDL VDDL sg13_hv_pmos w=4u l=0.4u    ; wide: only VDDL - |Vtp| of drive
XN1 NB IN VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ; full VDDA drive, kept small

* output inverter, thin oxide
XP2 OUT NB VDDL VDDL sg13_lv_pmos w=2u l=0.13u
XN2 OUT NB VSS  VSS  sg13_lv_nmos w=1u l=0.13u

.ends level_shifter
