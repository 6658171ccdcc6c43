# ==============================================================================
# test_datasheet_noise.py  period noise from spectra of known shape
# ==============================================================================
import math
import os

import numpy as np
import pytest

from asapulse import datasheet_noise as dn
from asapulse.errors import (BadValueError, MeasurementError, MissingColumnError,
                             OperatingPointError)

F = np.logspace(-1, 8, 20 * 9 + 1)
WHITE = 2e-12                 # A/rtHz
E_CMP = 50e-9                 # V/rtHz at the comparator's input
GAIN_CMP = 15.0
POLE = 1e6                    # Hz, comparator's first stage


def write_spectrum(path, f, onoise, inoise):
    with open(path, "w") as out:
        out.write(" ".join(dn.SPECTRUM) + "\n")
        for row in zip(f, onoise, inoise):
            out.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def write_devices(path, f, columns):
    """columns: {name: density}; the total is the root sum of squares of
    the devices, a device's parts (_flicker) being in it already."""
    total = np.sqrt(sum(v ** 2 for n, v in columns.items() if not n.endswith("_flicker")))
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum"] + list(columns)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for k in range(len(f)):
            row = [f[k], f[k], total[k], total[k]] + [v[k] for v in columns.values()]
            out.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def comparator():
    on = GAIN_CMP * E_CMP / np.sqrt(1 + (F / POLE) ** 2)
    return F, on, np.full_like(F, E_CMP)


def write_run(folder, state_out=0.0, negative=False, ref_cmp=1.5):
    flat = np.full_like(F, WHITE)
    for label in ("40n", "1u"):
        write_spectrum(os.path.join(folder, f"noise_{label}.txt"), F, flat, flat)
        parts = {"onoise_n.xdut.xch.xpstat.xm1.nsg13_hv_pmos": flat * math.sqrt(0.75),
                 "onoise_n.xdut.xch.xpstat.xm1.nsg13_hv_pmos_flicker": flat * 0.1,
                 "onoise_n.xdut.xch.xwe.xm2.nsg13_hv_nmos": flat * math.sqrt(0.25)}
        if negative:
            parts["onoise_n.xdut.xch.xwe.xm2.nsg13_hv_nmos"] = -parts[
                "onoise_n.xdut.xch.xwe.xm2.nsg13_hv_nmos"]
        write_devices(os.path.join(folder, f"devices_{label}.txt"), F, parts)
    f, on, inn = comparator()
    write_spectrum(os.path.join(folder, "noise_cmp.txt"), f, on, inn)
    write_devices(os.path.join(folder, "devices_cmp.txt"), F,
                  {"onoise_n.xdut.xch.xcore.x0.nsg13_hv_pmos": on})
    with open(os.path.join(folder, "state.txt"), "w") as out:
        out.write(" ".join(dn.STATE) + "\n")
        out.write(f"40n 4e-08 4e-08 {state_out} 3.3 1 1.5\n")
        out.write("1u 1e-06 1e-06 0 3.3 1 1.5\n")
        out.write(f"cmp 1e-06 1e-06 3.3 3.3 1.52 {ref_cmp}\n")
    with open(os.path.join(folder, "run.log"), "w") as out:
        out.write("ok\n")


def expected_current(period):
    """White noise through the period's sinc squared, from 1 Hz: the
    noise bandwidth 1/(2T) less the sliver below 1 Hz."""
    return WHITE * math.sqrt(1.0 / (2.0 * period) - 1.0)


