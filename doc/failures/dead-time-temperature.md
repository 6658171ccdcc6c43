# Dead time held over temperature: the lead resistor's material

## Failure
With the lead resistor RL all rppd (34 um, about 8.8 kohm), the stretch figure (1/T from its least-squares line from 10 nA to 1 uA, largest deviation in % of each reading) met 2% at the three signed-off corners but not at a legal crossing of the ranges: 2.30% at ss, 3.0 V, 85 C with bcs passives and 1.71% at ff, 3.6 V, 0 C with wcs passives, on the extracted core (core_tb with 10 nA added, `signoff sim` at each crossing, 2026-12-24). The remaining dead time there was 74 and -16 ns.

## Cause
The dead time td (comparator delay, reset and release) is 143 ns at ff, 3.6 V, 0 C and 182 ns at ss, 3.0 V, 85 C on the extracted core, and grows about 1800 ppm/K; RL C follows rppd's +170 ppm/K and spreads -20 to +20% with the resistor and the MIM corners together (108.5 ns at bcs and 85 C, 159.3 ns at wcs and 0 C). The two spans add at those two crossings: 90 ns of remaining dead time between them, against about 72 ns that the 2% row allows once td's fall from 100 nA to 1 uA is counted (about 0.055% of reading a nanosecond). The passives' spread is the larger part, so no choice of RL C alone met the row with margin; the temperature coefficient is the part a resistor can change.

## Attempts
Each candidate was judged from core_tb's periods at the ten corners and crossings, shifted by C (RL_old - RL_new) with each resistor's value at that corner from the kit's models, then run on the extracted netlist with the new resistors (scratch runs, 2026-12-24).

| RL | Worst stretch figure, predicted | Run on the netlist |
|---|---|---|
| rppd 34 um (as landed) | 2.30% (ss, 3.0 V, 85 C, bcs) | 2.30% |
| rppd alone at its best length, 35 um | 2.12% | not run |
| rppd 26 um and rsil 170 um in one unit, a quarter in rsil | 1.93% | 1.94% (ss, 3.0 V, 85 C, bcs); redrawn as four 41.5 um units: 1.99% at ff, 3.6 V, 85 C, wcs |
| rppd 27.5 um and rsil 4 x 33 um, a fifth in rsil | 1.87% | 1.86% on the redrawn core |
| all rsil | 2.40% (ff, 3.6 V, 85 C, wcs) | not run |

More rsil (+3100 ppm/K, -14 to +14%) makes RL C follow td over temperature but widens its spread over the passives' corners, and moves the worst case to the hot crossing with wcs passives.

## Fix
RL is rppd 27.5 um and four rsil units of 33 um in series (about 7.1 and 1.8 kohm, RL about +760 ppm/K, RL C about 134 ns at typ), drawn folded beside the rppd (ip/integrator.sp, layout/integrator.py). core_tb with 10 nA is a project row at the two crossings that decide it (signoff/core.toml, core_stretch_10n, at most 2%).

## Result
On the redrawn, extracted core (`signoff sim` of core_tb at each corner, 2026-12-24): 0.41, 1.29 and 0.72% at typ, slow and fast; 1.86% at ss, 3.0 V, 85 C, bcs; 1.86% at ff, 3.6 V, 0 C, wcs; 1.06% at ff, 3.0 V, 85 C, bcs; 0.80% at ss, 3.0 V, 85 C, wcs; 1.16% at ss, 3.0 V, 0 C, bcs; 1.83% at ff, 3.6 V, 85 C, wcs; 0.54% at ff, 3.6 V, 0 C, bcs. The margin is about 0.14% of reading, or some 2.5 ns of remaining dead time; the crossings record (`make crossings`) repeats these.
