# ==============================================================================
# pcell.py  one kit PCell to GDS, run inside KLayout
# ==============================================================================
# klayout -zz -r layout/pcell.py -rd device=pmosHV -rd params='{"w": "4u"}'
#         -rd name=CELL -rd out=FILE.gds
# The kit's PCell library is loaded through KLAYOUT_PATH; the Makefile sets it.

import json

import pya

lay = pya.Layout()
lay.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("error: the kit's SG13_dev PCell library is not loaded")

variant = lay.create_cell(device, "SG13_dev", json.loads(params))
if variant is None:
    raise SystemExit(f"error: no PCell {device} with {params}")

# flatten the PCell variant into one plain cell of the given name
top = lay.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
lay.write(out, pya.SaveLayoutOptions())
