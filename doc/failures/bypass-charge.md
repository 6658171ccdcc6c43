# Charge of the lead resistor's bypass

## Failure
The first cut of the dead-time cancellation had the bypass switch (12 um NMOS across RL, gate BYP = SEL) and no dummy for it. On the schematic core at typ with 1 uA forced into CIN (a scratch deck of the core alone), every ramp started at 0.49631 V, 3.7 mV below V2: when the bypass opened, its channel charge (about 66 fC) went into CIN and, through RL within about a nanosecond, onto the plate. BYP falls only about 0.7 ns before RST, and the reset switch's time constant with the V2 source is about 6 ns, so the switch could not take the charge back before it opened too. The steady ramps then started below V2, against the project row ramp_above_v2, and the span grew by 3.7 mV.

## Attempts
| Attempt | Dummy | Plate at the release (V2 = 0.5 V) | What was left |
|---|---|---|---|
| 1 | none | 0.49631 V | the bypass's whole charge on the plate |
| 2 | 12 um dummy on CIN, driven by BYPB = NOT BYP (an inverter after BYP) | 0.50123 V | the dummy's charge landed on CIN's 110 fF first and spiked the comparator's input to 1.08 V right after its decision; the plate dipped to 0.4973 V while the reset switch was still closed |
| 3 | 12 um dummy on the plate, driven by BYPB from its own NAND(Y1, ENI), BYP = NOT BYPB | 0.50061 V | none below V2: the dummy turns on an inverter delay before the bypass turns off, so the plate moves up (to 0.5023 V) and back |

## Fix
Attempt 3: the dummy sits on the plate, where both charges end, and turns on before the bypass turns off, so the plate never dips during the reset. CIN still dips to about 0.30 V for a nanosecond as the bypass opens, after the comparator has decided and its reference has gone back to V1, which pushes the comparator the way it is already going.
