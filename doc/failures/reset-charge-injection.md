# Charge injection of the reset switch

## Failure
When the reset switch turns off, its channel charge and its gate's overlap charge go partly into RAMP, which can leave the released ramp below V2. A ramp that starts below V2 contradicts the rule that RAMP never falls below V2 (ramp_above_v2, a project row). This note holds the first four attempts, on the dummy's drive; the note on the order of the reset's edges holds the next two and the re-measure after the dead-time cancellation.

## Attempts
Each attempt was judged by the lowest RAMP from the start of EN's edge to the end of the run, the EN release included.

| Attempt | Drive of the half-size dummy | Lowest RAMP (V2 = 0.5 V) | Where |
|---|---|---|---|
| 1 | none | about 1 mV below the reset level, 0.04 mV below V2 in one trial | each release |
| 2 | OUTB, which rises as RST falls | 0.4984 to 0.4991 V at typ, slow and fast | the release by EN, where OUTB does not move (review finding C4) |
| 3 | RSTB, an inverter on RST | 0.4992 V at EN, 0.49968 V in steady periods (channel, typ) | a dip of about 0.1 ns at each release, the dummy one inverter delay late |
| 4 | RST through an always-on transmission gate, RSTB through an inverter, both from RSTI | 0.4995 V at EN, 0.4999 V at steady releases (core alone at 0.7 uA, typ) | EN's slow edge makes RSTI fall slowly, so the dummy acts while the switch still conducts |

## Cause
Attempts 3 and 4 showed that the order of the two edges matters more than the dummy's size. A dummy that turns on after the switch turns off lets RAMP dip for the delay between them. One that turns on while the switch still conducts takes its charge from V2 through the switch and compensates nothing. The dummy must turn on just before the switch turns off, with both edges sharp.

## Fix
Attempt 4's structure (RST and RSTB from one node RSTI) is kept; the order of the two edges is set in the note on the order of the reset's edges.
