# ==============================================================================
# top.py  channel top: blocks placed, nets and supplies drawn
# ==============================================================================
# we_ota fills the bottom, turned about its vertical axis so that its
# inputs face the pins at the left edge. The core stands over it, turned
# about its horizontal axis: the ramp capacitor lies along the top edge,
# far from every edge, and the mirror's GATE and WE landings open onto the
# empty corner left of the mirror, where pstat_ota sits. The bias cell sits
# at the bottom right beside IBIAS's pin, the level shifter and the
# up-shifter right of the core beside EN's and PULSE's pins, inside a
# substrate guard ring. Nets between the blocks run in three places:
# Metal3 columns at the left edge, Metal4 tracks in the channel between
# we_ota and the core, and Metal3 columns right of we_ota. Metal5 carries
# V1, V2 and IBCORE into the core, whose landings lie inside it, and the
# supplies down both sides.

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias  # noqa: E402
import core  # noqa: E402
import level_shifter  # noqa: E402
import pstat_ota  # noqa: E402
import up_shifter  # noqa: E402
import we_ota  # noqa: E402
from draw import (ACTIV, METAL, PSD, contacts, label, rect, snap, stack,  # noqa: E402
                  via, wire, write_layout)

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------

TRACK_WIDTH = 0.3
PITCH = 1.0                      # track pitch, every level
STRAP = 3.0                      # supply strap width

X_W = 30.0                       # we_ota's left edge, and the core's
Y_W = 3.0                        # we_ota's bottom edge
X_VSS, X_VDDA = 22.0, 26.0       # left supply straps, left edges


def place(top, cell, x, y, mirror_x=False, mirror_y=False):
    """A block's reference and a function mapping its points into the top.
    mirror_x turns it about its vertical axis, mirror_y about its
    horizontal one; x, y is the lower left corner of its bounding box."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    w, h = x1 - x0, y1 - y0
    if mirror_x:
        ref = gdstk.Reference(cell, (x + w + x0, y - y0), rotation=math.pi, x_reflection=True)
        def at(px, py):
            return snap(x + w + x0 - px), snap(y - y0 + py)
    elif mirror_y:
        ref = gdstk.Reference(cell, (x - x0, y + h + y0), x_reflection=True)
        def at(px, py):
            return snap(x - x0 + px), snap(y + h + y0 - py)
    else:
        ref = gdstk.Reference(cell, (x - x0, y - y0))
        def at(px, py):
            return snap(x - x0 + px), snap(y - y0 + py)
    top.add(ref)
    return at


def hop(cell, lower, upper, x, y):
    """Vias from metal lower up to upper at x, y, with a pad on each level."""
    if lower != upper:
        stack(cell, min(lower, upper), max(lower, upper), x, y, size=0.45)


def into(cell, x_column, x_landing, y):
    """A Metal2 line from a Metal3 column into a block's landing."""
    wire(cell, 2, [(x_column, y), (x_landing, y)], width=TRACK_WIDTH)
    hop(cell, 2, 3, x_column, y)


def pin(cell, net, level, x, y, side, length=2.0, width=0.6):
    """A port: metal from the boundary inward on the given side, labelled."""
    if side == "left":
        rect(cell, METAL[level], x, y - width / 2, x + length, y + width / 2)
        label(cell, net, level, x + 0.3, y)
    elif side == "right":
        rect(cell, METAL[level], x - length, y - width / 2, x, y + width / 2)
        label(cell, net, level, x - 0.3, y)
    elif side == "bottom":
        rect(cell, METAL[level], x - width / 2, y, x + width / 2, y + length)
        label(cell, net, level, x, y + 0.3)
    else:
        rect(cell, METAL[level], x - width / 2, y - length, x + width / 2, y)
        label(cell, net, level, x, y - 0.3)


def guard_ring(cell, x0, y0, x1, y1, width=1.0):
    """A substrate tie around a box: active, p+ implant and Metal1 with
    contacts, on all four sides."""
    for a, b, c, d in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                       (x0, y0 + width, x0 + width, y1 - width),
                       (x1 - width, y0 + width, x1, y1 - width)):
        rect(cell, ACTIV, a, b, c, d)
        rect(cell, METAL[1], a, b, c, d)
        contacts(cell, a + 0.07, b + 0.07, c - 0.07, d - 0.07)
    for a, b, c, d in ((x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + width + 0.2),
                       (x0 - 0.2, y1 - width - 0.2, x1 + 0.2, y1 + 0.2),
                       (x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y1 + 0.2),
                       (x1 - width - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)):
        rect(cell, PSD, a, b, c, d)


