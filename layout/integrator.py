# ==============================================================================
# integrator.py  ramp capacitor bank, lead resistor, bypass and reset switches
# ==============================================================================
# The MIM row lies at the bottom, its top plates joined on TopMetal1 (RAMP).
# Above its middle stands one column of four NMOS rows, widths along x,
# with every gate on the right: the reset switch and its dummy, then the
# bypass's dummy and the bypass, whose top strip is CIN. The lead resistor
# lies to the left at the bypass's level: the rppd part's near head on that
# strip, then the four rsil units folded below one another further left,
# the last one's far head dropped onto the plates by TopMetal1. Gate and V2
# lines climb on Metal2 at the right, clear of CIN, RAMP and the resistor.

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, GATPOLY, METAL, PSD, TGO, contacts,  # noqa: E402
                  device, label, place, rect, snap, stack, via, wire, write_part)

# Lead resistor: the rppd part XRL and the rsil units XRS1 to XRS4 must
# equal ip/integrator.sp; the rsil fold and its drop onto the plates follow
# RL_LENGTH
RL_LENGTH = 27.5
RL_WIDTH = 1.0
RS_LENGTH = 33.0
RS_WIDTH = 0.5
RS_UNITS = 4
RS_PITCH = 1.2               # rsil unit to unit, centre to centre
RS_GAP = 1.6                 # rppd's far head to the first rsil unit's body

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
STUB = 3.0           # TopMetal1 stub from the middle gap to the switches
ACCESS = 0.7         # port landing on Metal2

WIDTH = 2 * MARGIN + UNITS * UNIT + (UNITS - 1) * GAP
XC = WIDTH / 2
TOP_MIM = BOTTOM + UNIT
Y_TV = TOP_MIM + 2.2         # TopVia1 and via stack down to Metal2
Y_ROW = Y_TV + 1.1           # lowest row's active bottom
ROW = 1.7                    # row pitch
HEIGHT = Y_ROW + 3 * ROW + 3.4
Y_PORT = HEIGHT - ACCESS / 2

