# Release by EN: RST driven from RSTB

## Failure
With the RSTB dummy at 4 um (note on the dummy's width on the present core), RAMP still dipped 3 to 19 uV below V2 at the release by EN at 10 nA, because RST began to fall before RSTB rose.

## Attempt 2 on the present circuit
RST is now the output of an inverter on RSTB (1/0.45 um NMOS, 2/0.4 um PMOS) in place of the always-on transmission gate from RSTI, so RST moves only after RSTB has switched and the dummy always acts first (ip/comparator.sp, layout/comparator.py). Run on the extracted netlist first (core_tb's first 25 us, scratch runs of 2026-12-24), then on the redrawn core in the channel bench.

| Run | Lowest RAMP less V2, 10 nA |
|---|---|
| release by EN, core alone, typ, slow, fast, ss 3.0 V 85 C bcs, ff 3.6 V 0 C wcs | +4.7, +4.2, +5.1, +5.0, +5.2 uV (the plate's level before EN is 3 to 5 uV above V2) |
| whole run of core_tb, every release included, ten corners and crossings | -11.4 to +5.1 uV |
| channel bench, typ (`signoff sim signoff/asapulse.toml channel --corner typ`) | 0.499994 V, at a steady release at 10 nA |

## Cause of what remained
The release by EN no longer dips. The remaining 5 to 11 uV come at the end of each steady reset at 10 nA, before any edge of the release, and V2's own pin falls with the plate: at the lowest point of the typ run the pin stood 5.5 uV below its 0.5 V source (about 55 nA out through its 100 ohm) and the plate within 1 uV of the pin, while CIN stood 4 uV below the plate, so current flowed from the plate through the bypass into the comparator's input. The reading is that the input's gate capacitance charges as the input pair's internal nodes move near the lower trip; that was not isolated further. At 40 nA and above the plate rests I times 380 ohm above V2 and stays above it.

## Kept
RST from RSTB. The row is still missed; the next attempt is the note on the V2 reference switch.
