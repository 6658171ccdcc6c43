# ==============================================================================
# datasheet_tree.py  project tree with a made-up sign-off run
# ==============================================================================
"""Writes, under a test's folder, the project files that the datasheet
reads (copied from the project: the configurations, ip/ and the decks) and
sign-off runs and records of known figures, every one inside its limit,
in the formats that signoff and asapulse.record write them, with made-up
extracted netlists of the leaves and of the drawn top whose wire loads are
known. The rows of spec/values.csv are made from the configuration's rows
and the figures that the tree's benches print, so that a row added or
renamed in the configuration needs no edit here."""

import csv
import glob
import itertools
import json
import os
import shutil
import tomllib

import numpy as np

from asapulse import fit
from asapulse.datasheet_sources import instances, read_toml, subckt_ports

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typ", "slow", "fast")
# what signoff writes in its notes; the datasheet must take no view from it
SCHEMATIC_NOTE = ("bias, pstat_ota, we_ota, level_shifter: simulated from the "
                  "SPICE netlist, with no layout extracted")
COPIED = ("signoff/asapulse.limits.toml", "signoff/asapulse.toml",
          "signoff/core.limits.toml", "signoff/core.toml", "signoff/blocks.toml",
          "signoff/channel.toml", "records/records.toml",
          "records/model.toml", "ip/*.sp", "benches/*.sp", "benches/*.inc")
PENDING = ("asapulse:spec:counter_bench       the counter is not built yet\n"
           "asapulse:spec:counter_reset       the counter is not built yet\n"
           "asapulse:spec:counter_routing     the counter is not built yet\n"
           "asapulse:spec:counter_slack_slow  the counter is not built yet\n"
           "asapulse:spec:counter_slack_fast  the counter is not built yet\n")
MODEL_PENDING = "asapulse:spec:model_agreement     the model is not built yet\n"
CURRENTS = (("10n", 10e-9), ("40n", 40e-9), ("100n", 100e-9),
            ("250n", 250e-9), ("500n", 500e-9), ("1u", 1e-6))
FIT = CURRENTS[1:]
TD = {"typ": 8e-9, "slow": -12e-9, "fast": 15e-9}       # td - RL C left, s
CORE_TD = {"typ": (9.0, 8.0, 7.5, 7.0, 6.5), "slow": (-10.0, -11.0, -12.0, -12.5, -13.0),
           "fast": (17.0, 16.0, 15.0, 14.0, 13.0),
           "ss_3v0_85c_bcs": (60.0, 62.0, 64.0, 66.0, 68.0),
           "ff_3v6_0c_wcs": (-20.0, -19.0, -18.0, -17.0, -16.0)}  # core_tb's td at 40n..1u, ns
# the core's configuration runs at two crossings beside the locked corners
CORE_CORNERS = ("typ", "slow", "fast", "ss_3v0_85c_bcs", "ff_3v6_0c_wcs")
MODEL_TD = 6e-9
C_MODEL = 15.16e-12
DATE = "2026-12-23"
# the drawn top's outline, as signoff's lef check words it, and its area
TOP_SIZE = "331.20 by 385.30 um"
TOP_AREA = 331.20 * 385.30
# made-up extractions for the wire-load comparison, fF. Each block port
# has PORT_BASE of its block plus its position in the block's .subckt line
# to VSS, so that a port taken from the wrong block or at the wrong place
# gives another load, and INNER to an inner net of the block. The top holds
# every block's capacitors, renamed as the top's extraction names them, and
# on each net between the blocks DRAWN to VSS, TO_VDDA to VDDA and the
# couplings of COUPLED.
PORT_BASE = {"bias": 1.0, "pstat_ota": 2.0, "we_ota": 3.0, "core": 4.0,
             "level_shifter": 5.0, "up_shifter": 6.0}
INNER = 0.5
DRAWN = {"GATE": 12.0, "OUT": 3.0, "ENA": 4.0, "IBCORE": 9.0, "VBN": 20.0,
         "VBP": 21.0, "VCN": 22.0, "VCP": 23.0}
TO_VDDA = 1.0
COUPLED = (("GATE", "VBP", 1.5), ("ENA", "EN", 0.4), ("VCN", "VCP", 2.5))


def put(root, relative, text):
    path = os.path.join(root, relative)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    return path


def printed(figures):
    return "".join(f"{k} = {v:.6g}\n" for k, v in figures.items())


