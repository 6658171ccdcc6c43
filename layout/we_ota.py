# ==============================================================================
# we_ota.py  layout of the WE amplifier, its Rz-Cz load and the gate drive
# ==============================================================================
# The Cz block of MIM units fills the bottom over the VSS rail. Above it
# lies a strip with the Rz chain at the left and the transistors at the
# right: one NMOS row over an inner VSS rail, one PMOS row under the VDDA
# rail, Metal2 tracks between them joined by Metal3 risers. The output
# stage (the cascodes XPCR, XNCR) stands next to Rz's OUT head, the V-I
# NMOS and the PMOS diode next to it, then the mirror, the folding
# sources, the input pair and the tail. NZ drops from Rz's far head onto
# the joined top plates on TopMetal1; the inner VSS rail reaches the MIMs'
# bottom plate on Metal5, and through it the VSS rail at the bottom.

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import METAL, PSD, TGO, device, label, place, rect, snap, via, write_part  # noqa: E402
from rows import (draw_tracks, join_halves, mos, ntap, ptap, rail, riser,  # noqa: E402
                  stub, via1, via2, well)

TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# ------------------------------------------------------------------------------
# Cz: four 20 pF of the schematic, each as 2 x 2 units of 57.5 um. A 115 um
# MIM breaks MIM.g (5625 um2 at most per device); the units keep each
# capacitor's area, and LVS merges parallel MIMs by area. The 4 x 4 units
# form one block, top plates joined on TopMetal1 (NZ), bottom plates one
# Metal5 sheet (VSS).
# ------------------------------------------------------------------------------

CZ_UNIT = 57.5
CZ_GAP = 1.2         # twice the Metal5 enclosure, so the bottom plates abut
MARGIN = 1.0         # block edge to MIM
RAIL = 1.5           # supply rail width
BOTTOM = 2.1         # block bottom to MIM
PLATE = 0.4          # TopMetal1 inset in the 57.5 um cmim PCell
BAR = 2.0            # TopMetal1 bar joining neighbouring top plates
PAD = 0.6            # port landing

WIDTH = 2 * MARGIN + 4 * CZ_UNIT + 3 * CZ_GAP
TOP_MIM = BOTTOM + 4 * CZ_UNIT + 3 * CZ_GAP

# ------------------------------------------------------------------------------
# Rz: five rhigh PCells w 0.5, l 92, b 9 (6.82 x 93.26 um each), turned so
# that they lie along x with both heads at the right, stacked bottom up
# from XRZ1 (OUT at its lower head) to XRZ5 (NZ at its upper head), each
# upper head joined to the next one's lower head by a short Metal1 jumper.
# ------------------------------------------------------------------------------

RZ_PITCH = 7.47      # EXTBlock and SalBlock 7.02 across, 0.45 apart (Sal.b 0.42)
RZ_HEADS = 93.255    # the heads' origin to the body's far end (EXTBlock)
XR = MARGIN + RZ_HEADS
HEAD_A = (0.15, 0.41, 0.02, 0.48)   # lower head's Metal1, from the origin
HEAD_B = (0.20, 0.46, 6.14, 6.60)   # upper head's Metal1

# ------------------------------------------------------------------------------
# Strip rows, bottom up
# ------------------------------------------------------------------------------

Y_S = TOP_MIM + 1.6                  # inner VSS rail
Y_RZ = Y_S + RAIL + 0.5              # XRZ1's origin: EXTBlock 0.35 over the tap's pSD (EXTB.c 0.31)
Y_TOP = Y_RZ + 4 * RZ_PITCH + 6.82 + 0.4   # VDDA rail over the Rz stack
HEIGHT = Y_TOP + RAIL
Y_N = Y_S + RAIL + 0.7               # NMOS actives, lower edge
Y_NT = Y_N + 5.0 + 0.9               # first N track, over the 5 um pair
Y_P = Y_TOP - 9.0                    # PMOS actives, lower edge (8 um high, 1 um to the rail)
Y_PT = Y_P - 0.9                     # first P track
TRACK = 0.5
GAP_U = 0.8                          # active to active within a matched group
GAP_G = 1.5                          # between groups
X_C = XR + 2.5                       # first column: the cascodes

# Track index in each half; nets on one index do not overlap along x.
# OUT's track has index 1 free above it over its whole run, so that no
# other line runs beside it; FL takes index 1 at the pair only.
N_TRACKS = {"OUT": 0, "TS": 0, "FL": 1, "VCN": 2, "GATE": 2, "FR": 2,
            "BR": 3, "INN": 3, "BL": 4, "INP": 4, "DL": 5, "VBN": 5}
