# Up-shifter held low by a leakage imbalance

## Failure
The first way to a defined output with VDDL off was a plain cross-coupled up-shifter whose only DC state with both inputs low has OUT low: a 4/0.4 PMOS with its gate on VDDA beside XP1 on X, a 4/0.45 NMOS with its gate on VSS beside XN2 on Y, so that X leaks up and Y leaks down. With VDDL falling to 0 in 1 us while IN was high, OUT fell below 0.1 V after 1.1 ms at fast, 0.16 to 0.19 s at typ and 5.3 s at slow (scratch transients of the block alone, 200 s long). An off hv device leaks 0.007 pA/um (PMOS) at ss and 0 C against 41 pA/um at ff and 85 C, so a leakage that acts within milliseconds at slow would break the 20 nA static row at fast.

## Fix
A VDDL-off detector with a designed current: a starved pull-up from VDDA through two NMOS diodes (XD1, XD2) and a PMOS with its gate on VDDL (XU) into OFF, against an NMOS with its gate on VDDL (XNS). While VDDL is on, XU sees VDDA - VDDL less the diodes' drop and passes a few nA, which XNS sinks; with VDDL at 0 its gate is low and XNS is off. OFF turns on XNR, which pulls Y down, and the latch holds OUT low. The diodes' body effect keeps the current at slow, 0 C, 3.0 V with VDDL off within a factor of two of the current at fast, 85 C, 3.6 V with VDDL at 1.08 V, where leakage spans three to four decades.

## Result
`signoff sim signoff/blocks.toml up_shifter_tb --corner C` on the extracted block: OUT below 0.1 V 0.94, 3.95 and 0.69 us after VDDL starts to fall at typ, slow and fast (off_fall_us), off_out_v 3.4 nV, 3.3 nV and 0.11 uV; static current at VDDL 1.08 V and VDDA 3.6 V 0.060, 0.0014 and 3.93 nA.
