# ==============================================================================
# core.py  core assembly: mirror, integrator, comparator, bias
# ==============================================================================
# The MIM row lies at the bottom. The mirror stands over the middle of it,
# so its output drops straight onto the integrator's CIN, and the
# comparator sits to its right with the local bias above. Nets between the
# parts run as Metal4 tracks in the two channels, entered by Metal2 or
# Metal3 stubs from each part's landing. The supplies are Metal4 straps at
# the right, with one Metal4 jumper from the mirror's rail to the bias rail.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import comparator  # noqa: E402
import core_bias  # noqa: E402
import integrator  # noqa: E402
import mirror  # noqa: E402
from draw import METAL, label, rect, stack, wire, write_layout  # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------

CHANNEL = 7.0                 # integrator top to the parts above: six tracks
GAP = 2.0                     # mirror to comparator
TRACK = 1.0                   # Metal4 track pitch in a channel
TRACK_WIDTH = 0.3
STRAP = 2.0                   # supply strap width
STACK_PAD = 0.4               # metal pad on each level of a via stack

X_MIRROR = integrator.WIDTH / 2 - 22.72     # mirror output over integrator CIN
Y_PARTS = integrator.HEIGHT + CHANNEL
X_COMPARATOR = X_MIRROR + mirror.WIDTH + GAP
Y_BIAS = Y_PARTS + comparator.HEIGHT + CHANNEL


def moved(ports, dx, dy):
    """A part's ports in core coordinates."""
    return {net: [(lv, x + dx, y + dy) for lv, x, y in pts] for net, pts in ports.items()}


def connect(cell, a, b, y_track):
    """Net from landing a to landing b over a Metal4 track at y_track:
    each landing's own metal runs vertically to the track, then a stack
    climbs to Metal4."""
    for lv, x, y in (a, b):
        wire(cell, lv, [(x, y), (x, y_track)], width=0.29)
        stack(cell, lv, 4, x, y_track, size=STACK_PAD)
    wire(cell, 4, [(a[1], y_track), (b[1], y_track)], width=TRACK_WIDTH)


def rail_to_strap(cell, landing, x_strap):
    """A part's Metal2 rail carried sideways to a strap and stacked up."""
    _, x, y = landing
    rect(cell, METAL[2], x, y - 0.75, x_strap, y + 0.75)
    rect(cell, METAL[1], x, y - 0.75, x_strap, y + 0.75)
    stack(cell, 2, 4, x_strap, y, size=STACK_PAD)


def draw(lib):
    """Add the core and its parts to lib; return the core cell."""
    core = gdstk.Cell("core")
    lib.add(core)
    parts, cells = {}, {}
    for name, module, x, y in (
            ("integrator", integrator, 0.0, 0.0),
            ("mirror", mirror, X_MIRROR, Y_PARTS),
            ("comparator", comparator, X_COMPARATOR, Y_PARTS),
            ("core_bias", core_bias, X_COMPARATOR, Y_BIAS)):
        cell, ports = module.draw(lib)
        cells[name] = cell
        # Parts keep their own labels off the core: only the core's ports
        # and RAMP and CIN, the probed nodes, name nets in the extraction.
        cell.remove(*cell.labels)
        core.add(gdstk.Reference(cell, (x, y)))
        parts[name] = moved(ports, x, y)
    mir, integ, comp, bias = (parts[n] for n in ("mirror", "integrator", "comparator", "core_bias"))
    right = max(c.bounding_box()[1][0] + x for c, x in
                ((cells["integrator"], 0.0), (cells["comparator"], X_COMPARATOR)))
    x_vss = right + 2.2                       # supply straps, right of everything
    x_vdda = x_vss + STRAP + 1.5

    # lower channel: integrator to mirror and comparator. The integrator's
    # lines all stand right of CIN, so only CIN's track, the highest, runs
    # over CIN's drop; V2's riser is the one line that crosses CIN's track.
    y0 = integrator.HEIGHT + 0.8
    wire(core, 2, [integ["CIN"][0][1:], mir["RAMP"][0][1:]], width=0.29)   # mirror output
    connect(core, integ["RST"][0], comp["RST"][0], y0)
    connect(core, integ["RSTB"][0], comp["RSTB"][0], y0 + TRACK)
    connect(core, integ["BYPB"][0], comp["BYPB"][0], y0 + 2 * TRACK)
    connect(core, integ["BYP"][0], comp["BYP"][0], y0 + 3 * TRACK)
    connect(core, integ["V2"][0], comp["V2"][0], y0 + 4 * TRACK)
    connect(core, (2, integ["CIN"][0][1], y0 + 5 * TRACK), comp["INP"][0], y0 + 5 * TRACK)

    # upper channel: bias to comparator, VCASP to the mirror
    y1 = Y_PARTS + comparator.HEIGHT + 1.3
    connect(core, bias["IBCORE"][0], comp["PBIAS"][0], y1)
    connect(core, bias["NCL"][0], comp["NCL"][0], y1 + TRACK)
    _, xv, yv = mir["VCASP"][0]
    x_gap = X_MIRROR + mirror.WIDTH + GAP / 2 - 0.4
    wire(core, 2, [(xv, yv), (x_gap, yv)], width=0.29)
    stack(core, 2, 3, x_gap, yv, size=STACK_PAD)
    connect(core, (3, x_gap, yv), bias["VCASP"][0], y1 + 2 * TRACK)

    # supplies
    top = Y_BIAS + 14.4
    rect(core, METAL[4], x_vss - STRAP / 2, 0.0, x_vss + STRAP / 2, Y_BIAS + 1.5)
    rect(core, METAL[4], x_vdda - STRAP / 2, Y_PARTS + 16.5, x_vdda + STRAP / 2, top)
    for landing in (integ["VSS"][-1], comp["VSS"][-1], bias["VSS"][-1]):
        rail_to_strap(core, landing, x_vss)
    for landing in (comp["VDDA"][-1], bias["VDDA"][-1]):
        rail_to_strap(core, landing, x_vdda)
    _, xm, ym = mir["VDDA"][-1]
    _, xb, yb = bias["VDDA"][0]
    stack(core, 2, 4, xm, ym, size=STACK_PAD)
    stack(core, 2, 4, xb, yb, size=STACK_PAD)
    wire(core, 4, [(xm, ym), (xb, ym), (xb, yb)], width=1.0)

    # ports of the core, and RAMP and CIN for the benches' probes
    for net, (lv, x, y) in (
            ("VDDA", mir["VDDA"][0]), ("VSS", integ["VSS"][0]),
            ("GATE", mir["GATE"][0]), ("WE", mir["WE"][0]),
            ("V1", comp["V1"][0]), ("V2", integ["V2"][0]),
            ("EN", comp["EN"][0]), ("IBCORE", bias["IBCORE"][0]),
            ("OUT", comp["OUT"][0]), ("RAMP", integ["RAMP"][0]),
            ("CIN", integ["CIN"][0])):
        label(core, net, lv, x, y)
    return core


def main():
    lib = gdstk.Library("core")
    draw(lib)
    write_layout(lib, "core")


if __name__ == "__main__":
    main()