def channel_figures(corner):
    f = {"lin_fs_pct": 0.03, "lin_40n_pct": 0.3, "lin_10n_pct": 1.2,
         "period_1u_us": 15.66, "gain_err_pct": -4.2, "vcell_err_mv": 0.2,
         "first_40n_ratio": 1.04, "first_1u_ratio": 1.05, "power_uw": 79.7,
         "td_ns": TD[corner] * 1e9, "ramp_min_v": 0.50001, "we_ota_out_1u_v": 1.4,
         "we_ota_out_10n_v": 0.6}
    for label, inom in CURRENTS:
        f[f"period_{label}_us"] = (15e-12 / inom + TD[corner]) * 1e6
        f[f"iwe_{label}_na"] = inom * 1e9
    return f


def core_figures(corner):
    f = {"lin_40n_pct": 0.3, "lin_fs_pct": 0.03, "lin_10n_pct": 1.1, "gain_err_pct": -4.1,
         "td_ns": float(np.mean(CORE_TD[corner])), "period_1u_us": 15.6}
    for (label, _), td in zip(FIT, CORE_TD[corner]):
        f[f"td_{label}_ns"] = td
    return f


def model_period(i):
    return C_MODEL * 1.0 / i + MODEL_TD


def model_figures():
    """The model bench's figures at typ, as asapulse.model_bench names them."""
    f = {"ratio": 1.0001, "ratio_err_pct": 0.01, "c_pf": C_MODEL * 1e12,
         "rl_kohm": 10.3, "r_bypass_ohm": 140.0, "rl_c_ns": 10.3e3 * C_MODEL * 1e9,
         "v_upper_v": 1.524, "v_lower_v": 0.534, "t_comp_ns": 100.0, "t_lower_ns": 47.0,
         "t_reset_ns": 70.0, "vcell_err_mv": 0.13, "k_comp": 29.0, "k_lower": 5.5,
         "k_reset": 4.2}
    for label, inom, agreement in (("40n", 40e-9, 0.9), ("500n", 500e-9, 0.2),
                                   ("1u", 1e-6, 0.05)):
        suffix = "" if label == "500n" else f"_{label}"
        f[f"channel_iwe_{label}_na"] = inom * 1e9 * 1.001
        f[f"channel_period_{label}_us"] = model_period(inom) * 1e6 * (1 + agreement / 100)
        f[f"model_period_{label}_us"] = model_period(inom) * 1e6
        f[f"agreement{suffix}_pct"] = agreement
        f[f"channel_spread_{label}_pct"] = 0.01
    x = np.array([i for _, i in FIT])
    period = np.array([model_period(i) for i in x])
    f.update({"lin_fs_pct": fit.lin_full_scale_pct(x, 1 / period),
              "lin_40n_pct": fit.lin_at_pct(x, 1 / period, 0),
              "gain_err_pct": fit.gain_err_pct(x, 1 / period),
              "period_1u_us": period[-1] * 1e6,
              "td_ns": fit.dead_time(x, period) * 1e9})
    return f


def record(root, label, title, sections, config="records/records.toml"):
    """A record table as asapulse.record writes it; sections: [(bench,
    [(corner, point, {figure: value})])]."""
    lines = [f"# {title}", "",
             f"Generated by `python3 -m asapulse.record` (make target `{label}`); do not edit.", ""]
    for bench, rows in sections:
        names = []
        for _, _, figures in rows:
            names += [n for n in figures if n not in names]
        lines += [f"## {bench}", "",
                  f"Run: `signoff sim {config} {bench} --corner {rows[0][0]}` on {DATE}.", "",
                  "signoff says: Not a sign-off. Schematic of bias, pstat_ota, we_ota, level_shifter",
                  "", "| Corner | Point | " + " | ".join(names) + " |",
                  "|---" * (len(names) + 2) + "|"]
        for corner, point, figures in rows:
            lines.append(f"| {corner} | {point} | "
                         + " | ".join(f"{figures[n]:.6g}" for n in names) + " |")
        lines.append("")
    put(root, f"doc/records/{label}.md", "\n".join(lines))


