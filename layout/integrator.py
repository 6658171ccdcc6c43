# ==============================================================================
# integrator.py  ramp capacitor bank and reset switch layout
# ==============================================================================

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, GATPOLY, METAL, PSD, TGO, contacts,  # noqa: E402
                  device, label, place, rect, snap, via, wire, write_part)

MIM_LAYER = (36, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# ------------------------------------------------------------------------------
# Pitches, um
# ------------------------------------------------------------------------------

UNIT = 50.0          # MIM side, 3.75 pF
GAP = 1.2            # MIM to MIM; twice the Metal5 enclosure, so the plates abut
MARGIN = 1.0         # cell edge to MIM
UNITS = 4
RAIL = 1.5           # VSS rail width
BOTTOM = 2.1         # cell bottom to MIM
PLATE = 0.43         # TopMetal1 inset in the cmim PCell
BAR = 2.07           # TopMetal1 bar joining neighbouring top plates
STUB = 3.0           # TopMetal1 stub from the middle gap to the switch
ACCESS = 0.7         # port landing on Metal2

WIDTH = 2 * MARGIN + UNITS * UNIT + (UNITS - 1) * GAP
XC = WIDTH / 2
TOP_MIM = BOTTOM + UNIT
Y_TV = TOP_MIM + 2.2         # TopVia1 and via stack down to Metal2
Y_DUMMY = Y_TV + 1.1         # dummy active bottom
Y_SWITCH = Y_DUMMY + 1.7     # switch active bottom
HEIGHT = Y_SWITCH + 3.4
Y_PORT = HEIGHT - ACCESS / 2

X_RST = XC - 3.35
X_V2 = XC + 2.5
X_RSTB = XC + 4.75
X_TAPS = (XC - 6.0, XC + 6.5)

SD = (0.07, 0.23, 0.9, 1.06)  # source and drain Metal1 strips, across the PCell
POLY = (0.34, 0.79)           # gate poly, across the PCell


def mos(cell, w, y, gate_side):
    """An nmosHV turned so its width runs along x, centred on XC with its
    active bottom at y. Returns the strip centres (bottom, top), the gate
    centre y and the gate contact x at the end given by gate_side (-1, +1)."""
    place(cell, device("nmosHV", w=w, l=0.45), XC + w / 2, y, rotation=math.pi / 2)
    bottom, top = y + (SD[0] + SD[1]) / 2, y + (SD[2] + SD[3]) / 2
    gy = y + (POLY[0] + POLY[1]) / 2
    end = XC + gate_side * w / 2
    # gate contact beyond the active, Metal1 pad 0.18 clear of the strips
    gx = end + gate_side * 0.35
    rect(cell, GATPOLY, end, y + POLY[0], end + gate_side * 0.5, y + POLY[1])
    rect(cell, CONT, gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    rect(cell, METAL[1], gx - 0.16, gy - 0.18, gx + 0.16, gy + 0.18)
    return bottom, top, gy, gx


def pad(cell, level, x, y, size=0.45):
    """A square metal pad big enough for the minimum area rule."""
    rect(cell, METAL[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, lower, upper, x, y):
    """Stacked vias with area-safe pads on every level."""
    via(cell, lower, upper, x, y)
    for level in range(lower, upper + 1):
        pad(cell, level, x, y)


def access(cell, net, x):
    """A port landing on Metal2 at the top edge."""
    pad(cell, 2, x, Y_PORT, ACCESS)
    label(cell, net, 2, x, Y_PORT)
    return (2, snap(x), snap(Y_PORT))


def draw(lib):
    cell = gdstk.Cell("integrator")
    ports = {}

    # ramp capacitor row, bottom plates merged on Metal5
    cmim = device("cmim", w=UNIT, l=UNIT)
    xs = [MARGIN + i * (UNIT + GAP) for i in range(UNITS)]
    for x in xs:
        place(cell, cmim, x, BOTTOM)
    rect(cell, METAL[5], MARGIN - 0.6, 0.25, WIDTH - MARGIN + 0.6, TOP_MIM + 0.6)

    # RAMP: top plates joined across each gap
    for x in xs[1:]:
        rect(cell, TOPMETAL1, x - GAP - 1.5, TOP_MIM - PLATE - BAR, x + 1.5, TOP_MIM - PLATE)
    # RAMP: stub from the middle gap up to TopVia1
    rect(cell, TOPMETAL1, XC - STUB / 2, TOP_MIM - PLATE - BAR, XC + STUB / 2, Y_TV + 0.7)
    rect(cell, TOPVIA1, XC - 0.21, Y_TV - 0.21, XC + 0.21, Y_TV + 0.21)
    rect(cell, METAL[5], XC - 0.45, Y_TV - 0.45, XC + 0.45, Y_TV + 0.45)
    stack(cell, 2, 5, XC, Y_TV)

    # switch and dummy, one thick-oxide region
    d_bottom, d_top, d_gate, d_gx = mos(cell, 3, Y_DUMMY, +1)
    s_bottom, s_top, s_gate, s_gx = mos(cell, 6, Y_SWITCH, -1)
    rect(cell, TGO, XC - 3.9, Y_DUMMY - 0.4, XC + 3.6, Y_SWITCH + 1.5)

    # RAMP: dummy strips and switch drain on one Metal2 trunk
    rect(cell, METAL[1], XC - 1.5, d_top - 0.08, XC + 1.5, s_bottom + 0.08)
    for y in (d_bottom, (d_top + s_bottom) / 2):
        via(cell, 1, 2, XC, y)
    wire(cell, 2, [(XC, Y_TV), (XC, Y_PORT)], 0.3)
    ports["RAMP"] = [access(cell, "RAMP", XC)]

    # V2: switch source
    via(cell, 1, 2, X_V2, s_top)
    wire(cell, 2, [(X_V2, s_top), (X_V2, Y_PORT)])
    ports["V2"] = [access(cell, "V2", X_V2)]

    # RST: switch gate
    via(cell, 1, 2, s_gx, s_gate)
    wire(cell, 2, [(s_gx, s_gate), (X_RST, s_gate), (X_RST, Y_PORT)])
    ports["RST"] = [access(cell, "RST", X_RST)]

    # RSTB: dummy gate
    via(cell, 1, 2, d_gx, d_gate)
    wire(cell, 2, [(d_gx, d_gate), (X_RSTB, d_gate), (X_RSTB, Y_PORT)])
    ports["RSTB"] = [access(cell, "RSTB", X_RSTB)]

    # VSS: ptaps beside the switch, down to the bottom plate
    for x in X_TAPS:
        rect(cell, ACTIV, x - 0.5, Y_DUMMY, x + 0.5, Y_SWITCH + 1.13)
        rect(cell, PSD, x - 0.68, Y_DUMMY - 0.18, x + 0.68, Y_SWITCH + 1.31)
        contacts(cell, x - 0.35, Y_DUMMY + 0.15, x + 0.35, Y_SWITCH + 0.98)
        rect(cell, METAL[1], x - 0.4, Y_TV - 0.25, x + 0.4, Y_SWITCH + 1.08)
        rect(cell, METAL[5], x - 0.5, TOP_MIM, x + 0.5, Y_TV + 0.3)
        stack(cell, 1, 5, x, Y_TV)

    # VSS: rail on Metal1 and Metal2, bottom plate stitched down to it
    for level in (1, 2):
        rect(cell, METAL[level], 0, 0, WIDTH, RAIL)
    for i in range(int(WIDTH / 2)):
        via(cell, 1, 2, 1.0 + 2 * i, RAIL / 2, ny=2)
    for x in xs:
        for k in range(1, 5):
            via(cell, 2, 5, x + k * UNIT / 5, RAIL / 2, nx=3, ny=2)
    label(cell, "VSS", 2, 0.5, RAIL / 2)
    ports["VSS"] = [(2, x, RAIL / 2) for x in (1.0, XC, WIDTH - 1.0)]

    # device cells may already be there from another part
    known = {c.name for c in lib.cells}
    lib.add(cell, *[c for c in cell.dependencies(True) if c.name not in known])
    return cell, ports


if __name__ == "__main__":
    write_part(draw, "integrator")
