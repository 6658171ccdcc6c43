* ==============================================================================
* ca_channel.sp  chronoamperometry channel, top level
* ==============================================================================

.include bias.sp
.include pstat_ota.sp
.include we_ota.sp
.include core.sp
.include level_shifter.sp
.include up_shifter.sp

* ------------------------------------------------------------------------------
* Blocks and the nets between them
* ------------------------------------------------------------------------------
* WE_SENSE is we_ota's input, split from the WE force line so that the loop
* benches can break the WE loop there; the drawn top joins the two at the
* pin. EN comes from VDDL logic and reaches the core as ENA, at VDDA.

.subckt ca_channel_blocks VDDA VDDL VSS WE WE_SENSE RE CE VRE_SET VWE_SET V1 V2
+ IBIAS EN PULSE GATE OUT ENA IBCORE VBN VBP VCN VCP

XBIAS  VDDA VSS IBIAS IBCORE VBN VBP VCN VCP               bias
XPSTAT VDDA VSS VRE_SET RE CE VBN VBP VCN VCP              pstat_ota
XWE    VDDA VSS WE_SENSE VWE_SET GATE VBN VBP VCN VCP      we_ota
XCORE  VDDA VSS GATE WE V1 V2 ENA IBCORE OUT               core
XLS    VDDA VDDL VSS OUT PULSE                             level_shifter
XUS    VDDA VDDL VSS EN ENA                                up_shifter

.ends ca_channel_blocks

* ------------------------------------------------------------------------------
* Channel, as drawn by layout/top.py
* ------------------------------------------------------------------------------

.subckt ca_channel VDDA VDDL VSS WE RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE
XCH VDDA VDDL VSS WE WE RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE
+ GATE OUT ENA IBCORE VBN VBP VCN VCP ca_channel_blocks
.ends ca_channel

* ------------------------------------------------------------------------------
* Estimated wire loads between the blocks
* ------------------------------------------------------------------------------
* The runs of signoff/asapulse.toml simulate each block from its own
* extraction and the nets between the blocks with these capacitors, through
* ca_channel_est and ca_channel_split. signoff/channel.toml simulates the
* drawn top extracted whole instead, and the datasheet compares the two.

.subckt wire_loads VSS GATE OUT ENA IBCORE VBN VBP VCN VCP
CWGATE GATE   VSS 100f
CWOUT  OUT    VSS 20f
CWENA  ENA    VSS 30f
CWIBC  IBCORE VSS 30f
CWVBN  VBN    VSS 50f
CWVBP  VBP    VSS 50f
CWVCN  VCN    VSS 50f
CWVCP  VCP    VSS 50f
.ends wire_loads

.subckt ca_channel_est VDDA VDDL VSS WE RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE
XCH VDDA VDDL VSS WE WE RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE
+ GATE OUT ENA IBCORE VBN VBP VCN VCP ca_channel_blocks
XW  VSS GATE OUT ENA IBCORE VBN VBP VCN VCP wire_loads
.ends ca_channel_est

* the loop benches break the WE loop at WE_SENSE
.subckt ca_channel_split VDDA VDDL VSS WE WE_SENSE RE CE VRE_SET VWE_SET V1 V2
+ IBIAS EN PULSE
XCH VDDA VDDL VSS WE WE_SENSE RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE
+ GATE OUT ENA IBCORE VBN VBP VCN VCP ca_channel_blocks
XW  VSS GATE OUT ENA IBCORE VBN VBP VCN VCP wire_loads
.ends ca_channel_split