def model_records(root):
    """model_sweep (its table and CSV) and model_pvt, as
    asapulse.model_record writes them: one table with no bench heading."""
    sweep = dict(model_figures())
    x = np.array([i for _, i in CURRENTS])
    sweep["lin_10n_pct"] = fit.lin_reading_pct(x, [1 / model_period(i) for i in x])
    names = [n for n in sweep if not n.startswith(("channel_", "model_period", "agreement"))]
    put(root, "doc/records/model_sweep.md", "\n".join([
        "# Model sweep from 10 nA to 3 uA at typ", "",
        "Run: `signoff sim records/model.toml model_sweep --corner typ --out "
        "build/records/model_sweep -j 1` on 2026-12-23.", "",
        "| Corner | Point | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|",
        "| typ | nominal | " + " | ".join(f"{sweep[n]:.6g}" for n in names) + " |"]) + "\n")
    points = sorted(set(np.logspace(np.log10(10e-9), np.log10(3e-6), 30)) | set(x[1:]))
    a, b = fit.line_fit(x[1:], [1 / model_period(i) for i in x[1:]])
    rows = ["current_a,period_s,frequency_hz,line_hz,deviation_pct_of_reading"]
    for i in points:
        period = model_period(i)
        line = a + b * i
        rows.append(f"{i:.6g},{period:.8g},{1 / period:.8g},{line:.8g},"
                    f"{(1 / period / line - 1) * 100:.5g}")
    put(root, "doc/records/model_sweep.csv", "\n".join(rows) + "\n")

    pvt = ["# Model across temperature and supply, typ process", "",
           "Run: `signoff sim records/model.toml model_condition --corner typ "
           "--out x --at temp=0,85` on 2026-12-23.", ""]
    names = ["agreement_40n_pct", "agreement_pct", "agreement_1u_pct", "lin_40n_pct",
             "gain_err_pct", "td_ns", "rl_c_ns"]
    pvt += ["| Corner | Point | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|",
            "| typ | temp=0.0 vdd=3.0 | 0.85 | 0.025 | 0.04 | 0.31 | -4.09 | 5.1 | 152.3 |",
            "| typ | temp=85.0 vdd=3.6 | 1.1 | 0.031 | 0.06 | 0.36 | -4.68 | 7.4 | 160.2 |"]
    put(root, "doc/records/model_pvt.md", "\n".join(pvt) + "\n")


def loop_margin(loop, cdl, iwe, corner):
    base = {"pstat": 105.0, "we": 60.0}[loop]
    return base + {"400p": 0, "2n": 5, "10n": 10}[cdl] + {"10n": 3, "40n": 1, "1u": 0}[iwe]


def loop_crossing(loop, cdl, iwe):
    if loop == "pstat":
        return 550.0
    return 100.0 * {"10n": 0.01, "40n": 0.04, "1u": 1.0}[iwe] * 400e-12 / \
        {"400p": 400e-12, "2n": 2e-9, "10n": 10e-9}[cdl]


def drawn_load(net):
    """(load, coupling) in fF that the made-up top gives a net between the
    blocks beyond its blocks' own ports."""
    coupling = sum(value for a, b, value in COUPLED if net in (a, b))
    return DRAWN.get(net, 10.0) + TO_VDDA + coupling, coupling


def extractions(root):
    """Made-up extracted netlists of the leaves (the run of
    signoff/asapulse.toml) and of the top extracted whole (the run of
    signoff/channel.toml), from the tree's ip/ca_channel.sp."""
    path = os.path.join(root, "ip", "ca_channel.sp")
    (xch, outer, _), = instances(path, "ca_channel")
    top_ports = subckt_ports(path, "ca_channel")
    blocks_ports = subckt_ports(path, "ca_channel_blocks")
    # the top's flat names: its own ports as spelled, other nets in lower case
    to_top = {p: (n if n in top_ports else n.lower()) for p, n in zip(blocks_ports, outer)}
    lines, done = [], set()
    for inst, nets, cell in instances(path, "ca_channel_blocks"):
        ports = subckt_ports(os.path.join(root, "ip", f"{cell}.sp"), cell)
        own = []
        for k, port in enumerate(ports):
            if port == "VSS":
                continue
            own += [(port, "VSS", PORT_BASE[cell] + k), (port, "n1", INNER)]
        if cell not in done:
            put(root, f"build/signoff/asapulse/netlists/{cell}.spice", "".join(
                [f"* {cell}, extracted by Magic\n.subckt {cell} {' '.join(ports)}\n"]
                + [f"Cw{k} {a} {b} {v * 1e-15:g}\n" for k, (a, b, v) in enumerate(own)]
                + [f".ends {cell}\n"]))
            done.add(cell)
        named = dict(zip(ports, nets))
        def renamed(net):
            if net in named:
                return to_top[named[net]]
            return f"{xch.lower()}_{inst.lower()}_{net}"
        lines += [(renamed(a), renamed(b), v) for a, b, v in own]
    for net in DRAWN:
        lines += [(to_top[net], "VSS", DRAWN[net]), (to_top[net], "VDDA", TO_VDDA)]
    lines += [(to_top.get(a, a), to_top.get(b, b), v) for a, b, v in COUPLED]
    put(root, "build/signoff/channel/netlists/ca_channel.spice", "".join(
        [f"* ca_channel, extracted by Magic\n.subckt ca_channel {' '.join(top_ports)}\n"]
        + [f"Cw{k} {a} {b} {v * 1e-15:g}\n" for k, (a, b, v) in enumerate(lines)]
        + [".ends ca_channel\n"]))


