# ==============================================================================
# draw.py  kit layers, devices and wiring shapes for gdstk
# ==============================================================================

import json
import os
import subprocess
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELLS = os.path.join(ROOT, "build", "layout", "pcells")
GRID = 0.005

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TGO = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# Metal widths and spaces, um; Metal1 is narrower than the rest
WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2}
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21}
VIA_SIZE = 0.19
VIA_SPACE = 0.22
CONT_SIZE = 0.16
CONT_SPACE = 0.18


def snap(v):
    """Round to the manufacturing grid."""
    return round(round(v / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

_cache = {}


def _fmt(v):
    return f"{v:g}u"


def device(kind, **size):
    """A kit PCell as a gdstk cell, drawn by KLayout once per size and kept
    in build/layout/pcells. kind is the PCell (pmosHV, nmosHV, pmos, nmos,
    cmim, rppd, rsil, rhigh); size holds w and l in um, ng where it is not 1, and
    b for a resistor's bends."""
    params = {k: (_fmt(v) if k in ("w", "l") else str(v)) for k, v in size.items()}
    if kind in ("pmosHV", "nmosHV", "pmos", "nmos"):
        params.setdefault("ng", "1")
    tag = "_".join(f"{k}{size[k]:g}".replace(".", "p") for k in sorted(size))
    name = f"{kind}_{tag}"
    if name in _cache:
        return _cache[name]
    path = os.path.join(PCELLS, name + ".gds")
    if not os.path.exists(path):
        os.makedirs(PCELLS, exist_ok=True)
        env = dict(os.environ)
        env["KLAYOUT_PATH"] = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
        # The kit's PCell library writes its preprocessed modules under fixed
        # names in the temporary folder and deletes them, so two builds at
        # once (a fault's copy beside the tree) break each other. Each call
        # gets a temporary folder of its own, and writes under a name of its
        # own process before the rename, so that two builds drawing the same
        # size never share a half-written file.
        partial = f"{path}.{os.getpid()}.tmp"
        with tempfile.TemporaryDirectory(prefix="pcell_") as scratch:
            env["TMPDIR"] = scratch
            subprocess.run(
                ["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcell.py"),
                 "-rd", f"device={kind}", "-rd", f"params={json.dumps(params)}",
                 "-rd", f"name={name}", "-rd", f"out={partial}"],
                check=True, env=env, stdout=subprocess.DEVNULL)
        os.replace(partial, path)
    cell = gdstk.read_gds(path).cells[0]
    # The PCell's own text names the device, not a net, and its pin shapes
    # carry no net: ports are labelled in the top cell alone
    cell.remove(*cell.labels)
    cell.remove(*[p for p in cell.polygons if p.datatype == PIN_DATATYPE])
    _cache[name] = cell
    return cell


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def rect(cell, layer, x0, y0, x1, y1):
    """One rectangle, corners in any order, snapped to the grid."""
    xa, xb = sorted((snap(x0), snap(x1)))
    ya, yb = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=layer[0], datatype=layer[1]))


def wire(cell, level, points, width=None):
    """A Manhattan wire on metal level through points, square ends that
    reach past each end by half the width."""
    w = width or WIDTH[level]
    h = w / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {xa, ya} to {xb, yb} is not Manhattan")
        rect(cell, METAL[level], min(xa, xb) - h, min(ya, yb) - h,
             max(xa, xb) + h, max(ya, yb) + h)


def via(cell, lower, upper, x, y, nx=1, ny=1):
    """An array of nx by ny vias from metal lower up to metal upper,
    centred on x, y, with each metal enclosing it by the rules' end caps."""
    pitch = VIA_SIZE + VIA_SPACE
    wx = nx * VIA_SIZE + (nx - 1) * VIA_SPACE
    wy = ny * VIA_SIZE + (ny - 1) * VIA_SPACE
    for level in range(lower, upper):
        for i in range(nx):
            for j in range(ny):
                cx = x - wx / 2 + VIA_SIZE / 2 + i * pitch
                cy = y - wy / 2 + VIA_SIZE / 2 + j * pitch
                rect(cell, VIA[level], cx - VIA_SIZE / 2, cy - VIA_SIZE / 2,
                     cx + VIA_SIZE / 2, cy + VIA_SIZE / 2)
    for level in range(lower, upper + 1):
        ex, ey = 0.05, 0.05          # end caps on both axes, simplest legal
        rect(cell, METAL[level], x - wx / 2 - ex, y - wy / 2 - ey,
             x + wx / 2 + ex, y + wy / 2 + ey)


def contacts(cell, x0, y0, x1, y1):
    """A row or grid of contacts filling the box, centred in it."""
    pitch = CONT_SIZE + CONT_SPACE
    nx = max(1, int((x1 - x0 - CONT_SIZE) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - CONT_SIZE) / pitch + 1e-9) + 1)
    sx = (x0 + x1) / 2 - (nx * pitch - CONT_SPACE) / 2
    sy = (y0 + y1) / 2 - (ny * pitch - CONT_SPACE) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, CONT, sx + i * pitch, sy + j * pitch,
                 sx + i * pitch + CONT_SIZE, sy + j * pitch + CONT_SIZE)


def label(cell, net, level, x, y, size=0.1):
    """A port: its text on the metal's text layer and a small pin shape."""
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0],
                         texttype=TEXT_DATATYPE))
    rect(cell, (METAL[level][0], PIN_DATATYPE), x - size / 2, y - size / 2,
         x + size / 2, y + size / 2)


def place(cell, child, x, y, rotation=0, x_reflection=False):
    """Place a device or sub-cell with its origin at x, y."""
    ref = gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation,
                          x_reflection=x_reflection)
    cell.add(ref)
    return ref


def put(lib, cell, kind, x, y, rotation=0, **size):
    """Place a kit PCell (device's kind and size) with its origin at x, y,
    adding it to lib the first time."""
    dev = device(kind, **size)
    if dev not in lib.cells:
        lib.add(dev)
    return place(cell, dev, x, y, rotation=rotation)


def stack(cell, lower, upper, x, y, size=0.45):
    """Stacked vias from metal lower up to metal upper, with a square pad
    on every level big enough for the minimum area rule."""
    via(cell, lower, upper, x, y)
    for level in range(lower, upper + 1):
        rect(cell, METAL[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def write_gds(lib, name):
    """Write lib into build/layout/NAME.gds; return its path."""
    out = os.path.join(ROOT, "build", "layout", f"{name}.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)
    return out


def write_layout(lib, name):
    """Write lib into build/layout/NAME.gds and say so."""
    print(f"wrote {os.path.relpath(write_gds(lib, name), ROOT)}")


def write_part(module_draw, name):
    """Draw one part alone into build/layout/NAME.gds, for its own checks."""
    lib = gdstk.Library(name)
    cell, ports = module_draw(lib)
    write_gds(lib, name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name} {x1 - x0:.2f} x {y1 - y0:.2f} um, ports {sorted(ports)}")
