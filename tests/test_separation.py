import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "separation.py"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def log(periods, shifted=7):
    lines = ["some ngspice chatter", f"shifted_word = {shifted}"]
    lines += [f"cell_period_ns {word} = {period}" for word, period in enumerate(periods)]
    return "\n".join(lines) + "\n"


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.strip().splitlines()]
    assert [name for name, _ in pairs] == ["healthy_sigma_pct", "shifted_drop_pct", "separation_sigma"]
    return {name: float(value) for name, value in pairs}


def figure(result):
    return figures(result)["separation_sigma"]


def healthy_periods():
    # frequencies 1.00 +- 0.01 GHz in a symmetric pattern with a known sample sigma
    offsets = [-0.01, 0.01] * 7 + [0.0]
    return [1.0 / (1.0 + offset) for offset in offsets]


def test_known_answer(tmp_path):
    healthy = healthy_periods()
    periods = healthy[:7] + [1.0 / 0.9] + healthy[7:]
    (tmp_path / "run.log").write_text(log(periods))
    sigma = (14 * 0.01 ** 2 / 14) ** 0.5
    assert figure(run(tmp_path)) == pytest.approx(0.1 / sigma, rel=1e-3)


def test_spread_and_drop_in_percent(tmp_path):
    healthy = healthy_periods()
    periods = healthy[:7] + [1.0 / 0.9] + healthy[7:]
    (tmp_path / "run.log").write_text(log(periods))
    found = figures(run(tmp_path))
    assert found["healthy_sigma_pct"] == pytest.approx(1.0, rel=1e-3)
    assert found["shifted_drop_pct"] == pytest.approx(10.0, rel=1e-3)


def test_faster_shifted_cell_is_negative(tmp_path):
    healthy = healthy_periods()
    periods = healthy[:7] + [1.0 / 1.1] + healthy[7:]
    (tmp_path / "run.log").write_text(log(periods))
    assert figure(run(tmp_path)) < -5


def test_shifted_word_is_the_one_named(tmp_path):
    healthy = healthy_periods()
    periods = [1.0 / 0.9] + healthy
    (tmp_path / "run.log").write_text(log(periods, shifted=0))
    first = figure(run(tmp_path))
    (tmp_path / "run.log").write_text(log(periods, shifted=7))
    assert first > 5
    assert figure(run(tmp_path)) < 1


def test_missing_log_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_missing_word_fails(tmp_path):
    (tmp_path / "run.log").write_text(log(healthy_periods()))
    assert run(tmp_path).returncode != 0


def test_garbled_period_fails(tmp_path):
    periods = healthy_periods() + [1.0]
    text = log(periods).replace("cell_period_ns 3 = ", "cell_period_ns 3 = x")
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode != 0


def test_failed_measure_fails(tmp_path):
    periods = healthy_periods() + [1.0]
    text = log(periods).replace(f"cell_period_ns 4 = {periods[4]}", "cell_period_ns 4 = ")
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode != 0
