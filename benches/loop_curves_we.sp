* loop_curves_we bench: WE loop gain curves, potentiostat loop closed
* ==============================================================================
* loop_curves_we.sp  WE loop gain and phase, broken at we_ota's input
* ==============================================================================
* The set-up of benches/we_loop.sp, keep the two equal, at the nine points
* of its two rows in one run. Each point writes curve_<cdl>_<iwe>.txt for
* asapulse.datasheet_loops.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

* defaults, set at each point below
.param cdl=2n iwe=1u

XDUT VDDA VDDL 0 RET INJ RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_split
XEL  RET RE CE 0 electrode cdl={cdl} isens={iwe-65n}   ; Rct carries the other 65 nA

* loop break at WE_SENSE
LBRK RET INJ 1e9
CINJ INJ SRC 1e3
VSRC SRC 0 dc 0 ac 1

* supplies and references
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VRES VRE_SET 0 1.30
VWES VWE_SET 0 1.95
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBB  VDDA IBIAS 1u
VEN  EN 0 0
CPL  PULSE 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 400p 2n 10n
  foreach i 10n 40n 1u
    alterparam cdl = $c
    alterparam iwe = $i
    reset
    op
    ac dec 40 1 100Meg
    let lg = -v(ret)/v(inj)
    let magnitude = mag(lg)
    let phase_deg = 180/pi*cph(lg)
    set fname = curve_{$c}_{$i}.txt
    wrdata $fname magnitude phase_deg
    destroy all
  end
end
.endc
.end