def channel_run(root):
    """The sign-off run of signoff/channel.toml: channel_top at every
    corner, DRC, LVS and the lef check of the drawn top."""
    folder = os.path.join("build", "signoff", "channel")
    benches = {"channel_top": {}}
    line = ("lin_fs_pct", "lin_40n_pct", "period_1u_us", "gain_err_pct", "vcell_err_mv",
            "first_40n_ratio", "first_1u_ratio", "power_uw", "td_ns", "ramp_min_v")
    for corner in CORNERS:
        every = channel_figures(corner)
        figures = {k: every[k] for k in line}
        for label, _ in FIT:
            figures[f"period_{label}_us"] = every[f"period_{label}_us"]
            figures[f"iwe_{label}_na"] = every[f"iwe_{label}_na"]
        put(root, f"{folder}/spec/channel_top/{corner}/post.log", printed(figures))
        benches["channel_top"][(corner, ())] = figures
    write_values(os.path.join(root, folder, "spec", "values.csv"),
                 row_values(root, ("signoff/channel.toml",), benches, ""))
    put(root, f"{folder}/report.json", json.dumps({
        "verdict": "PASS",
        "figures": {"ca_channel.area_um2": TOP_AREA, "ca_channel.wiring_fF": 1520.0},
        "checks": {"drc": {"status": "pass", "items": [
                       {"name": "ca_channel", "status": "pass", "text": "no violation"}]},
                   "lvs": {"status": "pass", "items": [
                       {"name": "ca_channel", "status": "pass",
                        "text": "171 devices and 13 ports match"}]},
                   "lef": {"status": "pass", "items": [
                       {"name": "ca_channel/cover", "status": "pass",
                        "text": "0 pieces of metal under no PIN or OBS"},
                       {"name": "ca_channel/pins", "status": "pass", "text": "13 pins"},
                       {"name": "ca_channel/size", "status": "pass", "text": TOP_SIZE}]},
                   "spec": {"status": "pass", "notes": []}}}))
    extractions(root)


def copy_project(root):
    for pattern in COPIED:
        for source in glob.glob(os.path.join(ROOT, pattern)):
            relative = os.path.relpath(source, ROOT)
            os.makedirs(os.path.dirname(os.path.join(root, relative)), exist_ok=True)
            shutil.copyfile(source, os.path.join(root, relative))


