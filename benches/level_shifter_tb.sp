* level_shifter_tb bench: the level shifter alone, into the counter's input
* ==============================================================================
* level_shifter_tb.sp  delay and static current of the level shifter
* ==============================================================================
* IN steps from 0 to VDDA with 2 ns edges, as the comparator's OUT does,
* and back 500 ns later; PULSE carries 15 fF, the counter's input and its
* wire. The delays run from IN at VDDA/2 to PULSE at VDDL/2, on both edges;
* the static current is the larger of the VDDL currents averaged over the
* last 100 ns of each level, IN low and IN high, long after the edges.

.include $ROOT/ip/level_shifter.sp

XDUT  VDDA VDDL 0 IN PULSE  level_shifter
CPL   PULSE 0 15f

VDDA  VDDA 0 {vdd}
VDDL  VDDL 0 {vddl}
VIN   IN 0 pwl(0 0 400n 0 402n {vdd} 900n {vdd} 902n 0)

.control
set num_threads=1
tran 20p 1.4u
let ha = v(vdda)[0]/2
let hl = v(vddl)[0]/2
meas tran trise trig v(in) val=$&ha rise=1 targ v(pulse) val=$&hl rise=1
meas tran tfall trig v(in) val=$&ha fall=1 targ v(pulse) val=$&hl fall=1
meas tran ilow avg i(vddl) from=300n to=400n
meas tran ihigh avg i(vddl) from=800n to=900n
let rise_ns = 1e9*trise
let fall_ns = 1e9*tfall
let delay_ns = max(rise_ns, fall_ns)
let static_na = 1e9*max(abs(ilow), abs(ihigh))
print rise_ns fall_ns delay_ns static_na
.endc
.end
