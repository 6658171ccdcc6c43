# Loop order of the potentiostat and the WE loop

## Attempt
The plan made the potentiostat the slow loop and gave we_ota a dominant pole with a series-R zero and a mid-band gain of 4 to 5, so that the WE loop would cross at least 3 times above the potentiostat.

## Failure
A linear model of the coupled cell, a short script that the project does not keep (both electrodes, Rs, Rct, Cdl and the 2 pF pins, the potentiostat as a two-stage amplifier and the WE loop as a transconductance), showed that the weaker loop always ends up driving Cdl. At 40 nA the WE loop's mid-band transconductance is only about 2.75 uS, so the potentiostat's current returns through Cdl in series with some 360 kohm, and its loop gain levels off and crosses in the pin capacitance, above the WE loop. To stay the slow loop the potentiostat would need under about 0.9 uS and a zero near 10 to 20 Hz, a time constant of 20 ms or more, which takes nF to uF of capacitance. With potentiostats that can be built, the plan's WE loop kept only 10 to 30 degrees at 40 nA. This is the case raised by the second review of the plan.

## Fix
The order is reversed. The potentiostat is compensated by a Miller capacitor into its output-side cascode (2.5 pF, Ahuja), so it is an integrator gm1/Cc into the cell's capacitive divider and its loop does not depend on Cdl. It is the fast loop and crosses near 0.5 MHz. The WE loop is the slow one: we_ota's output carries Rz = 11 Mohm in series with Cz = 40 pF, a zero near 0.37 kHz below its lowest crossing, and a mid-band gain near 100. It crosses between 0.7 kHz (10 nF, 40 nA) and 137 kHz (400 pF, 1 uA), at least 3.6 times below the potentiostat.

## Result
In the sign-off run of 2026-12-22 both loop benches ran at typ, slow and fast, at Cdl of 400 pF, 2 nF and 10 nF and WE currents of 40 nA and 1 uA. The potentiostat kept 104.9 degrees or more, and the WE loop 53.8 degrees or more (fast, 40 nA, 10 nF, crossing at 0.7 kHz). The cost is area: Cz is about 26,500 um2 of MIM and Rz about 3.7 mm of rhigh strip.