def make_tree(root, model=True):
    """The whole tree; returns root. model=False leaves the model pending
    and writes none of its figures."""
    copy_project(root)
    put(root, "signoff/pending", PENDING + ("" if model else MODEL_PENDING))
    put(root, "doc/core_layout.png", "not a picture, but a file\n")
    put(root, "doc/ca_channel_layout.png", "not a picture, but a file\n")
    for block in block_cells(root):
        put(root, f"doc/{block}_layout.png", "not a picture, but a file\n")
    run = os.path.join("build", "signoff", "asapulse")
    benches = {}          # bench: {(corner, ((parameter, value), ...)): figures}

    def bench_run(bench, corner, log, figures, **point):
        folder = "_".join([corner] + [f"{k}_{v}" for k, v in point.items()])
        put(root, f"{run}/spec/{bench}/{folder}/{log}", printed(figures))
        benches.setdefault(bench, {})[(corner, tuple(sorted(point.items())))] = figures

    # benches of the channel's sign-off run
    for corner in CORNERS:
        bench_run("channel", corner, "post.log", channel_figures(corner))
        bench_run("startup", corner, "post.log",
                  {"settle_us": 300.0, "final_period_us": 15.8, "vcell_err_mv": 6.0})
        bench_run("channel_counter", corner, "post.log", {"count_error_cycles": 0.5})
        step = {"typ": {"step_up_pct": -0.3, "step_down_pct": 0.29},
                "slow": {"step_up_pct": -0.17}, "fast": {"step_down_pct": 0.36}}[corner]
        step["step_dev_pct"] = max(abs(v) for v in step.values())
        bench_run("supply_step", corner, "post.log", step)
        for loop, bench in (("pstat", "pstat_loop"), ("we", "we_loop")):
            for cdl in ("400p", "2n", "10n"):
                for iwe in (("10n", "40n", "1u") if loop == "we" else ("40n", "1u")):
                    figures = {"pm_deg": loop_margin(loop, cdl, iwe, corner),
                               "fc_khz": loop_crossing(loop, cdl, iwe)}
                    if loop == "we":
                        figures["pstat_fc_khz"] = loop_crossing("pstat", cdl, iwe)
                        figures["loop_order"] = figures["pstat_fc_khz"] / figures["fc_khz"]
                    bench_run(bench, corner, "run.log", figures, cdl=cdl, iwe=iwe)
    rng = np.random.default_rng(1)
    for k in range(1, 31):
        bench_run("mirror_mc", "typ", "post.log",
                  {"ratio_err_40n_pct": rng.normal(0, 0.5),
                   "ratio_err_1u_pct": rng.normal(0, 0.15),
                   "vcell_err_mv": abs(rng.normal(0, 3))}, sample=k)
        bench_run("comparator_mc", "typ", "run.log",
                  {"upper_trip_mv": 23.0 + rng.normal(0, 4.8),
                   "lower_trip_mv": 30.0 + rng.normal(0, 5.0),
                   "period_1u_us": 15.6 + rng.normal(0, 0.05),
                   "period_3u_us": 5.05 + rng.normal(0, 0.02),
                   "reset_1u_ns": 72.0 + rng.normal(0, 2.0),
                   "reset_3u_ns": 76.0 + rng.normal(0, 2.0)}, sample=k)
    if model:
        for corner in CORNERS:
            bench_run("model", corner, "command.log", model_figures())

    write_values(os.path.join(root, run, "spec", "values.csv"),
                 row_values(root, ("signoff/asapulse.limits.toml", "signoff/asapulse.toml"),
                            benches, PENDING + ("" if model else MODEL_PENDING)))
    put(root, f"{run}/report.json", json.dumps({
        "verdict": "OPEN", "checks": {"spec": {"status": "open", "notes": [SCHEMATIC_NOTE]}}}))

    # the core's sign-off run
    core = os.path.join("build", "signoff", "core")
    core_benches = {"core_tb": {}}
    for corner in CORE_CORNERS:
        put(root, f"{core}/spec/core_tb/{corner}/post.log", printed(core_figures(corner)))
        core_benches["core_tb"][(corner, ())] = core_figures(corner)
    write_values(os.path.join(root, core, "spec", "values.csv"),
                 row_values(root, ("signoff/core.limits.toml", "signoff/core.toml"),
                            core_benches, ""))
    put(root, f"{core}/report.json", json.dumps({
        "verdict": "PASS", "figures": {"core.area_um2": 25877.0, "core.wiring_fF": 407.7},
        "checks": {"drc": {"status": "pass", "items": [
                       {"name": "core", "status": "pass", "text": "no violation"}]},
                   "lvs": {"status": "pass", "items": [
                       {"name": "core", "status": "pass", "text": "96 devices match"}]},
                   "spec": {"status": "pass", "notes": []}}}))

    # the drawn blocks' sign-off run and the drawn top's
    blocks_run(root)
    channel_run(root)

    # records
    for corner in CORNERS:
        record(root, f"power_blocks_{corner}", "power", [("power_blocks", [(corner, "nominal", {
            "bias_ua": 4.0, "bias_uw": 13.2, "pstat_ota_ua": 4.0, "pstat_ota_uw": 13.2,
            "we_ota_ua": 4.0, "we_ota_uw": 13.2, "core_ua": 12.0, "core_uw": 39.6,
            "level_shifter_ua": 0.004, "level_shifter_uw": 0.005, "up_shifter_ua": 0.002,
            "up_shifter_uw": 0.007, "total_uw": 79.2})])])
        noise = {"upper_trip_v": 1.524, "ktc_uv": 16.6}
        for label in ("40n", "1u"):
            noise.update({f"density_{label}_pa": 4.4, f"current_{label}_pa": 170.0,
                          f"current_{label}_pct": 0.43, f"current16_{label}_pct": 0.11,
                          f"cmp_noise_{label}_uv": 150.0,
                          f"jitter_{label}_ns": 56.0, f"jitter_{label}_pct": 0.015,
                          f"period_{label}_pct": 0.43, f"share_pstat_ota_{label}_pct": 56.0,
                          f"share_we_ota_{label}_pct": 43.0, f"share_core_{label}_pct": 0.1,
                          f"share_bias_{label}_pct": 0.1, f"share_electrode_{label}_pct": 0.1})
        record(root, f"noise_{corner}", "noise", [("noise", [(corner, "nominal", noise)])])
        record(root, f"supply_{corner}", "supply", [("supply", [(corner, "nominal", {
            "period_3v0_us": 15.667, "period_3v3_us": 15.660, "period_3v6_us": 15.654,
            "dc_pct_per_v": -0.14, "step_mv": -100.0, "step_excursion_pct": 8.9,
            "step_settle_us": 12.1, "step_tail_pct": -0.107, "step_tail_tau_us": 822.0,
            "step_end_us": 294.0})])])
        psrr = {"re_1u_100k_mv_v": 1.3, "re_40n_100k_mv_v": 1.4}
        for label, scale in (("40n", 0.1), ("1u", 1.0)):
            psrr.update({f"we_{label}_peak_na_v": 900.0 * scale,
                         f"ramp_{label}_peak_na_v": 1000.0 * scale,
                         f"ramp_{label}_peak_khz": 1000.0,
                         f"ramp_{label}_10_na_v": 0.02, f"ramp_{label}_1k_na_v": 2.0,
                         f"ramp_{label}_100k_na_v": 240.0 * scale})
        record(root, f"psrr_{corner}", "psrr", [("psrr", [(corner, "nominal", psrr)])])
        sections = []
        for loop in ("pstat", "we"):
            figures = {}
            for cdl in ("400p", "2n", "10n"):
                for iwe in (("10n", "40n", "1u") if loop == "we" else ("40n", "1u")):
                    figures[f"pm_{cdl}_{iwe}_deg"] = loop_margin(loop, cdl, iwe, corner)
                    figures[f"fc_{cdl}_{iwe}_khz"] = loop_crossing(loop, cdl, iwe)
            sections.append((f"loop_curves_{loop}", [(corner, "nominal", figures)]))
        record(root, f"loop_curves_{corner}", "loops", sections)
    fixture = []
    for corner in CORNERS:
        for cwe in ("0.0", "100p", "470p", "2.2n", "10n"):
            for rsd in ("1m", "1k"):
                pm = {"0.0": -40.0, "100p": 30.0, "470p": 50.0 if rsd == "1k" else 35.0,
                      "2.2n": 60.0, "10n": 70.0}[cwe]
                fixture.append((corner, f"cwe={cwe} iwe=1u rsd={rsd}", {"pm_deg": pm, "fc_khz": 10.0}))
    record(root, "we_fixture", "fixture", [("we_fixture", fixture)])
    for label, point, during in (
            ("overload", "iovl=2u", {"pulses_during": 18.0, "we_min_during_v": 1.947,
                                     "we_max_during_v": 1.95, "iwe_max_during_ua": 3.04}),
            ("open", "open=1.0", {"pulses_during": 0.0, "we_min_during_v": 1.95,
                                  "we_max_during_v": 2.24, "iwe_max_during_ua": 1.0}),
            ("short", "short=1.0 tstop=1.5m", {"pulses_during": 45.0, "we_min_during_v": 0.57,
                                               "we_max_during_v": 1.95,
                                               "iwe_max_during_ua": 10.0})):
        rows = []
        for corner in CORNERS:
            figures = dict(during, period_before_us=15.6, recover_us=40.0,
                           period_after_us=15.6, vcell_err_after_mv=1.0,
                           iwe_end_during_na=0.2 if label == "open" else 3000.0,
                           we_swing_end_mv=1.0)
            rows.append((corner, point, figures))
        record(root, label, label, [("electrode_fault", rows)])
    with open(os.path.join(root, "doc", "records", "psrr.csv"), "w", newline="") as out:
        w = csv.writer(out, lineterminator="\n")
        w.writerow(("corner", "iwe", "frequency_hz", "we_na_v", "ramp_na_v"))
        for corner in CORNERS:
            for label in ("40n", "1u"):
                for freq in np.logspace(1, 6, 51):
                    w.writerow((corner, label, f"{freq:.5g}", f"{freq * 1e-3:.5g}",
                                f"{freq * 1.1e-3:.5g}"))
    with open(os.path.join(root, "doc", "records", "loop_curves.csv"), "w", newline="") as out:
        w = csv.writer(out, lineterminator="\n")
        w.writerow(("corner", "loop", "cdl", "iwe", "frequency_hz", "gain_db", "phase_deg"))
        for corner in CORNERS:
            for loop, cdl, iwe in (("pstat", "400p", "40n"), ("we", "400p", "1u")):
                for freq in np.logspace(1, 8, 71):
                    w.writerow((corner, loop, cdl, iwe, f"{freq:.5g}",
                                f"{100 - 20 * np.log10(freq):.4f}", "-120.0"))
    if model:
        model_records(root)
    return root


