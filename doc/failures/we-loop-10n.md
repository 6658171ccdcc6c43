# WE loop margin at 10 nA

## Failure
The review of the first cut ran we_loop at 10 nA, the stretch row's lowest current. At the fast corner with 10 nF the loop crossed at 0.35 kHz, just below the 0.37 kHz zero of Rz (11 Mohm) and Cz (40 pF), and kept 34.1 degrees. The zero has to sit below the lowest crossing, and at 10 nA the mirror's transconductance is about 25 times smaller than at 1 uA.

## Fix
Rz grew from four to five 2.7 Mohm rhigh strips (13.5 Mohm) and Cz from two to three 20 pF MIM units (60 pF). The zero moved down to 0.2 kHz, and the mid-band gain rose by a quarter. The WE loop now has a project row at 10 nA with 400 pF, 2 nF and 10 nF.

## Result
`signoff sim signoff/asapulse.toml we_loop --corner C --at iwe=10n,40n,1u` at typ, slow and fast, on the schematic. The worst margin at 10 nA is 48.6 degrees (fast, 10 nF, crossing at 0.32 kHz). Over the locked points (40 nA and 1 uA) the worst margin rose from 53.8 to 59.8 degrees (slow, 400 pF, 40 nA), and the highest crossing is now 124 kHz (slow, 400 pF, 1 uA). The cost is one more MIM unit of 13,200 um2 and one more rhigh strip.
