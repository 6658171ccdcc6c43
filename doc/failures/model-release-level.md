# Model's ramp released above V2

## Failure
The first model had one time constant for its regenerative stage and took the reset conductance from the reset time alone. Calibrated to the core's delay at the upper trip (100 ns) and its reset time (70 ns) on the 500 nA block ramp, its delay at the lower trip came out 31 ns against the core's 47 ns, so the conductance was set for a 38 ns discharge in place of 23 ns. The model released RAMP at 0.5053 V, where the transistors release it at 0.5002 V, and its period at 500 nA was 0.46% short of the channel's (`signoff sim build/model/asapulse.toml model --corner typ`).

## Cause
The span of each ramp starts where the reset leaves RAMP. A discharge that is too slow for the delay at the lower trip leaves a few mV of the span undone, and the reset time, which the period holds, cannot show it.

## Fix
The lower trip's delay became a parameter of its own (t_lower), and the stage's time constant follows the direction of its state: tau_rise while it rises, for the upper trip, and tau_fall while it falls, for the lower one. A first attempt tied the time constant to the state instead. It kept the state from settling high before the fast reset swept past the lower trip, and the model's reset ended with RAMP at 0.567 V, which the bench refused. Three shape constants are now set on the block ramp, so that the model's delay at each trip and its reset time are each within 1% of the core's.

## Result
In the same run after the fix, the model's ramp starts within 0.3 mV of the transistors' (0.4999 against 0.5002 V), and the model agrees with the channel's 1/T at 500 nA within 0.03% at typ.
