# ==============================================================================
# comparator.py  layout of the two-stage ramp comparator
# ==============================================================================
# One row of NMOS over the VSS rail, one row of PMOS under the VDDA rail,
# and a channel between them: NMOS terminals reach the lower Metal2
# tracks, PMOS terminals the upper ones, Metal3 joins the two halves.
# The input pair sits in its own NWell on the tail node TL.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import METAL, PSD, TGO, label, rect, write_part  # noqa: E402
from rows import (TAP, draw_tracks, join_halves, mos, ntap, ptap, rail, riser, stub,  # noqa: E402
                  supply_ports, via1, via2, well)

# Pitches, um
TRACK = 0.5            # Metal2 tracks in the channel
COLUMN = 1.4           # reference select column: a 0.45 um device and its stubs
ENDS = 0.68            # active beyond the gate, both ends together
COLUMN_SPACE = 0.27    # logic column to column, active to active
UNIT = 2.2             # input pair unit, l = 1 um
SHARE = 0.38           # a neighbour abutting on a shared terminal starts l + SHARE on
RAIL = 1.5             # supply rail width
NW = 0.62              # NWell enclosure of hv active
NW_APART = 1.8         # NWell space between different nets
PAD = 0.6              # access point landing

# Track index in each half of the channel; nets on one index do not overlap.
# NET:a names a separate piece of NET's track, joined through Metal3.
N_TRACKS = {"HN": 0, "V1": 0, "DA": 0, "BYP": 0, "RSTB": 0,
            "S1": 1, "V2": 1, "NCL": 1, "S3": 1, "OUT": 1,
            "R1": 2, "REF": 2, "X": 2, "Y1": 2,
            "SEL": 3, "BYPB": 3, "RST": 3, "RSTI": 4, "SELB": 5, "EN": 5,
            "VDDA": 6, "OUTB": 6, "ENB": 6, "Y": 7, "ENI": 7}
P_TRACKS = {"INP": 0, "SEL:a": 0, "PBIAS": 0, "HP": 0, "SEL:b": 0, "BYP": 0, "RSTB": 0,
            "DA": 1, "SELB:a": 1, "Y": 1, "BYPB": 1, "OUT": 1, "RST": 1,
            "X": 2, "V1": 2, "OUTB": 2, "ENB": 2,
            "TL": 3, "V2": 3, "Y1": 3,
            "REF": 4, "VSS": 4, "SELB:b": 4, "RSTI": 4,
            "ENI": 5, "EN": 5}

# Rows, bottom up
Y_N = RAIL + 0.7                       # NMOS actives, lower edge
Y_NT = Y_N + 3.0 + 0.9                 # first N track, clear of the loads
Y_PT = Y_NT + TRACK * (max(N_TRACKS.values()) + max(P_TRACKS.values()) + 1)
Y_P = Y_PT + 0.9                       # PMOS actives, lower edge
Y_TL = Y_P + 1.7                       # tail tap over the pair
Y_TOP = Y_P + 3.0                      # VDDA rail, lower edge
HEIGHT = Y_TOP + RAIL

# Common-centroid pair: 8 A (INP) and 5 B (REF), both centred on unit 7,
# shorted dummies D at the ends. TL^ goes up to the tail tap, TL^v to the
# tap and down to the TL track; an empty net is a shared terminal.
PAIR = "DABAABABABAABAD"
PAIR_NETS = {"A": ("TL^", "INP", "DA"), "B": ("TL^", "REF", "X"),
             "D": ("TL^v", "TL", "TL^")}

