# ==============================================================================
# mirror.py  cascoded 1:1 PMOS mirror, common-centroid array
# ==============================================================================
# Six columns of three 4/10 um units, each column a series string with VDDA
# at its top: dummy, M1A, M2A, M2B, M1B, dummy. Every unit has the same
# rotation, so current flows down in all of them. Cascodes sit below the
# array as a mirrored pair, M1C left and M2C right.

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, GATPOLY, METAL, NWELL, PSD, TGO, contacts,  # noqa: E402
                  device, label, place, rect, snap, via, wire, write_part)

# ------------------------------------------------------------------------------
# Pitches, um
# ------------------------------------------------------------------------------

UNIT_W = 4.0                  # unit active across a column
UNIT_L = 10.68                # unit active along a column, 10 um gate
UNIT_GATE = (0.34, 10.34)     # gate poly span from the unit's bottom edge
STRIP = (0.07, 0.23)          # source/drain Metal1 strip from an active end
COLUMN = UNIT_W + 1.0         # column pitch; the gap holds the GATE strap
SERIES = UNIT_L + 0.4         # unit pitch within a string
EDGE = 3.22                   # outline to outer column: ntap, dummy gate contact
TAP = (0.62, 1.62)            # ntap active from the outline, in the well
ORDER = ["dummy", "M1", "M2", "M2", "M1", "dummy"]

CASC_W = 8.0                  # cascode active width, across x
CASC_L = 1.68                 # cascode active length, 1 um gate
CASC_GATE = (0.34, 1.34)      # its gate poly span from the active's bottom edge
CASC_GAP = 2.0                # between the cascodes: VCASP contact
CASC_Y = 2.0                  # cascode active bottom edge
ARRAY_Y = 6.2                 # lowest unit's bottom edge
D1_BAR = (4.3, 4.7)           # drain bars under the array
D2_BAR = (5.2, 5.6)
TOP_SPACE = 0.9               # top unit active to the rail's ntap
RAIL = 1.5
PAD = 0.8                     # port landing on Metal2

WIDTH = 2 * EDGE + 5 * COLUMN + UNIT_W
HEIGHT = ARRAY_Y + 2 * SERIES + UNIT_L + TOP_SPACE + TAP[1]
MID = WIDTH / 2


def column_x(k):
    """Left edge of column k's active."""
    return EDGE + k * COLUMN


def unit_y(i):
    """Bottom edge of series unit i, 0 at the top of a string (its VDDA end)."""
    return ARRAY_Y + (2 - i) * SERIES


