# ==============================================================================
# counter_post.py  counter's result against the PULSE period
# ==============================================================================
"""Post script of benches/channel_counter.sp: reads cc.txt (PULSE, EN and
VDDL), cc.vcd (the counter's pins as ngspice's eprvcd writes them) and
run.log in the run folder. The counter counts from the first PULSE after
rst_n rises to the next one; its count is held against that period over the
clock period, both measured in the same run."""

import os
import sys

import numpy as np

from .errors import (BadValueError, MissingColumnError, MissingFileError,
                     TooFewPulsesError, TruncatedError, WaveformShapeError)
from .pulses import pulse_edges
from .runlog import check_log, print_figures
from .table import read_table

COLUMNS = ("time", "pulse", "en", "vddl")
COUNT_BITS = 20


# ------------------------------------------------------------------------------
# VCD of scalar nodes
# ------------------------------------------------------------------------------

def read_vcd(path):
    """{node: (times in s, values as '0', '1', 'x' or 'z')} of a VCD file
    whose variables are all one bit wide."""
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no such file")
    with open(path) as f:
        tokens = f.read().split()
    scale = None
    names = {}
    k = 0
    while k < len(tokens) and tokens[k] != "$enddefinitions":
        if tokens[k] == "$timescale":
            unit = "".join(tokens[k + 1:tokens.index("$end", k)])
            scale = _timescale(path, unit)
        elif tokens[k] == "$var":
            width, ident, name = tokens[k + 2], tokens[k + 3], tokens[k + 4]
            if width != "1":
                raise BadValueError(f"{path}: {name} is {width} bits wide")
            names[ident] = name
        k += 1
    if k == len(tokens):
        raise TruncatedError(f"{path}: no $enddefinitions")
    if scale is None:
        raise MissingColumnError(f"{path}: no $timescale")
    if not names:
        raise MissingColumnError(f"{path}: no variable")
    changes = {n: ([], []) for n in names.values()}
    now = 0.0
    for tok in tokens[k + 2:]:
        if tok.startswith("$"):
            continue
        if tok.startswith("#"):
            try:
                t = int(tok[1:]) * scale
            except ValueError:
                raise BadValueError(f"{path}: bad time {tok!r}")
            if t < now:
                raise TruncatedError(f"{path}: time runs backwards at {tok}")
            now = t
            continue
        value, ident = tok[0].lower(), tok[1:]
        if value not in "01xz" or ident not in names:
            raise BadValueError(f"{path}: unreadable change {tok!r}")
        times, values = changes[names[ident]]
        times.append(now)
        values.append(value)
    return {n: (np.array(t), v) for n, (t, v) in changes.items()}


def _timescale(path, unit):
    for suffix, factor in (("fs", 1e-15), ("ps", 1e-12), ("ns", 1e-9),
                           ("us", 1e-6), ("ms", 1e-3), ("s", 1.0)):
        if unit.endswith(suffix):
            try:
                return float(unit[:-len(suffix)]) * factor
            except ValueError:
                break
    raise BadValueError(f"{path}: bad timescale {unit!r}")


def final_value(vcd, node):
    """Last value of a node; a node with no change is an error."""
    if node not in vcd:
        raise MissingColumnError(f"no node {node} in the VCD")
    times, values = vcd[node]
    if not values:
        raise TruncatedError(f"node {node} never took a value")
    return values[-1]


def rising_edges(vcd, node):
    """Times where a node goes from 0 to 1."""
    if node not in vcd:
        raise MissingColumnError(f"no node {node} in the VCD")
    times, values = vcd[node]
    return np.array([t for k, t in enumerate(times)
                     if k > 0 and values[k] == "1" and values[k - 1] == "0"])


# ------------------------------------------------------------------------------
# Count against period
# ------------------------------------------------------------------------------

def counter_result(vcd):
    """Held count, done, overflow and the time done rose."""
    bits = []
    for k in range(COUNT_BITS):
        v = final_value(vcd, f"c{k}")
        if v not in "01":
            raise BadValueError(f"count bit {k} ends as {v!r}")
        bits.append(int(v))
    done, overflow = final_value(vcd, "done"), final_value(vcd, "ovf")
    if done != "1":
        raise WaveformShapeError(f"done ends as {done!r}: no result by the end of the run")
    if overflow != "0":
        raise WaveformShapeError(f"overflow ends as {overflow!r}")
    done_rises = rising_edges(vcd, "done")
    if len(done_rises) != 1:
        raise WaveformShapeError(f"done rises {len(done_rises)} times, once expected")
    count = sum(b << k for k, b in enumerate(bits))
    return count, float(done_rises[0])


def clock_period(vcd):
    """Mean period of the clock at the counter's pin."""
    rises = rising_edges(vcd, "dclk")
    if len(rises) < 3:
        raise TooFewPulsesError(f"{len(rises)} clock edges at the counter")
    return float(np.mean(np.diff(rises)))


def measure(folder):
    check_log(os.path.join(folder, "run.log"))
    d = read_table(os.path.join(folder, "cc.txt"), COLUMNS)
    vcd = read_vcd(os.path.join(folder, "cc.vcd"))

    released = rising_edges(vcd, "drst")
    if len(released) != 1:
        raise WaveformShapeError(f"rst_n rises {len(released)} times, once expected")
    rises, _ = pulse_edges(d["time"], d["pulse"], float(d["vddl"][-1]))
    rises = rises[rises > released[0]]
    if len(rises) < 2:
        raise TooFewPulsesError(f"{len(rises)} PULSE edges after rst_n rose, 2 needed")

    count, t_done = counter_result(vcd)
    tclk = clock_period(vcd)
    period = float(rises[1] - rises[0])
    if not rises[1] < t_done:
        raise WaveformShapeError("done rose before the PULSE that ends the count")
    return {
        "count": float(count),
        "pulse_period_us": period * 1e6,
        "clock_period_ns": tclk * 1e9,
        "count_error_cycles": abs(count - period / tclk),
        "done_latency_ns": (t_done - rises[1]) * 1e9,
    }


def main(argv=None):
    return print_figures("counter_post", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
