* model bench: the model on the block stimulus
* ==============================================================================
* model_block.sp  one ramp of a known current, decision and reset, model
* ==============================================================================
* The ramp, the enable and the run length of model_ramp.sp, on the model:
* its WE current is set so that the mirror puts the same current into CIN.
* Writes block.txt with the plate (ramp) and CIN (cin).
* asapulse.model_bench fills in the fields marked with a dollar sign.

.control
pre_osdi $MODEL_OSDI
.endc

.model channel asapulse_channel $MODEL_PARAMETERS
NCH  VDDA VDDL 0 WE VCELL V2 EN CIN RAMP PULSE channel
IWE  WE 0 $WE_CURRENT

* supplies and references
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VV2  V2S 0 0.5
RV2  V2S V2 100

* enable: VDDL-level edge from a driver
VEN  ENS 0 pulse(0 {vddl} 1u 20n 20n 1 2)
REN  ENS EN 10k
CPL  PULSE 0 15f

.param vdd=$VDD vddl=$VDDL
.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $TSTEP $TSTOP 0 $TSTEP
let ramp = v(ramp)
let cin = v(cin)
let pulse = v(pulse)
let en = v(en)
let vdda = v(vdda)
let vddl = v(vddl)
wrdata block.txt ramp cin pulse en vdda vddl
.endc
.end
