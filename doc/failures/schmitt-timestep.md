# Channel transient stopped at the comparator's snap

## Failure
The channel bench stopped at some ramp resets with "Timestep too small", at typ, slow or fast depending on the attempt. ngspice named the IBIAS or VBP node, the first nodes of its list, but the core alone with ideal bias sources ran clean and the stall sat at the Schmitt trigger's snap in the comparator.

## Attempts
Each attempt below was a full or a 10 nA channel run at one or more corners.

| Attempt | Result |
|---|---|
| smaller maximum step, gmin, rshunt, KLU, trapezoidal integration | still stopped |
| Schmitt feedback devices drawn with source and drain exchanged | ran at slow and fast once, stopped at typ in the next run |
| itl4 = 100, itl3 = 20, chgtol = 1e-16 | ran at all three corners once, stopped at fast and typ with the final comparator |
| maxord = 2, vntol = 1e-6, abstol = 1e-13, chgtol = 1e-16 | ran at slow and fast, stopped at typ at the third reset of the 10 nA run |
| the same with cshunt = 1e-14 | ran at typ, slow and fast with either drawing of the feedback devices |

## Cause
The cause was not isolated device by device. The likely one, which the last attempt supports, is that the Schmitt trigger's stack nodes carried only junction capacitance, a few fF, so the regenerative snap had nearly no charge to slow it and the solver could not converge through it at some resets. The schematic also had no wire load on these nodes, which the drawn cell will have.

## Fix
Every node of every bench now carries 10 fF to ground (ngspice's cshunt, set once in the sign-off configuration) as the schematic's estimated wire load, and the channel deck keeps the tighter tolerances. The estimate lengthens the dead time from about 72 ns to about 100 ns at typ, which moves linearity at 40 nA from 0.95% to 1.37% of reading against 3%.
