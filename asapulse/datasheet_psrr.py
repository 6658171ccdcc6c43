# ==============================================================================
# datasheet_psrr.py  WE pin and RAMP currents per volt of VDDA
# ==============================================================================
"""Post script of benches/psrr.sp: reads psrr_40n.txt, psrr_1u.txt,
state.txt and run.log in the run folder. For each current it prints the
largest WE pin and RAMP current per volt of VDDA over 10 Hz to 1 MHz, the
frequency of the RAMP peak, the RAMP current at 10 Hz, 1 kHz and 100 kHz,
and RE's movement at 100 kHz, which the WE loop answers through Cdl.
`python3 -m asapulse.datasheet_psrr collect` gathers the curves of
`make psrr` into doc/records/psrr.csv for the datasheet's plot."""

import os
import sys

import numpy as np

from .datasheet_curves import write_collected
from .errors import MeasurementError, MissingFileError, OperatingPointError
from .runlog import check_log, print_figures
from .table import read_sweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = ("frequency", "we_a_v", "ramp_a_v", "re_v_v", "we_v_v", "vsg_v_v")
CURRENTS = (("40n", 40e-9), ("1u", 1e-6))
CORNERS = ("typ", "slow", "fast")
F_LOW, F_HIGH = 10.0, 1e6
SPOTS = (("10", 10.0), ("1k", 1e3), ("100k", 1e5))
CURRENT_TOL = 0.05      # the operating point's currents against nominal
MIN_ROWS = 80           # 20 points a decade over five decades
STRIDE = 2              # points of the CSV: ten a decade
HEADER = ("corner", "iwe", "frequency_hz", "we_na_v", "ramp_na_v")


def read_state(path):
    """{label: (nominal, WE pin current, RAMP current)} of state.txt."""
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no such file")
    out = {}
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    for fields in lines[1:]:
        try:
            out[fields[0]] = tuple(float(x) for x in fields[1:4])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}: garbled line {' '.join(fields)!r}")
    return out


def at(f, y, frequency):
    """y at a frequency, interpolated on a log axis."""
    return float(np.interp(np.log10(frequency), np.log10(f), y))


def figures_of(label, inom, d, state):
    """Figures of one current's sweep d (columns of COLUMNS)."""
    if label not in state:
        raise MeasurementError(f"state.txt has no line for {label}")
    _, iwe, iramp = state[label]
    if abs(iwe / inom - 1) > CURRENT_TOL or abs(iramp / inom - 1) > CURRENT_TOL:
        raise OperatingPointError(
            f"{label}: WE pin {iwe * 1e9:.4g} nA and RAMP {iramp * 1e9:.4g} nA at "
            f"the operating point, not {inom * 1e9:.4g} nA")
    f = d[:, 0]
    if f[0] > F_LOW * 1.001 or f[-1] < F_HIGH * 0.999:
        raise MeasurementError(f"{label}: the sweep spans {f[0]:.3g} to "
                               f"{f[-1]:.3g} Hz, not {F_LOW:g} Hz to {F_HIGH:g} Hz")
    band = (f >= F_LOW * 0.999) & (f <= F_HIGH * 1.001)
    we, ramp = d[band, 1] * 1e9, d[band, 2] * 1e9
    k = int(np.argmax(ramp))
    out = {f"we_{label}_peak_na_v": float(np.max(we)),
           f"ramp_{label}_peak_na_v": float(ramp[k]),
           f"ramp_{label}_peak_khz": float(f[band][k]) / 1e3}
    for name, spot in SPOTS:
        out[f"ramp_{label}_{name}_na_v"] = at(f, d[:, 2], spot) * 1e9
    out[f"re_{label}_100k_mv_v"] = at(f, d[:, 3], 1e5) * 1e3
    return out


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    state = read_state(os.path.join(folder, "state.txt"))
    out = {}
    for label, inom in CURRENTS:
        d = read_sweep(os.path.join(folder, f"psrr_{label}.txt"), COLUMNS, MIN_ROWS)
        out.update(figures_of(label, inom, d, state))
    return out


def sweep_path(root, corner, label):
    """Where record.py's signoff sim leaves one corner's sweep."""
    return os.path.join(root, "build", "records", f"psrr_{corner}_psrr_{corner}",
                        "spec", "psrr", corner, f"psrr_{label}.txt")


def collect(root=None):
    """Rows of the CSV, in HEADER's order."""
    root = root or ROOT
    rows = []
    for corner in CORNERS:
        for label, _ in CURRENTS:
            d = read_sweep(sweep_path(root, corner, label), COLUMNS, MIN_ROWS)
            for k in range(0, len(d), STRIDE):
                if F_LOW * 0.999 <= d[k, 0] <= F_HIGH * 1.001:
                    rows.append((corner, label, f"{d[k, 0]:.5g}",
                                 f"{d[k, 1] * 1e9:.5g}", f"{d[k, 2] * 1e9:.5g}"))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["collect"]:
        out = argv[1] if len(argv) > 1 else os.path.join(ROOT, "doc", "records", "psrr.csv")
        return write_collected("datasheet_psrr", collect, HEADER, out)
    return print_figures("datasheet_psrr", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
