# The model's reset-switch fault after the dead-time cancellation

## Failure
The planted model fault (the reset switch drawn at w = 0.6 um in place of 6 um, in schematic and layout) was caught by the project row model_linearity_40n while the dead time was about 160 ns. With the lead resistor, RL C cancels the designed dead time, and the fault's added reset time (48 to 244 ns on the schematic) only moves the model's dead time from about -56 to about +137 ns on the schematic, and to 175 ns on the extracted core at typ. The model's linearity at 40 nA is then 1.96% (schematic) and 2.24% (extracted core, typ), under the row's 3%: the fault was no longer caught by that row.

## Fix
The fault keeps its size, because a switch drawn at a tenth of its width is the slip it stands for. A project row, model_dead_time, holds the model's dead time (the intercept of its T against 1/I from 40 nA to 1 uA) within the plan's 90 ns budget at typ, since cancelling the dead time is what the lead resistor is for; the fault prints 175 ns there and fails it. The patch's layout hunk was redrawn for the new integrator (gate carried out on Metal3, source joined to the V2 via by Metal1), and its copy is DRC clean and LVS matched. model_linearity_40n stays as a row.

## Result
Fault run on a copy of the tree, extracted core, typ (`signoff sim signoff/asapulse.toml model --corner typ` in the patched copy, RL at 40 um): model_dead_time missed at 175.0 ns, model_linearity_40n met at 2.24%.