P_TRACKS = {"OUT": 0, "GATE": 0, "VCP": 1, "VBP": 1, "FR": 2, "FL": 3, "DL": 4}


def draw(lib):
    cell = gdstk.Cell("we_ota")
    pins = {}
    dev = {}

    def track_y(half, key):
        return Y_NT + TRACK * N_TRACKS[key] if half == "N" else Y_PT - TRACK * P_TRACKS[key]

    def hook(name, kind, w, l, x, nets, head=None):
        """Place one unit and take each terminal to its rail or its track.
        A dummy (all terminals on the supply) turns its gate to the rail."""
        nmos = kind == "nmosHV"
        supply = "VSS" if nmos else "VDDA"
        dummy = nets == (supply,) * 3
        if head is None:                # gates face the channel, a dummy's its rail
            head = (1 if nmos else -1) * (-1 if dummy else 1)
        y = Y_N if nmos else Y_P
        d = mos(lib, cell, kind, w, l, x, y, head)
        dev[name] = d
        edge = Y_S + RAIL - 0.3 if nmos else Y_TOP + 0.3
        half = "N" if nmos else "P"
        for side, net in zip(("left", "gate", "right"), nets):
            tx = d[side]
            if net == supply:
                stub(cell, tx, d["gate_y"] if side == "gate" else y + w / 2, edge)
                continue
            ty = track_y(half, net)
            stub(cell, tx, d["gate_y"] if side == "gate" else d["near"], ty)
            via1(cell, tx, ty)
            pins.setdefault((half, net), []).append(tx)
        return d

    def group(kind, w, l, x, units):
        """A row of separate, equal units at one pitch; returns the x after it."""
        for name, nets in units:
            hook(name, kind, w, l, x, nets)
            x += l + 0.68 + GAP_U
        return x - GAP_U

    # ---- NMOS row, left to right ---------------------------------------------
    # Cascodes XNCR, XNCL: a mirrored pair, drains outside, sources inside,
    # shorted dummies at both ends; XNCR's drain OUT faces Rz's head.
    dn = ("VSS",) * 3
    dp = ("VDDA",) * 3
    x = group("nmosHV", 2, 1, X_C, [("DNC0", dn), ("XNCR", ("OUT", "VCN", "BR")),
                                    ("XNCL", ("BL", "VCN", "DL")), ("DNC1", dn)])
    # V-I NMOS: its gate OUT beside the output stage, its drain GATE at the
    # right, under the diode
    x_v = x + GAP_G
    hook("XNV", "nmosHV", 1, 8, x_v, ("VSS", "OUT", "GATE"))
    # Mirror XNML, XNMR: each 2/8 as two 1/8 units in ABBA order,
    # common-centroid and mirrored about the middle, shorted dummies at the ends
    x_m = x_v + 8.68 + GAP_G
    x = group("nmosHV", 1, 8, x_m, [("DNM0", dn), ("XNML_A", ("VSS", "DL", "BL")),
                                    ("XNMR_A", ("VSS", "DL", "BR")), ("XNMR_B", ("BR", "DL", "VSS")),
                                    ("XNML_B", ("BL", "DL", "VSS")), ("DNM1", dn)])
    x_links = x + GAP_G / 2          # FL and FR climb between the mirror and the pair
    # Input pair XNIL (INN), XNIR (INP): each 10/4 as two 5/4 units in ABBA
    # order, common-centroid and mirrored, shorted dummies at both ends
    x_pr = x + GAP_G
    x = group("nmosHV", 5, 4, x_pr, [("DNI0", dn), ("XNIL_A", ("TS", "INN", "FL")),
                                     ("XNIR_A", ("TS", "INP", "FR")), ("XNIR_B", ("FR", "INP", "TS")),
                                     ("XNIL_B", ("FL", "INN", "TS")), ("DNI1", dn)])
    # Tail, beside the pair's sources
    x_t = x + GAP_G
    hook("XNT", "nmosHV", 4, 8, x_t, ("TS", "VBN", "VSS"))
    n_end = x_t + 8.68

    # ---- PMOS row, left to right ---------------------------------------------
    # Cascodes XPCR, XPCL over XNCR, XNCL: mirrored pair, drains outside,
    # shorted dummies at both ends; the OUT and DL drains line up with the
    # NMOS cascodes' so that each climbs on one riser
    x = group("pmosHV", 8, 1, X_C, [("DPC0", dp), ("XPCR", ("OUT", "VCP", "FR")),
                                    ("XPCL", ("FL", "VCP", "DL")), ("DPC1", dp)])
    # Diode XPD over XNV, GATE on its left and on XNV's drain riser
    hook("XPD", "pmosHV", 8, 10, x_v, ("GATE", "GATE", "VDDA"))
    # Folding sources XPSL, XPSR: each 8/4 as two 4/4 units in ABBA order,
    # common-centroid and mirrored, shorted dummies at both ends
    x_ps = x_v + 10.68 + GAP_G
    p_end = group("pmosHV", 4, 4, x_ps, [("DPS0", dp), ("XPSL_A", ("VDDA", "VBP", "FL")),
                                         ("XPSR_A", ("VDDA", "VBP", "FR")), ("XPSR_B", ("FR", "VBP", "VDDA")),
                                         ("XPSL_B", ("FL", "VBP", "VDDA")), ("DPS1", dp)])

    # ---- Rz chain --------------------------------------------------------------
    res = device("rhigh", w=0.5, l=92, b=9)
    ys = [Y_RZ + k * RZ_PITCH for k in range(5)]
    for y in ys:
        place(cell, res, XR, y, rotation=math.pi / 2)
    # RZ1..RZ4: upper head of one to the lower head of the next
    for ya, yb in zip(ys, ys[1:]):
        rect(cell, METAL[1], XR + HEAD_B[0], ya + HEAD_B[2] + 0.16,
             XR + HEAD_A[1], yb + HEAD_A[3] - 0.18)
    # OUT: XRZ1's lower head right, and up to the OUT track
    x_out = XR + 1.5
    ya = ys[0] + (HEAD_A[2] + HEAD_A[3]) / 2
    rect(cell, METAL[1], XR + HEAD_A[0], ya - 0.13, x_out + 0.08, ya + 0.13)
    stub(cell, x_out, ya - 0.13, track_y("N", "OUT"))
    via1(cell, x_out, track_y("N", "OUT"))
    pins[("N", "OUT")].append(x_out)
    # NZ: XRZ5's upper head left over its own body to a stack up to
    # TopMetal1, which drops over the Rz bodies onto the top plates
    x_nz = XR - 2.0
    yb = ys[4] + (HEAD_B[2] + HEAD_B[3]) / 2
    rect(cell, METAL[1], x_nz - 0.3, yb - 0.15, XR + HEAD_B[1], yb + 0.15)
    via(cell, 1, 5, x_nz, yb)
    for level in (2, 3, 4):
        rect(cell, METAL[level], x_nz - 0.225, yb - 0.225, x_nz + 0.225, yb + 0.225)
    rect(cell, METAL[5], x_nz - 0.45, yb - 0.45, x_nz + 0.45, yb + 0.45)
    rect(cell, TOPVIA1, x_nz - 0.21, yb - 0.21, x_nz + 0.21, yb + 0.21)
    rect(cell, TOPMETAL1, x_nz - 1.0, TOP_MIM - PLATE - BAR, x_nz + 1.0, yb + 0.7)

    # ---- Cz block ------------------------------------------------------------
    cmim = device("cmim", w=CZ_UNIT, l=CZ_UNIT)
    xs = [MARGIN + i * (CZ_UNIT + CZ_GAP) for i in range(4)]
    ym = [BOTTOM + j * (CZ_UNIT + CZ_GAP) for j in range(4)]
    for x0 in xs:
        for y0 in ym:
            place(cell, cmim, x0, y0)
    # NZ: top plates joined across every gap, in the middle of each side
    for x0 in xs[1:]:
        for y0 in ym:
            yc = y0 + CZ_UNIT / 2
            rect(cell, TOPMETAL1, x0 - CZ_GAP - 1.5, yc - BAR / 2, x0 + 1.5, yc + BAR / 2)
    for y0 in ym[1:]:
        for x0 in xs:
            xc = x0 + CZ_UNIT / 2
            rect(cell, TOPMETAL1, xc - BAR / 2, y0 - CZ_GAP - 1.5, xc + BAR / 2, y0 + 1.5)
    # VSS: bottom plates one Metal5 sheet, stitched down to the bottom rail
    rect(cell, METAL[5], MARGIN - 0.6, 0.25, WIDTH - MARGIN + 0.6, TOP_MIM + 0.6)
    for i in range(int((WIDTH - 4.0) / 4.0) + 1):
        via(cell, 2, 5, 2.0 + 4.0 * i, RAIL / 2, nx=3, ny=2)
    # VSS: the inner rail down to the sheet, under the transistors only
    for i in range(8):
        xv = X_C + 4.0 + i * (n_end - X_C - 8.0) / 7
        via(cell, 2, 5, xv, Y_S + RAIL / 2, nx=3, ny=2)
        rect(cell, METAL[5], xv - 0.7, TOP_MIM, xv + 0.7, Y_S + RAIL / 2 + 0.35)

    # ---- Joins between the halves and ports ------------------------------------
    links = [("OUT", "OUT", dev["XNCR"]["left"]), ("DL", "DL", dev["XNCL"]["right"]),
             ("GATE", "GATE", dev["XNV"]["right"]),
             ("FL", "FL", x_links - 0.3), ("FR", "FR", x_links + 0.3)]
    join_halves(cell, links, track_y, pins)

    access = {}
    top = HEIGHT - PAD / 2
    # top edge, on Metal3: VCN between the cascodes and XNV, VCP between
    # the PMOS cascodes' gates, GATE on XNV's drain riser over the diode,
    # VBP over the middle of the folding sources
    for half, net, px in (("N", "VCN", dev["DNC1"]["right"] + 0.9),
                          ("P", "VCP", (dev["XPCR"]["gate"] + dev["XPCL"]["gate"]) / 2),
                          ("N", "GATE", dev["XNV"]["right"]),
                          ("P", "VBP", (dev["XPSR_A"]["right"] + dev["XPSR_B"]["left"]) / 2)):
        ty = track_y(half, net)
        riser(cell, px, ty, top)
        if px not in pins[(half, net)]:
            via2(cell, px, ty)
            pins[(half, net)].append(px)
        rect(cell, METAL[3], px - PAD / 2, top - PAD / 2, px + PAD / 2, top + PAD / 2)
        label(cell, net, 3, px, top)
        access[net] = [(3, snap(px), snap(top))]
    # right edge, on Metal2: the pair's gates and the tail's
    for net in ("INN", "INP", "VBN"):
        pins[("N", net)].append(WIDTH - 0.15)
        ty = track_y("N", net)
        label(cell, net, 2, WIDTH - 0.3, ty)
        access[net] = [(2, snap(WIDTH - 0.3), snap(ty))]

    # ---- Tracks, checked for overlap on a shared index -----------------------
    draw_tracks(cell, pins, {"N": N_TRACKS, "P": P_TRACKS}, track_y)

    # ---- Rails, taps, wells, implants ------------------------------------------
    rail(cell, 0, WIDTH, 0, RAIL)
    rail(cell, 0, WIDTH, Y_S, Y_S + RAIL)
    rail(cell, 0, WIDTH, Y_TOP, HEIGHT)
    ptap(cell, 0.3, WIDTH - 0.3, RAIL / 2 - 0.5)
    ptap(cell, 0.3, WIDTH - 0.3, Y_S + RAIL / 2 - 0.5)
    w0, w1 = X_C - 0.9, p_end + 0.9
    well(cell, w0, Y_P - 0.8, w1, HEIGHT)
    ntap(cell, w0 + 0.4, w1 - 0.4, Y_TOP + RAIL / 2 - 0.5)
    # one thick-oxide region over each row, one pSD over the PMOS row
    rect(cell, TGO, X_C - 0.6, Y_N - 0.6, n_end + 0.6, Y_N + 5.6)
    rect(cell, TGO, X_C - 0.7, Y_P - 0.7, p_end + 0.7, Y_P + 8.62)
    rect(cell, PSD, X_C - 0.18, Y_P - 0.4, p_end + 0.18, Y_P + 8.4)

    # supplies: VSS along the bottom, VDDA along the top
    for net, y in (("VSS", RAIL / 2), ("VDDA", HEIGHT - RAIL / 2)):
        label(cell, net, 2, WIDTH / 2, y)
        access[net] = [(2, 0.5, y), (2, snap(WIDTH - 0.5), snap(y))]

    known = {c.name for c in lib.cells}
    lib.add(cell, *[c for c in cell.dependencies(True) if c.name not in known])
    return cell, access


if __name__ == "__main__":
    write_part(draw, "we_ota")
