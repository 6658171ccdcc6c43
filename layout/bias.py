# ==============================================================================
# bias.py  layout of the bias block: NMOS mirror row, PMOS mirror row
# ==============================================================================
# Every unit is turned so that its width runs along x, all with the same
# rotation and with their current flowing down (drain over source in the
# NMOS, source over drain in the PMOS). The NMOS row stands over the VSS rail
# with its sources down on the rail, the PMOS row hangs under the VDDA rail
# with its sources up on the rail, and six Metal2 tracks run between the
# rows: each terminal reaches its track by a Metal1 stub.
# Gates of one net are one poly bridge across their gaps, contacted in a gap.
# The cascode XN5C stands over XN5 in the channel, source on XN5's drain.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (GATPOLY, METAL, NWELL, PSD, TGO, contacts,  # noqa: E402
                  label, rect, snap, write_part)
from rows import TAP, ntap, ptap, rail, stub, track, supply_ports, turned, via1  # noqa: E402

# ------------------------------------------------------------------------------
# Pitches, um
# ------------------------------------------------------------------------------

RAIL = 1.5             # supply rail width
GAP = 1.0              # unit to unit along a row; a gap holds a gate strap
WIDE_GAP = 1.2         # a gate contact beside a dummy's poly
EXT = 0.4              # dummy's outer poly, with its contacts
STRAP = 0.3            # Metal1 gate strap in a gap
STUB_W = 0.26          # Metal1 drain stub
NW = 0.62              # NWell enclosure of hv active

N_L, P_L = 8, 4                        # gate lengths of the rows
N_H, P_H = N_L + 0.68, P_L + 0.68      # active along y: gate and both ends
Y_N = RAIL + 0.7                       # NMOS actives, lower edge
Y_C = Y_N + N_H + 0.5                  # cascode active, lower edge
Y_T = Y_N + N_H + 0.72                 # lowest track
TRACK = 0.5
TRACKS = ["IBIAS", "VBP", "VBN", "IBCORE", "VCN", "VCP"]   # bottom up
Y_P = Y_T + TRACK * (len(TRACKS) - 1) + 0.9                # PMOS actives
Y_TOP = Y_P + P_H + 0.9                # VDDA rail, lower edge
HEIGHT = Y_TOP + RAIL

# Rows left to right as (name, w) and the gap after each. Matching:
# NMOS: XN1 beside the IBIAS diode XN0, the VBN diode XN2 between its
# copies XN4 and XN5, the VCN diode XN3 last; every 4/8 unit (XN1, XN0,
# XN2, XN5) is the same PCell in the same rotation, and shorted dummies of
# the row's gate length close both ends. PMOS: the VBP diode XP1 between its
# copies XP2 and XP3, the VCP diode XP4 after them, dummies at both ends.
N_ROW = [("DN0", 1), ("XN1", 4), ("XN0", 4), ("XN4", 2), ("XN2", 4), ("XN5", 4),
         ("XN3", 0.5), ("DN1", 1)]
N_GAPS = [GAP] * 6 + [WIDE_GAP]
P_ROW = [("DP0", 2), ("XP2", 8), ("XP1", 8), ("XP3", 4), ("XP4", 1), ("DP1", 2)]
P_GAPS = [GAP] * 4 + [WIDE_GAP]
P_X0 = 1.0                             # first PMOS active
N_X0 = 2.25                            # first NMOS active, centring the row
WIDTH = P_X0 + sum(w for _, w in P_ROW) + sum(P_GAPS) + NW + 0.18


def layout_row(x0, units, gaps):
    """Left edge of each unit's active, by name."""
    xs, x = {}, x0
    for (name, w), g in zip(units, gaps + [0]):
        xs[name] = (x, w)
        x += w + g
    return xs


def poly(cell, xa, xb, y, l):
    """A gate poly piece beside or between actives."""
    rect(cell, GATPOLY, xa, y + 0.34, xb, y + 0.34 + l)


def strap(cell, x, y, l, y_end):
    """Gate contacts in a column on the poly at x, and a Metal1 strap from
    them to y_end (a track above or below)."""
    y0, y1 = y + 0.34, y + 0.34 + l
    contacts(cell, x - 0.08, y0 + 0.16, x + 0.08, y1 - 0.16)
    rect(cell, METAL[1], x - STRAP / 2, min(y0 + 0.1, y_end), x + STRAP / 2, max(y1 - 0.1, y_end))