# Metal2 lines at the right of the column, one port pitch apart; the upper
# rows' gate lines stand nearest, so that no line crosses another
X_LINES = {net: XC + 6.35 + i * 1.0 for i, net in enumerate(("BYP", "BYPB", "RSTB", "RST", "V2"))}
X_V2_VIA = XC + 2.5          # V2 via on the reset switch's lower strip
Y_V2 = Y_TV + 0.55           # V2's run below the rows to its line
X_TAPS = (XC - 7.6, XC + 11.8)
X_RL = XC - 8.0              # resistor body's near (CIN) end
TM1_WIDTH = 2.0              # TopMetal1 drop, over the 1.64 minimum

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

    # The four switches, one thick-oxide region, bottom up
    rows = [Y_ROW + i * ROW for i in range(4)]
    # XMRS: lowest, so that its V2 strip leaves below the RAMP strips
    rs = mos(cell, 6, rows[0], +1)
    # XMRD: on the switch's RAMP strip, as before
    rd = mos(cell, 4, rows[1], +1)
    # XMBD: under the bypass, so the pair shares a RAMP strip and matches
    bd = mos(cell, 12, rows[2], +1)
    # XMBY: highest, its top strip CIN beside the resistor's near head
    by = mos(cell, 12, rows[3], +1)
    rect(cell, TGO, XC - 6.7, rows[0] - 0.4, XC + 6.9, rows[3] + 1.53)

    # RAMP: the strips from the switch's top to the bypass's bottom, joined
    # on Metal1 row to row and by one Metal2 trunk down to TopVia1
    for lower, upper in ((rs, rd), (rd, bd), (bd, by)):
        rect(cell, METAL[1], XC - 1.5, lower[1] - 0.08, XC + 1.5, upper[0] + 0.08)
        via(cell, 1, 2, XC, (lower[1] + upper[0]) / 2)
    wire(cell, 2, [(XC, Y_TV), (XC, by[0])], 0.3)
    via(cell, 1, 2, XC, by[0])
    ports["RAMP"] = [(2, snap(XC), snap(Y_TV))]
    label(cell, "RAMP", 2, XC, Y_TV)

    # XRL: lying along the MIM row at the bypass's level, left of the
    # column, so that its near head is on the bypass's CIN strip with no
    # Metal2 and no line above its body; bulk on the substrate (VSS)
    yr = by[1]
    res = device("rppd", w=RL_WIDTH, l=RL_LENGTH, b=0)
    place(cell, res, X_RL, yr - RL_WIDTH / 2, rotation=math.pi / 2)
    # CIN: near head to the bypass's top strip, up to the mirror on Metal2
    rect(cell, METAL[1], X_RL + 0.13, yr - 0.08, XC - 5.5, yr + 0.08)
    via(cell, 1, 2, XC, yr)
    wire(cell, 2, [(XC, yr), (XC, Y_PORT)], 0.3)
    ports["CIN"] = [access(cell, "CIN", XC)]
    # RLM: the rppd's far head to the first rsil unit's near head, on
    # Metal1 at the resistor's level
    x_rs = X_RL - RL_LENGTH - RS_GAP              # rsil units' near (right) ends
    rect(cell, METAL[1], x_rs + 0.07, yr - 0.13, X_RL - RL_LENGTH - 0.13, yr + 0.13)
    # rsil units folded downward, each turned like the rppd, body along -x;
    # heads joined on Metal1 alternately at the left and at the right
    sil = device("rsil", w=RS_WIDTH, l=RS_LENGTH)
    ys = [yr - k * RS_PITCH for k in range(RS_UNITS)]
    for y in ys:
        place(cell, sil, x_rs, y - RS_WIDTH / 2, rotation=math.pi / 2)
    for k in range(RS_UNITS - 1):
        if k % 2 == 0:                            # far (left) heads
            x0, x1 = x_rs - RS_LENGTH - 0.33, x_rs - RS_LENGTH - 0.07
        else:                                     # near (right) heads
            x0, x1 = x_rs + 0.07, x_rs + 0.33
        rect(cell, METAL[1], x0, ys[k + 1] - 0.23, x1, ys[k] + 0.23)
    # RAMP: the last unit's free head (the right one, with four units) out
    # to a via stack and TopMetal1 down onto the plates' joined edge
    assert RS_UNITS % 2 == 0
    yl = ys[-1]
    xf = x_rs + 1.4
    rect(cell, METAL[1], x_rs + 0.07, yl - 0.13, xf, yl + 0.13)
    stack(cell, 1, 5, xf, yl)
    rect(cell, METAL[5], xf - 0.45, yl - 0.45, xf + 0.45, yl + 0.45)
    rect(cell, TOPVIA1, xf - 0.21, yl - 0.21, xf + 0.21, yl + 0.21)
    rect(cell, TOPMETAL1, xf - TM1_WIDTH / 2, TOP_MIM - PLATE - BAR,
         xf + TM1_WIDTH / 2, yl + 0.7)

    # V2: switch's lower strip, down below the rows and out to its line
    via(cell, 1, 2, X_V2_VIA, rs[0])
    wire(cell, 2, [(X_V2_VIA, rs[0]), (X_V2_VIA, Y_V2), (X_LINES["V2"], Y_V2),
                   (X_LINES["V2"], Y_PORT)])
    ports["V2"] = [access(cell, "V2", X_LINES["V2"])]

    # gates: out to the right at their own row, then up
    for net, (_, _, gy, gx) in (("RST", rs), ("RSTB", rd), ("BYPB", bd), ("BYP", by)):
        via(cell, 1, 2, gx, gy)
        wire(cell, 2, [(gx, gy), (X_LINES[net], gy), (X_LINES[net], Y_PORT)])
        ports[net] = [access(cell, net, X_LINES[net])]

    # VSS: ptaps beside the column, down to the bottom plate; the left one
    # stops under the resistor
    for x, top in ((X_TAPS[0], rows[2] + 1.13), (X_TAPS[1], rows[3] + 1.13)):
        rect(cell, ACTIV, x - 0.5, rows[0], x + 0.5, top)
        rect(cell, PSD, x - 0.68, rows[0] - 0.18, x + 0.68, top + 0.18)
        contacts(cell, x - 0.35, rows[0] + 0.15, x + 0.35, top - 0.15)
        rect(cell, METAL[1], x - 0.4, Y_TV - 0.25, x + 0.4, top - 0.05)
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
