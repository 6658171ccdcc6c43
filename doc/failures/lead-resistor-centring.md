# Centring the lead resistor over the corners

## Failure
The lead resistor was first drawn 40 um long (10.35 kohm at typ), so that RL C (157 ns) equalled the extracted core's dead time (about 160 ns). On the redrawn, extracted core the channel's remaining dead time (the intercept of T against 1/I) was 4.1 ns at typ, and core_tb gave -17.3, 4.6 and 33.1 ns at slow, typ and fast, yet the stretch row printed 1.49% at typ with the 10 nA point above the line (`signoff sim signoff/asapulse.toml channel --corner typ`, and core_tb at each corner, 2026-12-23). Read against that, the slow corner, with RL C 189 ns, would have been near 2.8%.

## Cause
The dead time is not flat over the current: core_tb's dead time at each current (the period less the fitted line's 1/I part) was -4, 24, 17, 2 and -16 ns at 40, 100, 250, 500 nA and 1 uA at typ, with the same shape at slow and fast. The comparator's delay at V1 grows as the ramp slows, so td falls by some 40 ns from 100 nA to 1 uA. That bends 1/T up at the high currents, the other way from a constant dead time, and a line from 10 nA to 1 uA then passes below the 10 nA point. Cancelling the intercept exactly left that bend in place. The spread of RL C over the corners (rppd at -10 to +10% and +170 ppm/K, with the MIM's own spread: 129 to 189 ns) moves the stretch row by about 0.057% of reading a nanosecond.

## Fix
RL went to 34 um (about 8.8 kohm, RL C about 134 ns at typ), so that a remaining dead time of about 28 ns at typ cancels the bend there, and the slow and fast corners sit on either side of it.

## Result
Channel bench on the extracted core, 2026-12-23: linearity_10n 0.18, 1.11 and 1.07% at typ, slow and fast (stretch row, at most 2%), linearity_40n 0.09, 0.34 and 0.24%, remaining dead time 27.5, 10.8 and 51.3 ns.
