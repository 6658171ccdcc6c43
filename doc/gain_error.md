# Gain error of the channel

The channel's gain error is the fitted slope of 1/T against the WE current, times 15 pF x 1.0 V, less 1. At typ it is -4.25% on the extracted core, against a limit of -10 to +10%. It has three parts, each of which lengthens the period.

| Part | Figure at typ | Share of the gain | How it was taken |
|---|---|---|---|
| Span | upper trip 23.3 mV above V1, so each ramp spans 1.023 V | -2.3% | mean of the upper trip over comparator_mc's 30 samples |
| Capacitor and mirror | RAMP rises at 65.96 mV/us with 1.000 uA at the WE pin: 15.16 pF as the mirror sees it | -1.0% | slope of the steady ramps of the channel bench at 1 uA |
| Dead time | td = 159 ns | -1.1% | the five-point fit of I / (C dV + I td) from 40 nA to 1 uA |
| Sum | | -4.4% | against -4.25% measured |

The span is the upper trip less V2, not V1 - V2, because the reset switch holds RAMP at V2 through the comparator's delay, so each ramp starts at V2 (0.2 to 0.6 mV above it after the release). The upper trip's offset therefore does not cancel, and its mismatch spread (sigma 4.8 mV over the 30 samples) moves the gain by about 0.5% sigma. The capacitor part holds the MIM's own value at typ, RAMP's 56 fF of extracted wiring, the input pair's gates, the switch's junctions and 10 fF of cshunt, and the mirror's ratio, whose mean error is within 0.1% in mirror_mc. At the slow and fast corners the MIM moves by its wcs and bcs values, which is why the gain is held at typ alone.

The dead time is the comparator's delay at V1 at the ramp's slope, the discharge to the lower trip and the release. It is 100 ns on the schematic and 160 to 170 ns on the extracted core, and it bends 1/T at the low end: it costs 1.8 to 1.9% of reading at 40 nA.

Runs: `signoff run signoff/asapulse.toml` on 2026-12-23 (channel at typ, extracted core) and `signoff sim signoff/asapulse.toml comparator_mc --corner typ` on 2026-12-23 (30 samples).