# Logic columns: PMOS and NMOS as (name, w, l, (left, gate, right)); the
# EN buffer stands last, beside the EN port at the right edge
LOGIC = [
    (("XH1P", 1, 0.4, ("VDDA", "Y", "HP")), ("XH1N", 0.5, 0.45, ("VSS", "Y", "HN"))),
    (("XH2P", 1, 0.4, ("HP", "Y", "Y1")), ("XH2N", 0.5, 0.45, ("HN", "Y", "Y1"))),
    (("XH3P", 0.5, 0.4, ("HP", "Y1", "VSS")), ("XH3N", 0.5, 0.45, ("HN", "Y1", "VDDA"))),
    (("XS1P", 1, 0.4, ("VDDA", "Y1", "SELB:b")), ("XS1N", 1, 0.45, ("S1", "Y1", "SELB"))),
    (("XS2P", 1, 0.4, ("SELB:b", "ENI", "VDDA")), ("XS2N", 1, 0.45, ("VSS", "ENI", "S1"))),
    (("XI4P", 1, 0.4, ("VDDA", "SELB:b", "SEL:b")), ("XI4N", 0.5, 0.45, ("VSS", "SELB", "SEL"))),
    # BYPB NAND and BYP inverter: beside the SELB NAND on the same Y1 and
    # ENI tracks, and under the ports that drop to the integrator's lines
    (("XS3P", 2, 0.4, ("VDDA", "Y1", "BYPB")), ("XS3N", 2, 0.45, ("S3", "Y1", "BYPB"))),
    (("XS4P", 2, 0.4, ("BYPB", "ENI", "VDDA")), ("XS4N", 2, 0.45, ("VSS", "ENI", "S3"))),
    (("XI6P", 2, 0.4, ("VDDA", "BYPB", "BYP")), ("XI6N", 1, 0.45, ("VSS", "BYPB", "BYP"))),
    (("XI2P", 1, 0.4, ("VDDA", "Y1", "OUTB")), ("XI2N", 0.5, 0.45, ("VSS", "Y1", "OUTB"))),
    (("XI3P", 2, 0.4, ("VDDA", "OUTB", "OUT")), ("XI3N", 1, 0.45, ("VSS", "OUTB", "OUT"))),
    (("XR1P", 2, 0.4, ("VDDA", "OUTB", "RSTI")), ("XR1N", 2, 0.45, ("R1", "OUTB", "RSTI"))),
    (("XR2P", 2, 0.4, ("RSTI", "ENI", "VDDA")), ("XR2N", 2, 0.45, ("VSS", "ENI", "R1"))),
    # RST = NOT RSTB: the inverter stands left of the RSTB one, on the RSTB
    # and RST tracks that drop to the integrator's lines
    (("XI7P", 2, 0.4, ("VDDA", "RSTB", "RST")), ("XI7N", 1, 0.45, ("VSS", "RSTB", "RST"))),
    (("XI5P", 2, 0.4, ("VDDA", "RSTI", "RSTB")), ("XI5N", 1, 0.45, ("VSS", "RSTI", "RSTB"))),
    (("XE2P", 2, 0.4, ("ENI", "ENB", "VDDA")), ("XE2N", 1, 0.45, ("ENI", "ENB", "VSS"))),
    (("XE1P", 1, 0.4, ("ENB", "EN", "VDDA")), ("XE1N", 0.5, 0.45, ("ENB", "EN", "VSS"))),
]


