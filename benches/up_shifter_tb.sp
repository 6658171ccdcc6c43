* up_shifter_tb bench: the up-shifter alone, into the core's EN buffer
* ==============================================================================
* up_shifter_tb.sp  delay, static current and output with VDDL off
* ==============================================================================
* IN comes from a VDDL-level source through 1 kohm with 2 ns edges: high at
* 2 us, low at 4 us, high again at 6 us. OUT carries a copy of the core's EN
* inverter on VDDA and 30 fF. The delays run from IN at VDDL/2 to OUT at
* VDDA/2; the static current is the larger of the VDDA plus VDDL currents
* averaged over the last 0.5 us of IN high (3.5 to 4 us) and of IN low
* (5.5 to 6 us).
* From 8 us VDDL falls to 0 in 1 us with IN high, and IN falls with it:
* the latch holds OUT high and the detector must overturn it, the hardest
* of the VDDL-off cases. off_out_v is the largest |OUT| from 29 to 30 us,
* 20 us after VDDL reaches 0; off_fall_us is the time from the start of
* VDDL's fall to OUT's last fall through 0.1 V.
* vdda defaults to the corner's vdd; the rows at 3.6 V set it.

.include $ROOT/ip/up_shifter.sp

.param vdda={vdd}

XDUT  VDDA VDDL 0 IN OUT  up_shifter
XLN   ENB OUT 0    0    sg13_hv_nmos w=0.5u l=0.45u  ; core's XE1N
XLP   ENB OUT VDDA VDDA sg13_hv_pmos w=1u   l=0.4u   ; core's XE1P
CL    OUT 0 30f                                      ; wire to the core

VDDA  VDDA 0 {vdda}
VDDL  VDDL 0 pwl(0 {vddl} 8u {vddl} 9u 0)
VIN   SRC  0 pwl(0 0 2u 0 2.002u {vddl} 4u {vddl} 4.002u 0
+                6u 0 6.002u {vddl} 8u {vddl} 9u 0)
RIN   SRC  IN 1k

.control
set num_threads=1
save v(in) v(out) v(vdda) v(vddl) i(vdda) i(vddl)
tran 100p 30u
let ha = v(vdda)[0]/2
let hl = v(vddl)[0]/2
meas tran trise trig v(in) val=$&hl rise=1 targ v(out) val=$&ha rise=1
meas tran tfall trig v(in) val=$&hl fall=1 targ v(out) val=$&ha fall=1
meas tran ahigh avg i(vdda) from=3.5u to=4u
meas tran lhigh avg i(vddl) from=3.5u to=4u
meas tran alow  avg i(vdda) from=5.5u to=6u
meas tran llow  avg i(vddl) from=5.5u to=6u
let aout = abs(v(out))
meas tran offout max aout from=29u to=30u
meas tran toff when v(out)=0.1 fall=last
let rise_ns = 1e9*trise
let fall_ns = 1e9*tfall
let delay_ns = max(rise_ns, fall_ns)
let static_na = 1e9*max(abs(ahigh + lhigh), abs(alow + llow))
let off_out_v = offout
let off_fall_us = 1e6*(toff - 8u)
print rise_ns fall_ns delay_ns static_na off_out_v off_fall_us
.endc
.end
