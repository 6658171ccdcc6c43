# ==============================================================================
# test_datasheet_views.py  views from the configuration and the decks alone
# ==============================================================================
import os

import pytest

from asapulse.datasheet_views import (OTAS, Views, ViewError, bench_blocks, deck_blocks,
                                      drawn, label, layouts, load_config, parasitics,
                                      run_config)
from datasheet_tree import put

CHANNEL = ["bias", "pstat_ota", "we_ota", "core", "level_shifter"]




@pytest.fixture
def project(tmp_path):
    """A small project: a top that includes five blocks, the core with
    subcells of its own, and decks of the kinds the benches use."""
    root = str(tmp_path)
    put(root, "ip/ca_channel.sp", "".join(f".include {b}.sp\n" for b in CHANNEL))
    put(root, "ip/core.sp", ".include mirror.sp\n.include comparator.sp\n")
    for leaf in ("bias", "pstat_ota", "we_ota", "level_shifter", "mirror", "comparator"):
        put(root, f"ip/{leaf}.sp", f".subckt {leaf} A\n.ends\n")
    put(root, "benches/channel.sp", ".include $ROOT/ip/ca_channel.sp\n"
                                    ".include $ROOT/benches/electrode.sp\n")
    put(root, "benches/electrode.sp", "* electrode\n")
    put(root, "benches/core_tb.sp", ".INCLUDE $ROOT/ip/core.sp\n"
                                    ".include $ROOT/ip/level_shifter.sp\n")
    put(root, "signoff/x.limits.toml", 'kind = "analog"\n')
    put(root, "signoff/x.toml", """include = "signoff/x.limits.toml"
[library]
cells = ["bias", "pstat_ota", "we_ota", "core", "level_shifter"]
schematic = "ip/{cell}.sp"
[[cell]]
name = "core"
layout = "build/layout/core.gds"
[[cell]]
name = "we_ota"
bench = "we_loop"
[[bench]]
name = "channel"
deck = "benches/channel.sp"
[[bench]]
name = "core_tb"
deck = "benches/core_tb.sp"
[[bench]]
name = "model"
command = "python3 -m x"
cell = ["bias", "core"]
[[bench]]
name = "counter_tb"
command = "sh tb/x.sh"
""")
    put(root, "records/r.toml", 'include = "signoff/x.toml"\n'
                                '[[bench]]\nname = "noise"\ndeck = "benches/channel.sp"\n')
    return root


def test_includes_add_up(project):
    config = load_config(project, "records/r.toml")
    assert [b["name"] for b in config["bench"]] == ["noise", "channel", "core_tb", "model",
                                                     "counter_tb"]
    assert config["kind"] == "analog"
    with pytest.raises(ViewError):
        load_config(project, "records/none.toml")


def test_drawn_cells_from_cell_entries_and_library_default():
    config = {"library": {"cells": ["a", "b", "c"]},
              "cell": [{"name": "a", "layout": "a.gds"}, {"name": "b", "bench": "x"}]}
    assert drawn(config) == {"a"}
    config["library"]["layout"] = "build/{cell}.gds"
    config["cell"].append({"name": "c", "layout": ""})      # "" takes the default away
    assert layouts(config) == {"a": "a.gds", "b": "build/b.gds", "c": ""}
    assert drawn(config) == {"a", "b"}
    assert parasitics(config, "a") == "capacitance only"
    config["cell"].append({"name": "a", "parasitics": "rc"})
    assert parasitics(config, "a") == "resistance and capacitance"


def test_blocks_of_a_deck_stop_at_the_configuration_cells(project):
    assert deck_blocks(project, "benches/channel.sp", set(CHANNEL)) == CHANNEL
    # a configuration that lists the core alone: the level shifter is a leaf
    assert deck_blocks(project, "benches/core_tb.sp", {"core"}) == ["core", "level_shifter"]
    # one that does not list the core: its subcells are what is simulated
    assert deck_blocks(project, "benches/core_tb.sp", set()) == ["mirror", "comparator",
                                                                  "level_shifter"]
    # the top listed as a cell stops there
    assert deck_blocks(project, "benches/channel.sp", {"ca_channel"}) == ["ca_channel"]
    with pytest.raises(ViewError):
        deck_blocks(project, "benches/none.sp", set())


