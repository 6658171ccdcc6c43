# ==============================================================================
# datasheet_sources.py  figures of the sign-off runs and the records
# ==============================================================================
"""Readers of what the datasheet is made from: a sign-off run's folder
(report.json, spec/values.csv and the figures that each bench printed into
its run folders), the pending list, the limits, and the record tables that
asapulse.record writes under doc/records. Every figure is asked for through
a Figures object, which keeps a list of those it could not find."""

import csv
import datetime
import glob
import json
import math
import os
import re
import tomllib

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CORNER_NAMES = ("typ", "slow", "fast")


class SourceError(Exception):
    """A source that exists but cannot be read."""


# ------------------------------------------------------------------------------
# Sign-off run
# ------------------------------------------------------------------------------

def printed_figures(path):
    """{name: value} of the `name = number` lines of a log, last one kept."""
    out = {}
    if not os.path.isfile(path):
        return out
    with open(path, errors="replace") as f:
        for line in f:
            m = PRINTED.match(line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def parse_point(folder, corners=()):
    """(corner, {parameter: value}) of a run folder's name, such as
    typ, typ_sample_3 or slow_cdl_400p_iwe_1u. A corner whose own name holds
    underscores (ss_3v0_85c_bcs) is found among corners, the longest first."""
    for name in sorted(corners, key=len, reverse=True):
        if folder == name or folder.startswith(name + "_"):
            corner, rest = name, folder[len(name) + 1:].split("_") if folder != name else []
            break
    else:
        parts = folder.split("_")
        corner, rest = parts[0], parts[1:]
    if len(rest) % 2:
        raise SourceError(f"run folder {folder!r} is not CORNER_NAME_VALUE...")
    return corner, dict(zip(rest[0::2], rest[1::2]))


class SignoffRun:
    """One sign-off run's folder, build/signoff/NAME."""

    def __init__(self, folder, config, corners=()):
        self.folder = folder
        self.config = config
        self.corners = tuple(corners)
        self.present = os.path.isfile(os.path.join(folder, "report.json"))
        self.report = {}
        self.rows = []
        self.bench_cache = {}
        if not self.present:
            return
        path = os.path.join(folder, "report.json")
        try:
            with open(path) as f:
                self.report = json.load(f)
        except (OSError, ValueError) as e:
            raise SourceError(f"{path}: {e}")
        values = os.path.join(folder, "spec", "values.csv")
        if os.path.isfile(values):
            with open(values, newline="") as f:
                self.rows = list(csv.DictReader(f))
        self.date = datetime.datetime.fromtimestamp(
            os.path.getmtime(path), datetime.timezone.utc).date().isoformat()

    @property
    def verdict(self):
        return self.report.get("verdict")

    def row_values(self, row):
        """[(where, value)] of a row in spec/values.csv."""
        return [(r["where"], float(r["value"])) for r in self.rows
                if r["row"] == row and r["value"] not in ("", None)]

    def bench(self, bench):
        """{(corner, point): {figure: value}} of every run folder of a
        bench; point is a tuple of (parameter, value) pairs."""
        if bench not in self.bench_cache:
            out = {}
            for run in sorted(glob.glob(os.path.join(self.folder, "spec", bench, "*"))):
                if not os.path.isdir(run):
                    continue
                corner, params = parse_point(os.path.basename(run), self.corners)
                # a deck prints into run.log, its post script into post.log
                # and a command bench into command.log
                figures = {}
                for log in ("run.log", "command.log", "post.log"):
                    figures.update(printed_figures(os.path.join(run, log)))
                out[(corner, tuple(sorted(params.items())))] = figures
            self.bench_cache[bench] = out
        return self.bench_cache[bench]

    def check(self, name):
        """One check of report.json, or {}."""
        return self.report.get("checks", {}).get(name, {})


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_record(path):
    """{bench: {"run": command, "date": date, "says": [...], "rows":
    [(corner, point, {figure: text})], "misses": [...]}} of a record table
    written by asapulse.record."""
    with open(path) as f:
        lines = f.read().splitlines()
    def entry_new():
        return {"run": "", "date": "", "note": "", "says": [], "rows": [], "misses": []}

    # a record written before record.py gave each bench a heading has one
    # table, kept under the bench name ""
    out = {"": entry_new()}
    bench = ""
    names = None
    in_misses = False
    for line in lines:
        if line.startswith("## "):
            bench = line[3:].strip()
            out[bench] = entry_new()
            names, in_misses = None, False
            continue
        entry = out[bench]
        m = re.match(r"^Run: `(.*)` on (\d{4}-\d{2}-\d{2})(.*)$", line)
        if m:
            entry["run"], entry["date"] = m.group(1), m.group(2)
            entry["note"] = m.group(3).strip(" ,.")
        elif line.startswith("signoff says:"):
            entry["says"].append(line.split(":", 1)[1].strip())
        elif line.startswith("| Corner | Point |"):
            names = [c.strip() for c in line.strip("|").split("|")][2:]
        elif line.startswith("|---"):
            continue
        elif line.startswith("| ") and names is not None:
            cells = [c.strip() for c in line.strip("|").split("|")]
            entry["rows"].append((cells[0], cells[1], dict(zip(names, cells[2:]))))
        elif line.startswith("Runs that printed no figure"):
            in_misses = True
        elif in_misses and line.startswith("- "):
            entry["misses"].append(line[2:])
    if not out[""]["rows"] and not out[""]["run"]:
        del out[""]
    return out


# ------------------------------------------------------------------------------
# Project files
# ------------------------------------------------------------------------------

def read_pending(path):
    """{key: reason} of a pending list."""
    out = {}
    if not os.path.isfile(path):
        return out
    with open(path) as f:
        for line in f:
            if line.strip() and not line.lstrip().startswith("#"):
                key, _, reason = line.strip().partition(" ")
                out[key] = reason.strip()
    return out


def read_toml(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


def spice_lines(path):
    """Lines of a SPICE file, continuation lines joined, comment lines and
    inline comments dropped."""
    with open(path) as f:
        text = f.read()
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    out = []
    for line in joined.splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            out.append(line)
    return out


def subckt_ports(path, name):
    """Ports of a .subckt in a SPICE file, continuation lines joined."""
    for line in spice_lines(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise SourceError(f"{path}: no .subckt {name}")


def subckt_lines(path, name):
    """The element lines of a .subckt, between its .subckt and .ends lines."""
    lines = spice_lines(path)
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for inner in lines[k + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return body
                body.append(inner)
            raise SourceError(f"{path}: .subckt {name} has no .ends")
    raise SourceError(f"{path}: no .subckt {name}")


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    """A SPICE value such as 100f, 2.5p or 1.05e-18, as a float."""
    m = SPICE_NUMBER.match(text.lower())
    if m is None:
        raise SourceError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2), 1.0)


def instances(path, name):
    """[(instance, [nets], subcircuit)] of the X lines of a .subckt."""
    out = []
    for line in subckt_lines(path, name):
        words = [w for w in line.split() if "=" not in w]
        if words[0][0] in "xX":
            out.append((words[0], words[1:-1], words[-1]))
    return out


def capacitors(path, name):
    """[(element, node, node, farads)] of the C lines of a .subckt."""
    out = []
    for line in subckt_lines(path, name):
        words = line.split()
        if words[0][0] in "cC":
            if len(words) < 4:
                raise SourceError(f"{path}: capacitor line {line!r} in {name}")
            out.append((words[0], words[1], words[2], spice_number(words[3])))
    return out


def read_wire_loads(path):
    """[(net, farads)] of the estimated wire capacitors of the subcircuit
    wire_loads, lines CWNAME NET VSS VALUE; none is an error."""
    loads = [(a, value) for _, a, b, value in capacitors(path, "wire_loads")
             if b.upper() == "VSS"]
    if not loads:
        raise SourceError(f"{path}: no capacitor to VSS in .subckt wire_loads")
    return loads


class Extraction:
    """An extracted netlist of one cell: its .subckt's ports and its
    parasitic capacitors, the lines Cw<k> NET NET VALUE. Net names are
    compared in lower case, as SPICE compares them."""

    def __init__(self, path):
        self.path = path
        lines = spice_lines(path)
        heads = [ln.split() for ln in lines if ln.split()[0].lower() == ".subckt"]
        if len(heads) != 1:
            raise SourceError(f"{path}: {len(heads)} .subckt lines, not one")
        self.cell = heads[0][1]
        self.ports = [w for w in heads[0][2:] if "=" not in w]
        self.pairs = {}              # net: {other net: farads}
        for line in lines:
            words = line.split()
            if not words[0].lower().startswith("cw"):
                continue
            if len(words) < 4:
                raise SourceError(f"{path}: capacitor line {line!r}")
            a, b, value = words[1].lower(), words[2].lower(), spice_number(words[3])
            if a == b:
                continue
            for one, other in ((a, b), (b, a)):
                row = self.pairs.setdefault(one, {})
                row[other] = row.get(other, 0.0) + value

    def has_port(self, net):
        return net.lower() in {p.lower() for p in self.ports}

    def neighbours(self, net):
        """{other net: farads} of every capacitor on net, or None when no
        capacitor touches it."""
        return self.pairs.get(net.lower())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

class Figures:
    """Asks the sources for figures and lists every one it could not find.
    A lookup that finds nothing returns None and adds its name."""

    def __init__(self, root, runs, pending):
        self.root = root
        self.runs = runs                 # {config name: SignoffRun}
        self.pending = pending
        self.missing = []
        self.records = {}

    def miss(self, name):
        if name not in self.missing:
            self.missing.append(name)

    def run(self, config):
        r = self.runs[config]
        if not r.present:
            self.miss(f"sign-off run of {r.config} (build/signoff/{config}/report.json)")
            return None
        return r

    def signoff(self, bench, figure, corner="typ", config="asapulse", **point):
        """A figure that a bench printed in the sign-off run."""
        r = self.run(config)
        if r is None:
            return None
        key = (corner, tuple(sorted((k, str(v)) for k, v in point.items())))
        value = r.bench(bench).get(key, {}).get(figure)
        if value is None or not math.isfinite(value):
            where = " ".join([corner] + [f"{k}={v}" for k, v in key[1]])
            self.miss(f"{bench}.{figure} at {where} in the sign-off run of {r.config}")
            return None
        return value

    def samples(self, bench, figure, config="asapulse"):
        """The figure of every mismatch sample of a bench, by sample number."""
        r = self.run(config)
        if r is None:
            return None
        got = {}
        for (corner, params), figures in r.bench(bench).items():
            p = dict(params)
            if "sample" in p and figure in figures:
                got[int(p["sample"])] = figures[figure]
        if not got:
            self.miss(f"{bench}.{figure} of the mismatch samples in the sign-off "
                      f"run of {r.config}")
            return None
        return [got[k] for k in sorted(got)]

    def row(self, row, config="asapulse"):
        """[(where, value)] of a row in the run's values.csv."""
        r = self.run(config)
        if r is None:
            return None
        got = r.row_values(row)
        if not got:
            self.miss(f"row {row} in the sign-off run of {r.config}")
            return None
        return got

    def record(self, label):
        """A record table of doc/records, read once."""
        if label not in self.records:
            path = os.path.join(self.root, "doc", "records", f"{label}.md")
            self.records[label] = read_record(path) if os.path.isfile(path) else None
        if self.records[label] is None:
            self.miss(f"record {label} (doc/records/{label}.md)")
        return self.records[label]

    def recorded(self, label, bench, figure, corner, point="nominal"):
        """A figure of a record table, as a number."""
        rec = self.record(label)
        if rec is None:
            return None
        for c, p, figures in rec.get(bench, {}).get("rows", []):
            if c == corner and p == point and figure in figures:
                try:
                    value = float(figures[figure])
                except ValueError:
                    break
                if math.isfinite(value):
                    return value
                break
        self.miss(f"{bench}.{figure} at {corner} {point} in record {label}")
        return None

    def file(self, relative):
        """A file of the tree, or None with its name listed."""
        path = os.path.join(self.root, relative)
        if not os.path.isfile(path):
            self.miss(f"file {relative}")
            return None
        return path
