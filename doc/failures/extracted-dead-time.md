# Dead time of the extracted core

## Failure
The first extraction of the drawn core ran core_tb with a dead time of 170 to 178 ns, against about 100 ns on the schematic, and linearity at 40 nA of 2.15 to 2.49% of reading against 3% (`signoff sim signoff/core.toml core_tb`, typ, slow, fast). The reset phase, PULSE's width, grew from 52 to 81 ns, and the comparator's delay at V1 grew as well.

## Cause
The drawn comparator carries 17 fF of wiring on X, 31 fF on Y, 19 fF on DA and 28 fF on TL, on top of the 10 fF of cshunt that every node keeps. The first stage's 2 uA tail slews X, and the second stage's 2 uA load slews Y, through the lower trip, so the extra charge lengthens both phases. Transient runs of the core alone on the extracted netlist, with the tail and load devices widened in the netlist, gave a reset phase of 81, 67 and 59 ns for 2, 3 and 4 uA.

## Fix
The tail and the second stage's load each became eight 0.5 uA units (4 uA), and the input pair's INP-side units went from 0.95 to 0.8 um so that the trip points stay 20 to 30 mV above V1 and V2 at the larger current. Power rose from 68 to 80 uW at typ.

## Result
In the sign-off run of 2026-12-23 on the extracted core, td is 159, 170 and 159 ns at typ, slow and fast, and linearity at 40 nA 1.81, 1.76 and 1.95% (channel) and 1.82, 1.76 and 1.96% (core_tb). The dead time was then still above the plan's 90 ns budget. It is now cancelled by a lead resistor between the mirror and the ramp capacitor ("CA channel architecture", section 14.2; note on centring the lead resistor), and the project row dead_time_budget holds what is left of it within 90 ns at every corner.
