# Charge injection of the reset switch

## Failure
When the reset switch turned off, its channel charge went partly into RAMP and left the released ramp about 1 mV lower than the reset had brought it, and down to 0.04 mV below V2 in one trial. A ramp that starts below V2 contradicts the rule that RAMP never falls below V2.

## Fix
A half-size NMOS dummy, source and drain both on RAMP, is driven by OUTB, which rises as RST falls. It takes back the switch's channel charge. In the core bench the lowest RAMP of a steady period is now 1.1 to 2.0 mV above V2 at typ, slow and fast.
