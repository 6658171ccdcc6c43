# we_ota's bench on its extracted netlist: erratic AC solution

## Failure
The first run of we_ota_tb on the extracted we_ota (`signoff sim signoff/blocks.toml we_ota_tb --corner typ`) printed margins of 0 and -178 degrees at seven of its nine points, against 55 to 121 degrees with the schematic in the same deck. The loop gain was erratic above a few hundred hertz: |v(RET)| jumped by decades from one frequency to the next while v(INJ) stayed at 1.

## Cause
Magic extracts the body of each of Rz's five rhigh units as a conductor of its own, about 60 fF to VSS and a few fF to the chain's nodes, and signoff ties each such floating net to ground through 1e15 ohm. With ngspice's default pivot ratio (pivrel 1e-3) the sparse solver's pivots through those rows gave a wrong AC solution; the circuit itself is not at fault. Found by running the deck from its run folder: with the extracted netlist's floating resistors at 1e12 ohm, or with pivtol 1e-20, or with pivrel 1e-2, the curve came back to the schematic's (89.7 against 90.7 degrees at typ, 2 nF, 1 uA). A smaller loop break (1 MH and 1 F in place of 1 GH and 1 kF) did not help.

## Fix
`signoff/blocks.toml` sets `pivrel=1e-2` in its [spice] options, with the reason beside it. The channel's configuration keeps ngspice's default: its loop benches and the psrr bench on the extracted we_ota gave margins and curves that agree with the schematic's, and a rerun of the psrr deck at typ with pivrel 1e-2 gave the same currents to eight digits.

## Later
Once the lead resistor took four rsil units (note on holding the dead time over temperature), the channel's WE loop bench on every extracted block gave the same kind of erratic AC solution at typ with 400 pF and 2 nF (margins of 0 and -42 deg, crossings up to 1.4 MHz; `signoff run signoff/asapulse.toml`, 2026-12-24), while slow, fast and 10 nF were as before. Rerun from its run folder with pivrel 1e-2, the point at 400 pF and 1 uA gave 51.8 deg at 85.6 kHz, the figure of the run before the change. `signoff/asapulse.toml` now sets `pivrel=1e-2` too.
