# The top's digital rails taken as equal

## Failure
layout/top.py first tied the level shifter's and the up-shifter's rails to their straps as if every rail were 1.5 um high and centred on its port, as the level shifter's are. The up-shifter's VDDL rail is a 0.5 um Metal2 line, and the 1.5 um extension drawn over it reached down onto IN's Metal2 line 0.3 um below: `signoff run signoff/channel.toml --only drc,lvs` gave "the ports VDDL and EN are shorted", while DRC was clean, since the two shapes overlapped.

## Fix
The script reads each rail's extent from the block itself (the Metal2 shape that runs across the whole cell through the port's height) and draws the extension and its via stacks within it, one stack on a narrow rail and two on a 1.5 um one.

## Result
The same run: LVS matches ca_channel (ports, wiring and devices) and DRC finds no error.
