* power_blocks bench: supply current of each block at 1 uA
* ==============================================================================
* power_blocks.sp  supply current of each block, oscillating at 1 uA
* ==============================================================================
* The blocks of ca_channel_blocks are placed here one by one, each on its
* own VDDA meter, with the same nets as ip/ca_channel.sp and its estimated
* wire loads; keep the two equal. IBIAS is drawn through the bias cell's
* meter. The run writes blocks.txt for asapulse.datasheet_power.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

* blocks, each on its own supply meter
XBIAS  VBIAS  0 IBIAS IBCORE VBN VBP VCN VCP                bias
XPSTAT VPSTAT 0 VRE_SET RE CE VBN VBP VCN VCP               pstat_ota
XWE    VWEOTA 0 WE_PIN VWE_SET GATE VBN VBP VCN VCP         we_ota
XCORE  VCORE  0 GATE WE_PIN V1 V2 ENA IBCORE OUT            core
XLS    VLSA   VLSL 0 OUT PULSE                              level_shifter
XUS    VUSA   VUSL 0 EN ENA                                 up_shifter
XW     0 GATE OUT ENA IBCORE VBN VBP VCN VCP                wire_loads

VMBIAS  VDDA VBIAS  0
VMPSTAT VDDA VPSTAT 0
VMWEOTA VDDA VWEOTA 0
VMCORE  VDDA VCORE  0
VMLSA   VDDA VLSA   0
VMLSL   VDDL VLSL   0
VMUSA   VDDA VUSA   0
VMUSL   VDDL VUSL   0

* electrode at 1 uA into the WE pin
VMWE WE_PIN WE 0
XEL  WE RE CE 0 electrode cdl=2n isens=935n

* supplies and references
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VRES VRE_SET 0 1.30
VWES VWE_SET 0 1.95
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBB  VBIAS IBIAS 1u
CIB  IBIAS 0 2p

* enable, as in the channel bench
VEN  ENS 0 pulse(0 {vddl} 2u 20n 20n 1 2)
REN  ENS EN 10k
CPL  PULSE 0 15f

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.ramp) v(pulse) v(en) v(vdda) v(vddl) i(vmwe)
+ i(vmbias) i(vmpstat) i(vmweota) i(vmcore) i(vmlsa) i(vmlsl) i(vmusa) i(vmusl)

* first period plus five steady ones at 15 us, steps as in the channel bench
tran 3n 95u 0 3n
let ramp = v(xcore.ramp)
let pulse = v(pulse)
let en = v(en)
let vdda = v(vdda)
let vddl = v(vddl)
let iwe = i(vmwe)
let bias = i(vmbias)
let pstat_ota = i(vmpstat)
let we_ota = i(vmweota)
let core = i(vmcore)
let ls_vdda = i(vmlsa)
let ls_vddl = i(vmlsl)
let us_vdda = i(vmusa)
let us_vddl = i(vmusl)
wrdata blocks.txt ramp pulse en vdda vddl iwe bias pstat_ota we_ota core ls_vdda ls_vddl
+ us_vdda us_vddl
.endc
.end