def fan(cell, x_port, y, x_track, width=0.29):
    """A Metal2 line from a block's port landing at x_port, y to a Metal3
    column at x_track, with a narrow via at the column; lines at a 0.5 um
    pitch keep their space."""
    wire(cell, 2, [(x_port, y), (x_track, y)], width=width)
    via(cell, 2, 3, x_track, y)


def column(cell, x, y0, y1):
    """A Metal3 column."""
    wire(cell, 3, [(x, y0), (x, y1)], width=TRACK_WIDTH)


def track(cell, y, x0, x1, ends=()):
    """A Metal4 track in the channel, with a via down to Metal3 at each x
    of ends."""
    wire(cell, 4, [(x0, y), (x1, y)], width=TRACK_WIDTH)
    for x in ends:
        hop(cell, 3, 4, x, y)


def tie(cell, level, x_strap, rail_y0, rail_y1, x_rail):
    """A block's Metal2 rail carried sideways to a strap on metal level,
    and stacked up to it: two stacks on a 1.5 um rail, one on a narrow one."""
    rect(cell, METAL[2], min(x_strap - 1.0, x_rail), rail_y0, max(x_strap + 1.0, x_rail), rail_y1)
    y = (rail_y0 + rail_y1) / 2
    for dy in ((-0.4, 0.4) if rail_y1 - rail_y0 >= 1.3 else (0.0,)):
        stack(cell, 2, level, x_strap, y + dy, size=0.45)


