# Steady release at 10 nA: the V2 reference switch

## Failure
After RST was driven from RSTB (note on that change), the plate dipped 5 to 11 uV below V2 at the end of the steady resets at 10 nA, against the project row ramp_above_v2; V2's pin dipped with it.

## Attempt 3 on the present circuit
Taken first for the cause: the reference select's NMOS on V2 (XG2N, 1/0.45 um), whose channel charge lands on V2 when SEL falls. Two changes were run in the extracted netlist, one at a time, with the two changes before: XG2N halved to 0.5 um, and a half-size NMOS dummy on V2 driven by SELB (core_tb at 10 nA over one steady period, typ and ss, 3.0 V, 0 C with bcs passives, scratch runs of 2026-12-24).

| Run | Lowest RAMP less V2, 10 nA, typ | ss, 0 C, bcs |
|---|---|---|
| before | -6.3 uV | -11.4 uV |
| XG2N 0.5 um | -6.2 uV | -11.4 uV |
| dummy on V2 | -6.3 uV | -11.4 uV |

Tighter tolerances (reltol 1e-5, vntol 1e-7) left -4.6 uV at typ, so the dip is not the solver's.

## Cause
Not the reference switch: the dip builds up over some 5 ns before SEL moves. What the runs show is a current of a few tens of nA from the plate into the comparator's input and out of V2's pin through its 100 ohm source (note on RST driven from RSTB); it moves V2's pin itself, and the plate follows the pin within 1 uV.

## Result
Neither change was kept. ramp_above_v2 stays missed after three attempts on the present circuit (this note and the notes on the dummy's width and on RST driven from RSTB) and stays in `signoff/pending` with its best figures. Raising the plate's resting level above V2 would take a reset switch of about 1 kohm, which lengthens the reset and the dead time; a lower V2 source resistance is the user's.
