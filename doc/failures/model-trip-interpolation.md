# Upper trip point read 1.3 mV low

## Failure
The model bench's first DC sweep of the comparator gave an upper trip point of 1.5230 V at typ. With the reset switch drawn narrower in a fault copy, the same sweep gave 1.5238 V, although the switch has no part in the comparator's decision.

## Cause
The sweep forced RAMP through 1 ohm. Just past the upper trip the reset switch closes and draws about 2.6 mA from the forcing source, so RAMP fell 2.6 mV between the last sweep point with OUT low and the first with OUT high. The measure interpolated RAMP across that drop and placed the trip 1.3 mV below the last point where OUT was still low. The narrower switch drew a tenth of the current, and its reading was nearly right.

## Fix
The forcing resistor is 10 mohm, so RAMP drops 26 uV past the trip.

## Result
The upper trip is 1.5239 V at typ, and the comparator's delay on the 500 nA ramp, measured from that trip, 100 ns in place of 126 ns.