def draw(lib):
    cell = gdstk.Cell("comparator")
    lib.add(cell)
    pins = {}                          # (half, track) -> x of its vias
    dev = {}

    def n_track(key):
        return Y_NT + TRACK * N_TRACKS[key]

    def p_track(key):
        return Y_PT - TRACK * P_TRACKS[key]

    def hook(name, kind, w, l, x, nets):
        """Place one device and take each terminal to its rail, tap or track."""
        head = 1 if kind == "nmosHV" else -1
        d = mos(lib, cell, kind, w, l, x, Y_N if head > 0 else Y_P, head)
        dev[name] = d
        for side, net in zip(("left", "gate", "right"), nets):
            tx = d[side]
            start = d["gate_y"] if side == "gate" else d["near"]
            if not net:
                continue                # shared diffusion, drawn once
            if net == "VSS" and head > 0:
                stub(cell, tx, RAIL - 0.3, d["far"])
                continue
            if net == "VDDA" and head < 0:
                stub(cell, tx, d["far"], Y_TOP + 0.3)
                continue
            if net.startswith("TL^"):
                stub(cell, tx, d["far"], Y_TL + 0.3)
                if not net.endswith("v"):
                    continue
                net = "TL"
            half, ty = ("N", n_track(net)) if head > 0 else ("P", p_track(net))
            stub(cell, tx, start, ty)
            via1(cell, tx, ty)
            pins.setdefault((half, net), []).append(tx)
        return d

    # Reference select, in its own VDDA well at the left
    x_tg = 1.6
    for i, (p, n) in enumerate([(("XG1P", ("V1", "SEL:a", "REF")), ("XG1N", ("V1", "SELB", "REF"))),
                                (("XG2P", ("V2", "SELB:a", "REF")), ("XG2N", ("V2", "SEL", "REF")))]):
        hook(p[0], "pmosHV", 1, 0.4, x_tg + i * COLUMN, p[1])
        hook(n[0], "nmosHV", 1, 0.45, x_tg + i * COLUMN, n[1])
    tg_well = (x_tg - NW - 0.3, x_tg + COLUMN + 1.08 + NW)

    # Input pair in the TL well
    x_pair = tg_well[1] + NW_APART + NW
    for i, kind in enumerate(PAIR):
        hook(f"X{kind}{i}", "pmosHV", 0.8 if kind == "A" else 1, 1,
             x_pair + i * UNIT, PAIR_NETS[kind])
    tl_well = (x_pair - NW, x_pair + (len(PAIR) - 1) * UNIT + 1.68 + NW)
    centre = x_pair + (len(PAIR) // 2) * UNIT + 0.84

    # Mirror loads under the pair, sharing their source at its centre
    hook("XLA", "nmosHV", 3, 3, centre - 3.53, ("DA", "DA", "VSS"))
    hook("XLB", "nmosHV", 3, 3, centre - 0.15, ("VSS", "DA", "X"))
    hook("XCL", "nmosHV", 1, 2, centre + 4.5, ("X", "NCL", "VDDA"))
    hook("XN2", "nmosHV", 1, 0.5, centre + 7.8, ("VSS", "X", "Y"))

    # Tail, second stage and boost in the main VDDA well
    x = tl_well[1] + NW_APART + NW
    main_left = x - NW
    for i, name in enumerate([f"XT{k}" for k in range(1, 9)] + [f"XP2{k}" for k in "ABCDEFGH"]):
        drain = "TL" if name.startswith("XT") else "Y"
        hook(name, "pmosHV", 2, 2, x, ("" if i else "VDDA", "PBIAS",
                                        "VDDA" if i % 2 else drain))
        x += 2 + SHARE
    x += 0.3 + 0.6
    hook("XBS", "pmosHV", 0.3, 10, x, ("VDDA", "OUTB", "Y"))
    x += 10.68 + 0.6

    # Logic, NMOS under PMOS; col ends with the x after the last column
    col = []
    for (pn, pw, pl, pnets), (nn, nw, nl, nnets) in LOGIC:
        col.append(x)
        hook(pn, "pmosHV", pw, pl, x, pnets)
        hook(nn, "nmosHV", nw, nl, x, nnets)
        x += max(pl, nl) + ENDS + COLUMN_SPACE
        if pn == "XI7P":
            # room for the RST riser beside the short inverter: the columns
            # right of it stay where the 2 um transmission gate left them
            x += 1.6
    col.append(x)
    width = x + 1.2

    def gap(i):
        """A riser's x in the space after logic column i."""
        return col[i + 1] - 0.1

    # Joins between the halves (N key, P key, x) and ports (half, key, x, side)
    links = [("V1", "V1", x_tg - 0.3), ("SELB", "SELB:a", x_tg + 0.35),
             ("REF", "REF", x_tg + 1.3), ("SEL", "SEL:a", x_tg + 2.1),
             ("V2", "V2", x_tg + 2.6),
             ("DA", "DA", centre - 2.2), ("X", "X", centre + 2.2),
             ("Y", "Y", col[0] - 0.35), ("Y1", "Y1", gap(2)),
             ("SELB", "SELB:b", gap(3)), ("SEL", "SEL:b", gap(5)),
             ("BYPB", "BYPB", gap(6)), ("BYP", "BYP", gap(8)),
             ("OUTB", "OUTB", gap(9)), ("OUT", "OUT", gap(10)),
             ("ENI", "ENI", gap(11)), ("RSTI", "RSTI", gap(12)),
             ("RST", "RST", col[13] + 1.4), ("RSTB", "RSTB", col[14] - 0.25),
             ("ENB", "ENB", gap(15)), ("EN", "EN", gap(16))]
    ports = [("N", "V2", x_tg + 2.6, "bottom"), ("P", "INP", centre - 1.1, "bottom"),
             ("N", "BYPB", gap(6), "bottom"), ("N", "BYP", gap(8), "bottom"),
             ("N", "RST", col[13] + 1.4, "bottom"), ("N", "RSTB", col[14] - 0.25, "bottom"),
             ("N", "V1", 0, "left"), ("N", "OUT", width, "right"),
             ("P", "EN", width, "right"),
             ("P", "PBIAS", dev["XT4"]["right"], "top"),
             ("N", "NCL", centre + 5.2, "top")]
    supplies = [("N", "VDDA", dev["XCL"]["right"] + 0.5), ("P", "VSS", col[2] + 0.6)]

    # Metal3 joins and their track ends
    def y_of(half, key):
        return n_track(key) if half == "N" else p_track(key)

    join_halves(cell, links, y_of, pins)

    access = {}
    for half, key, px, side in ports:
        net = key.split(":")[0]
        ty = y_of(half, key)
        if side in ("bottom", "top"):
            py = PAD / 2 if side == "bottom" else HEIGHT - PAD / 2
            riser(cell, px, ty, py)
            via2(cell, px, ty)
        else:
            px = PAD / 2 if side == "left" else width - PAD / 2
            via2(cell, px, ty)
            py = ty
        pins[(half, key)].append(px)
        rect(cell, METAL[3], px - PAD / 2, py - PAD / 2, px + PAD / 2, py + PAD / 2)
        label(cell, net, 3, px, py)
        access.setdefault(net, []).append((3, px, py))

    for half, key, sx in supplies:
        ty = y_of(half, key)
        edge = HEIGHT - RAIL / 2 if key.startswith("VDDA") else RAIL / 2
        riser(cell, sx, ty, edge)
        via2(cell, sx, ty)
        via2(cell, sx, edge)
        pins[(half, key)].append(sx)

    # Tracks, checked for overlap on a shared index
    draw_tracks(cell, pins, {"N": N_TRACKS, "P": P_TRACKS}, y_of)

    # Rails and taps
    rail(cell, 0, width, 0, RAIL)
    rail(cell, 0, width, Y_TOP, HEIGHT)
    ptap(cell, 0.3, width - 0.3, RAIL / 2 - TAP / 2)
    for x0, x1 in (tg_well, (main_left, width - 0.3)):
        well(cell, x0, Y_P - NW, x1, HEIGHT)
        ntap(cell, x0 + 0.4, x1 - 0.4, HEIGHT - RAIL / 2 - TAP / 2)
    well(cell, tl_well[0], Y_P - NW, tl_well[1], Y_TL + TAP + NW)
    ntap(cell, tl_well[0] + NW, tl_well[1] - NW, Y_TL)

    # One thick-oxide region over each row, the tail tap included, and
    # one pSD over each group of PMOS, whose own pSD would leave notches
    rect(cell, TGO, 0.3, Y_N - 0.6, width - 0.3, Y_N + 3.0 + 0.6)
    rect(cell, TGO, 0.3, Y_P - 0.7, width - 0.3, Y_TL + TAP + 0.27)
    for first, last, w in (("XG1P", "XG2P", 1), ("XD0", f"XD{len(PAIR) - 1}", 1),
                           ("XT1", "XE1P", 2)):
        rect(cell, PSD, dev[first]["x"] - 0.18, Y_P - 0.4,
             dev[last]["right"] + 0.33, Y_P + w + 0.4)

    supply_ports(cell, width, HEIGHT, RAIL, access)
    return cell, access


if __name__ == "__main__":
    write_part(draw, "comparator")
