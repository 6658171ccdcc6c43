# ==============================================================================
# up_shifter.py  layout of the VDDL-to-VDDA up-shifter
# ==============================================================================
# NMOS over the VSS rail with their gates up, PMOS under the VDDA rail with
# their gates down, and between them a VDDL rail on Metal2 across the block.
# Columns left to right: XN2 under XP2 (drains Y), XN1 under XP1 (drains
# X), XNO under XPO and XNS under XU, each of these two on one poly gate
# through the channel (X, contacted on X's track; VDDL, contacted on the
# VDDL rail); XNR beside XNS, and the diodes XD2 and XD1 on one active
# right of the NWell. Every drain pair is one Metal1 line up the column,
# under the Metal2 lines. IN enters on Metal2 at the left edge at the
# NMOS gates' height and lands on XN2's source and XN1's gate; OUT leaves
# at the same height to the right edge. X and Y run on two tracks over
# the VDDL rail; OFF joins XNS's drain to XNR's gate on Metal1 at the
# gates' height. Every device is thick oxide, under one ThickGateOx.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, GATPOLY, METAL, NWELL, PSD, TGO,  # noqa: E402
                  put, rect, write_part)
from rows import TAP, cell_ports, mos, ntap, ptap, rail, stub, track, via1  # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------

RAIL = 1.5             # VSS and VDDA rails
NW = 0.62              # NWell enclosure of hv active, and NWell to NMOS

N_TOP = RAIL + 2.2     # upper edge of every NMOS active
Y_GATE = N_TOP + 0.26  # NMOS gate contacts; IN and OUT on Metal2
Y_VDDL = Y_GATE + 0.69  # VDDL rail, centre, 0.5 wide
T_X = Y_VDDL + 0.65    # X track
T_Y = T_X + 0.5        # Y track
P_BOT = T_Y + 0.5      # lower edge of every PMOS and diode active
Y_A = P_BOT + 1.65     # VDDA rail, lower edge; its ntap clear of ThickGateOx
HEIGHT = Y_A + RAIL

# Active left edges. In the XN2/XP2 and XN1/XP1 columns the drains are the
# right strips, l + 0.53 from each active's left edge, so the NMOS stands
# 0.55 right of the PMOS; XNO/XPO and XNS/XU share a left edge.
X_P2 = 0.92
X_P1 = X_P2 + 1.98     # PMOS 0.3 apart under one pSD
X_O = X_P1 + 1.98
X_U = X_O + 1.38
X_R = X_U + 1.58
X_D2 = X_U + 1.28 + 2 * NW
X_D1 = X_D2 + 0.98     # XD1's source strip on XD2's drain strip
WIDTH = X_D1 + 1.28 + 0.56


def drain_line(cell, x0, x1, y0, y1):
    """A column's drain pair joined by one Metal1 line."""
    rect(cell, METAL[1], x0, y0, x1, y1)


def pad_via(cell, x, y):
    """Via1 on a lone Metal1 pad, tall enough for Metal1's minimum area."""
    via1(cell, x, y)
    rect(cell, METAL[1], x - 0.105, y - 0.225, x + 0.105, y + 0.225)


def poly_via(cell, x, y):
    """A contact on a poly gate under a Via1 up to Metal2."""
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    pad_via(cell, x, y)