def test_known_white_noise(tmp_path, monkeypatch):
    write_run(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    f = dn.measure(str(tmp_path))
    for label, inom in dn.POINTS:
        period = 15e-12 / inom
        assert f[f"current_{label}_pa"] == pytest.approx(expected_current(period) * 1e12, rel=0.01)
        assert f[f"current_{label}_pct"] == pytest.approx(
            expected_current(period) / inom * 100, rel=0.01)
        assert f[f"density_{label}_pa"] == pytest.approx(2.0, rel=1e-6)
        assert f[f"share_pstat_ota_{label}_pct"] == pytest.approx(75.0, rel=1e-6)
        assert f[f"share_we_ota_{label}_pct"] == pytest.approx(25.0, rel=1e-6)
        assert f[f"share_core_{label}_pct"] == 0.0
    # comparator: white input noise over a one-pole band above 1/T
    for label, inom in dn.POINTS:
        period = 15e-12 / inom
        band = POLE * (math.atan(1e8 / POLE) - math.atan(1 / (period * POLE)))
        v = E_CMP * math.sqrt(band)
        assert f[f"cmp_noise_{label}_uv"] == pytest.approx(v * 1e6, rel=0.01)
        ktc = math.sqrt(dn.BOLTZMANN * 300.15 / 15e-12)
        jitter = math.sqrt(v ** 2 + ktc ** 2) / (inom / 15e-12)
        assert f[f"jitter_{label}_ns"] == pytest.approx(jitter * 1e9, rel=0.01)
        assert f[f"jitter_{label}_pct"] == pytest.approx(jitter / period * 100, rel=0.01)
    assert f["ktc_uv"] == pytest.approx(16.62, abs=0.01)
    # sixteen periods: a sixteenth of the white noise's band
    for label, inom in dn.POINTS:
        period = 15e-12 / inom
        assert f[f"current16_{label}_pct"] == pytest.approx(
            expected_current(16 * period) / inom * 100, rel=0.01)


def test_doubled_period_band_changes_current_noise():
    flat = np.full_like(F, WHITE)
    one = dn.period_current_noise(F, flat, flat, 15e-6)
    two = dn.period_current_noise(F, flat, flat, 30e-6)
    assert one / two == pytest.approx(math.sqrt(2.0), rel=0.01)


def test_hot_corner_has_more_ktc():
    f, on, inn = comparator()
    spectra = {lab: (F, np.full_like(F, WHITE), np.full_like(F, WHITE)) for lab, _ in dn.POINTS}
    cold = dn.figures(spectra, (f, on, inn), 0.0)["ktc_uv"]
    hot = dn.figures(spectra, (f, on, inn), 85.0)["ktc_uv"]
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 273.15), rel=1e-9)


def test_negative_device_noise_refused(tmp_path, monkeypatch):
    write_run(str(tmp_path), negative=True)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(BadValueError, match="negative or NaN"):
        dn.measure(str(tmp_path))


def test_comparator_high_refused(tmp_path, monkeypatch):
    write_run(str(tmp_path), state_out=3.3)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(OperatingPointError):
        dn.measure(str(tmp_path))


def test_comparator_against_v2_refused(tmp_path, monkeypatch):
    write_run(str(tmp_path), ref_cmp=0.5)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(OperatingPointError, match="reference"):
        dn.measure(str(tmp_path))


def test_missing_temperature_refused(tmp_path, monkeypatch):
    write_run(str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP"):
        dn.measure(str(tmp_path))


def test_garbled_spectrum_refused(tmp_path):
    path = os.path.join(str(tmp_path), "noise.txt")
    with open(path, "w") as out:
        out.write("frequency onoise inoise\n1 2 3\n")
    with pytest.raises(MissingColumnError):
        dn.read_spectrum(path)


def test_comparator_band_not_covered_refused():
    f, on, inn = comparator()
    keep = f < 1e5                      # the sweep stops before the pole
    with pytest.raises(MeasurementError, match="rolled off"):
        dn.comparator_noise(f[keep], on[keep], inn[keep], 15e-6)


def test_gain_far_from_one_refused():
    flat = np.full_like(F, WHITE)
    with pytest.raises(MeasurementError, match="gain"):
        dn.period_current_noise(F, 2.5 * flat, flat, 15e-6)


def test_device_totals_skip_their_parts():
    names = ["frequency", "onoise_spectrum", "onoise_r.xel.rswe",
             "onoise_r.xel.rswe_thermal", "onoise_n.xdut.xch.xwe.xm1.nsg13_hv_nmos",
             "onoise_n.xdut.xch.xwe.xm1.nsg13_hv_nmos_flicker", "onoise_rh1"]
    totals = [names[k] for k in dn.device_columns(names)]
    assert totals == ["onoise_r.xel.rswe", "onoise_n.xdut.xch.xwe.xm1.nsg13_hv_nmos",
                      "onoise_rh1"]
    assert dn.block_of("onoise_r.xel.rswe") == "electrode"
    assert dn.block_of("onoise_n.xdut.xch.xwe.xm1.nsg13_hv_nmos") == "we_ota"
    assert dn.block_of("onoise_rh1") == "bench"
