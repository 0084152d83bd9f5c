import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "separation.py"
BL_SHIFTED = 3
BLB_SHIFTED = 12


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def log(frequencies, bl_shifted=BL_SHIFTED, blb_shifted=BLB_SHIFTED):
    lines = ["some ngspice chatter", f"shifted_word_bl = {bl_shifted}", f"shifted_word_blb = {blb_shifted}"]
    for word, frequency in enumerate(frequencies):
        side = "bl" if word < 8 else "blb"
        lines.append(f"cell_period_ns {word} {side} = {1.0 / frequency!r}")
    return "\n".join(lines) + "\n"


def column(bl_weak, blb_weak, blb_offset=0.0):
    """Frequencies in GHz: seven healthy cells a side at 1.00 +- 0.01 GHz, sample sigma 0.01 sqrt(12/13)."""
    healthy = [-0.01, 0.01, -0.01, 0.01, -0.01, 0.01, 0.0]
    bl = [1.0 + offset for offset in healthy]
    blb = [1.0 + blb_offset + offset for offset in healthy]
    bl.insert(BL_SHIFTED, bl_weak)
    blb.insert(BLB_SHIFTED - 8, blb_weak)
    return bl + blb


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.strip().splitlines()]
    return {name: float(value) for name, value in pairs}


SIGMA = 0.01 * (12 / 13) ** 0.5


def test_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(log(column(0.9, 0.92)))
    found = figures(run(tmp_path))
    assert found["separation_bl_sigma"] == pytest.approx(0.1 / SIGMA, rel=1e-3)
    assert found["separation_blb_sigma"] == pytest.approx(0.08 / SIGMA, rel=1e-3)
    assert found["separation_sigma"] == pytest.approx(0.08 / SIGMA, rel=1e-3)
    assert found["healthy_sigma_pct"] == pytest.approx(100 * SIGMA, rel=1e-3)
    assert found["shifted_drop_pct"] == pytest.approx(8.0, rel=1e-3)
    assert found["side_offset_pct"] == pytest.approx(0.0, abs=1e-6)


def test_worse_side_in_both_orders(tmp_path):
    (tmp_path / "run.log").write_text(log(column(0.92, 0.9)))
    found = figures(run(tmp_path))
    assert found["separation_bl_sigma"] == pytest.approx(0.08 / SIGMA, rel=1e-3)
    assert found["separation_blb_sigma"] == pytest.approx(0.1 / SIGMA, rel=1e-3)
    assert found["separation_sigma"] == pytest.approx(0.08 / SIGMA, rel=1e-3)
    assert found["shifted_drop_pct"] == pytest.approx(8.0, rel=1e-3)


def test_side_offset_widens_sigma(tmp_path):
    (tmp_path / "run.log").write_text(log(column(0.9, 0.92, blb_offset=0.02)))
    found = figures(run(tmp_path))
    assert found["side_offset_pct"] == pytest.approx(100 * 0.02 / 1.01, rel=1e-3)
    assert found["healthy_sigma_pct"] > 1.1
    assert found["separation_sigma"] < 0.08 / SIGMA


def test_faster_shifted_cell_is_negative(tmp_path):
    (tmp_path / "run.log").write_text(log(column(0.9, 1.1)))
    assert figures(run(tmp_path))["separation_sigma"] < -5


def test_shifted_words_are_the_ones_named(tmp_path):
    frequencies = column(1.0, 1.0)
    frequencies[5] = 0.9
    frequencies[10] = 0.9
    (tmp_path / "run.log").write_text(log(frequencies, bl_shifted=5, blb_shifted=10))
    assert figures(run(tmp_path))["separation_sigma"] > 5
    (tmp_path / "run.log").write_text(log(frequencies))
    assert figures(run(tmp_path))["separation_sigma"] < 1


def test_missing_log_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_missing_word_fails(tmp_path):
    text = log(column(0.9, 0.92))
    text = "\n".join(line for line in text.splitlines() if not line.startswith("cell_period_ns 9 "))
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode != 0


def test_missing_shifted_side_fails(tmp_path):
    text = log(column(0.9, 0.92)).replace(f"shifted_word_blb = {BLB_SHIFTED}\n", "")
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode != 0


def test_shifted_word_on_the_wrong_side_fails(tmp_path):
    (tmp_path / "run.log").write_text(log(column(0.9, 0.92), blb_shifted=BL_SHIFTED))
    assert run(tmp_path).returncode != 0


def test_period_without_side_fails(tmp_path):
    text = log(column(0.9, 0.92)).replace("cell_period_ns 2 bl = ", "cell_period_ns 2 = ")
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode != 0


def test_garbled_period_fails(tmp_path):
    text = log(column(0.9, 0.92)).replace("cell_period_ns 3 bl = ", "cell_period_ns 3 bl = x")
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode != 0


def test_failed_measure_fails(tmp_path):
    text = log(column(0.9, 0.92))
    text = "\n".join(line if not line.startswith("cell_period_ns 4 ") else "cell_period_ns 4 bl = -1"
                     for line in text.splitlines())
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode != 0