def draw(lib):
    cell = gdstk.Cell("up_shifter")
    lib.add(cell)

    # Latch --------------------------------------------------------------------
    # XN2: gate VDDL up to the rail, source IN (left strip), drain Y
    n2 = mos(lib, cell, "nmosHV", 1.5, 0.45, X_P2 + 0.55, N_TOP - 1.5, 1)
    p2 = mos(lib, cell, "pmosHV", 0.3, 1, X_P2, P_BOT, -1)
    stub(cell, n2["gate"], n2["gate_y"], Y_VDDL)
    via1(cell, n2["gate"], Y_VDDL)
    stub(cell, n2["left"], N_TOP - 0.1, Y_GATE)
    via1(cell, n2["left"], Y_GATE)
    x_y = p2["right"]
    drain_line(cell, x_y - 0.08, x_y + 0.08, N_TOP - 0.1, P_BOT + 0.1)
    via1(cell, x_y, T_Y)
    stub(cell, p2["gate"], T_X, p2["gate_y"])
    via1(cell, p2["gate"], T_X)
    stub(cell, p2["left"], P_BOT + 0.2, Y_A + 0.3)

    # XN1: gate IN, source VSS, drain X
    n1 = mos(lib, cell, "nmosHV", 1.5, 0.45, X_P1 + 0.55, N_TOP - 1.5, 1)
    p1 = mos(lib, cell, "pmosHV", 0.3, 1, X_P1, P_BOT, -1)
    pad_via(cell, n1["gate"], Y_GATE)
    stub(cell, n1["left"], RAIL - 0.3, N_TOP - 1.4)
    x_x = p1["right"]
    drain_line(cell, x_x - 0.08, x_x + 0.08, N_TOP - 0.1, P_BOT + 0.1)
    via1(cell, x_x, T_X)
    stub(cell, p1["gate"], T_Y, p1["gate_y"])
    via1(cell, p1["gate"], T_Y)
    stub(cell, p1["left"], P_BOT + 0.2, Y_A + 0.3)

    # Output inverter: one poly gate from XNO up to XPO, contacted on X's
    # track; drains (0.93 and 0.98 from the left edge) joined, OUT at the
    # NMOS gates' height
    put(lib, cell, "nmosHV", X_O, N_TOP - 0.5, w=0.5, l=0.45)
    put(lib, cell, "pmosHV", X_O, P_BOT, w=1, l=0.4)
    rect(cell, GATPOLY, X_O + 0.34, N_TOP + 0.18, X_O + 0.74, P_BOT - 0.18)
    poly_via(cell, X_O + 0.54, T_X)
    drain_line(cell, X_O + 0.85, X_O + 1.06, N_TOP - 0.1, P_BOT + 0.1)
    x_out = X_O + 0.955
    via1(cell, x_out, Y_GATE)
    stub(cell, X_O + 0.15, RAIL - 0.3, N_TOP - 0.4)
    stub(cell, X_O + 0.15, P_BOT + 0.9, Y_A + 0.3)

    # Detector -----------------------------------------------------------------
    # XNS under XU: one poly gate through the channel, contacted on the VDDL
    # rail; drains (left strips) joined as OFF; XNS's source to VSS, XU's
    # source (right strip) to the diodes
    put(lib, cell, "nmosHV", X_U, N_TOP - 1, w=1, l=0.45)
    put(lib, cell, "pmosHV", X_U, P_BOT, w=1, l=0.6)
    rect(cell, GATPOLY, X_U + 0.34, N_TOP + 0.18, X_U + 0.79, P_BOT - 0.18)
    poly_via(cell, X_U + 0.565, Y_VDDL)
    x_off = X_U + 0.15
    drain_line(cell, x_off - 0.08, x_off + 0.08, N_TOP - 0.1, P_BOT + 0.1)
    stub(cell, X_U + 0.98, RAIL - 0.3, N_TOP - 0.9)

    # XNR: gate OFF, joined to the OFF line at the gates' height; drain Y
    # up to Y's track; source VSS
    nr = mos(lib, cell, "nmosHV", 0.5, 0.45, X_R, N_TOP - 0.5, 1)
    rect(cell, METAL[1], x_off - 0.08, Y_GATE - 0.06, nr["gate"] + 0.08, Y_GATE + 0.13)
    stub(cell, nr["right"], N_TOP - 0.1, T_Y)
    via1(cell, nr["right"], T_Y)
    stub(cell, nr["left"], RAIL - 0.3, N_TOP - 0.4)

    # Diodes: XD2 and XD1 on one active, gates down. XD2's gate on the
    # shared strip (DROP1), XD1's gate on its drain strip, up to VDDA;
    # XD2's source (DROP2) over to XU's source
    d2 = mos(lib, cell, "nmosHV", 1, 0.6, X_D2, P_BOT, -1)
    d1 = mos(lib, cell, "nmosHV", 1, 0.6, X_D1, P_BOT, -1)
    y_head = d2["gate_y"]
    for gate, strip in ((d2["gate"], d2["right"]), (d1["gate"], d1["right"])):
        rect(cell, METAL[1], gate - 0.08, y_head - 0.13, strip + 0.08, y_head + 0.13)
        stub(cell, strip, y_head - 0.13, P_BOT + 0.1)
    stub(cell, d1["right"], P_BOT + 0.9, Y_A + 0.3)
    rect(cell, METAL[1], X_U + 1.05, P_BOT + 0.35, d2["left"] + 0.08, P_BOT + 0.65)

    # Metal2: IN and OUT at the NMOS gates' height, the VDDL rail, X and Y -----
    track(cell, 2, 0.145, n1["gate"], Y_GATE)
    track(cell, 2, x_out, WIDTH - 0.145, Y_GATE)
    rect(cell, METAL[2], 0, Y_VDDL - 0.25, WIDTH, Y_VDDL + 0.25)
    track(cell, 2, p2["gate"], X_O + 0.54, T_X)
    track(cell, 2, x_y, nr["right"], T_Y)

    # Rails, taps, well, implant and thick oxide -------------------------------
    rail(cell, 0, WIDTH, 0, RAIL)
    rail(cell, 0, WIDTH, Y_A, HEIGHT)
    ptap(cell, 0.3, WIDTH - 0.3, RAIL / 2 - TAP / 2)
    x_well = (X_P2 - NW, X_U + 1.28 + NW)
    rect(cell, NWELL, x_well[0], P_BOT - NW, x_well[1], HEIGHT)
    ntap(cell, x_well[0] + 0.26, x_well[1] - 0.26, Y_A + RAIL / 2 - TAP / 2)
    # one pSD over the PMOS row: the PCells' own, 0.3 apart, would break
    # pSD's minimum space
    rect(cell, PSD, X_P2 - 0.18, P_BOT - 0.4, X_U + 1.28 + 0.18, P_BOT + 1.4)
    rect(cell, TGO, X_P2 - NW, N_TOP - 1.5 - 0.52, X_D1 + 1.28 + 0.27, P_BOT + 1 + NW)

    # Ports
    access = cell_ports(cell, WIDTH,
                        {"VSS": RAIL / 2, "VDDL": Y_VDDL, "VDDA": Y_A + RAIL / 2},
                        {"IN": (0.15, Y_GATE), "OUT": (WIDTH - 0.15, Y_GATE)})
    return cell, access


if __name__ == "__main__":
    write_part(draw, "up_shifter")
