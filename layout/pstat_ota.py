# ==============================================================================
# pstat_ota.py  layout of the potentiostat amplifier
# ==============================================================================
# One column of devices between the VSS rail and the VDDA rail, the Ahuja
# capacitor beside it at the right. Bottom up: the folding sinks, the NMOS
# cascodes, the input pair in its own NWell on TS, the PMOS cascodes, the
# PMOS mirror, and under the VDDA rail the row of VBP sources (tail and
# output). The left branch lies left of the column's centre line, the
# right branch right of it; the class-A sink XNO stands right of the
# sinks, beside the capacitor. Bias and input ports leave on Metal2 at the
# left edge, on the side away from OUT. OUT is the capacitor's TopMetal1 plate: both output drains
# climb to it, and it leaves at the right edge. Metal1 joins devices,
# Metal2 runs across, Metal3 runs up.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (GATPOLY, METAL, PSD, TGO, contacts, device,  # noqa: E402
                  label, place, rect, stack, wire, write_part)
from rows import (TAP, mos, ntap, ptap, rail, riser, stub, supply_ports,  # noqa: E402
                  track, turned, via1, via2, well)

TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------

RAIL = 1.5             # supply rail width
NW = 0.62              # NWell enclosure of hv active
XC = 12.0              # centre line of the device column
HEIGHT = 46.2          # the capacitor, its Metal5 and both rails

# Rows, bottom up
Y_NS = RAIL + 0.7      # folding sinks, 4/8, widths along x
Y_NC = Y_NS + 9.28     # NMOS cascodes, 2/1, over the sinks' drains
Y_DN = Y_NC + 1.53     # DL and N1 leave the cascodes' drains on Metal1
Y_NO = Y_NC - 3.58     # XNO, its gate head just under the N1 line
T = {"FR": 14.0, "FL": 14.5, "INN": 15.0, "INP": 15.5}   # Metal2 under the pair
Y_P = 16.4             # input pair units, 5/2, gates down
Y_TS = Y_P + 5.7       # TS tap over the pair
T_DL = 24.6            # Metal2 under the PMOS cascodes
T_N1 = 25.1
Y_PC = 26.2            # PMOS cascodes, 8/1, widths along x
Y_PM = Y_PC + 2.28     # PMOS mirror, 4/4, over the cascodes' sources
Y_BAR = Y_PM + 5.12    # top of the VDDA bar over the mirror's sources
T_VBP = 35.0           # VBP track under the source row
Y_TR = 36.0            # VBP source row, 8/4, gates down
Y_TOP = HEIGHT - RAIL  # VDDA rail, lower edge

# Columns. Rows of four turned units (dummy, left, right, dummy) stand
# 0.6 apart, 1.0 at the centre line where the shared gate is contacted.
X_DL = XC - 10.6       # DL riser, left of the pair's well
X_PAIR = XC - 9.34     # first pair unit
X_TR = XC - 4.1        # source row: XPT, XPO1, XPO2 sharing terminals
X_NO = XC + 10.0       # XNO, right of the sinks' dummy
X_N1 = X_NO + 0.59     # N1 riser, straight over XNO's gate
Y_INP = 16.4           # INP's landing, moved up clear of INN's
X_FR = XC + 11.6       # FR climbs to the capacitor's Metal5
X_M = XC + 12.8        # capacitor, 41 x 41, bottom plate FR, top plate OUT
Y_M = 2.6
X_OUT = X_M + 42.65    # OUT port stack, right of the capacitor's Metal5
WIDTH = X_OUT + 0.8
Y_OUT = HEIGHT / 2

# Input pair: A is XPIL (INN, FL), B is XPIR (INP, FR), each two 5 um
# units in ABBA order about the centre line, every unit turned the same
# way; D are dummies shorted to TS at both ends
PAIR = "DABBAD"
PAIR_NETS = {"A": ("INN", "FL"), "B": ("INP", "FR")}
UNIT = 3.2             # pair unit pitch, 2 um gate
PAD = 0.6              # port landing


def rmos(lib, cell, kind, w, l, x, y):
    """A MOS turned so that its width runs along x, active lower left at
    x, y: gate poly across, source and drain strips along its lower and
    upper edges."""
    turned(lib, cell, kind, w, l, x, y)
    return {"x0": x, "x1": x + w, "y0": y, "y1": y + l + 0.68,
            "bot": (y + 0.07, y + 0.23), "top": (y + l + 0.45, y + l + 0.61),
            "g0": y + 0.34, "g1": y + 0.34 + l, "gy": y + 0.34 + l / 2}