def block_cells(root):
    """The cells of the tree's signoff/blocks.toml."""
    return read_toml(os.path.join(root, "signoff", "blocks.toml"))["library"]["cells"]


def blocks_run(root):
    """The sign-off run of signoff/blocks.toml: each block's bench at every
    corner and at the points of its rows, and DRC and LVS of each block."""
    folder = os.path.join("build", "signoff", "blocks")
    benches = {}

    def bench_run(bench, corner, figures, **point):
        name = "_".join([corner] + [f"{k}_{v}" for k, v in point.items()])
        put(root, f"{folder}/spec/{bench}/{name}/run.log", printed(figures))
        benches.setdefault(bench, {})[(corner, tuple(sorted(point.items())))] = figures

    for corner in CORNERS:
        bench_run("bias_tb", corner, {"nunit_err_pct": 2.4, "punit_err_pct": 1.7,
                                      "ibcore_err_pct": 0.7})
        for cdl in ("400p", "2n", "10n"):
            for iwe in ("40n", "1u"):
                bench_run("pstat_ota_tb", corner, {"pm_deg": 104.0, "dc_err_mv": 0.002},
                          cdl=cdl, iwe=iwe)
            for iwe in ("10n", "40n", "1u"):
                bench_run("we_ota_tb", corner, {"pm_deg": loop_margin("we", cdl, iwe, corner),
                                                "dc_err_mv": 0.02}, cdl=cdl, iwe=iwe)
        bench_run("pstat_ota_tb", corner, {"pm_deg": 104.0, "dc_err_mv": 0.002})
        bench_run("we_ota_tb", corner, {"pm_deg": 60.0, "dc_err_mv": 0.02})
        bench_run("level_shifter_tb", corner, {"delay_ns": 1.5, "static_na": 0.1})
        bench_run("level_shifter_tb", corner, {"delay_ns": 1.6, "static_na": 0.1},
                  vddl="1.08")
    write_values(os.path.join(root, folder, "spec", "values.csv"),
                 row_values(root, ("signoff/blocks.toml",), benches, ""))
    cells = block_cells(root)
    areas = {"bias": 900.0, "pstat_ota": 4100.0, "we_ota": 62000.0, "level_shifter": 120.0,
             "up_shifter": 60.0}
    figures = {}
    for cell in cells:
        figures[f"{cell}.area_um2"] = areas[cell]
        figures[f"{cell}.wiring_fF"] = areas[cell] / 50
    put(root, f"{folder}/report.json", json.dumps({
        "verdict": "PASS", "figures": figures,
        "checks": {"drc": {"status": "pass", "items": [
                       {"name": c, "status": "pass", "text": "no violation"} for c in cells]},
                   "lvs": {"status": "pass", "items": [
                       {"name": c, "status": "pass", "text": "12 devices and 9 ports match"}
                       for c in cells]},
                   "spec": {"status": "pass", "notes": []}}}))