def dummy(cell, x, w, y, l, side, y_rail):
    """A shorted dummy: its gate contacts on the outer poly (side -1 left,
    +1 right), one Metal1 plate over both strips and the contacts, out to
    the rail at y_rail."""
    xa, xb = (x - EXT, x) if side < 0 else (x + w, x + w + EXT)
    poly(cell, xa, xb, y, l)
    xc = x - 0.25 if side < 0 else x + w + 0.25
    contacts(cell, xc - 0.08, y + 0.5, xc + 0.08, y + l + 0.18)
    xa, xb = (x - EXT, x + w) if side < 0 else (x, x + w + EXT)
    rect(cell, METAL[1], xa, min(y + 0.07, y_rail), xb, max(y + l + 0.61, y_rail))


def draw(lib):
    cell = gdstk.Cell("bias")
    lib.add(cell)
    ty = {net: Y_T + TRACK * i for i, net in enumerate(TRACKS)}
    pins = {net: [] for net in TRACKS}

    def land(net, x, y_from):
        """A Metal1 stub from y_from to the net's track and its via."""
        stub(cell, x, y_from, ty[net], width=STUB_W)
        via1(cell, x, ty[net])
        pins[net].append(x)

    # NMOS row -----------------------------------------------------------------
    n = layout_row(N_X0, N_ROW, N_GAPS)
    n_strip = Y_N + N_H - 0.23                     # drain strips, lower edge
    for name, (x, w) in n.items():
        turned(lib, cell, "nmosHV", w, N_L, x, Y_N)
        if name.startswith("D"):
            dummy(cell, x, w, Y_N, N_L, -1 if name == "DN0" else 1, RAIL - 0.3)
        else:
            # source strip down onto the VSS rail
            rect(cell, METAL[1], x, RAIL - 0.3, x + w, Y_N + 0.23)

    def n_mid(a, b):
        return (n[a][0] + n[a][1] + n[b][0]) / 2

    # IBIAS: XN1 and XN0 gates bridged, strap in their gap; XN0's drain
    poly(cell, n["XN1"][0] + 4, n["XN0"][0], Y_N, N_L)
    strap(cell, n_mid("XN1", "XN0"), Y_N, N_L, ty["IBIAS"])
    land("IBIAS", n_mid("XN1", "XN0"), ty["IBIAS"])
    land("IBIAS", n["XN0"][0] + 2, n_strip)
    # VBP from XN1's drain
    land("VBP", n["XN1"][0] + 2, n_strip)
    # VBN: XN4, XN2, XN5 gates one bridge, strap between XN4 and XN2; XN2's drain
    poly(cell, n["XN4"][0] + 2, n["XN2"][0], Y_N, N_L)
    poly(cell, n["XN2"][0] + 4, n["XN5"][0], Y_N, N_L)
    strap(cell, n_mid("XN4", "XN2"), Y_N, N_L, ty["VBN"])
    land("VBN", n_mid("XN4", "XN2"), ty["VBN"])
    land("VBN", n["XN2"][0] + 2, n_strip)
    # VCP from XN4's drain
    land("VCP", n["XN4"][0] + 1, n_strip)
    # VCN: XN3's gate out to its right, joined to its drain across the gap
    # to XN5, and up to the track there
    x3 = n["XN3"][0]
    g3 = x3 + 0.5 + 0.35
    poly(cell, x3 + 0.5, x3 + 0.5 + 0.7, Y_N, N_L)
    strap(cell, g3, Y_N, N_L, n_strip + 0.16)
    x_vcn = n_mid("XN5", "XN3")
    rect(cell, METAL[1], x_vcn - STUB_W / 2, n_strip, g3 + STRAP / 2, n_strip + 0.16)
    land("VCN", x_vcn, n_strip)

    # Cascode XN5C over XN5, its source on XN5's drain
    xc = n["XN5"][0] + 1
    turned(lib, cell, "nmosHV", 2, 1, xc, Y_C)
    rect(cell, METAL[1], xc, n_strip, xc + 2, Y_C + 0.23)
    land("IBCORE", xc + 1, Y_C + 1.68 - 0.23)
    gc = xc + 2 + 0.4
    poly(cell, xc + 2, gc + 0.35, Y_C, 1)
    contacts(cell, gc - 0.08, Y_C + 0.5, gc + 0.08, Y_C + 1.18)
    land("VCN", gc, Y_C + 0.44)
    stub(cell, gc, Y_C + 0.44, Y_C + 1.24, width=STRAP)

    # PMOS row -----------------------------------------------------------------
    p = layout_row(P_X0, P_ROW, P_GAPS)
    p_strip = Y_P + 0.23                           # drain strips, upper edge
    for name, (x, w) in p.items():
        turned(lib, cell, "pmosHV", w, P_L, x, Y_P)
        if name.startswith("D"):
            dummy(cell, x, w, Y_P, P_L, -1 if name == "DP0" else 1, Y_TOP + 0.3)
        else:
            # source strip up onto the VDDA rail
            rect(cell, METAL[1], x, Y_P + P_H - 0.23, x + w, Y_TOP + 0.3)

    def p_mid(a, b):
        return (p[a][0] + p[a][1] + p[b][0]) / 2

    # VBP: XP2, XP1, XP3 gates one bridge, a strap in either gap; XP1's drain
    for a, b in (("XP2", "XP1"), ("XP1", "XP3")):
        poly(cell, p[a][0] + p[a][1], p[b][0], Y_P, P_L)
        strap(cell, p_mid(a, b), Y_P, P_L, ty["VBP"])
        land("VBP", p_mid(a, b), ty["VBP"])
    land("VBP", p["XP1"][0] + 5, p_strip)
    # VBN from XP2's drain, between the NMOS stubs below it
    land("VBN", p["XP2"][0] + 3.5, p_strip)
    # VCN from XP3's drain, down onto the cascode's gate stub
    land("VCN", gc, p_strip)
    # VCP: XP4's gate out to its right, and its drain
    x4 = p["XP4"][0]
    g4 = x4 + 1 + 0.35
    poly(cell, x4 + 1, x4 + 1 + 0.7, Y_P, P_L)
    strap(cell, g4, Y_P, P_L, ty["VCP"])
    land("VCP", g4, ty["VCP"])
    land("VCP", x4 + 0.5, p_strip)

    # Tracks: the four bias nets reach both edges, for the two OTAs; IBIAS
    # leaves at the left, IBCORE at the right
    for net in TRACKS:
        x0 = 0.145 if net != "IBCORE" else min(pins[net])
        x1 = WIDTH - 0.145 if net != "IBIAS" else max(pins[net])
        track(cell, 2, x0, x1, ty[net])

    # Rails, taps, well, implant and thick oxide -------------------------------
    rail(cell, 0, WIDTH, 0, RAIL)
    rail(cell, 0, WIDTH, Y_TOP, HEIGHT)
    ptap(cell, 0.3, WIDTH - 0.3, RAIL / 2 - TAP / 2)
    rect(cell, NWELL, 0, Y_P - NW, WIDTH, HEIGHT)
    ntap(cell, 0.4, WIDTH - 0.4, HEIGHT - RAIL / 2 - TAP / 2)
    x_last = p["DP1"][0] + p["DP1"][1]
    rect(cell, PSD, P_X0 - EXT - 0.05, Y_P - 0.18, x_last + EXT + 0.05, Y_P + P_H + 0.18)
    rect(cell, TGO, 0.2, Y_N - 0.5, WIDTH - 0.2, Y_P + P_H + 0.62)

    # Ports
    access = {}
    for net in TRACKS:
        x = WIDTH - 0.3 if net == "IBCORE" else 0.3
        label(cell, net, 2, x, ty[net])
        access[net] = [(2, x, ty[net])]
        if net not in ("IBIAS", "IBCORE"):
            access[net].append((2, WIDTH - 0.3, ty[net]))
    supply_ports(cell, WIDTH, HEIGHT, RAIL, access)
    access = {k: [(m, snap(x), snap(y)) for m, x, y in v] for k, v in access.items()}
    return cell, access


if __name__ == "__main__":
    write_part(draw, "bias")