def gate_column(cell, x, d, strap=0.2):
    """Contacts down a turned device's gate poly at x, outside its
    active, under a Metal1 strap."""
    contacts(cell, x - 0.08, d["g0"] + 0.15, x + 0.08, d["g1"] - 0.15)
    rect(cell, METAL[1], x - strap, d["g0"] + 0.1, x + strap, d["g1"] - 0.1)


def bridge(cell, xa, xb, d):
    """Gate poly across the gap between two turned devices."""
    rect(cell, GATPOLY, xa, d["g0"], xb, d["g1"])


def dummy(cell, d, side, y0, y1):
    """A turned device shorted under one Metal1 plate from y0 to y1, its
    gate contacts on the outer side (side -1 left, +1 right)."""
    edge = d["x0"] if side < 0 else d["x1"]
    rect(cell, GATPOLY, edge, d["g0"], edge + side * 0.55, d["g1"])
    gx = edge + side * 0.35
    contacts(cell, gx - 0.08, d["g0"] + 0.15, gx + 0.08, d["g1"] - 0.15)
    xa, xb = sorted((edge + side * 0.48, d["x1"] if side < 0 else d["x0"]))
    rect(cell, METAL[1], xa, y0, xb, y1)


def top_via(cell, x, y):
    """TopVia1 on a Metal5 island; the TopMetal1 over it is drawn apart."""
    rect(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(cell, METAL[5], x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def edge_port(cell, access, net, x, y):
    """A Metal2 line from x to a landing at the left edge, labelled there."""
    track(cell, 2, 0.3, x, y)
    rect(cell, METAL[2], 0, y - PAD / 2, PAD, y + PAD / 2)
    label(cell, net, 2, PAD / 2, y)
    access[net] = [(2, PAD / 2, y)]


def draw(lib):
    cell = gdstk.Cell("pstat_ota")
    lib.add(cell)
    access = {}

    # --------------------------------------------------------------------------
    # Folding sinks XNSL, XNSR: 4/8 side by side about the centre line,
    # turned the same way, a shorted dummy of the same size at each end
    # --------------------------------------------------------------------------
    ns = [rmos(lib, cell, "nmosHV", 4, 8, x, Y_NS)
          for x in (XC - 9.1, XC - 4.5, XC + 0.5, XC + 5.1)]
    dummy(cell, ns[0], -1, RAIL - 0.3, ns[0]["y1"])
    dummy(cell, ns[3], +1, RAIL - 0.3, ns[3]["y1"])
    bridge(cell, XC - 0.5, XC + 0.5, ns[1])
    gate_column(cell, XC, ns[1])
    via1(cell, XC, ns[1]["gy"])
    edge_port(cell, access, "VBN", XC, ns[1]["gy"])

    # NMOS cascodes XNCL, XNCR: 2/1 side by side over the inner halves of
    # the sinks, mirrored about the centre line, one gate bridge
    nc = [rmos(lib, cell, "nmosHV", 2, 1, x, Y_NC) for x in (XC - 2.5, XC + 0.5)]
    bridge(cell, XC - 0.5, XC + 0.5, nc[0])
    gate_column(cell, XC, nc[0])
    via1(cell, XC, nc[0]["gy"])
    edge_port(cell, access, "VCN", XC, nc[0]["gy"])

    for s, c, sign in ((ns[1], nc[0], -1), (ns[2], nc[1], +1)):
        # sources to VSS, drains up to the cascodes' sources (FL, FR)
        rect(cell, METAL[1], s["x0"], RAIL - 0.3, s["x1"], s["bot"][1])
        rect(cell, METAL[1], s["x0"], s["top"][0], s["x1"], c["bot"][1])
        # FL, FR climb beside the cascode to their tracks
        x = XC + sign * 3.61
        stack(cell, 1, 3, x, (s["top"][0] + c["bot"][1]) / 2)
        net = "FL" if sign < 0 else "FR"
        riser(cell, x, (s["top"][0] + c["bot"][1]) / 2, T[net])
        via2(cell, x, T[net])

    # DL: left cascode's drain out to its riser; N1: right cascode's drain
    # over to XNO's gate and its riser, on the side away from XNO's drain
    rect(cell, METAL[1], X_DL - 0.1, Y_DN - 0.1, nc[0]["x1"], Y_DN + 0.1)
    stack(cell, 1, 3, X_DL, Y_DN)
    rect(cell, METAL[1], nc[1]["x0"], Y_DN - 0.1, X_N1 + 0.1, Y_DN + 0.1)
    stack(cell, 1, 3, X_N1, Y_DN)

    # --------------------------------------------------------------------------
    # Class-A sink XNO, 3/0.5, right of the sinks beside the capacitor,
    # high enough that its gate meets the N1 line on Metal1: source down
    # to the rail, drain up to the TopMetal1 plate
    # --------------------------------------------------------------------------
    no = mos(lib, cell, "nmosHV", 3, 0.5, X_NO, Y_NO, +1)
    stub(cell, no["left"], RAIL - 0.3, no["far"])
    stub(cell, no["gate"], no["gate_y"], Y_DN)
    riser(cell, X_N1, Y_DN, T_N1)
    via2(cell, X_N1, T_N1)
    y_no = Y_NO + 1.5
    stack(cell, 1, 5, no["right"], y_no)
    top_via(cell, no["right"], y_no)
    rect(cell, TOPMETAL1, no["right"] - 1.0, y_no - 1.0, X_M + 2.0, y_no + 1.0)

    # --------------------------------------------------------------------------
    # Input pair in its own NWell on TS: DABBAD, sources up to the TS tap,
    # gates and drains down to the tracks under the pair
    # --------------------------------------------------------------------------
    pins = {}
    for i, kind in enumerate(PAIR):
        d = mos(lib, cell, "pmosHV", 5, 2, X_PAIR + i * UNIT, Y_P, -1)
        stub(cell, d["left"], d["far"], Y_TS + 0.3)
        if kind == "D":
            stub(cell, d["right"], d["far"], Y_TS + 0.3)
            # gate to its own source strip under the active
            rect(cell, METAL[1], d["left"] - 0.08, d["gate_y"] - 0.13,
                 d["gate"] + 0.08, d["gate_y"] + 0.13)
            rect(cell, METAL[1], d["left"] - 0.08, d["gate_y"] - 0.13,
                 d["left"] + 0.08, Y_P + 0.1)
            continue
        gate, drain = PAIR_NETS[kind]
        for x, y0, net in ((d["gate"], d["gate_y"], gate), (d["right"], Y_P, drain)):
            stub(cell, x, y0, T[net])
            via1(cell, x, T[net])
            pins.setdefault(net, []).append(x)
    x_pair1 = X_PAIR + 5 * UNIT + 2.68
    ntap(cell, X_PAIR, x_pair1, Y_TS)
    well(cell, X_PAIR - NW, Y_P - NW, x_pair1 + NW, Y_TS + TAP + NW)
    rect(cell, PSD, X_PAIR - 0.18, Y_P - 0.4, x_pair1 + 0.18, Y_P + 5.4)

    track(cell, 2, min(pins["FL"] + [XC - 3.61]), max(pins["FL"]), T["FL"])
    track(cell, 2, min(pins["FR"]), X_FR, T["FR"])
    edge_port(cell, access, "INN", max(pins["INN"]), T["INN"])
    # INP climbs to its own landing, clear of INN's
    edge_port(cell, access, "INP", 1.0, Y_INP)
    wire(cell, 2, [(1.0, Y_INP), (1.0, T["INP"]), (max(pins["INP"]), T["INP"])], 0.29)

    # FR up to the capacitor's bottom plate
    stack(cell, 2, 5, X_FR, T["FR"])
    rect(cell, METAL[5], X_FR - 0.225, T["FR"] - 0.4, X_M - 0.3, T["FR"] + 0.4)

    # --------------------------------------------------------------------------
    # PMOS cascodes XPCL, XPCR: 8/1 side by side, turned the same way,
    # one gate bridge at the centre line
    # --------------------------------------------------------------------------
    pc = [rmos(lib, cell, "pmosHV", 8, 1, x, Y_PC) for x in (XC - 8.5, XC + 0.5)]
    bridge(cell, XC - 0.5, XC + 0.5, pc[0])
    gate_column(cell, XC, pc[0])
    via1(cell, XC, pc[0]["gy"])
    edge_port(cell, access, "VCP", XC, pc[0]["gy"])
    # drains down to DL and N1
    for d, x, ty in ((pc[0], XC - 8.0, T_DL), (pc[1], XC + 8.0, T_N1)):
        stub(cell, x, ty, d["bot"][1])
        via1(cell, x, ty)

    # PMOS mirror XPML, XPMR: 4/4 side by side over the cascodes, a shorted
    # dummy of the same size at each end
    pm = [rmos(lib, cell, "pmosHV", 4, 4, x, Y_PM)
          for x in (XC - 9.1, XC - 4.5, XC + 0.5, XC + 5.1)]
    dummy(cell, pm[0], -1, Y_PM, Y_BAR)
    dummy(cell, pm[3], +1, Y_PM, Y_BAR)
    bridge(cell, XC - 0.5, XC + 0.5, pm[1])
    gate_column(cell, XC, pm[1])
    # SL, SR: mirror drains onto cascode sources
    for m, c in ((pm[1], pc[0]), (pm[2], pc[1])):
        rect(cell, METAL[1], m["x0"], c["top"][0], m["x1"], m["bot"][1])
    # VDDA bar over the mirror's sources and the dummies
    rect(cell, METAL[1], pm[0]["x0"] - 0.48, pm[1]["top"][0], pm[3]["x1"] + 0.48, Y_BAR)

    # DL: mirror gate down to its track, track to the left riser
    stack(cell, 1, 3, XC, pm[1]["gy"])
    riser(cell, XC, T_DL, pm[1]["gy"])
    via2(cell, XC, T_DL)
    riser(cell, X_DL, Y_DN, T_DL)
    via2(cell, X_DL, T_DL)
    track(cell, 2, X_DL, XC, T_DL)
    track(cell, 2, XC + 8.0, X_N1, T_N1)

    # --------------------------------------------------------------------------
    # VBP sources under the rail: the tail and the two output units are
    # the same 8/4 unit in one row, sharing terminals: XPT (TS, VDDA),
    # XPO1 (VDDA, OUT), XPO2 (OUT, VDDA); gates down to one VBP track
    # --------------------------------------------------------------------------
    tr = [mos(lib, cell, "pmosHV", 8, 4, X_TR + i * 4.38, Y_TR, -1) for i in range(3)]
    for d in tr:
        stub(cell, d["gate"], T_VBP, d["gate_y"])
        via1(cell, d["gate"], T_VBP)
    edge_port(cell, access, "VBP", tr[2]["gate"], T_VBP)
    for x in (tr[0]["right"], tr[2]["right"]):
        stub(cell, x, Y_BAR - 0.2, Y_TR)
        stub(cell, x, Y_TR + 8, Y_TOP + 0.3)
    # TS: tail drain down to the pair's tap
    x_ts = tr[0]["left"]
    stack(cell, 1, 3, x_ts, Y_TR + 1.0)
    stack(cell, 1, 3, x_ts, Y_TS + TAP / 2)
    riser(cell, x_ts, Y_TS + TAP / 2, Y_TR + 1.0)
    # OUT: shared drain up to the TopMetal1 plate
    x_out = tr[1]["right"]
    y_po = Y_TR + 4.0
    stack(cell, 1, 5, x_out, y_po)
    top_via(cell, x_out, y_po)
    rect(cell, TOPMETAL1, x_out - 1.0, y_po - 1.0, X_M + 2.0, y_po + 1.0)
    rect(cell, PSD, X_TR - 0.18, Y_TR - 0.4, tr[2]["x"] + 4.86, Y_TR + 8.4)

    # One NWell on VDDA over the cascodes, mirror and sources, tied under
    # the rail; one pSD over the cascodes and mirror
    well(cell, XC - 10.0, Y_PC - NW, XC + 10.0, HEIGHT)
    ntap(cell, XC - 9.6, XC + 9.6, HEIGHT - RAIL / 2 - TAP / 2)
    rect(cell, PSD, XC - 9.5, Y_PC - 0.18, XC + 9.5, Y_PM + 4.86)
    # one thick-oxide region over the whole column
    rect(cell, TGO, XC - 10.3, Y_NS - 0.6, XC + 11.6, Y_TR + 8.62)

    # --------------------------------------------------------------------------
    # Ahuja capacitor XCC beside the output stage and the right branch:
    # top plate OUT on TopMetal1, bottom plate FR on Metal5
    # --------------------------------------------------------------------------
    cmim = device("cmim", w=41, l=41)
    if cmim not in lib.cells:
        lib.add(cmim)
    place(cell, cmim, X_M, Y_M)
    top_via(cell, X_OUT, Y_OUT)
    stack(cell, 3, 5, X_OUT, Y_OUT)
    rect(cell, TOPMETAL1, X_M + 39.0, Y_OUT - 1.0, WIDTH, Y_OUT + 1.0)
    rect(cell, METAL[3], X_OUT - 0.3, Y_OUT - 0.3, WIDTH, Y_OUT + 0.3)
    label(cell, "OUT", 3, WIDTH - 0.3, Y_OUT)
    access["OUT"] = [(3, WIDTH - 0.3, Y_OUT)]

    # Rails and the substrate tie
    rail(cell, 0, WIDTH, 0, RAIL)
    rail(cell, 0, WIDTH, Y_TOP, HEIGHT)
    ptap(cell, 0.3, WIDTH - 0.3, RAIL / 2 - TAP / 2)
    supply_ports(cell, WIDTH, HEIGHT, RAIL, access)
    return cell, access


if __name__ == "__main__":
    write_part(draw, "pstat_ota")
