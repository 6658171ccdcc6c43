# Power-up bench stalled with a looser truncation tolerance

## Failure
The power-up bench ran 600 us in steps of at most 3 ns, about 12 minutes a corner. With steps of at most 30 ns it took half as long, not a tenth, because the 3 ns steps were not most of its work: of the 90,508 time points of the 30 ns run at typ, 68,466 are finer than 3 ns, about 550 at each of the 121 resets, where the comparator's and the level shifter's snaps run in steps of 2 to 30 ps. About 100 of those resets fall in the first 225 us, while Cdl charges and the period is 2.2 us. A looser truncation tolerance (`trtol=50`, against the default 7) halved the cost of those resets, but the whole run then stopped at 89.3 us at typ with "Timestep too small" on xdut.xch.ibcore.

## Attempts
Each attempt is the deck that `signoff sim signoff/asapulse.toml startup --corner typ` writes, run again by ngspice with the step, the end or the tolerance changed, or the comparator_mc deck of typ sample 1 likewise.

| Attempt | Result |
|---|---|
| startup, 30 ns steps, 600 us | 383 s against 700 s; settle 247.254 us, period 15.5538 us, cell 3.9794 mV, as at 3 ns |
| startup, ending at 500 us (the 3 ns run's waveform, cut) | period 15.5445 us and cell 4.367 mV, against 15.5538 us and 3.979 mV: both still creep, by 0.0014 us and 0.06 mV a period |
| startup, 30 ns steps, trtol=20, first 60 us only | 50 s against 72 s; the 22nd rise 8 ns earlier than at 3 ns |
| startup, 30 ns steps, trtol=50, first 60 us only | 32 s; the 22nd rise 28 ns earlier |
| startup, 30 ns steps, trtol=50, 600 us | stopped at 89.3 us ("Timestep too small") |
| comparator_mc, the trip ramps in steps of at most 10 us in place of 2 us | upper trip 24.529 mV against 25.032 mV |

## Fix
The power-up bench runs its 600 us in steps of at most 30 ns with the options as they were. comparator_mc keeps its 2 us steps on the trip ramps and takes the free-running core in steps of at most 20 ns at 1 uA and 10 ns at 3 uA.

## Result
`signoff sim signoff/asapulse.toml startup` at each corner, against the same command on the 3 ns deck:

| Corner | Settle | Final period | Cell voltage error | Simulation |
|---|---|---|---|---|
| typ | 247.254 us (247.258) | 15.5538 us (15.5538) | 3.9794 mV (3.97938) | 346 s (698 s) |
| slow | 274.177 us (274.181) | 17.0840 us (17.0841) | 4.09761 mV (4.0976) | 397 s (869 s) |
| fast | 247.384 us (247.392) | 14.0688 us (14.0689) | 2.60222 mV (2.6022) | 372 s (753 s) |

`signoff sim signoff/asapulse.toml comparator_mc --corner typ --samples 5` gives each sample's trips as before, its periods within 0.0002 us and its resets within 0.1 ns, in 31 s a sample against 70 s; the 30 samples at typ, and 5 at slow and at fast, ran without a stall. The reset edges remain most of the power-up bench's time, so it stays at half of its old time and not the quarter aimed for: a quarter needs a looser tolerance, and the one tried stalled.
