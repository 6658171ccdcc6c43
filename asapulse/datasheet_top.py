# ==============================================================================
# datasheet_top.py  the drawn top: outline, wire loads and views
# ==============================================================================
"""Parts of the datasheet on the drawn top cell ca_channel, from the run of
signoff/channel.toml (build/signoff/channel) and the leaves' extractions
in the run of signoff/asapulse.toml (build/signoff/asapulse/netlists).

The wire loads set each estimated capacitor of the subcircuit wire_loads
in ip/ca_channel.sp beside the load that the drawn top gives its net: the
net's total capacitance in the top's flat extraction (every Cw element on
it, coupling included) less the total on each block port that the net
reaches, from that block's own extraction. What is left is the drawn
wiring between the blocks and its coupling. The ports that a net reaches
come from the instance lines of ca_channel_blocks and the blocks' .subckt
lines, and the top's names from ca_channel's XCH line: a net between the
blocks keeps its name there (GATE is gate), and a block's inner net n of
instance XCORE becomes xch_xcore_n. The coupling to another signal net is
the top's capacitance to it less the blocks' own to the same net; an inner
net that the extraction names by its position (net_...) cannot be matched,
so its share inside a block is taken from the net's total alone. A
missing netlist, port or net is a missing figure, never a zero."""

import os
import re

from .datasheet_sources import (Extraction, SourceError, instances, read_wire_loads,
                                subckt_ports)

TOP = "ca_channel"
BLOCKS = "ca_channel_blocks"
SUPPLIES = ("vdda", "vddl", "vss")
NUMBER = r"(\d+(?:\.\d*)?)"
SIZE_ITEM = re.compile(rf"{NUMBER}\s+by\s+{NUMBER}\s*um")
SIZE_LINE = re.compile(rf"^\s*SIZE\s+{NUMBER}\s+BY\s+{NUMBER}\s*;", re.MULTILINE)

# what the picture of the top shows, from layout/top.py's floorplan
FLOORPLAN = (
    "we_ota at the bottom, turned about its vertical axis so that its inputs face "
    "the pins at the left edge; the core over it, turned about its horizontal axis "
    "so that the ramp capacitor lies along the top edge; pstat_ota in the empty "
    "corner left of the mirror; the bias cell at the bottom right beside IBIAS's "
    "pin; the level shifter and the up-shifter right of the core, inside a "
    "substrate guard ring, beside EN's and PULSE's pins. The nets between the "
    "blocks run on Metal3 columns at the left edge and right of we_ota and on "
    "Metal4 tracks in the channel between we_ota and the core, and Metal5 carries "
    "V1, V2 and IBCORE into the core; VSS and VDDA come in on Metal5 straps at the "
    "left edge. The pins follow the order of `ca_channel` counter-clockwise from "
    "the top right corner: VDDA, VDDL and VSS on the top edge, WE to V2 down the "
    "left edge, IBIAS on the bottom edge, and EN and PULSE up the right edge.")

# every view of the IP and what makes it
VIEWS = (
    ("Schematic", "hand-written SPICE subcircuits, one block a file", "`ip/*.sp`",
     "written by hand; the benches include them"),
    ("Layout", "gdstk scripts placing the kit's PCells, one block a script, and the "
     "top placing the blocks and drawing the nets between them",
     "`layout/*.py`, GDS in `build/layout`", "`make layout`"),
    ("Extracted netlists", "Magic's extraction of each drawn cell, capacitance only, "
     "that the sign-off benches simulate", "`build/signoff/NAME/netlists`",
     "`signoff run signoff/NAME.toml`"),
    ("Abstract view", "LEF of the top as a hard macro, written by Magic from the GDS",
     "`build/lef/ca_channel.lef`", "`make lef`"),
    ("Behavioural model", "Verilog-A model of the channel, compiled by OpenVAF, with "
     "a .model card a corner from that corner's block runs",
     "`model/asapulse_channel.va`", "`make model`"),
    ("Counter RTL", "SystemVerilog period counter, simulated in Icarus",
     "`rtl/period_counter.sv`", "written by hand; `make counter` runs its benches"),
    ("Counter layout", "the counter routed and timed by the stock OpenROAD flow",
     "`build/counter/flow`", "`make flow`"),
    ("Layout pictures", "PNGs rendered from the GDS by KLayout", "`doc/*_layout.png`",
     "`make layout_pngs`"),
    ("Antenna check", "the kit's KLayout antenna deck on the top's GDS, which signoff "
     "does not run; the command prints each violation and `antenna violations = N`, "
     "and its result is not collected in this datasheet",
     "`build/antenna/ca_channel`", "`make antenna`"),
    ("Datasheet", "this document, collected from the sign-off runs and the records",
     "`doc/datasheet.md`, `doc/plots`", "`make datasheet`"),
)


class Missing(Exception):
    """A netlist, port or net that a wire load needs."""


def fF(farads, decimals=1):
    return f"{farads * 1e15:.{decimals}f}"


