# ==============================================================================
# rows.py  hv MOS placement, gate contacts, taps and routing tracks
# ==============================================================================
# A kit PCell (ng=1) has its active's lower left at the origin, source and
# drain Metal1 strips at x = 0.15 and x = l + 0.53, gate poly from 0.34 to
# 0.34 + l. Each device gets a gate contact on the side facing its
# routing channel; terminals reach Metal2 tracks through Metal1 stubs.

import math

from draw import (ACTIV, CONT, GATPOLY, METAL, NWELL, PSD, VIA, VIA_SIZE,
                  contacts, label, put, rect, snap, wire)

TRACK_WIDTH = 0.29     # Metal2 track and Metal3 riser, holds a via's end caps
STUB = 0.16            # Metal1 stub, the PCell's strip width
TAP = 1.0              # tap height; an ntap narrower than 1 um breaks NBL.a


def mos(lib, cell, kind, w, l, x, y, head):
    """Place a MOS with its active's lower left at x, y and draw its gate
    contact above the active (head = 1) or below it (head = -1)."""
    put(lib, cell, kind, x, y, w=w, l=l)
    gx = x + 0.34 + l / 2
    edge = y + w if head > 0 else y
    rect(cell, GATPOLY, x + 0.34, edge, x + 0.34 + l, edge + head * 0.41)
    gy = edge + head * 0.26
    rect(cell, CONT, gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    rect(cell, METAL[1], gx - 0.08, gy - 0.13, gx + 0.08, gy + 0.13)
    return {"x": x, "y": y, "w": w, "l": l, "head": head,
            "left": x + 0.15, "gate": gx, "right": x + l + 0.53,
            "gate_y": gy, "near": edge, "far": y if head > 0 else y + w}


def turned(lib, cell, kind, w, l, x, y):
    """A MOS turned by 90 degrees so that its width runs along x: active
    from x, y to x + w, y + l + 0.68, gate poly from y + 0.34 to
    y + 0.34 + l."""
    put(lib, cell, kind, x + w, y, rotation=math.pi / 2, w=w, l=l)


def via1(cell, x, y):
    """Via1 at a stub's end: a narrow Metal1 pad, so that stubs at the
    PCell's terminal pitch keep their space."""
    h = VIA_SIZE / 2
    rect(cell, VIA[1], x - h, y - h, x + h, y + h)
    rect(cell, METAL[1], x - h - 0.01, y - h - 0.05, x + h + 0.01, y + h + 0.05)
    rect(cell, METAL[2], x - h - 0.05, y - h - 0.05, x + h + 0.05, y + h + 0.05)


def via2(cell, x, y):
    """Via2 from a track up to a riser."""
    h = VIA_SIZE / 2
    rect(cell, VIA[2], x - h, y - h, x + h, y + h)
    for level in (2, 3):
        rect(cell, METAL[level], x - h - 0.05, y - h - 0.05, x + h + 0.05, y + h + 0.05)


def stub(cell, x, y0, y1, width=STUB):
    """A vertical Metal1 stub from y0 to y1."""
    rect(cell, METAL[1], x - width / 2, y0, x + width / 2, y1)


def track(cell, level, x0, x1, y):
    """A horizontal track whose ends hold a via's end cap."""
    wire(cell, level, [(x0, y), (x1, y)], width=TRACK_WIDTH)


def riser(cell, x, y0, y1):
    """A vertical Metal3 line."""
    wire(cell, 3, [(x, y0), (x, y1)], width=TRACK_WIDTH)


def ptap(cell, x0, x1, y0):
    """A substrate tie, TAP high, with its Metal1."""
    rect(cell, ACTIV, x0, y0, x1, y0 + TAP)
    rect(cell, PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + TAP + 0.2)
    rect(cell, METAL[1], x0, y0, x1, y0 + TAP)
    contacts(cell, x0 + 0.07, y0 + 0.07, x1 - 0.07, y0 + TAP - 0.07)


def ntap(cell, x0, x1, y0):
    """A well tie, TAP high, with its Metal1; the well is drawn apart."""
    rect(cell, ACTIV, x0, y0, x1, y0 + TAP)
    rect(cell, METAL[1], x0, y0, x1, y0 + TAP)
    contacts(cell, x0 + 0.07, y0 + 0.07, x1 - 0.07, y0 + TAP - 0.07)


def rail(cell, x0, x1, y0, y1):
    """A supply rail on Metal1 and Metal2, stitched by a row of Via1."""
    rect(cell, METAL[1], x0, y0, x1, y1)
    rect(cell, METAL[2], x0, y0, x1, y1)
    pitch = 1.0
    n = int((x1 - x0 - 0.6) / pitch) + 1
    for i in range(n):
        cx = x0 + 0.3 + i * pitch
        for cy in ((y0 + y1) / 2 - 0.25, (y0 + y1) / 2 + 0.25):
            rect(cell, VIA[1], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def cell_ports(cell, width, rails, pins):
    """Label a small cell's rails ({net: y}, each reached near either end)
    and its pins ({net: (x, y)}), all on Metal2; return the access points."""
    access = {net: [(2, 0.5, y), (2, width - 0.5, y)] for net, y in rails.items()}
    access.update({net: [(2, x, y)] for net, (x, y) in pins.items()})
    for net, points in access.items():
        level, x, y = points[0]
        label(cell, net, level, width / 2 if net in rails else x, y)
    return {k: [(m, snap(x), snap(y)) for m, x, y in v] for k, v in access.items()}


def supply_ports(cell, width, height, rail_width, access):
    """Label both rails and give each an access point near either end."""
    for net, y in (("VSS", rail_width / 2), ("VDDA", height - rail_width / 2)):
        label(cell, net, 2, width / 2, y)
        access[net] = [(2, 0.5, y), (2, width - 0.5, y)]


def well(cell, x0, y0, x1, y1):
    rect(cell, NWELL, x0, y0, x1, y1)


def draw_tracks(cell, pins, indices, y_of):
    """Draw each Metal2 track over the landings in pins ({(half, net):
    [x, ...]}), one track a net from its leftmost to its rightmost landing,
    at y_of(half, net). indices ({half: {net: index}}) names the tracks
    that nets share; two nets on one index may not come within 0.6 um."""
    spans = {}
    for (half, key), xs in sorted(pins.items()):
        x0, x1 = min(xs), max(xs)
        if x1 - x0 < 0.3:                   # Metal2 minimum area
            x0, x1 = (x0 + x1) / 2 - 0.15, (x0 + x1) / 2 + 0.15
        index = indices[half][key]
        for other, (o0, o1) in spans.get((half, index), {}).items():
            if x0 < o1 + 0.6 and o0 < x1 + 0.6:
                raise ValueError(f"{half} track {index}: {key} overlaps {other}")
        spans.setdefault((half, index), {})[key] = (x0, x1)
        track(cell, 2, x0, x1, y_of(half, key))


def join_halves(cell, links, y_of, pins):
    """Metal3 risers between a net's track in the NMOS half and its track
    in the PMOS half: links holds (NMOS net, PMOS net, x)."""
    for nkey, pkey, lx in links:
        riser(cell, lx, y_of("N", nkey), y_of("P", pkey))
        for half, key in (("N", nkey), ("P", pkey)):
            via2(cell, lx, y_of(half, key))
            pins[(half, key)].append(lx)
