# Release by EN: the RSTB dummy widened on the present core

## Failure
After the dead-time cancellation and the redraw of the core, RAMP, read on the capacitor's plate, dipped 0.13 to 0.26 mV below V2 within a few ns of the release by EN, against the project row ramp_above_v2 (at least 0.5 V): 0.49982, 0.49987 and 0.49974 V at typ, slow and fast (channel bench, every block extracted, sign-off run of 2026-12-24). The earlier notes on the release (charge injection of the reset switch, order of the reset's edges, the bypass's charge) were written on the circuit before the redraw.

## Attempt 1 on the present circuit
The half-size dummy on RSTB (3 um) was widened to 4 um, two thirds of the 6 um reset switch, in the extracted netlist of the present core (core_tb's first 25 us at 10 nA, 100 nA and 1 uA, scratch runs of 2026-12-24). Widening it further to 4.5 and 5 um changed nothing.

| Corner | Lowest RAMP less V2 after EN, 10 nA, 3 um | 4 um |
|---|---|---|
| typ | -184 uV | -9.8 uV |
| slow | -135 uV | -12.2 uV |
| fast | -260 uV | -10.9 uV |
| ss, 3.0 V, 85 C, bcs | -201 uV | -3.2 uV |
| ff, 3.6 V, 0 C, wcs | not run | -18.6 uV |

## Cause of what remained
With the wider dummy the plate settles some 0.1 mV above V2 after the release, but a dip of 10 to 20 uV remains within 0.1 ns before RSTB moves. RST came from RSTI through an always-on transmission gate: its edge is slower than the RSTB inverter's overall, but begins with RSTI's, and RST fell some 80 mV while RSTB had not yet moved; the switch's overlap capacitance took that step onto the plate.

## Kept
The 4 um dummy (ip/integrator.sp, layout/integrator.py). The row is still missed: the next attempt is the note on RST driven from RSTB.
