# ==============================================================================
# test_counter_post.py  counter's result against the PULSE period
# ==============================================================================
import os

import numpy as np
import pytest

from asapulse import counter_post
from asapulse.errors import (BadValueError, MissingFileError,
                             TooFewPulsesError, TruncatedError,
                             WaveformShapeError)
from synth import write_table
from test_startup_fault_post import pulse_train

TCLK = 31.25e-9
RISES = (17.5e-6, 33.1e-6)


def vcd_text(count, done_at=33.2e-6, rst_at=2.03e-6, overflow="0",
             t_stop=40e-6, tclk=TCLK, bits=None):
    """VCD as eprvcd writes it: one-bit variables, times in ps."""
    names = ["dclk", "drst", "dpulse", "done", "ovf"] + [f"c{k}" for k in range(19, -1, -1)]
    ids = {n: chr(33 + k) for k, n in enumerate(names)}
    head = ["$timescale 1 ps $end"]
    head += [f"$var wire 1 {ids[n]} {n} $end" for n in names]
    head += ["$enddefinitions $end", "$dumpvars"]
    head += [f"0{ids[n]}" for n in names] + ["$end"]
    events = {}
    for k, t in enumerate(np.arange(0.0, t_stop, tclk / 2)):
        events.setdefault(round(t * 1e12), []).append(f"{1 - k % 2}{ids['dclk']}")
    events.setdefault(round(rst_at * 1e12), []).append(f"1{ids['drst']}")
    if done_at is not None:
        ps = round(done_at * 1e12)
        events.setdefault(ps, []).append(f"1{ids['done']}")
        events[ps].append(f"{overflow}{ids['ovf']}")
        bits = bits or [str((count >> k) & 1) for k in range(20)]
        events[ps] += [f"{b}{ids[f'c{k}']}" for k, b in enumerate(bits)]
    body = []
    for ps in sorted(events):
        body.append(f"#{ps}")
        body += events[ps]
    return "\n".join(head + body) + "\n"


def write_run(folder, count, rises=RISES, **vcd):
    t, pulse = pulse_train(rises, 40e-6)
    d = {"time": t, "pulse": pulse, "en": np.where(t > 2e-6, 3.3, 0.0),
         "vddl": np.full_like(t, 1.2)}
    write_table(os.path.join(folder, "cc.txt"), d, counter_post.COLUMNS)
    with open(os.path.join(folder, "cc.vcd"), "w") as f:
        f.write(vcd_text(count, **vcd))
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("ok\n")


def test_count_matches_period(tmp_path):
    n = round((RISES[1] - RISES[0]) / TCLK)
    write_run(tmp_path, n)
    f = counter_post.measure(str(tmp_path))
    assert f["count"] == n
    assert f["clock_period_ns"] == pytest.approx(31.25, abs=1e-3)
    assert f["pulse_period_us"] == pytest.approx(15.6, abs=1e-3)
    assert f["count_error_cycles"] < 0.5
    assert f["done_latency_ns"] == pytest.approx(100.0, abs=1.0)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_count_off_by_a_factor(tmp_path, factor):
    n = round((RISES[1] - RISES[0]) / TCLK * factor)
    write_run(tmp_path, n)
    assert counter_post.measure(str(tmp_path))["count_error_cycles"] > 200


def test_error_is_absolute_in_both_directions(tmp_path):
    exact = (RISES[1] - RISES[0]) / TCLK
    n = round(exact)
    low, high = tmp_path / "low", tmp_path / "high"
    low.mkdir()
    high.mkdir()
    write_run(str(low), n - 3)
    write_run(str(high), n + 3)
    e_low = counter_post.measure(str(low))["count_error_cycles"]
    e_high = counter_post.measure(str(high))["count_error_cycles"]
    assert e_low == pytest.approx(exact - (n - 3), abs=0.01)
    assert e_high == pytest.approx(n + 3 - exact, abs=0.01)


def test_period_counts_from_the_first_pulse_after_reset(tmp_path):
    # a pulse before rst_n rises starts nothing
    rises = (1.0e-6,) + RISES
    n = round((RISES[1] - RISES[0]) / TCLK)
    write_run(tmp_path, n, rises=rises)
    assert counter_post.measure(str(tmp_path))["count_error_cycles"] < 0.5


def test_no_done(tmp_path):
    write_run(tmp_path, 0, done_at=None)
    with pytest.raises(WaveformShapeError):
        counter_post.measure(str(tmp_path))


def test_overflow_is_refused(tmp_path):
    write_run(tmp_path, 499, overflow="1")
    with pytest.raises(WaveformShapeError):
        counter_post.measure(str(tmp_path))


def test_unknown_bit(tmp_path):
    bits = ["x"] + ["0"] * 19
    write_run(tmp_path, 0, bits=bits)
    with pytest.raises(BadValueError):
        counter_post.measure(str(tmp_path))


def test_done_before_the_ending_pulse(tmp_path):
    write_run(tmp_path, 300, done_at=25e-6)
    with pytest.raises(WaveformShapeError):
        counter_post.measure(str(tmp_path))


def test_one_pulse_only(tmp_path):
    write_run(tmp_path, 500, rises=(17.5e-6,))
    with pytest.raises(TooFewPulsesError):
        counter_post.measure(str(tmp_path))


def test_missing_vcd(tmp_path):
    write_run(tmp_path, 500)
    os.remove(tmp_path / "cc.vcd")
    with pytest.raises(MissingFileError):
        counter_post.measure(str(tmp_path))


def test_garbled_vcd(tmp_path):
    write_run(tmp_path, 500)
    with open(tmp_path / "cc.vcd", "a") as f:
        f.write("#40000000\n?q\n")
    with pytest.raises(BadValueError):
        counter_post.measure(str(tmp_path))


def test_truncated_vcd(tmp_path):
    write_run(tmp_path, 500)
    text = (tmp_path / "cc.vcd").read_text()
    (tmp_path / "cc.vcd").write_text(text.split("$enddefinitions")[0])
    with pytest.raises(TruncatedError):
        counter_post.measure(str(tmp_path))
