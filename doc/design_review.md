# Design review of the CA channel

The plan was reviewed before any circuit existed, by reading and hand calculation. Ten findings (R1 to R10) were folded into the plan, and a second review raised four more cases (S1 to S4). The tables below give, for each, the failing case, its severity, the fix, the run that covers it, that run's figure and the status. Figures are from the schematic, in the sign-off run named under each table.

## 1. First review

The first review's findings and the runs that show them are listed below.

| Finding | Failing case | Severity | Fix | Run | Figure | Status |
|---|---|---|---|---|---|---|
| R1 | A reset to VSS undershoots V2 by about 0.26 V, a -21% gain error | serious | One NMOS switch to V2 is reset and precharge (gate OUT OR NOT EN); the comparator's lower trip sits about 20 mV above V2 by an unequal input pair | channel | lowest RAMP 0.4988, 0.4991, 0.4984 V and td 101, 107, 103 ns at typ, slow, fast; lower trip 20 mV above V2 in the core bench, 11.0 to 27.2 mV over 12 mismatch samples | fixed; RAMP ends up to 1.6 mV below the 0.5 V source at release, and td is over the 90 ns budget (linearity_40n still met); the 30-sample stall run is pending |
| R2 | A single-stage potentiostat needs 23 to 28 mV of input error to sink 1 uA | serious | Folded cascode with a class-A NMOS output stage that sinks 3 uA at the slow corner | channel, vcell_err_mv at 1 uA, every corner | vcell_err_mv 0.14, 0.08, 0.31 at typ, slow, fast | fixed; the 3 uA overload point is not recorded yet (pending) |
| R3 | The WE loop crosses among the follower, mirror and OTA poles, and the loops were not ordered | serious | Loops ordered and compensated; the order was later reversed (see S3) | pstat_loop, we_loop, 6 points a corner | pstat 104.9 deg or more near 0.5 MHz; WE loop 53.8 deg or more, 0.7 to 137 kHz | fixed, with the loop order reversed |
| R4 | With its well at VDDA the follower's gate must sit near 0.5 V, below a plain NMOS-input stage's reach | serious | Follower well tied to its source; folded-cascode we_ota | channel, we_ota_out_1u_v | we_ota output at 1 uA 1.38, 0.93, 1.87 V at typ, slow, fast | fixed |
| R5 | A 32 MHz clock in the long transients breaks the CI budget | serious | The channel bench runs without a clock; CI prints each bench's wall time | `.ci/run` | channel 928 s of runs over three corners run side by side; the whole sign-off about 8 minutes | fixed; the clocked channel_counter bench is not built yet |
| R6 | L = 30 um is outside the hv models' fitted range | minor | Three 10 um units in series, parallel strings as separate instances | mirror_mc, 30 samples | ratio_40n -1.90 to +1.92%, ratio_1u -0.61 to +0.62% (mean and 3 sigma) | fixed |
| R7 | A RAMP pin adds 2 pF and its leakage to the integrator | minor | RAMP has no pin; benches probe it inside the core | channel, gain_err_pct at typ | gain_err_pct -3.24 at typ on the schematic with estimated wire loads | fixed on the schematic; the extracted core is not drawn yet |
| R8 | The stretch row needs a dead time of 35 ns or less | minor | None: the row is printed and gates nothing | channel, lin_10n_pct | lin_10n_pct 4.97, 4.85, 5.47 at typ, slow, fast | unmet as expected; a stretch row, it gates nothing |
| R9 | The first period after EN is partial | minor | The counter counts from one pulse to the next | counter bench | none | not built yet: the counter is later work |
| R10 | 16 periods at 10 nA need 20 bits | minor | 20-bit count with an overflow flag | counter bench | none | not built yet: the counter is later work |

Run: `signoff run signoff/asapulse.toml` on 2026-12-22 (SIGNOFF OPEN); R1's trip-point spread and the enable toggle come from the core's own block runs at typ, slow and fast, which are not committed benches.

## 2. Second review

The second review's cases and what became of them are listed below.

| Case | Failing case | Severity | Fix | Run or test | Figure | Status |
|---|---|---|---|---|---|---|
| S1 | Signed linearity and agreement figures held to a maximum only let a large negative error pass | serious | lin_40n_pct and lin_10n_pct are absolute values; the model's agreement will be too | `tests/test_channel.py` and `tests/test_fit.py` feed a -4.6% deviation at 40 nA | refused by the 3% bound | fixed for the channel; the model is not built yet |
| S2 | No row looks at PULSE, so a level shifter that fails at the slow corner passes | serious | Periods and the first period come from PULSE crossings of VDDL/2; a run without full PULSE swing, or with a pulse count unequal to the RAMP resets, prints no figure | channel, every corner, and `tests/test_channel.py` | every period of the channel bench is taken from PULSE at typ, slow and fast | fixed |
| S3 | At 40 nA the potentiostat cannot be the slow loop | serious | Loop order reversed: the potentiostat is an integrator through its Ahuja capacitor and is the fast loop; the WE loop is slow, with its zero below its lowest crossing | pstat_loop, we_loop | as R3 | fixed |
| S4 | The counter has no defined restart and counts across a disable | serious | To be built in: done and count hold until rst_n, each measurement starts with an rst_n pulse, rst_n is held low whenever EN is low, and both sequences are tested | counter bench | none | not built yet: listed in `signoff/pending` |
