# ==============================================================================
# core_bias.py  layout of the core's local bias
# ==============================================================================
# NMOS branch over the VSS rail, PMOS diodes and the long VCASP diode under
# the VDDA rail, Metal2 tracks between them; the VCASP capacitor stands at
# the right over the full height. Series and paired devices share diffusion.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import METAL, PSD, TGO, label, rect, write_part  # noqa: E402
from rows import (TAP, join_halves, mos, ntap, ptap, rail, riser, stub,  # noqa: E402
                  supply_ports, track, via1, via2, well)

# Pitches, um
TRACK = 0.5            # Metal2 tracks in the channel
RAIL = 1.5             # supply rail width
NW = 0.62              # NWell enclosure of hv active
PAD = 0.6              # access point landing
SHARE = 0.38           # a neighbour abutting on a shared terminal starts l + SHARE on

N_TRACKS = {"NB": 0, "NCL": 1, "VCASP": 1}
P_TRACKS = {"IBCORE": 0, "VCASP": 0, "NCL": 1}

# Rows, bottom up
Y_N = RAIL + 0.7                       # NMOS actives and the capacitor, lower edge
Y_NT = Y_N + 2.0 + 0.9                 # first N track
Y_PT = Y_NT + TRACK * (max(N_TRACKS.values()) + max(P_TRACKS.values()) + 1)
Y_P = Y_PT + 0.9                       # PMOS actives, lower edge
Y_TOP = Y_N + 10.0 + 0.7               # VDDA rail, over the capacitor
HEIGHT = Y_TOP + RAIL

# Devices left to right as (name, w, l, (left, gate, right)); "" is a
# terminal shared with the device before it
NMOS = [("XNB2", 2, 2, ("NCL", "NCL", "NB")),
        ("XNB1", 2, 2, ("", "NB", "VSS")),
        ("XNV", 2, 2, ("", "NB", "VCASP"))]
PMOS = [("XPB1", 2, 2, ("VDDA", "IBCORE", "IBCORE")),
        ("XPB2", 2, 2, ("", "IBCORE", "VDDA")),
        ("XPN", 2, 2, ("", "IBCORE", "NCL"))]
CHAIN = [("XPV1", 1, 9, ("VDDA", "VCASP", "PV1")),
         ("XPV2", 1, 9, ("", "VCASP", "PV2")),
         ("XPV3", 1, 9, ("", "VCASP", "VCASP"))]


def draw(lib):
    cell = gdstk.Cell("core_bias")
    lib.add(cell)
    pins = {}
    dev = {}

    def track_y(half, key):
        return Y_NT + TRACK * N_TRACKS[key] if half == "N" else Y_PT - TRACK * P_TRACKS[key]

    def hook(name, kind, w, l, x, y, nets):
        """Place one device and take each terminal to its rail or track."""
        head = 1 if kind == "nmosHV" else -1
        d = mos(lib, cell, kind, w, l, x, y, head)
        dev[name] = d
        half = "N" if head > 0 else "P"
        for side, net in zip(("left", "gate", "right"), nets):
            tx = d[side]
            if net in ("", "PV1", "PV2"):
                continue                    # shared diffusion, drawn once
            if net == "VSS" and head > 0:
                stub(cell, tx, RAIL - 0.3, d["far"])
            elif net == "VDDA" and head < 0:
                stub(cell, tx, d["far"], Y_TOP + 0.3)
            else:
                ty = track_y(half, net)
                stub(cell, tx, d["gate_y"] if side == "gate" else d["near"], ty)
                via1(cell, tx, ty)
                pins.setdefault((half, net), []).append(tx)

    # Rows of abutted devices
    x0 = 1.2
    x = x0
    for name, w, l, nets in NMOS:
        hook(name, "nmosHV", w, l, x, Y_N, nets)
        x += l + SHARE
    x = x0
    for name, w, l, nets in PMOS:
        hook(name, "pmosHV", w, l, x, Y_P, nets)
        x += l + SHARE
    x += 0.3 + 0.6
    for name, w, l, nets in CHAIN:
        hook(name, "pmosHV", w, l, x, Y_P, nets)
        x += l + SHARE
    x += 0.3 + 0.6

    # VCASP capacitor: source, drain and well on VDDA, gate up to its track
    x_cap = x
    hook("XCV", "pmosHV", 10, 10, x_cap, Y_N, ("VDDA", "VCASP", "VDDA"))
    width = x_cap + 10.68 + NW + 0.3

    # Joins between halves (N key, P key, x) and ports at the bottom
    links = [("NCL", "NCL", x0 + 3.0), ("VCASP", "VCASP", x0 + 7.9)]
    ports = [("P", "IBCORE", x0 + 2.0), ("N", "NCL", x0 + 3.0), ("N", "VCASP", x0 + 7.9)]
    join_halves(cell, links, track_y, pins)
    access = {}
    for half, key, px in ports:
        ty = track_y(half, key)
        riser(cell, px, ty, PAD / 2)
        via2(cell, px, ty)
        pins[(half, key)].append(px)
        rect(cell, METAL[3], px - PAD / 2, 0, px + PAD / 2, PAD)
        label(cell, key, 3, px, PAD / 2)
        access[key] = [(3, px, PAD / 2)]

    # Tracks
    for (half, key), xs in sorted(pins.items()):
        track(cell, 2, min(xs), max(xs), track_y(half, key))

    # Rails, taps, wells and implants
    rail(cell, 0, width, 0, RAIL)
    rail(cell, 0, width, Y_TOP, HEIGHT)
    ptap(cell, 0.3, width - 0.3, RAIL / 2 - TAP / 2)
    well(cell, x0 - NW - 0.3, Y_P - NW, width - 0.3, HEIGHT)
    well(cell, x_cap - NW, Y_N - NW, width - 0.3, HEIGHT)
    ntap(cell, x0 - 0.3, width - 0.7, HEIGHT - RAIL / 2 - TAP / 2)
    rect(cell, PSD, x0 - 0.18, Y_P - 0.4, x_cap + 10.86, Y_P + 2.4)
    rect(cell, TGO, x0 - 0.6, Y_N - 0.6, x0 + 8.0, Y_N + 2.6)
    rect(cell, TGO, x0 - 0.6, Y_P - 0.7, x_cap + 11.3, Y_P + 2.62)

    supply_ports(cell, width, HEIGHT, RAIL, access)
    return cell, access


if __name__ == "__main__":
    write_part(draw, "core_bias")
