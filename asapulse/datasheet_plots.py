# ==============================================================================
# datasheet_plots.py  the datasheet's plots, 800 by 500 pixels
# ==============================================================================
"""Each plot takes plain numbers, draws one PNG and names its source in its
own corner, so that a plot taken out of the datasheet still says where it
came from."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (8.0, 5.0)
DPI = 100
CORNER_STYLE = {"typ": ("C0", "-"), "slow": ("C3", "--"), "fast": ("C2", ":")}


def _save(fig, path, source):
    """Write the figure with its source line, and no date or version."""
    fig.text(0.995, 0.005, source, ha="right", va="bottom", fontsize=7, color="0.35")
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def transfer(path, corners, model, source):
    """1/T against I at each corner, and deviation from each corner's line.
    corners: {corner: (current A, period s, line (a, b))}; model: None or
    (current A, period s, line (a, b), corner). The views are in source."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 2]})
    for corner, (i, period, (a, b)) in corners.items():
        color, style = CORNER_STYLE[corner]
        rate = 1.0 / period
        top.loglog(i * 1e9, rate / 1e3, style, color=color, marker="o", ms=4,
                   label=f"{corner}, transistors")
        bottom.semilogx(i * 1e9, (rate / (a + b * i) - 1.0) * 100.0, style,
                        color=color, marker="o", ms=4)
    if model is not None:
        i, period, (a, b), corner = model
        rate = 1.0 / period
        top.loglog(i * 1e9, rate / 1e3, "-", color="0.3", lw=1, label=f"{corner}, model")
        bottom.semilogx(i * 1e9, (rate / (a + b * i) - 1.0) * 100.0, "-",
                        color="0.3", lw=1)
    for ax in (top, bottom):
        ax.axvspan(40, 1000, color="0.93", zorder=0)
        ax.grid(True, which="both", color="0.85", lw=0.5)
    top.set_ylabel("1/T (kHz)")
    top.legend(fontsize=8, loc="upper left")
    top.set_title("1/T against WE current; shaded: 40 nA to 1 uA, the fitted range",
                  fontsize=10)
    bottom.axhline(0.0, color="0.5", lw=0.8)
    bottom.set_ylabel("from line (% of reading)")
    bottom.set_xlabel("WE pin current (nA)")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    _save(fig, path, source)


def loops(path, curves, margins, source):
    """Loop gain magnitude and phase of both loops.
    curves: {(loop, cdl, iwe, corner): (f Hz, gain dB, phase deg)};
    margins: {(loop, cdl, iwe): (margin deg, crossing kHz)} at typ."""
    fig, axes = plt.subplots(2, 2, figsize=SIZE, sharex="col")
    titles = {"pstat": "potentiostat loop", "we": "WE loop"}
    for column, loop in enumerate(("pstat", "we")):
        gain, phase = axes[0][column], axes[1][column]
        points = sorted({(c, i) for (lp, c, i, _) in curves if lp == loop},
                        key=lambda p: (p[1], p[0]))
        for k, (cdl, iwe) in enumerate(points):
            color = f"C{k}"
            for corner in ("typ", "slow", "fast"):
                if (loop, cdl, iwe, corner) not in curves:
                    continue
                f, db, ph = curves[(loop, cdl, iwe, corner)]
                width = 1.4 if corner == "typ" else 0.6
                label = None
                if corner == "typ":
                    pm, fc = margins[(loop, cdl, iwe)]
                    label = f"{cdl}F, {iwe}A: {pm:.0f} deg at {fc:.3g} kHz"
                gain.semilogx(f, db, CORNER_STYLE[corner][1], color=color,
                              lw=width, label=label)
                phase.semilogx(f, ph, CORNER_STYLE[corner][1], color=color, lw=width)
        gain.axhline(0.0, color="0.5", lw=0.8)
        phase.axhline(-180.0, color="0.5", lw=0.8)
        gain.set_title(titles[loop], fontsize=10)
        gain.set_ylim(-60, 120)
        phase.set_ylim(-400, 0)
        gain.legend(fontsize=7, loc="upper right")
        phase.set_xlabel("frequency (Hz)")
        for ax in (gain, phase):
            ax.grid(True, which="both", color="0.85", lw=0.5)
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("phase (deg)")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    _save(fig, path, source)


def mismatch(path, panels, source):
    """Histograms of mismatch samples: [(title, values, (low, high) or None,
    unit, spread)], limits drawn as lines, and mean and 3 sigma as marks
    where spread is true (a signed figure, not a magnitude)."""
    fig, axes = plt.subplots(1, len(panels), figsize=SIZE)
    for ax, (title, values, limits, unit, spread) in zip(np.atleast_1d(axes), panels):
        v = np.asarray(values, float)
        # bins on the scale of the limits, so that panels compare by eye
        ends = [x for x in (limits or ()) if x is not None] + [float(v.min()), float(v.max())]
        low = min(0.0, *ends) if not spread else min(ends)
        ax.hist(v, bins=np.linspace(low, max(ends), 51), color="C0")
        ax.set_axisbelow(True)
        mean, sigma = float(np.mean(v)), float(np.std(v, ddof=1))
        if spread:
            for x in (mean - 3 * sigma, mean + 3 * sigma):
                ax.axvline(x, color="C1", ls="--", lw=1)
        if limits is not None:
            for x in limits:
                if x is not None:
                    ax.axvline(x, color="C3", lw=1.2)
        ax.set_title(f"{title}\nmean {mean:.3g}, sigma {sigma:.3g} {unit}", fontsize=9)
        ax.set_xlabel(unit)
        ax.grid(True, color="0.85", lw=0.5)
    np.atleast_1d(axes)[0].set_ylabel(f"samples of {len(panels[0][1])}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    _save(fig, path, source)


def psrr(path, curves, source):
    """WE pin and RAMP currents per volt of VDDA against frequency.
    curves: {(iwe label, corner): array of (f Hz, WE nA/V, RAMP nA/V)}."""
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, (label, title) in zip(axes, (("40n", "40 nA"), ("1u", "1 uA"))):
        for corner in ("typ", "slow", "fast"):
            if (label, corner) not in curves:
                continue
            a = curves[(label, corner)]
            color, style = CORNER_STYLE[corner]
            ax.loglog(a[:, 0], a[:, 2], style, color=color, lw=1.4,
                      label=f"RAMP, {corner}")
            ax.loglog(a[:, 0], a[:, 1], style, color=color, lw=0.6,
                      label=f"WE pin, {corner}")
        ax.set_title(f"{title} into 2 nF", fontsize=10)
        ax.set_xlabel("frequency (Hz)")
        ax.grid(True, which="both", color="0.85", lw=0.5)
        ax.legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("current per volt of VDDA (nA/V)")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    _save(fig, path, source)
