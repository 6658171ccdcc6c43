# Up-shifter detector's stack at short channels

## Failure
With the diodes XD1 and XD2 at 0.5/0.45 and XU at 0.5/0.4, the detector passed 39.5 nA from VDDA at fast (85 C, VDDL 1.08 V, VDDA 3.6 V, IN low and high), twice the 20 nA static row (scratch transient of the block alone). Short channels also move their thresholds more with process and temperature: the stack's current at slow, 0 C, 3.0 V with VDDL at 0 over its current at fast, 85 C, 3.6 V with VDDL at 1.08 V was 0.35 with 0.5/0.5 devices against 0.65 with 1/0.6 (operating points of the stack alone).

## Fix
All three at W/L 1/0.6 um.

## Result
`signoff sim signoff/blocks.toml up_shifter_tb --corner fast` on the extracted block: static current 3.93 nA at VDDL 1.08 V and VDDA 3.6 V; at slow OUT falls below 0.1 V 3.95 us after VDDL starts to fall.
