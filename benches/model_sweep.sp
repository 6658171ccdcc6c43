* model bench: the model's period against WE current
* ==============================================================================
* model_sweep.sp  the model from EN at each WE current
* ==============================================================================
* One run a current, as in the channel bench: from the DC point with EN
* low, EN rising at 2 us, then the first period and at least three steady
* ones, in steps of at most T/5000. Each run writes mo_<current>.txt.
* asapulse.model_bench fills in the fields marked with a dollar sign.

.control
pre_osdi $MODEL_OSDI
.endc

.model channel asapulse_channel $MODEL_PARAMETERS
NCH  VDDA VDDL 0 WE VCELL V2 EN CIN RAMP PULSE channel
IWE  WE 0 {iwe}
.param iwe=500n

* supplies and references
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VV2  V2S 0 0.5
RV2  V2S V2 100

* enable: VDDL-level edge from a driver
VEN  ENS 0 pulse(0 {vddl} 2u 20n 20n 1 2)
REN  ENS EN 10k
CPL  PULSE 0 15f

.param vdd=$VDD vddl=$VDDL
.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach lab $CURRENTS
  let inom = $lab
  alterparam iwe = $&inom
  reset
  let tp = 15p / inom
  let tstop = 2u + 5.2 * tp
  let tmax = tp / 5000
  tran $&tmax $&tstop 0 $&tmax
  let ramp = v(ramp)
  let pulse = v(pulse)
  let en = v(en)
  let vdda = v(vdda)
  let vddl = v(vddl)
  set fname = mo_{$lab}.txt
  wrdata $fname ramp pulse en vdda vddl
  destroy all
end
.endc
.end