def row_values(root, configs, benches, pending):
    """spec/values.csv rows of every row of the configurations that the
    pending list does not hold, from the figures that the benches printed;
    a row on a figure that no bench of the tree prints gets its bound."""
    held = {line.split()[0].split(":")[-1] for line in pending.splitlines() if line.strip()}
    rows = []
    for relative in configs:
        with open(os.path.join(root, relative), "rb") as f:
            specs = tomllib.load(f).get("spec", [])
        for row in specs:
            name = row["name"]
            if name in held:
                continue
            bench, figure = row["figure"].split(".")
            runs = benches.get(bench, {})
            if "samples" in row:
                got = [fig[figure] for (corner, point), fig in sorted(
                    runs.items(), key=lambda r: int(dict(r[0][1]).get("sample", 0)))
                       if "sample" in dict(point) and figure in fig]
                if got and row.get("statistic") == "3sigma":
                    mean, sigma = float(np.mean(got)), float(np.std(got, ddof=1))
                    rows += [(name, "typ, 3sigma of 30 samples", mean - 3 * sigma),
                             (name, "typ, 3sigma of 30 samples", mean + 3 * sigma)]
                    continue
                if got:
                    rows += [(name, f"typ sample {k}", v) for k, v in enumerate(got, 1)]
                    continue
            elif "at" in row:
                keys = sorted(row["at"])
                got = []
                for corner in CORNERS:
                    for combo in itertools.product(*(row["at"][k] for k in keys)):
                        fig = runs.get((corner, tuple(zip(keys, combo))), {})
                        if figure in fig:
                            where = " ".join([corner] + [f"{k}={v}" for k, v in zip(keys, combo)])
                            got.append((name, where, fig[figure]))
                if got:
                    rows += got
                    continue
            else:
                corners = row.get("corners", CORNERS)
                got = [(name, c, runs[(c, ())][figure]) for c in corners
                       if figure in runs.get((c, ()), {})]
                if got:
                    rows += got
                    continue
            rows.append((name, "typ", row.get("min", row.get("max", 0.0))))
    return rows


