# WE loop with the pad alone on WE

## Failure
The review of the first cut drove WE from a current source with only the 2 pF pad on it, as an electrical test fixture would, and RE tied to CE. The WE loop then has negative margin: the WE node is the loop's integrator, so its crossing scales with 1/C_WE, and with 2 pF it lands above the follower's and the mirror gate's poles. The channel oscillates on such a fixture.

## Attempt: one compensation from the pad alone to 10 nF
The loop gain above the we_ota zero is A gm_m / (2 pi C_WE), with A = gm Rz near 100 and gm_m the mirror's transconductance (about 0.27 uS at 10 nA, some 10 uS at 1 uA). From 10 nA into 10 nF to 1 uA into 2 pF the crossing moves by a factor of about 2 x 10^5. The lowest crossing must stay above the zero, which already takes 13.5 Mohm and 60 pF to sit at 0.2 kHz, and the highest must stay below the gate pole near 2 MHz. Both together would need a zero below 10 Hz, a time constant of at least 16 ms, which takes nF to uF on chip. This compensation was not taken.

## Fix
The datasheet states the smallest capacitance on WE that keeps 45 degrees at every corner and current, and the dummy cell that an electrical test needs. The sweep is `make we_fixture`, which writes its table into the records.

## Result
Read from `make we_fixture` (typ, slow and fast, 10 nA, 40 nA and 1 uA, on the schematic). A bare capacitor from WE to ground needs 2.2 nF (the slow corner sets it; typ needs 1 nF, fast 470 pF). A capacitor in series with 1 kohm, as the electrode's own Rs and Cdl, needs 470 pF (worst margin 51.2 degrees at slow, 53.0 at typ, 61.6 at fast; fast holds 46.6 degrees already at 220 pF). The test fixture is therefore 1 kohm in series with 470 pF to 10 nF, from WE to ground, beside the current source.
