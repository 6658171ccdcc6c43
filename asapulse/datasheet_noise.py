# ==============================================================================
# datasheet_noise.py  period noise estimated from .noise spectra
# ==============================================================================
"""Post script of benches/noise.sp. A period reads the charge that the ramp
current brings in one period T, so the current's noise reaches the reading
through |sin(pi f T) / (pi f T)|^2. The comparator's input noise above 1/T
moves the upper trip and so the end of each ramp, by the noise over the
ramp's slope; below 1/T it is a slow offset, part of the gain error. The
reset switch adds kT/C to the start of each ramp. All three are estimates
from a small-signal analysis about a DC point."""

import math
import os
import sys

import numpy as np

from .errors import (BadValueError, MeasurementError, MissingColumnError,
                     MissingFileError, OperatingPointError, TruncatedError)
from .fit import C_INT, DV_NOM
from .runlog import check_log, print_figures
from .table import read_sweep

BOLTZMANN = 1.380649e-23
SPECTRUM = ("frequency", "onoise_spectrum", "inoise_spectrum")
STATE = ("point", "inom", "iwe", "out", "vdda", "ramp", "ref")
V1 = 1.5
REF_TOL = 0.01         # the reference against V1, V
POINTS = (("40n", 40e-9), ("1u", 1e-6))
F_LOW = 1.0             # lowest frequency of the current's band, Hz
F_DENSITY = 1e3         # frequency of the quoted density, Hz
MIN_ROWS = 50
ROLL_OFF = 0.1          # comparator gain at the top of the sweep, of its DC gain
SUM_TOLERANCE = 0.01    # devices against the total, share of its power
SHARES = ("pstat_ota", "we_ota", "core", "bias", "electrode")
BLOCK_PATHS = (("xdut.xch.xpstat", "pstat_ota"), ("xdut.xch.xwe", "we_ota"),
               ("xdut.xch.xcore", "core"), ("xdut.xch.xbias", "bias"),
               ("xdut.xch.xls", "level_shifter"), ("xel.", "electrode"))


def read_spectrum(path):
    """Frequency, output and input-referred noise densities of a spectrum."""
    d = read_sweep(path, SPECTRUM, MIN_ROWS)
    if np.any(d[:, 1:] <= 0):
        raise BadValueError(f"{path}: a noise density that is not positive")
    return d[:, 0], d[:, 1], d[:, 2]


def device_columns(names):
    """Indices of each device's total among the columns: a device's parts
    carry its name and a suffix (_thermal, _flicker, ...)."""
    noise = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    taken = set(noise)
    totals = []
    for k, n in enumerate(names):
        if n not in taken:
            continue
        parent = n
        while "_" in parent:
            parent = parent.rsplit("_", 1)[0]
            if parent in taken:
                break
        else:
            totals.append(k)
    return totals


def block_of(name):
    """Block of a device's noise column, from its instance path."""
    path = name.split(".", 1)[1] if "." in name else name
    for prefix, block in BLOCK_PATHS:
        if path.startswith(prefix):
            return block
    return "bench"


def read_devices(path):
    """{block: squared density} over frequency from a devices_*.txt table,
    refused when a device's noise is negative or NaN, or when the devices
    do not add up to the total."""
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no such file")
    with open(path) as f:
        header = f.readline().split()
        try:
            d = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise BadValueError(f"{path}: {e}")
    # names with blanks ('... 1/f noise') come apart into words
    names = [w for w in header if w.startswith(("frequency", "onoise_", "inoise_"))]
    if len(names) != d.shape[1] or "onoise_spectrum" not in names:
        raise MissingColumnError(f"{path}: {len(names)} column names for "
                                 f"{d.shape[1]} columns")
    if d.shape[0] < MIN_ROWS:
        raise TruncatedError(f"{path}: {d.shape[0]} rows")
    bad = np.isnan(d) | (d < 0)
    if np.any(bad):
        raise BadValueError(
            f"{path}: {int(np.count_nonzero(bad.any(axis=0)))} device noise "
            "columns are negative or NaN (a fully-on switch?)")
    total = d[:, names.index("onoise_spectrum")] ** 2
    blocks = {}
    for k in device_columns(names):
        b = block_of(names[k])
        blocks[b] = blocks.get(b, 0.0) + d[:, k] ** 2
    summed = sum(blocks.values())
    if np.max(np.abs(summed / total - 1.0)) > SUM_TOLERANCE:
        raise MeasurementError(f"{path}: the devices add up to "
                               f"{np.max(summed / total):.3g} of the total")
    return d[:, 0], blocks


def read_state(path):
    """{point: {column: value}} of state.txt. The comparator's reference
    must be V1 at every point, as on the ramp; at the front-end points OUT
    must also be low, or the reset switch would carry current into RAMP."""
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines or tuple(lines[0]) != STATE:
        raise MissingColumnError(f"{path}: header is not {' '.join(STATE)}")
    state = {}
    for k, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(STATE):
            raise TruncatedError(f"{path}:{k}: {len(fields)} fields")
        try:
            values = [float(x) for x in fields[1:]]
        except ValueError:
            raise BadValueError(f"{path}:{k}: not a number")
        row = dict(zip(STATE[1:], values))
        if abs(row["ref"] - V1) > REF_TOL:
            raise OperatingPointError(
                f"{path}:{k}: the comparator's reference is {row['ref']:.4g} V at "
                f"{fields[0]}, not V1")
        if fields[0] != "cmp" and row["out"] > 0.5 * row["vdda"]:
            raise OperatingPointError(
                f"{path}:{k}: OUT is high at {fields[0]}: the reset switch loads RAMP")
        state[fields[0]] = row
    missing = [p for p in [lab for lab, _ in POINTS] + ["cmp"] if p not in state]
    if missing:
        raise TruncatedError(f"{path}: no row for {', '.join(missing)}")
    return state