def pad(cell, x, y):
    """A Metal2 port landing centred at x, y."""
    rect(cell, METAL[2], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def draw(lib):
    unit = device("pmosHV", w=4, l=10)
    casc = device("pmosHV", w=8, l=1)
    cell = gdstk.Cell("mirror")
    for c in (unit, casc, cell):
        if c not in lib.cells:
            lib.add(c)
    top = HEIGHT - RAIL / 2
    ycg = CASC_Y + CASC_L / 2                                  # cascode gate
    source = (CASC_Y + CASC_L - STRIP[1], CASC_Y + CASC_L + 0.32)  # cascode bars
    drain = (CASC_Y - 0.4, CASC_Y + STRIP[1])

    # well, thick oxide, p+ implant
    rect(cell, NWELL, 0, 0, WIDTH, HEIGHT)
    rect(cell, TGO, 0, 0, WIDTH, HEIGHT)
    rect(cell, PSD, column_x(0) - 0.6, unit_y(2) - 0.18,
         column_x(5) + UNIT_W + 0.6, unit_y(0) + UNIT_L + 0.18)
    rect(cell, PSD, MID - CASC_GAP / 2 - CASC_W - 0.4, CASC_Y - 0.18,
         MID + CASC_GAP / 2 + CASC_W + 0.4, CASC_Y + CASC_L + 0.18)

    # ntap: both sides and under the rail
    t0, t1 = TAP
    for xa, xb in ((t0, t1), (WIDTH - t1, WIDTH - t0)):
        rect(cell, ACTIV, xa, 1.0, xb, HEIGHT - t0)
        rect(cell, METAL[1], xa, 1.0, xb, HEIGHT - t0)
        contacts(cell, xa + 0.07, 1.07, xb - 0.07, HEIGHT - t1 - 0.25)
    rect(cell, ACTIV, t0, HEIGHT - t1, WIDTH - t0, HEIGHT - t0)
    rect(cell, METAL[1], t0, HEIGHT - t1, WIDTH - t0, HEIGHT - t0)
    contacts(cell, t0 + 0.07, HEIGHT - t1 + 0.07, WIDTH - t0 - 0.07, HEIGHT - t0 - 0.07)

    # VDDA rail, Metal1 and Metal2 stitched
    for level in (1, 2):
        rect(cell, METAL[level], 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    n = int((WIDTH - 1.0) / 2.0)
    for j in range(n + 1):
        via(cell, 1, 2, 0.5 + j * (WIDTH - 1.0) / n, top, nx=2, ny=3)

    # unit array
    for k, kind in enumerate(ORDER):
        x = column_x(k)
        for i in range(3):
            place(cell, unit, x + UNIT_W, unit_y(i), rotation=math.pi / 2)
        if kind == "dummy":
            # shorted dummy: gate contacts on the outer side, all under one plate
            xa, xb = (x - 0.40, x) if k == 0 else (x + UNIT_W, x + UNIT_W + 0.40)
            xc = x - 0.25 if k == 0 else x + UNIT_W + 0.25
            for i in range(3):
                y = unit_y(i)
                rect(cell, GATPOLY, xa, y + UNIT_GATE[0], xb, y + UNIT_GATE[1])
                contacts(cell, xc - 0.08, y + UNIT_GATE[0] + 0.1, xc + 0.08, y + UNIT_GATE[1] - 0.1)
            xa, xb = (t0, x + UNIT_W) if k == 0 else (x, WIDTH - t0)
            rect(cell, METAL[1], xa, unit_y(2) - 0.3, xb, top)
            continue
        # series jumpers between units of one string
        for i in range(2):
            rect(cell, METAL[1], x, unit_y(i + 1) + UNIT_L - STRIP[1],
                 x + UNIT_W, unit_y(i) + STRIP[1])
        # source to the rail
        rect(cell, METAL[1], x, unit_y(0) + UNIT_L - STRIP[1], x + UNIT_W, top)
        # drain down to its bar
        bar = D1_BAR if kind == "M1" else D2_BAR
        rect(cell, METAL[1], x, bar[0], x + UNIT_W, unit_y(2) + STRIP[1])

    # GATE: poly bridges and a strap in each gap between the strings
    straps = [column_x(k) + UNIT_W + (COLUMN - UNIT_W) / 2 for k in (1, 2, 3)]
    for k in (1, 2, 3):
        for i in range(3):
            y = unit_y(i)
            rect(cell, GATPOLY, column_x(k) + UNIT_W, y + UNIT_GATE[0],
                 column_x(k + 1), y + UNIT_GATE[1])
            g = straps[k - 1]
            contacts(cell, g - 0.08, y + UNIT_GATE[0] + 0.16, g + 0.08, y + UNIT_GATE[1] - 0.16)
    y_gate = unit_y(1) + sum(UNIT_GATE) / 2
    for g in straps:
        rect(cell, METAL[1], g - 0.2, unit_y(2) + UNIT_GATE[0] + 0.05,
             g + 0.2, unit_y(0) + UNIT_GATE[1] - 0.05)
        via(cell, 1, 2, g, y_gate, ny=3)
    wire(cell, 2, [(0.3, y_gate), (straps[-1], y_gate)], width=0.4)
    pad(cell, PAD / 2 + 0.1, y_gate)

    # drain bars
    rect(cell, METAL[1], column_x(1), D1_BAR[0], column_x(4) + UNIT_W, D1_BAR[1])
    rect(cell, METAL[1], column_x(2), D2_BAR[0], column_x(3) + UNIT_W, D2_BAR[1])

    # cascodes, a mirrored pair
    left = MID - CASC_GAP / 2 - CASC_W
    right = MID + CASC_GAP / 2
    for x in (left, right):
        place(cell, casc, x + CASC_W, CASC_Y, rotation=math.pi / 2)
        rect(cell, METAL[1], x, source[0], x + CASC_W, source[1])
        rect(cell, METAL[1], x, drain[0], x + CASC_W, drain[1])

    # D1 to M1C, D2 over D1 on Metal2 to M2C
    xc = left + CASC_W / 2
    rect(cell, METAL[1], xc - 1.0, source[0], xc + 1.0, D1_BAR[1])
    x2 = (right + column_x(3) + UNIT_W) / 2
    for y in (sum(D2_BAR) / 2, sum(source) / 2):
        via(cell, 1, 2, x2, y, nx=2)
    wire(cell, 2, [(x2, sum(D2_BAR) / 2), (x2, sum(source) / 2)], width=0.6)

    # VCASP: one poly bridge between the cascodes, out to the right side
    rect(cell, GATPOLY, left + CASC_W, CASC_Y + CASC_GATE[0], right, CASC_Y + CASC_GATE[1])
    contacts(cell, MID - 0.1, ycg - 0.29, MID + 0.1, ycg + 0.29)
    rect(cell, METAL[1], MID - 0.42, ycg - 0.34, MID + 0.42, ycg + 0.34)
    via(cell, 1, 2, MID, ycg)
    wire(cell, 2, [(MID, ycg), (WIDTH - 0.3, ycg)], width=0.4)
    pad(cell, WIDTH - PAD / 2 - 0.1, ycg)

    # WE out to the left side, RAMP down to the bottom edge
    y_we = sum(drain) / 2
    via(cell, 1, 2, left + 0.5, y_we)
    wire(cell, 2, [(0.3, y_we), (left + 0.5, y_we)], width=0.4)
    pad(cell, PAD / 2 + 0.1, y_we)
    xr = right + CASC_W / 2
    rect(cell, METAL[1], xr - 0.5, 0.2, xr + 0.5, CASC_Y)
    via(cell, 1, 2, xr, 0.6, nx=2, ny=2)
    pad(cell, xr, 0.6)

    # ports
    ports = {
        "VDDA": [(2, x, top) for x in (MID - 10.0, MID, MID + 10.0)],
        "GATE": [(2, PAD / 2 + 0.1, y_gate)],
        "VCASP": [(2, WIDTH - PAD / 2 - 0.1, ycg)],
        "WE": [(2, PAD / 2 + 0.1, y_we)],
        "RAMP": [(2, xr, 0.6)],
    }
    ports = {net: [(m, snap(x), snap(y)) for m, x, y in points] for net, points in ports.items()}
    for net, points in ports.items():
        level, x, y = points[0]
        label(cell, net, level, x, y)
    return cell, ports


if __name__ == "__main__":
    write_part(draw, "mirror")
