# WE loop margin with the VDDA-referred gate drive

## Failure
The first cut of the gate drive replaced we_ota's PMOS follower with a V-I NMOS (1/8 um) into a PMOS diode from VDDA at three times the mirror's W/L, with Cz left at 60 pF. It held every row, but with little to spare at both ends of the WE loop's range: 46.0 degrees at fast, 10 nA and 10 nF (row we_phase_margin_10n, at least 45), and 51.2 degrees at slow, 1 uA and 400 pF, against 48.6 and 59.8 degrees with the follower. The follower had a gain near 1, the V-I stage and diode give gm_vi/gm_diode of about 0.6 at 10 nA, so the lowest crossing fell from 0.32 to 0.30 kHz, onto the 0.2 kHz zero of Rz and Cz. At 1 uA the V-I NMOS's gate capacitance, which the follower bootstrapped, loads we_ota's output, whose resistance above the zero is Rz, and the diode puts GATE's pole near 0.9 MHz: together about 8 degrees at the highest crossing.

## Attempts
Each on we_loop at typ, slow and fast, five points (scratch runs of the sign-off decks with we_ota changed, extracted core):
- V-I NMOS 2/8 um: 49.4 degrees at fast, 10 nA, but 46.1 at slow, 400 pF, 40 nA and 48.8 at slow, 1 uA, because every crossing rises.
- Diode at 6 I (two units), V-I NMOS 1/8 or 2/8 um: GATE's pole doubles, but 42.3 or 46.2 degrees at fast, 10 nA, since gm_vi/gm_diode halves; 50.0 at slow, 1 uA with 2/8 um.
- V-I NMOS 0.6/8 um, for more headroom at we_ota's output: 48.7 degrees at fast, 10 nA.
- Two 1/8 um NMOS in series: 47.5 at fast, 10 nA and 46.8 at slow, 1 uA.

## Fix
Cz grew from three to four 20 pF MIM units (80 pF), which moves the zero from 0.2 to 0.15 kHz and leaves the mid-band gain and every high-frequency pole where they were. The V-I NMOS stays at 1/8 um.

## Result
`signoff sim signoff/asapulse.toml we_loop --corner C` at typ, slow and fast on the extracted core, other blocks on the schematic: 51.5 degrees at fast, 10 nA, 10 nF, and 51.2 degrees at slow, 1 uA, 400 pF, the two lowest margins. The cost is one more MIM unit of 13,200 um2.