def integrate(f, density_squared):
    """Trapezoid integral over frequency."""
    return float(np.sum(0.5 * (density_squared[1:] + density_squared[:-1]) * np.diff(f)))


def period_power(f, density_squared, period, f_low=F_LOW):
    """Power of a current averaged over one period: its spectrum from
    f_low, weighted by the period's sinc squared."""
    if f[0] > f_low or f[-1] < 100.0 / period:
        raise TruncatedError(f"the spectrum {f[0]:.3g} to {f[-1]:.3g} Hz does "
                             f"not cover {f_low:.3g} Hz to 100/T")
    m = f >= f_low
    x = np.pi * f[m] * period
    return integrate(f[m], density_squared[m] * (np.sin(x) / x) ** 2)


def period_current_noise(f, onoise, inoise, period):
    """Rms of the ramp current averaged over one period, referred to the
    sensor current by the low-frequency gain, in A."""
    gain = onoise[0] / inoise[0]
    if not 0.5 < gain < 2.0:
        raise MeasurementError(f"sensor-to-ramp current gain {gain:.3g} at "
                               f"{f[0]:.3g} Hz, not near 1")
    return math.sqrt(period_power(f, onoise ** 2, period)) / gain


def comparator_noise(f, onoise, inoise, period):
    """Input-referred rms of the comparator's noise above 1/T, in V: the
    output noise at X over the band, divided by the DC gain to X."""
    gain = onoise[0] / inoise[0]
    if not gain > 1.0:
        raise MeasurementError(f"comparator gain to X is {gain:.3g}: no gain near the trip")
    if onoise[-1] / inoise[-1] > ROLL_OFF * gain:
        raise TruncatedError("the comparator's gain has not rolled off by the "
                             "end of the sweep")
    m = f >= 1.0 / period
    return math.sqrt(integrate(f[m], onoise[m] ** 2)) / gain


def density_at(f, density, at=F_DENSITY):
    """Density at one frequency, interpolated on log scales."""
    return float(np.exp(np.interp(math.log(at), np.log(f), np.log(density))))


def shares(f, blocks, period):
    """Share of the period-averaged current noise of each block of SHARES,
    in %; the level shifter and the bench's own resistors are left out of
    the print, not of the total."""
    power = {b: period_power(f, p, period) for b, p in blocks.items()}
    total = sum(power.values())
    return {b: power.get(b, 0.0) / total * 100.0 for b in SHARES}


def figures(spectra, comparator, temp_c, devices=None, c=C_INT, dv=DV_NOM):
    """Noise figures from the front-end spectra {label: (f, on, in)}, the
    comparator's spectrum (f, on, in), the temperature in C and, when
    given, the front end's noise by block {label: (f, {block: power})}."""
    ktc = math.sqrt(BOLTZMANN * (temp_c + 273.15) / c)
    fc, onc, inc = comparator
    out = {"ktc_uv": ktc * 1e6}
    for label, inom in POINTS:
        f, on, inn = spectra[label]
        period = c * dv / inom
        current = period_current_noise(f, on, inn, period)
        vcmp = comparator_noise(fc, onc, inc, period)
        jitter = math.sqrt(vcmp ** 2 + ktc ** 2) / (inom / c)
        out[f"density_{label}_pa"] = density_at(f, inn) * 1e12
        out[f"current_{label}_pa"] = current * 1e12
        out[f"current_{label}_pct"] = current / inom * 100.0
        out[f"current16_{label}_pct"] = \
            period_current_noise(f, on, inn, 16 * period) / inom * 100.0
        out[f"cmp_noise_{label}_uv"] = vcmp * 1e6
        out[f"jitter_{label}_ns"] = jitter * 1e9
        out[f"jitter_{label}_pct"] = jitter / period * 100.0
        out[f"period_{label}_pct"] = math.hypot(current / inom, jitter / period) * 100.0
        if devices is not None:
            for block, share in shares(*devices[label], period).items():
                out[f"share_{block}_{label}_pct"] = share
    return out


def temperature():
    """The corner's temperature that signoff gives the post script, in C."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set: no temperature for kT/C")
    try:
        return float(text)
    except ValueError:
        raise BadValueError(f"SIGNOFF_TEMP is {text!r}")


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    read_state(os.path.join(folder, "state.txt"))
    spectra, devices = {}, {}
    for label, _ in POINTS:
        spectra[label] = read_spectrum(os.path.join(folder, f"noise_{label}.txt"))
        devices[label] = read_devices(os.path.join(folder, f"devices_{label}.txt"))
    comparator = read_spectrum(os.path.join(folder, "noise_cmp.txt"))
    read_devices(os.path.join(folder, "devices_cmp.txt"))
    return figures(spectra, comparator, temperature(), devices)


def main(argv=None):
    return print_figures("datasheet_noise", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
