# Order of the reset's edges at the release

## Failure
After the first four attempts on the reset switch's charge (note on the charge injection of the reset switch), RAMP still dipped below V2 at the release by EN, against the project row ramp_above_v2, because EN's slow edge let the dummy act while the switch still conducted.

## Attempts
Each attempt was judged by the lowest RAMP from the start of EN's edge to the end of the run, the EN release included.

| Attempt | Drive of the half-size dummy | Lowest RAMP (V2 = 0.5 V) | Where |
|---|---|---|---|
| 5 | as 4 with the gate's channels 2 um long, so that RSTB leads RST, and EN buffered by two inverters | 0.50012, 0.50011 and 0.50019 V at EN, 0.5003 to 0.5006 V at steady releases (core alone at 0.5 to 1 uA on the schematic, typ, slow, fast) | none below V2 |
| 6 | as 5, on the extracted core, in the channel bench | 0.49997, 0.49997 and 0.49992 V (typ, slow, fast), at 10 nA | a dip of 0.03 to 0.08 mV within 10 ns of the release by EN; steady releases 0.2 to 0.6 mV above V2 |
| re-measure | as 6, after the dead-time cancellation (lead resistor, its bypass and the bypass's dummy on the plate; RAMP read on the plate), redrawn core, channel bench | 0.49982, 0.49987 and 0.49974 V (typ, slow, fast), at 10 nA | a dip of 0.12 to 0.26 mV below the level before the release, 13 to 15 ns after EN's edge starts, at the release by EN only |

## Cause
The dip left in attempt 6 did not change when the dummy was widened from 3 to 4 um in the extracted netlist (0.035 to 0.042 mV below the level before the release at every corner), so it is not the switch's channel charge that the dummy answers. At a steady release RAMP still sits a fraction of a mV above V2, left by the discharge, and the same dip stays above V2. At the release by EN, RAMP has rested at V2, and the dip goes below it. Runs at 0.5 to 1 uA hide it, because RAMP then rests I times 380 ohm above V2.

## Fix
Attempt 5 is kept: RST reaches the switch through an always-on transmission gate of 2 um channels, RSTB comes from an inverter on the same node RSTI, and EN reaches the NAND gates through a two-inverter buffer. Steady ramps start 0.2 to 0.6 mV above V2, which adds to the gain error and does not depend on I.

## Result
ramp_above_v2 (at least 0.5 V) is still missed at the release by EN. Before the dead-time cancellation its best figure was 0.49997 V at typ (sign-off run of 2026-12-23). After it, read on the capacitor's plate, the figures are 0.49982, 0.49987 and 0.49974 V at typ, slow and fast (`signoff sim signoff/asapulse.toml channel`, each corner, 2026-12-23). The reset switch and its dummy did not change, so the row got no new attempt (review finding D6): it is marked out of reach in `signoff/asapulse.toml`, with three records of attempts: the note on the charge injection of the reset switch (attempts 1 to 4), this note (attempts 5 and 6) and the note on the bypass's charge (three attempts on the plate's level at the steady releases after the cancellation), and stays in `signoff/pending` with those figures. Why the dip grew from about 0.04 to 0.12 to 0.26 mV was not isolated: the extracted coupling of RST and RSTB to the plate (0.15 and 0.21 fF) accounts for about 0.03 mV of it, and the bypass and its dummy do not switch at the release by EN. The dip is 0.26 mV at most, against a lower trip margin of 15 mV at 3 sigma (comparator_mc, redrawn core, typ), so the comparator always trips.