def write_values(path, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as out:
        w = csv.writer(out, lineterminator="\n")
        w.writerow(("row", "where", "value", "unit", "netlist"))
        for row, where, value in rows:
            w.writerow((row, where, value, "", "schematic"))


def remove_figure(root, relative, name):
    """Drop one `name = value` line from a log of the tree."""
    path = os.path.join(root, relative)
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith(f"{name} =")]
    with open(path, "w") as f:
        f.writelines(lines)


def draw_core_only(root):
    """Give the core alone a layout in the tree's signoff/asapulse.toml (one
    [[cell]] entry) and list it alone in signoff/core.toml: the project as
    it stood before the blocks were drawn."""
    path = os.path.join(root, "signoff", "asapulse.toml")
    with open(path) as f:
        text = f.read()
    default = 'layout    = "build/layout/{cell}.gds"\n'
    assert default in text
    text = text.replace(default, "", 1)
    text += '\n[[cell]]\nname   = "core"\nlayout = "build/layout/core.gds"\n'
    with open(path, "w") as f:
        f.write(text)
    path = os.path.join(root, "signoff", "core.toml")
    with open(path) as f:
        text = f.read()
    listed = 'cells     = ["core", "level_shifter"]'
    assert listed in text
    with open(path, "w") as f:
        f.write(text.replace(listed, 'cells     = ["core"]'))


def draw_every_block(root, how="cells"):
    """From the core alone, give every block of the channel (the instances
    of ca_channel_blocks) a layout in the tree's signoff/asapulse.toml: one
    [[cell]] entry each, or ("library") the [library] default."""
    draw_core_only(root)
    path = os.path.join(root, "signoff", "asapulse.toml")
    with open(path) as f:
        text = f.read()
    if how == "library":
        text = text.replace('schematic = "ip/{cell}.sp"\n',
                            'schematic = "ip/{cell}.sp"\nlayout    = "build/layout/{cell}.gds"\n', 1)
        text = text.replace('\n[[cell]]\nname   = "core"\nlayout = "build/layout/core.gds"\n', "")
    else:
        blocks = [cell for _, _, cell in
                  instances(os.path.join(root, "ip", "ca_channel.sp"), "ca_channel_blocks")]
        for cell in blocks:
            entry = f'[[cell]]\nname  = "{cell}"\n'
            if entry in text:
                text = text.replace(entry, f'{entry}layout = "build/layout/{cell}.gds"\n')
            elif cell != "core":
                text += f'\n[[cell]]\nname   = "{cell}"\nlayout = "build/layout/{cell}.gds"\n'
    with open(path, "w") as f:
        f.write(text)
