# Gain error of the channel

The channel's gain error is the fitted slope of 1/T against the WE current, times 15 pF x 1.0 V, less 1. At typ it is -3.87% on the extracted core with the other blocks on the schematic, against a limit of -10 to +10%. It has three parts, each of which lengthens the period.

| Part | Figure at typ | Share of the gain | How it was taken |
|---|---|---|---|
| Span | upper trip 22.4 mV above V1, so each ramp spans 1.022 V from V2 on the plate | -2.2% | mean of the upper trip over comparator_mc's 30 samples |
| Remaining dead time | td - RL C = 27.5 ns | -0.19% | the five-point fit of I / (C dV + I (td - RL C)) from 40 nA to 1 uA |
| Capacitor and mirror | 15.23 pF as the model's block run at 1 uA takes it from the plate's slope, and the mirror's ratio | -1.5% | the rest of the measured gain error; the block run's capacitance alone gives -1.5% |
| Product | | -3.87% | measured |

The span is the upper trip less V2, not V1 - V2, because the reset switch holds the plate at V2 through the comparator's delay, so each ramp starts at V2. The upper trip's offset therefore does not cancel, and its mismatch spread (sigma 3.2 mV over the 30 samples) moves the gain by about 0.3% sigma. The comparator sees the plate plus I RL, so the ramp stops RL C early; that time is cancelled against the dead time, not counted in the span. The capacitor part holds the MIM's own value at typ, RAMP's 40 fF of extracted wiring, the switches' and dummies' junctions and gates on the plate, and 10 fF of cshunt, and the mirror's ratio, whose mean error is within 0.1% in mirror_mc. At the slow and fast corners the MIM moves by its wcs and bcs values, which is why the gain is held at typ alone.

Before the dead time was cancelled, td was 159 ns and cost -1.1% of gain and 1.8 to 1.9% of reading at 40 nA (note on the extracted dead time).

Runs: `signoff run signoff/asapulse.toml` on 2026-12-23 (channel, comparator_mc with 30 samples, and the model's block runs, at typ, extracted core, other blocks on the schematic).
