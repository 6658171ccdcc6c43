# Channel transient stopped at the comparator's snap

## Failure
The channel bench stopped at some ramp resets with "Timestep too small", naming the IBIAS or VBP node, at typ and fast. The core alone, with ideal bias sources, ran clean. Smaller time steps, gmin, rshunt, KLU and trapezoidal integration did not help.

## Cause
The failure sits in the comparator's Schmitt trigger. Its two feedback devices were drawn with drain and source exchanged: the PMOS XH3P had its source on VSS and the NMOS XH3N its source on VDDA. The devices are symmetric, so the circuit is the same, but the solver could not converge through the snap with that orientation.

## Fix
XH3P and XH3N are drawn with the source on their internal node (HP and HN) and the drain on the rail. With that change the channel bench ran at typ, slow and fast.