def largest(plan, signal):
    """The neighbour with the largest coupling in words, or 'none' when no
    coupling prints above zero."""
    if signal:
        other, most = max(signal.items(), key=lambda kv: kv[1])
        if float(fF(most, 2)) > 0:
            return f"{plan.said(other)}, {fF(most, 2)}"
    return "none"


# ------------------------------------------------------------------------------
# Nets between the blocks
# ------------------------------------------------------------------------------

class Plan:
    """The nets between the blocks of ca_channel: which block ports each
    reaches, and the names that the top's flat extraction gives them."""

    def __init__(self, root):
        path = os.path.join(root, "ip", f"{TOP}.sp")
        top = instances(path, TOP)
        if len(top) != 1 or top[0][2] != BLOCKS:
            raise SourceError(f"{TOP} in ip/{TOP}.sp holds {len(top)} instances, "
                              f"not the one of {BLOCKS}")
        self.xch, nets, _ = top[0]
        ports = subckt_ports(path, BLOCKS)
        if len(ports) != len(nets):
            raise SourceError(f"{self.xch} of {TOP} has {len(nets)} nets for the "
                              f"{len(ports)} ports of {BLOCKS}")
        # the top's spelling of its own nets, for the table
        self.spelled = {n.lower(): n for n in subckt_ports(path, TOP)}
        self.spelled.update({n.lower(): n for n in nets})
        self.outer = {p.lower(): n.lower() for p, n in zip(ports, nets)}
        self.blocks = []            # (instance, cell, {port: net of BLOCKS})
        self.port_names = {}        # (cell, port): the port as its .subckt spells it
        for inst, inst_nets, cell in instances(path, BLOCKS):
            cell_ports = subckt_ports(os.path.join(root, "ip", f"{cell}.sp"), cell)
            if len(cell_ports) != len(inst_nets):
                raise SourceError(f"{inst} of {BLOCKS} has {len(inst_nets)} nets for "
                                  f"the {len(cell_ports)} ports of {cell}")
            self.blocks.append((inst, cell, {p.lower(): n for p, n in
                                             zip(cell_ports, inst_nets)}))
            self.port_names.update({(cell, p.lower()): p for p in cell_ports})

    def top_name(self, net):
        """The top's name of a net of ca_channel_blocks."""
        return self.outer.get(net.lower(), f"{self.xch.lower()}_{net.lower()}")

    def reached(self, net):
        """[(instance, cell, port)] of every block port on a net of
        ca_channel_blocks."""
        name = self.top_name(net)
        return [(inst, cell, port) for inst, cell, ports in self.blocks
                for port, outer in ports.items() if self.top_name(outer) == name]

    def inner_name(self, inst, ports, net):
        """The top's name of a net of one block instance."""
        if net.lower() in ports:
            return self.top_name(ports[net.lower()])
        return f"{self.xch.lower()}_{inst.lower()}_{net.lower()}"

    def said(self, name):
        """A net of the top in words: its own spelling, or 'n in core'."""
        if name in self.spelled:
            return self.spelled[name]
        for inst, cell, _ in self.blocks:
            prefix = f"{self.xch.lower()}_{inst.lower()}_"
            if name.startswith(prefix):
                return f"{name[len(prefix):]} in {cell}"
        return name


def net_load(plan, top, blocks, net):
    """(load, coupling, {neighbour: farads}) of a net of ca_channel_blocks:
    its capacitance in the top's extraction less that of the block ports it
    reaches in their own extractions; coupling and neighbours are the part
    of it to other signal nets. blocks: {cell: Extraction, or None for a
    netlist that is missing}."""
    name = plan.top_name(net)
    around = top.neighbours(name)
    if around is None:
        raise Missing(f"net {name} in the top's extraction")
    reached = plan.reached(net)
    if not reached:
        raise Missing(f"a block port on {net} in {BLOCKS}")
    left = dict(around)
    ports_of = {inst: ports for inst, _, ports in plan.blocks}
    for inst, cell, port in reached:
        block = blocks.get(cell)
        if block is None:
            raise Missing(f"the extraction of {cell}")
        if not block.has_port(port):
            raise Missing(f"port {port} of {cell} in its extraction")
        inside = block.neighbours(port)
        if inside is None:
            raise Missing(f"capacitance on port {port} in the extraction of {cell}")
        for other, value in inside.items():
            key = plan.inner_name(inst, ports_of[inst], other)
            left[key] = left.get(key, 0.0) - value
    signal = {k: v for k, v in left.items() if k not in SUPPLIES}
    return sum(left.values()), sum(signal.values()), signal


def extraction(c, relative):
    """An Extraction of the tree, or None with the file or its fault named."""
    path = c.f.file(relative)
    if path is None:
        return None
    try:
        return Extraction(path)
    except (SourceError, OSError) as e:
        c.f.miss(f"the extracted netlist {relative} ({e})")
        return None


