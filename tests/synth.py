# ==============================================================================
# synth.py  synthetic channel waveforms of known period
# ==============================================================================
"""An ideal channel: RAMP rises from V2 at I/C, the comparator fires a delay
d1 after RAMP reaches V1, and the reset holds PULSE high for w while RAMP
falls to V2 with time constant tau. The period is C dV / I + d1 + w."""

import os

import numpy as np

HEADER = ("time", "ramp", "pulse", "en", "vcell", "iwe", "ivdda", "ivddl",
          "vdda", "vddl", "weo")


def channel_run(inom, c=15e-12, v1=1.5, v2=0.5, d1=30e-9, w=40e-9, tau=8e-9,
                t_en=2e-6, n_periods=4.6, vdda=3.3, vddl=1.2, vcell_err=0.0,
                edge=1e-9, swap=False, idd=30e-6, weo=1.2, en_high=None):
    """Dict of columns of one run; swap exchanges V1 and V2 in the circuit.
    EN swings to VDDL, as the channel's pin does, or to en_high (the core's
    own EN is at VDDA)."""
    if swap:
        v1, v2 = v2, v1
    slope = inom / c * (1 if v1 > v2 else -1)
    t_ramp = (v1 - v2) / slope
    period = t_ramp + d1 + w
    t_stop = t_en + n_periods * period
    fires = t_en + t_ramp + d1 + np.arange(int(n_periods) + 2) * period
    fires = fires[fires < t_stop]
    fine = [np.arange(f - 2 * d1, f + w + 10 * tau, 0.5e-9) for f in fires]
    coarse = np.linspace(0.0, t_stop, 4000)
    en_edge = np.arange(t_en - 20e-9, t_en + 20e-9, 1e-9)
    t = np.unique(np.concatenate([coarse, en_edge] + fine))
    t = t[(t >= 0) & (t <= t_stop)]

    ramp = np.full_like(t, v2)
    pulse = np.zeros_like(t)
    start = t_en
    for f in fires:
        m = (t >= start) & (t < f)
        ramp[m] = v2 + slope * (t[m] - start)
        top = v2 + slope * (f - start)
        m = (t >= f) & (t < f + w)
        ramp[m] = v2 + (top - v2) * np.exp(-(t[m] - f) / tau)
        start = f + w
    m = t >= start
    ramp[m] = v2 + slope * (t[m] - start)
    for f in fires:
        pulse = np.maximum(pulse, np.clip((t - f) / edge, 0, 1)
                           * np.clip((f + w - t) / edge + 1, 0, 1))
    pulse = pulse * vddl
    en = np.clip((t - (t_en - 10e-9)) / 20e-9, 0, 1) * (en_high or vddl)
    return {
        "time": t, "ramp": ramp, "pulse": pulse, "en": en,
        "vcell": 0.65 + vcell_err * np.sin(t / period * 7.0),
        "iwe": np.full_like(t, inom),
        "ivdda": np.full_like(t, idd + inom), "ivddl": np.full_like(t, 1e-9),
        "vdda": np.full_like(t, vdda), "vddl": np.full_like(t, vddl),
        "weo": np.full_like(t, weo),
    }, period


def write_table(path, d, columns=HEADER):
    """Write a run as ngspice's wrdata would, one header line."""
    with open(path, "w") as f:
        f.write(" ".join(columns) + "\n")
        data = np.column_stack([d[c] for c in columns])
        np.savetxt(f, data, fmt="%.10e")


def write_channel(folder, log="ok\n", weo_by=None, **kw):
    """Write the six runs and a run.log into folder; return the periods.
    weo_by gives the we_ota output of a run by its label (1.2 V else)."""
    from asapulse.channel import CURRENTS
    out = {}
    for label, inom in CURRENTS:
        d, p = channel_run(inom, weo=(weo_by or {}).get(label, 1.2), **kw)
        write_table(os.path.join(folder, f"ch_{label}.txt"), d)
        out[label] = p
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    return out


def step_run(periods, t_step, delta, vdda=3.3, t_en=2e-6, w=40e-9, vddl=1.2,
             inom=1e-6, c=15e-12, dv=1.0):
    """A run whose ramps end after the given periods, with VDDA stepping by
    delta at t_step over 1 us. RAMP rises at inom/c, so a longer period holds
    at V1 until its fire time."""
    fires = t_en + np.cumsum(periods)
    t_stop = fires[-1] + 0.6 * periods[-1]
    fine = [np.arange(f - 60e-9, f + w + 80e-9, 0.5e-9) for f in fires]
    t = np.unique(np.concatenate([np.linspace(0, t_stop, 20000),
                                  np.arange(t_en - 20e-9, t_en + 20e-9, 1e-9)] + fine))
    ramp = np.full_like(t, 0.5)
    pulse = np.zeros_like(t)
    start = t_en
    for f in fires:
        m = (t >= start) & (t < f)
        ramp[m] = np.minimum(0.5 + inom / c * (t[m] - start), 0.5 + dv * 0.999)
        m = (t >= f) & (t < f + w)
        top = min(0.5 + inom / c * (f - start), 0.5 + dv * 0.999)
        ramp[m] = 0.5 + (top - 0.5) * np.exp(-(t[m] - f) / 8e-9)
        pulse = np.maximum(pulse, np.clip((t - f) / 1e-9, 0, 1)
                           * np.clip((f + w - t) / 1e-9 + 1, 0, 1))
        start = f + w
    m = t >= start
    ramp[m] = 0.5 + inom / c * (t[m] - start)
    en = np.clip((t - (t_en - 10e-9)) / 20e-9, 0, 1) * vddl
    supply = vdda + delta * np.clip((t - t_step) / 1e-6, 0, 1)
    n = len(t)
    return {"time": t, "ramp": ramp, "pulse": pulse * vddl, "en": en,
            "vcell": np.full(n, 0.65), "iwe": np.full(n, inom),
            "ivdda": np.full(n, 30e-6), "ivddl": np.full(n, 1e-9),
            "vdda": supply, "vddl": np.full(n, vddl)}
