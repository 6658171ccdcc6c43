* ==============================================================================
* ca_channel.sp  chronoamperometry channel, top level
* ==============================================================================

.include bias.sp
.include pstat_ota.sp
.include we_ota.sp
.include core.sp
.include level_shifter.sp

* ------------------------------------------------------------------------------
* Channel with the WE sense split from the WE force
* ------------------------------------------------------------------------------
* The loop benches break the WE loop at we_ota's input through WE_SENSE.

.subckt ca_channel_split VDDA VDDL VSS WE WE_SENSE RE CE VRE_SET VWE_SET V1 V2
+ IBIAS EN PULSE

XBIAS  VDDA VSS IBIAS IBCORE VBN VBP VCN VCP               bias
XPSTAT VDDA VSS VRE_SET RE CE VBN VBP VCN VCP              pstat_ota
XWE    VDDA VSS WE_SENSE VWE_SET GATE VBN VBP VCN VCP      we_ota
XCORE  VDDA VSS GATE WE V1 V2 EN IBCORE OUT                core
XLS    VDDA VDDL VSS OUT PULSE                             level_shifter

* estimated wire loads between blocks, dropped once the top is drawn
CWGATE GATE   VSS 100f
CWOUT  OUT    VSS 20f
CWIBC  IBCORE VSS 30f
CWVBN  VBN    VSS 50f
CWVBP  VBP    VSS 50f
CWVCN  VCN    VSS 50f
CWVCP  VCP    VSS 50f

.ends ca_channel_split

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

.subckt ca_channel VDDA VDDL VSS WE RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE
XCH VDDA VDDL VSS WE WE RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_split
.ends ca_channel
