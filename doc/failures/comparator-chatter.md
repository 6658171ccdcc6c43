# Comparator chatter at the lower trip point

## Failure
The first comparator had no hysteresis after its second stage. At the lower trip point the reference steps from V2 to V1, and the step couples through the reference-side input device's gate-drain capacitance into the first-stage output. That pulled the second stage back across its threshold right after the decision, and OUT gave three or four pulses per period in the core bench at typ.

## Fix
A Schmitt trigger with about 0.75 V of hysteresis follows the second stage, and both the reference select (SEL = OUT AND EN) and the reset switch (RST = OUT OR NOT EN) are taken from its regenerated output. The coupled kick of about 0.2 V now stays inside the hysteresis, and the core bench gives one OUT pulse per period at typ, slow and fast.