def rail_extent(cell, y):
    """Lower and upper edge of the Metal2 rail of a block that runs across
    its whole width through height y."""
    (x0, _), (x1, _) = cell.bounding_box()
    for p in cell.get_polygons(layer=METAL[2][0], datatype=METAL[2][1]):
        (a, b), (c, d) = p.bounding_box()
        if b <= y <= d and c - a >= 0.9 * (x1 - x0):
            return b, d
    raise ValueError(f"no Metal2 rail across {cell.name} at y = {y}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def labels_off(cell):
    """Blocks keep their own labels and pin shapes off the top: only the
    top's ports are labelled, and every other net takes its name from the
    schematic in the match (the core's plate is xch_xcore_ramp)."""
    cell.remove(*cell.labels)
    cell.remove(*[p for p in cell.polygons if p.datatype == 2])


def draw(lib):
    top = gdstk.Cell("ca_channel")
    lib.add(top)

    # Blocks ------------------------------------------------------------------
    w_cell, w_ports = we_ota.draw(lib)
    c_cell = core.draw(lib)
    p_cell, p_ports = pstat_ota.draw(lib)
    b_cell, b_ports = bias.draw(lib)
    l_cell, l_ports = level_shifter.draw(lib)
    u_cell, u_ports = up_shifter.draw(lib)
    core_labels = {lb.text: lb.origin for lb in c_cell.labels}
    for cell in (w_cell, c_cell, p_cell, b_cell, l_cell, u_cell):
        labels_off(cell)

    (_, _), (w_w, w_h) = w_cell.bounding_box()
    (_, _), (core_w, core_h) = c_cell.bounding_box()
    y_channel = Y_W + w_h                         # we_ota's top edge
    y_core = snap(y_channel + 13.1)
    at_w = place(top, w_cell, X_W, Y_W, mirror_x=True)
    at_c = place(top, c_cell, X_W, y_core, mirror_y=True)
    at_p = place(top, p_cell, X_W + 1.5, y_core + 2.0)
    x_bias = X_W + w_w + 8.4
    at_b = place(top, b_cell, x_bias, Y_W)
    (_, _), (b_w, b_h) = b_cell.bounding_box()
    (_, _), (l_w, l_h) = l_cell.bounding_box()
    (_, _), (u_w, u_h) = u_cell.bounding_box()

    def port(at, ports, net, k=0):
        level, x, y = ports[net][k]
        return (level, *at(x, y))

    def core_port(net):
        return at_c(*core_labels[net])

    # Tracks in the channel, one a net (two nets share where they do not meet)
    t = {net: snap(y_channel + 1.1 + k * PITCH) for k, net in enumerate(
        ("VBN", "VBP", "VCN", "VCP", "IBCORE", "V2", "WE", "GATE"))}
    t["V1"] = t["IBCORE"]
    t["CE"] = t["GATE"]

    # Columns at the left edge, one a net
    xl = {net: 3.0 + k * PITCH for k, net in enumerate(
        ("WE", "WE_SENSE", "RE", "CE", "VRE_SET", "VWE_SET", "V1", "V2",
         "VBN", "VCN", "VCP", "VBP"))}
    # Columns right of we_ota, one a bias net
    x_right = x_bias + b_w
    xr = {net: snap(x_right + 1.0 + k * PITCH) for k, net in enumerate(
        ("VBP", "VBN", "IBCORE", "VCN", "VCP"))}

    # Pins at the left edge, top down in the order of ca_channel: WE to
    # VRE_SET beside pstat_ota, VWE_SET beside we_ota's inputs, V1 and V2
    # under them
    y_pin = {"WE": 364.0, "RE": 358.0, "CE": 354.0, "VRE_SET": 350.0,
             "VWE_SET": 270.0, "V1": 244.0, "V2": 238.0}

    # Bias nets: right of the bias cell up to the channel, along it to the
    # left edge, then to pstat_ota's and we_ota's landings
    for net in ("VBP", "VBN", "IBCORE", "VCN", "VCP"):
        _, x, y = port(at_b, b_ports, net, -1)
        fan(top, x, y, xr[net])
        column(top, xr[net], y, t[net])
        hop(top, 3, 4, xr[net], t[net])
    for net in ("VBN", "VBP", "VCN", "VCP"):
        x0 = xl[net]
        track(top, t[net], x0, xr[net], ends=[x0])
        _, xp, yp = port(at_p, p_ports, net)
        column(top, x0, min(t[net], yp), max(t[net], yp))
        fan(top, xp, yp, x0)
    _, xv, yv = port(at_w, w_ports, "VBN")
    column(top, xl["VBN"], yv, t["VBN"])
    fan(top, xv, yv, xl["VBN"])
    for net in ("VBP", "VCN", "VCP"):
        _, xv, yv = port(at_w, w_ports, net)
        column(top, xv, yv, t[net])
        hop(top, 3, 4, xv, t[net])

    # IBCORE: from its track up on Metal5 to the core's riser
    x_ib, y_ib = core_port("IBCORE")
    track(top, t["IBCORE"], x_ib, xr["IBCORE"])
    hop(top, 4, 5, x_ib, t["IBCORE"])
    wire(top, 5, [(x_ib, t["IBCORE"]), (x_ib, y_ib)], width=TRACK_WIDTH)
    hop(top, 3, 5, x_ib, y_ib)

    # V1 and V2: down on Metal5 from their landings in the core to the
    # channel, along it to the left edge and down to their pins. V2 lands
    # on the core's own V2 track, between its two risers.
    x_v1, y_v1 = core_port("V1")
    x_v2, y_v2 = at_c(117.0, 68.7)
    for net, x, y, lower in (("V1", x_v1, y_v1, 3), ("V2", x_v2, y_v2, 4)):
        hop(top, lower, 5, x, y)
        wire(top, 5, [(x, y), (x, t[net])], width=TRACK_WIDTH)
        hop(top, 4, 5, x, t[net])
        track(top, t[net], xl[net], x, ends=[xl[net]])
        column(top, xl[net], y_pin[net], t[net])

    # GATE: up from we_ota's top edge, along the channel to the gap between
    # pstat_ota and the mirror, up the gap and into the mirror's landing
    x_gap = {"CE": X_W + 72.0, "GATE": X_W + 74.0, "WE": X_W + 76.0}
    _, xg, yg = port(at_w, w_ports, "GATE")
    x_mg, y_mg = core_port("GATE")
    column(top, xg, yg, t["GATE"])
    track(top, t["GATE"], x_gap["GATE"], xg, ends=[x_gap["GATE"], xg])
    column(top, x_gap["GATE"], t["GATE"], y_mg)
    into(top, x_gap["GATE"], x_mg, y_mg)

    # WE: force line from the pin to the mirror's landing through the
    # channel and the gap, sense line from the pin to we_ota's input; the
    # two part at the pin
    x_mw, y_mw = core_port("WE")
    column(top, xl["WE"], t["WE"], y_pin["WE"])
    track(top, t["WE"], xl["WE"], x_gap["WE"], ends=[xl["WE"], x_gap["WE"]])
    column(top, x_gap["WE"], t["WE"], y_mw)
    into(top, x_gap["WE"], x_mw, y_mw)
    _, xs, ys = port(at_w, w_ports, "INP")
    column(top, xl["WE_SENSE"], ys, y_pin["WE"])
    fan(top, xs, ys, xl["WE_SENSE"])
    wire(top, 2, [(0.0, y_pin["WE"]), (xl["WE_SENSE"], y_pin["WE"])], width=0.6)
    for x in (xl["WE"], xl["WE_SENSE"]):
        via(top, 2, 3, x, y_pin["WE"])

    # CE: from pstat_ota's output across to the gap, down to the channel,
    # along it to the left edge and up to its pin
    _, xo, yo = port(at_p, p_ports, "OUT")
    wire(top, 3, [(xo, yo), (x_gap["CE"], yo)], width=TRACK_WIDTH)
    column(top, x_gap["CE"], t["CE"], yo)
    track(top, t["CE"], xl["CE"], x_gap["CE"], ends=[xl["CE"], x_gap["CE"]])
    column(top, xl["CE"], t["CE"], y_pin["CE"])

    # Set-points and RE, straight from their pins
    for net, at, ports, landing in (("RE", at_p, p_ports, "INN"),
                                    ("VRE_SET", at_p, p_ports, "INP"),
                                    ("VWE_SET", at_w, w_ports, "INN")):
        _, xp, yp = port(at, ports, landing)
        column(top, xl[net], yp, y_pin[net])
        fan(top, xp, yp, xl[net])

    # Left edge pins, each on a Metal2 stub to its column
    for net in ("RE", "CE", "VRE_SET", "VWE_SET", "V1", "V2"):
        wire(top, 2, [(0.0, y_pin[net]), (xl[net], y_pin[net])], width=0.6)
        via(top, 2, 3, xl[net], y_pin[net])
    for net in ("WE", "RE", "CE", "VRE_SET", "VWE_SET", "V1", "V2"):
        pin(top, net, 2, 0.0, y_pin[net], "left")

    # IBIAS: from its pin at the bottom edge up beside we_ota into the bias cell
    _, xi, yi = port(at_b, b_ports, "IBIAS")
    x_ibias = snap((X_W + w_w + x_bias) / 2)
    column(top, x_ibias, 0.0, yi)
    fan(top, xi, yi, x_ibias)
    pin(top, "IBIAS", 3, x_ibias, 0.0, "bottom")

    # Digital corner: the level shifter over the up-shifter, right of the
    # core's OUT and EN landings, inside a guard ring --------------------------
    x_dig = snap(X_W + core_w + 7.3)
    y_ls = snap(y_core + 36.0)
    y_us = snap(y_ls - 4.0 - u_h)
    at_l = place(top, l_cell, x_dig, y_ls)
    at_u = place(top, u_cell, x_dig, y_us, mirror_x=True)
    x_en_col, x_out_col = x_dig - 5.0, x_dig - 3.5
    x_en, y_en = core_port("EN")
    x_out, y_out = core_port("OUT")
    _, xi, yi = port(at_l, l_ports, "IN")
    wire(top, 3, [(x_out, y_out), (x_out_col, y_out), (x_out_col, yi)], width=TRACK_WIDTH)
    into(top, x_out_col, xi, yi)
    _, xo, yo = port(at_u, u_ports, "OUT")
    wire(top, 3, [(x_en, y_en), (x_en_col, y_en), (x_en_col, yo)], width=TRACK_WIDTH)
    into(top, x_en_col, xo, yo)

    width_dig = max(l_w, u_w)
    ring = (x_dig - 2.5, y_us - 2.5, x_dig + width_dig + 2.5, y_ls + l_h + 2.5)
    guard_ring(top, *ring)

    # digital supplies: Metal4 straps right of the ring
    x_ds, x_dl, x_da = (snap(ring[2] + 2.0 + k * 3.5) for k in range(3))
    x_edge = snap(x_da + STRAP / 2 + 12.0)
    y_top = snap(y_core + core_h + 2.0)
    for net, cell, at, ports in (("VSS", l_cell, at_l, l_ports), ("VDDL", l_cell, at_l, l_ports),
                                 ("VDDA", l_cell, at_l, l_ports), ("VSS", u_cell, at_u, u_ports),
                                 ("VDDL", u_cell, at_u, u_ports), ("VDDA", u_cell, at_u, u_ports)):
        x_strap = {"VSS": x_ds, "VDDL": x_dl, "VDDA": x_da}[net]
        xs = [at(x, y)[0] for _, x, y in ports[net]]
        r0, r1 = rail_extent(cell, ports[net][0][2])
        _, y0 = at(0, r0)
        tie(top, 4, x_strap, y0, y0 + r1 - r0, max(xs) + 0.5)
        if net == "VSS":
            for dy in (-0.4, 0.4):
                via(top, 1, 2, ring[2] - 0.5, y0 + (r1 - r0) / 2 + dy)
    y_dig_low = y_us - 1.0
    rect(top, METAL[4], x_ds - STRAP / 2, y_dig_low, x_ds + STRAP / 2, ring[3] + 4.0)
    rect(top, METAL[4], x_dl - STRAP / 2, y_dig_low, x_dl + STRAP / 2, y_top)
    rect(top, METAL[4], x_da - STRAP / 2, y_core + 4.0, x_da + STRAP / 2, y_top)
    # VSS from the core's own strap on Metal5 over the ring; VDDA into the
    # core's strap below the ring (the core's two Metal4 straps along its
    # right edge, centred 239.22 and 242.72 um from its left, as core.py
    # draws them)
    x_core_vss, x_core_vdda = X_W + 239.22, X_W + 242.72
    y_link = ring[3] + 2.5
    for x in (x_core_vss, x_ds):
        hop(top, 4, 5, x, y_link)
    wire(top, 5, [(x_core_vss, y_link), (x_ds, y_link)], width=1.0)
    y_vdda = y_core + 6.0
    wire(top, 4, [(x_core_vdda, y_vdda), (x_da, y_vdda)], width=1.5)

    # EN and PULSE at the right edge
    _, xe, ye = port(at_u, u_ports, "IN")
    wire(top, 2, [(xe, ye), (x_edge, ye)], width=TRACK_WIDTH)
    pin(top, "EN", 2, x_edge, ye, "right")
    _, xp, yp = port(at_l, l_ports, "OUT")
    wire(top, 2, [(xp, yp), (x_edge, yp)], width=TRACK_WIDTH)
    pin(top, "PULSE", 2, x_edge, yp, "right")

    # Supplies -----------------------------------------------------------------
    # VSS and VDDA on Metal5 straps at the left edge, each block's rail tied
    # to them; VDDA across the channel on Metal2 from we_ota's rail to the
    # core's, and on Metal5 beside we_ota down to the bias cell
    x_vss, x_vdda = X_VSS + STRAP / 2, X_VDDA + STRAP / 2
    (_, _), (p_w, p_h) = p_cell.bounding_box()
    y_ptop = y_core + 2.0 + p_h
    rect(top, METAL[5], X_VSS, Y_W, X_VSS + STRAP, y_top)
    rect(top, METAL[5], X_VDDA, y_channel - 1.5, X_VDDA + STRAP, y_ptop)
    tie(top, 5, x_vss, Y_W, Y_W + 1.5, X_W)
    tie(top, 5, x_vss, y_core + 2.0, y_core + 3.5, X_W + 1.5)
    tie(top, 5, x_vss, y_core + core_h - 1.5, y_core + core_h, X_W)
    tie(top, 5, x_vdda, y_channel - 1.5, y_channel, X_W)
    tie(top, 5, x_vdda, y_ptop - 1.5, y_ptop, X_W + 1.5)
    for x0, y1 in ((X_W + 83.0, 1.5), (X_W + 95.0, 1.5), (X_W + 108.0, 1.5),
                   (X_W + 145.0, 3.66), (X_W + 175.0, 3.66), (X_W + 205.0, 3.66),
                   (X_W + 232.0, 3.66)):
        rect(top, METAL[2], x0, y_channel - 1.5, x0 + STRAP, y_core + y1)
        rect(top, METAL[1], x0, y_channel - 1.5, x0 + STRAP, y_channel)
    x_wr = X_W + w_w
    x_rs = snap(x_wr + 2.0)
    rect(top, METAL[5], x_rs - STRAP / 2, Y_W + b_h - 1.5, x_rs + STRAP / 2, y_channel)
    tie(top, 5, x_rs, y_channel - 1.5, y_channel, x_wr)
    tie(top, 5, x_rs, Y_W + b_h - 1.5, Y_W + b_h, x_bias)
    rect(top, METAL[1], x_wr, Y_W, x_bias, Y_W + 1.5)
    rect(top, METAL[2], x_wr, Y_W, x_bias, Y_W + 1.5)

    pin(top, "VSS", 5, x_vss, y_top, "top", width=STRAP)
    pin(top, "VDDL", 4, x_dl, y_top, "top", width=STRAP)
    pin(top, "VDDA", 4, x_da, y_top, "top", width=STRAP)

    return top


def main():
    lib = gdstk.Library("ca_channel")
    draw(lib)
    write_layout(lib, "ca_channel")


if __name__ == "__main__":
    main()
