# Layout fault build failed when two core builds ran at once

## Failure
In one CI run the planted mirror fault was not caught, because its build (`make core` in a copy of the tree) stopped in the kit's PCell library with "No such file or directory" for `bondpad_code_pre.py` in the temporary folder. A second CI run was building the same layout at the same time on this machine.

## Cause
The kit's PCell library preprocesses its device modules into the temporary folder under fixed names (`NAME_pre.py`), loads them and deletes them. Two KLayout processes that draw PCells at once share those files, and one deletes a file that the other is about to load. The layout script draws each PCell in its own KLayout call, so every build of the core, and every fault build beside it, is exposed.

## Fix
`layout/draw.py` gives each KLayout call a temporary folder of its own (TMPDIR), removed when the call ends. The core then built with every PCell drawn afresh, and the next CI run on a clean clone rebuilt the faults' copies with it.
