# ==============================================================================
# level_shifter.py  layout of the VDDA-to-VDDL level shifter
# ==============================================================================
# Two inverter columns over the VSS rail, NMOS under PMOS, each with one
# poly gate from its NMOS up to its PMOS: the thick-oxide inverter XN1/XP1
# at the left inside ThickGateOx, the thin-oxide inverter XN2/XP2 at the
# right wholly outside it. The two PMOS stand in separate NWells, both tied
# to the VDDL rail over them; the VDDA rail along the top edge carries no
# device and is there for the top level to strap. NB runs on Metal1 from
# the thick inverter's drains across to the thin inverter's gate.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, GATPOLY, METAL, NWELL, TGO,  # noqa: E402
                  put, rect, write_part)
from rows import TAP, cell_ports, ntap, ptap, rail, stub, via1  # noqa: E402

# ------------------------------------------------------------------------------
# Pitches, um
# ------------------------------------------------------------------------------

RAIL = 1.5             # supply rail width
NW_HV = 0.62           # NWell enclosure of hv active (NW.c1)
NW_LV = 0.31           # NWell enclosure of lv active (NW.c)
NW_APART = 0.62        # the two NWells apart: both on VDDL, same-net space (NW.b)
TGO_HV = 0.62          # ThickGateOx beyond the hv PMOS, as its PCell draws it

Y_N = RAIL + 0.7       # NMOS actives, lower edge
Y_P = Y_N + 2.0        # PMOS actives, lower edge; NWell 0.78 over XN1 (NW.d1)
P_W = 2.0              # PMOS active height: XP1 as two 2 um fingers, XP2 2 um
Y_V = Y_P + P_W + 0.9  # VDDL rail, lower edge; its ntaps clear of ThickGateOx
Y_A = Y_V + RAIL + 0.4  # VDDA rail, lower edge
HEIGHT = Y_A + RAIL
Y_IN = Y_N + 1.2       # IN gate contact, between the hv rows
Y_NB = Y_N + 1.5       # NB line and the lv gate contact, between the lv rows

X_H = 1.0                              # XP1 active, left edge
X_L = X_H + 1.86 + NW_HV + NW_APART + NW_LV   # lv column active, left edge
WIDTH = X_L + 0.81 + NW_LV + 0.3


def draw(lib):
    cell = gdstk.Cell("level_shifter")
    lib.add(cell)

    # Thick-oxide inverter ----------------------------------------------------
    # XP1 4/0.4 as two 2 um fingers around its drain (strips at 0.15, 0.93,
    # 1.71 from its left edge); XN1 0.6/0.45 shifted so that its drain strip
    # (l + 0.53 from its left edge) lies under XP1's drain strip.
    put(lib, cell, "pmosHV", X_H, Y_P, w=4, l=0.4, ng=2)
    xn1 = X_H + 0.93 - (0.45 + 0.53)
    put(lib, cell, "nmosHV", xn1, Y_N, w=0.6, l=0.45)
    # IN: XP1's fingers joined by a poly bar under them, a poly neck down
    # to XN1's gate, and a pad to the left with the contact
    rect(cell, GATPOLY, X_H + 0.34, Y_P - 0.48, X_H + 1.52, Y_P - 0.18)
    rect(cell, GATPOLY, X_H + 0.34, Y_N + 0.78, X_H + 0.74, Y_P - 0.48)
    x_in = X_H - 0.2
    rect(cell, GATPOLY, x_in - 0.2, Y_IN - 0.2, X_H + 0.74, Y_IN + 0.2)
    rect(cell, CONT, x_in - 0.08, Y_IN - 0.08, x_in + 0.08, Y_IN + 0.08)
    rect(cell, METAL[1], x_in - 0.15, Y_IN - 0.15, x_in + 0.15, Y_IN + 0.15)
    via1(cell, x_in, Y_IN)
    rect(cell, METAL[2], 0, Y_IN - 0.145, x_in, Y_IN + 0.145)
    # sources to the rails, drains joined by one Metal1 line (NB)
    stub(cell, xn1 + 0.15, RAIL - 0.3, Y_N + 0.6)
    for x in (X_H + 0.15, X_H + 1.71):
        stub(cell, x, Y_P, Y_V + 0.3)
    stub(cell, X_H + 0.93, Y_N, Y_P + P_W)

    # Thin-oxide inverter -----------------------------------------------------
    put(lib, cell, "pmos", X_L, Y_P, w=2, l=0.13)
    put(lib, cell, "nmos", X_L, Y_N, w=1, l=0.13)
    # NB: one 0.13 um poly from XN2 up to XP2, a pad to the left with the
    # contact (a 0.13 um gate holds none), reached by the NB line
    rect(cell, GATPOLY, X_L + 0.34, Y_N + 1.18, X_L + 0.47, Y_P - 0.18)
    x_nb = X_L - 0.12
    rect(cell, GATPOLY, x_nb - 0.18, Y_NB - 0.15, X_L + 0.47, Y_NB + 0.15)
    rect(cell, CONT, x_nb - 0.08, Y_NB - 0.08, x_nb + 0.08, Y_NB + 0.08)
    rect(cell, METAL[1], X_H + 0.85, Y_NB - 0.13, x_nb + 0.13, Y_NB + 0.13)
    # sources to the rails, drains joined by one Metal1 line (OUT)
    stub(cell, X_L + 0.15, RAIL - 0.3, Y_N + 1.0)
    stub(cell, X_L + 0.15, Y_P, Y_V + 0.3)
    x_out = X_L + 0.66
    stub(cell, x_out, Y_N, Y_P + P_W)
    via1(cell, x_out, Y_NB)
    rect(cell, METAL[2], x_out, Y_NB - 0.145, WIDTH, Y_NB + 0.145)

    # Rails, taps, wells and thick oxide --------------------------------------
    rail(cell, 0, WIDTH, 0, RAIL)
    rail(cell, 0, WIDTH, Y_V, Y_V + RAIL)
    rail(cell, 0, WIDTH, Y_A, HEIGHT)
    ptap(cell, 0.3, WIDTH - 0.3, RAIL / 2 - TAP / 2)
    wells = [(X_H - NW_HV, X_H + 1.86 + NW_HV, Y_P - NW_HV),
             (X_L - NW_LV, X_L + 0.81 + NW_LV, Y_P - NW_LV)]
    for x0, x1, y0 in wells:
        rect(cell, NWELL, x0, y0, x1, Y_V + RAIL)
        ntap(cell, x0 + 0.26, x1 - 0.26, Y_V + RAIL / 2 - TAP / 2)
    # ThickGateOx over the hv column alone; the lv actives are 0.93 um clear
    rect(cell, TGO, X_H - 0.7, Y_N - 0.52, X_H + 1.86 + TGO_HV, Y_P + P_W + TGO_HV)

    # Ports
    access = cell_ports(cell, WIDTH,
                        {"VSS": RAIL / 2, "VDDL": Y_V + RAIL / 2, "VDDA": Y_A + RAIL / 2},
                        {"IN": (0.15, Y_IN), "OUT": (WIDTH - 0.15, Y_NB)})
    return cell, access


if __name__ == "__main__":
    write_part(draw, "level_shifter")