def test_blocks_of_a_bench(project):
    config = load_config(project, "signoff/x.toml")
    assert bench_blocks(project, config, "model") == ["bias", "core"]
    assert bench_blocks(project, config, "counter_tb") is None
    with pytest.raises(ViewError):
        bench_blocks(project, config, "nothing")


def test_labels():
    assert label(CHANNEL, {"core"}) == "extracted core, other blocks on the schematic"
    assert label(CHANNEL, {"core"}, OTAS) == \
        "extracted core, OTAs and other blocks on the schematic"
    assert label(CHANNEL, set(CHANNEL), OTAS) == "extracted"
    assert label(CHANNEL, set()) == "schematic"
    assert label(CHANNEL, {"core", "pstat_ota", "we_ota"}, OTAS) == \
        "extracted pstat_ota, we_ota, core, other blocks on the schematic"
    assert label(["core", "pstat_ota", "we_ota"], {"core"}, OTAS) == \
        "extracted core, OTAs on the schematic"
    assert label(CHANNEL, {"core", "we_ota"}, OTAS) == \
        "extracted we_ota, core, pstat_ota and other blocks on the schematic"


def test_views_of_benches_and_records(project):
    v = Views(project)
    assert v.bench("signoff/x.toml", "channel") == \
        "extracted core, other blocks on the schematic"
    assert v.bench("records/r.toml", "noise", OTAS) == \
        "extracted core, OTAs and other blocks on the schematic"
    assert v.off("signoff/x.toml", "core_tb") == ["level_shifter"]
    assert v.bench("signoff/x.toml", "counter_tb") is None
    put(project, "signoff/x.toml", open(os.path.join(project, "signoff/x.toml")).read()
        .replace('schematic = "ip/{cell}.sp"', 'schematic = "ip/{cell}.sp"\n'
                 'layout = "build/layout/{cell}.gds"'))
    assert Views(project).bench("records/r.toml", "noise", OTAS) == "extracted"


def test_configuration_of_a_record_run():
    assert run_config("signoff sim records/records.toml noise --corner typ") == \
        "records/records.toml"
    assert run_config("signoff sim records/model.toml a; signoff sim records/model.toml b") \
        == "records/model.toml"
    for run in ("python3 x", "signoff sim a.toml x; signoff sim b.toml y"):
        with pytest.raises(ViewError):
            run_config(run)


def test_drawn_top_and_drawn_leaves(project):
    """A configuration that gives the top cell a layout runs the channel
    from the top's own extraction; one that gives every leaf a layout runs
    the leaves' extractions with estimated wires between them."""
    put(project, "signoff/top.toml", """[library]
cells = ["ca_channel"]
layout = "build/layout/{cell}.gds"
[[bench]]
name = "channel_top"
deck = "benches/channel.sp"
""")
    v = Views(project)
    assert v.blocks("signoff/top.toml", "channel_top") == ["ca_channel"]
    assert v.bench("signoff/top.toml", "channel_top") == "extracted top"
    put(project, "signoff/x.toml", open(os.path.join(project, "signoff/x.toml")).read()
        .replace('schematic = "ip/{cell}.sp"', 'schematic = "ip/{cell}.sp"\n'
                 'layout = "build/layout/{cell}.gds"'))
    v = Views(project)
    assert v.blocks("signoff/x.toml", "channel") == CHANNEL
    assert v.bench("signoff/x.toml", "channel") == "extracted"
    # the top listed without a layout is on its schematic
    put(project, "signoff/top.toml", open(os.path.join(project, "signoff/top.toml")).read()
        .replace('layout = "build/layout/{cell}.gds"\n', ""))
    assert Views(project).bench("signoff/top.toml", "channel_top") == "schematic"
