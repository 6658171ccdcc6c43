# we_ota's Cz drawn as units the kit allows

## Failure
we_ota's schematic gave Cz as four cap_cmim of 115 by 115 um (20 pF each). Drawing we_ota showed that one MIM may cover at most 5,625 um2 (the kit's rule MIM.g), and a 115 um plate covers 13,225 um2: the schematic described a capacitor that the kit refuses.

## Fix
Each 20 pF is drawn as four 57.5 um units (3,306 um2 each), sixteen units in one 4 by 4 array with their top plates (NZ) joined on TopMetal1 and their bottom plates (VSS) on one Metal5 sheet. The schematic now says the same, `cap_cmim w=57.5u l=57.5u m=4` for each of the four, so that the simulated perimeter equals the drawn one (twice that of the 115 um plates, a small part of 80 pF). LVS merges the parallel units.

## Result
`signoff run signoff/blocks.toml`: we_ota's LVS matches (22 devices and 9 ports), DRC finds no violation, and we_ota_phase_margin holds on the extracted block (54.9 degrees at typ, 1 uA, 400 pF, against 56.1 on the schematic with the 115 um plates, in the same deck).
