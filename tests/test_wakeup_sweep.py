import importlib.util
import pathlib
import tomllib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "wakeup_sweep.py"
SPEC = importlib.util.spec_from_file_location("wakeup_sweep", SCRIPT)
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

OUTPUT = """\
wakeup ss_cold: ten=2.05e-09, firstsae=3.9e-08, tq0=3.97e-08, wrong_bits=0, wakeup_ns=37.7
row wakeup, met on the schematic: 37.7 ns (at most 50) at ss_cold
Not a sign-off. Schematic of bitcell; runs in build/sweep/phase0/signoff/spec
"""


def test_parse_known_output():
    wakeup, wrong, verdict = sweep.parse(OUTPUT)
    assert wakeup == pytest.approx(37.7)
    assert wrong == 0
    assert verdict == ("met on the schematic", "37.7 ns (at most 50) at ss_cold")


@pytest.mark.parametrize("text", [
    OUTPUT.replace("wakeup_ns=37.7", "wakeup_ns=3.7.7"),
    OUTPUT.replace(", wakeup_ns=37.7", ""),
    OUTPUT.replace("wrong_bits=0, ", ""),
    "\n".join(OUTPUT.splitlines()[::2]),
    "",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(sweep.SweepError):
        sweep.parse(text)


def test_figures_cut_from_the_summary_come_from_the_run_log():
    text = OUTPUT.replace(", wrong_bits=0, wakeup_ns=37.7", " and 2 more") + "wrong_bits = 0\nwakeup_ns = 39.1\n"
    assert sweep.parse(text)[:2] == (pytest.approx(39.1), 0)


def test_edges_cover_one_period_from_the_default():
    edges = sweep.edges(8)
    assert edges[0] == pytest.approx(16.8)
    assert edges[1] - edges[0] == pytest.approx(2.5)
    assert edges[-1] == pytest.approx(16.8 + 17.5)


@pytest.mark.parametrize("times", [[37.7, 41.2, 38.0], [41.2, 37.7, 38.0], [38.0, 37.7, 41.2]])
def test_worst_is_the_slowest_in_any_order(times):
    results = [{"phase": index, "wakeup_ns": time} for index, time in enumerate(times)]
    assert sweep.worst(results)["wakeup_ns"] == 41.2


def configuration(monkeypatch, tmp_path, bench):
    committed = tmp_path / "colwear.toml"
    committed.write_text('include = "signoff/colwear.limits.toml"\n[library]\ncells = ["inv"]\n'
                         'schematic = "build/cells/{cell}.spice"\n[[cell]]\nname = "column"\n'
                         'layout = "build/layout/column.gds"\n[[bench]]\nname = "read"\ndeck = "benches/read.sp"\n'
                         + bench)
    monkeypatch.setattr(sweep, "CONFIG", committed)
    return tomllib.loads(sweep.config_text("build/sweep/phase3/wakeup.sp"))


def test_configuration_swaps_the_deck(monkeypatch, tmp_path):
    config = configuration(monkeypatch, tmp_path, '[[bench]]\nname = "wakeup"\ndeck = "benches/wakeup.sp"\n'
                                                  'may_fail = ["tq0"]\n')
    assert config["include"] == "signoff/colwear.limits.toml"
    assert config["library"] == {"cells": ["inv"], "schematic": "build/cells/{cell}.spice"}
    assert config["cell"] == [{"name": "column", "layout": "build/layout/column.gds"}]
    assert config["bench"] == [{"name": "wakeup", "deck": "build/sweep/phase3/wakeup.sp", "may_fail": ["tq0"]}]


def test_configuration_swaps_the_deck_inside_a_command(monkeypatch, tmp_path):
    config = configuration(monkeypatch, tmp_path, '[[bench]]\nname = "wakeup"\ncell = "column"\n'
                                                  'command = "python3 run.py benches/wakeup.sp --macro"\n')
    assert config["bench"] == [{"name": "wakeup", "cell": "column",
                                "command": "python3 run.py build/sweep/phase3/wakeup.sp --macro"}]


def test_configuration_without_the_committed_deck_fails(monkeypatch, tmp_path):
    with pytest.raises(sweep.SweepError):
        configuration(monkeypatch, tmp_path, '[[bench]]\nname = "wakeup"\ncommand = "python3 run.py"\n')


def test_live_configuration_reads():
    config = tomllib.loads(sweep.config_text("build/sweep/phase0/wakeup.sp"))
    assert len(config["bench"]) == 1
