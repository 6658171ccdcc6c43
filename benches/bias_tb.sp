* bias_tb bench: the bias cell alone, each output into the device it biases
* ==============================================================================
* bias_tb.sp  bias currents of the bias cell
* ==============================================================================
* IBIAS takes 1 uA. VBN drives one NMOS unit (4/8 um, the OTAs' tails and
* sinks) and VBP one PMOS unit (8/4 um, their sources), each with its drain
* at the level it has in the OTAs; IBCORE sinks from a source one Vsg
* below VDDA, as from the core's PMOS diode. Each current is read through
* a zero-volt source, and printed as its error from IBIAS in %; VCN and VCP
* are printed as voltages from their rails, with the cell's own current.

.include $ROOT/ip/bias.sp

XDUT  VDDA 0 IBIAS IBCORE VBN VBP VCN VCP  bias

* NMOS unit at VBN, drain at 1 V (folding sink or tail)
XNU   DN  VBN 0    0    sg13_hv_nmos w=4u l=8u
VDN   DNS DN  dc 0
VDNS  DNS 0   1.0

* PMOS unit at VBP, drain 1 V below VDDA (folding source or output source)
XPU   DP  VBP VDDA VDDA sg13_hv_pmos w=8u l=4u
VDP   DP  DPS dc 0
VDPS  DPS 0   {vdd-1}

* IBCORE into the core's diode, about 1 V below VDDA
VIC   ICS IBCORE dc 0
VICS  ICS 0   {vdd-1}

VDDA  VDDA 0 {vdd}
IBB   VDDA IBIAS 1u

.control
set num_threads=1
op
let nunit_err_pct = 100*(i(vdn)/1u - 1)
let punit_err_pct = 100*(i(vdp)/1u - 1)
let ibcore_err_pct = 100*(i(vic)/1u - 1)
let vcn_v = v(vcn)
let vcp_from_vdda_v = v(vdda) - v(vcp)
* the cell's own current from VDDA: the supply's less the PMOS unit and IBIAS
let bias_vdda_ua = -1e6*i(vdda) - 1e6*i(vdp) - 1
print nunit_err_pct punit_err_pct ibcore_err_pct vcn_v vcp_from_vdda_v bias_vdda_ua
.endc
.end
