# Up-shifter detector released late by its own feedback

## Failure
The first detector had an inverter on OFF and a 0.3/4 PMOS from VDDA to OFF gated by the inverter's output, so that OFF would snap high once it tripped. The same feedback held OFF high as VDDL came back: XNS (1/0.45) had to win against that PMOS at full VDDA, and OFF fell only at VDDL 0.84 V at slow with VDDA at 3.6 V (0.78 and 0.71 V at typ and fast), in scratch transients of the block alone with VDDL ramped up over 100 us. A 0.3/2 feedback PMOS took it to 0.92 V, 0.16 V under VDDL's 1.08 V, and XNS at 1.5 um won back 50 mV only.

## Fix
The inverter and the feedback PMOS are gone. The latch regenerates by itself once XNR wins against XP2, and it holds OUT low after OFF has reset it, so OFF need not snap. OFF then has one DC state at every VDDL.

## Result
DC sweeps of VDDL on the extracted block (scratch deck): OFF rises above 0.5 V when VDDL falls under 0.45, 0.39 and 0.49 V at typ, slow and fast, and falls back at the same VDDL; with VDDL at 0 it sits at 2.11, 1.84 and 2.31 V. `signoff sim signoff/blocks.toml up_shifter_tb` holds every up_shifter row at the three corners.