def wire_loads_section(s, c):
    s.section("Wire loads between the blocks")
    path = os.path.join(c.root, "ip", f"{TOP}.sp")
    try:
        loads = read_wire_loads(path)
        plan = Plan(c.root)
    except (SourceError, OSError) as e:
        c.f.miss(f"the nets between the blocks in ip/{TOP}.sp ({e})")
        s.para("The nets between the blocks could not be read from the schematic.")
        return
    runs = c.runs
    top = extraction(c, os.path.relpath(os.path.join(runs["channel"].folder, "netlists",
                                                     f"{TOP}.spice"), c.root))
    blocks = {}
    for _, cell, _ in plan.blocks:
        if cell not in blocks:
            blocks[cell] = extraction(c, os.path.relpath(os.path.join(
                runs["asapulse"].folder, "netlists", f"{cell}.spice"), c.root))
    rows, estimated, drawn = [], 0.0, 0.0
    for net, value in loads:
        ports = ", ".join(f"{cell} {plan.port_names[(cell, port)]}"
                          for _, cell, port in plan.reached(net))
        try:
            if top is None:
                raise Missing("the top's extraction")
            load, coupling, signal = net_load(plan, top, blocks, net)
        except Missing as e:
            c.f.miss(f"the drawn wire load of {net} ({e})")
            rows.append([net, fF(value), "missing", "missing", "missing", ports or "missing"])
            drawn = None
            continue
        estimated += value
        drawn = None if drawn is None else drawn + load
        rows.append([net, fF(value), fF(load), fF(coupling, 2), largest(plan, signal), ports])
    s.table(f"Every bench of `{c.runs['asapulse'].config}` simulates each block from its "
            f"own extraction and the nets between the blocks with the estimated "
            f"capacitors of `wire_loads` in `{TOP}`. The table sets each beside what "
            f"the drawn top gives the same net: its total capacitance in the top's "
            f"extraction, every Cw element on it with its coupling ({c.run_name('channel')}), "
            f"less the total on each block port that it reaches in that block's own "
            f"extraction ({c.run_name('asapulse')}). What is left is the drawn wiring "
            f"between the blocks, of which the coupling to other signal nets (every net "
            f"but VDDA, VDDL and VSS) is the part shown, counted at its full value as if "
            f"the neighbour held still.",
            ["Net", "Estimated (fF)", "Extracted (fF)", "Coupling to signal nets (fF)",
             "Largest neighbour (fF)", "Block ports"], rows)
    if drawn is not None and rows:
        s.para(f"In all the estimates put {fF(estimated)} fF on these nets and the drawn "
               f"wiring {fF(drawn)} fF. Both views carry ngspice's cshunt of 10 fF on "
               f"every node beside it, as a margin.")


# ------------------------------------------------------------------------------
# Outline, picture and views
# ------------------------------------------------------------------------------

def top_size(c, run):
    """(width, height, source in words) of the top in um, or None: the lef
    check's size item of the channel run, else the LEF's SIZE line."""
    for item in run.check("lef").get("items", []):
        if item.get("name") == f"{TOP}/size":
            m = SIZE_ITEM.search(item.get("text", ""))
            if m:
                return (float(m.group(1)), float(m.group(2)),
                        f"the lef check's size item in the {c.run_name('channel')}")
    relative = os.path.join("build", "lef", f"{TOP}.lef")
    path = os.path.join(c.root, relative)
    if os.path.isfile(path):
        with open(path) as f:
            m = SIZE_LINE.search(f.read())
        if m:
            return float(m.group(1)), float(m.group(2)), f"the SIZE line of `{relative}`"
    c.f.miss(f"the size of {TOP}: the lef check's size item in the sign-off run of "
             f"{run.config}, or the SIZE line of {relative}")
    return None


def top_layout(s, c):
    """The top's outline, its lef check, and its picture with its floorplan."""
    run = c.f.run("channel")
    if run is not None:
        area = run.report.get("figures", {}).get(f"{TOP}.area_um2")
        if area is None:
            c.f.miss(f"{TOP}.area_um2 in the sign-off run of {run.config}")
        size = top_size(c, run)
        lef = run.check("lef")
        if not lef:
            c.f.miss(f"check lef in the sign-off run of {run.config}")
        if area is not None and size is not None:
            width, height, source = size
            s.para(f"The top measures {width:.2f} by {height:.2f} um ({source}), "
                   f"{height / width:.2f} times as tall as it is wide, and covers "
                   f"{area:,.0f} um2 ({TOP}.area_um2 of the {c.run_name('channel')}).")
        if lef:
            items = "; ".join(f"{i.get('name', '').split('/')[-1]}: {i.get('text', '')}"
                              for i in lef.get("items", []))
            s.para(f"Its abstract view `build/lef/{TOP}.lef`, written by Magic from the "
                   f"GDS (`make lef`), is judged by signoff's lef check, "
                   f"{lef.get('status', 'missing')} ({items}).")
    if c.f.file(os.path.join("doc", f"{TOP}_layout.png")) is not None:
        s.image(f"{TOP} layout", f"{TOP}_layout.png")
        s.para(f"{TOP}, rendered from its drawn GDS by `make doc/{TOP}_layout.png`: "
               + FLOORPLAN)


def views_section(s, c):
    s.section("Views of the IP")
    s.table("The IP is delivered in the views below, each with the command that "
            "makes it from the project's root.",
            ["View", "What it is", "Where", "Made by"], [list(v) for v in VIEWS])
