# ==============================================================================
# datasheet_views.py  the view of each figure, from the configuration alone
# ==============================================================================
"""The view that a figure was simulated on, taken from the project's
configuration and decks, never from what a run wrote about itself. A
block is simulated from its extracted netlist when the configuration that
ran its bench gives it a layout: its [[cell]] entry's layout key, or the
[library] default for a cell that names no layout of its own ("" takes the
default away), through the configuration's includes. The blocks of a
bench are its `cell` list, or else the subcircuit files of ip/ that its
deck includes, followed down until a cell of the configuration or a leaf
file. A configuration that lists the top cell with a layout stops there,
so that one entry makes the whole channel extracted: such a bench is on
the "extracted top", the channel from its own extraction with its drawn
nets between the blocks, while a bench whose blocks are every drawn leaf
is "extracted", each block from its own extraction with the estimated
wires between them."""

import os
import re

from .datasheet_sources import SourceError, read_toml

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
RUN_CONFIG = re.compile(r"signoff\s+(?:sim|run)\s+(\S+\.toml)")
OTAS = ("pstat_ota", "we_ota")
TOP = "ca_channel"


class ViewError(SourceError):
    """A configuration or deck from which no view can be taken."""


def load_config(root, relative):
    """A configuration with its includes added up: lists joined, tables
    merged, as signoff reads them (none may override another)."""
    merged, seen = {}, set()

    def visit(rel):
        if rel in seen:
            return
        seen.add(rel)
        path = os.path.join(root, rel)
        if not os.path.isfile(path):
            raise ViewError(f"configuration {rel} not found")
        data = read_toml(path)
        for key, value in data.items():
            if key == "include":
                continue
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
            else:
                merged[key] = value
        include = data.get("include", [])
        for rel_next in [include] if isinstance(include, str) else include:
            visit(rel_next)

    visit(relative)
    return merged


def layouts(config):
    """{cell: layout path, "" for none} of every cell of a configuration."""
    library = config.get("library", {})
    default = library.get("layout", "")

    def own(cell):
        return default.replace("{cell}", cell) if default else ""
    out = {cell: own(cell) for cell in library.get("cells", [])}
    for entry in config.get("cell", []):
        name = entry["name"]
        out[name] = entry["layout"] if "layout" in entry else out.get(name, own(name))
    return out


def drawn(config):
    """Cells to which the configuration gives a layout."""
    return {cell for cell, path in layouts(config).items() if path}


def parasitics(config, cell):
    """What the extraction of a cell keeps, in words."""
    library = config.get("library", {})
    kept = library.get("parasitics", "c")
    for entry in config.get("cell", []):
        if entry["name"] == cell and "parasitics" in entry:
            kept = entry["parasitics"]
    return {"c": "capacitance only", "rc": "resistance and capacitance"}.get(kept, kept)


def included_cells(root, path):
    """Names of the ip/ subcircuit files that a deck or subcircuit includes."""
    if not os.path.isfile(path):
        raise ViewError(f"file {os.path.relpath(path, root)} not found")
    out = []
    with open(path, errors="replace") as f:
        for line in f:
            m = INCLUDE.match(line)
            if not m:
                continue
            name = os.path.basename(m.group(1))
            stem, ext = os.path.splitext(name)
            if ext == ".sp" and os.path.isfile(os.path.join(root, "ip", name)):
                out.append(stem)
    return out


def deck_blocks(root, deck, cells):
    """Blocks that a deck simulates, in the order of its includes: every
    included cell of the configuration, and every leaf subcircuit file,
    which stands on its schematic; other files are followed down."""
    out = []

    def visit(path):
        for stem in included_cells(root, path):
            below = os.path.join(root, "ip", f"{stem}.sp")
            if stem in cells or not included_cells(root, below):
                if stem not in out:
                    out.append(stem)
            else:
                visit(below)

    visit(os.path.join(root, deck))
    return out


def bench_blocks(root, config, bench):
    """Blocks of a bench of a configuration, or None for a bench that
    simulates no transistor block (an RTL bench or a flow)."""
    entry = next((b for b in config.get("bench", []) if b.get("name") == bench), None)
    if entry is None:
        raise ViewError(f"no bench {bench} in the configuration")
    if "cell" in entry:
        cells = entry["cell"]
        return [cells] if isinstance(cells, str) else list(cells)
    if not entry.get("deck"):
        return None
    return deck_blocks(root, entry["deck"], set(layouts(config)))


def label(blocks, drawn_cells, named=()):
    """The view of blocks of which drawn_cells are drawn. Every block
    drawn gives "extracted", or "extracted top" when the drawn top cell
    is among them; none, "schematic"; else the drawn ones are named, and
    so are those of named (the blocks that set the figure) that stay on
    the schematic."""
    on = [b for b in blocks if b in drawn_cells]
    off = [b for b in blocks if b not in drawn_cells]
    if not off:
        return "extracted top" if TOP in on else "extracted"
    if not on:
        return "schematic"
    stated = [b for b in named if b in off]
    if set(stated) == set(OTAS):
        stated_text = "OTAs"
    else:
        stated_text = ", ".join(stated)
    if not stated:
        rest = "other blocks"
    elif len(stated) == len(off):
        rest = stated_text
    else:
        rest = f"{stated_text} and other blocks"
    return f"extracted {', '.join(on)}, {rest} on the schematic"


def run_config(run):
    """The configuration that a record's Run line names; every command of
    it must name the same one."""
    names = set(RUN_CONFIG.findall(run))
    if len(names) != 1:
        raise ViewError(f"the record's run names {len(names)} configurations")
    return names.pop()


class Views:
    """Views by configuration and bench, each configuration read once."""

    def __init__(self, root):
        self.root = root
        self.configs = {}

    def config(self, relative):
        if relative not in self.configs:
            self.configs[relative] = load_config(self.root, relative)
        return self.configs[relative]

    def bench(self, relative, bench, named=()):
        """The view of a bench of a configuration; None for a bench that
        simulates no transistor block."""
        config = self.config(relative)
        blocks = bench_blocks(self.root, config, bench)
        if blocks is None:
            return None
        return label(blocks, drawn(config), named)

    def blocks(self, relative, bench):
        """Blocks that a bench of a configuration simulates, [] for none."""
        return bench_blocks(self.root, self.config(relative), bench) or []

    def off(self, relative, bench):
        """Blocks of a bench that stay on their schematic."""
        config = self.config(relative)
        blocks = bench_blocks(self.root, config, bench) or []
        return [b for b in blocks if b not in drawn(config)]
