import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "snm.py"
CASES = ROOT / "tests" / "cases"
VDD = 1.8


def inverter(sweep, low, high):
    # ideal piecewise-linear inverter, full swing, linear between its input thresholds
    return np.interp(sweep, [0, low, high, VDD], [VDD, VDD, 0, 0])


def write_curves(folder, q_thresholds, qb_thresholds, points=361):
    sweep = np.linspace(0, VDD, points)
    breaks = np.array(q_thresholds + qb_thresholds)
    sweep = np.union1d(sweep, breaks)
    np.savetxt(folder / "butterfly_q.dat", np.column_stack([sweep, inverter(sweep, *q_thresholds)]))
    np.savetxt(folder / "butterfly_qb.dat", np.column_stack([sweep, inverter(sweep, *qb_thresholds)]))


def run(folder, env_only=False):
    env = dict(os.environ)
    args = [sys.executable, str(SCRIPT)]
    if env_only:
        env["SIGNOFF_DIR"] = str(folder)
    else:
        env.pop("SIGNOFF_DIR", None)
        args.append(str(folder))
    return subprocess.run(args, capture_output=True, text=True, env=env)


def snm_mv(result):
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"read_snm_mv = ([-+0-9.eE]+)\n", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


# symmetric inverters switching between 0.4 and 0.6 of VDD: both lobes hold a square of side 0.4 VDD
def test_symmetric_known_answer(tmp_path):
    write_curves(tmp_path, [0.4 * VDD, 0.6 * VDD], [0.4 * VDD, 0.6 * VDD])
    assert snm_mv(run(tmp_path)) == pytest.approx(400 * VDD, abs=1.0)


def test_folder_from_environment(tmp_path):
    write_curves(tmp_path, [0.4 * VDD, 0.6 * VDD], [0.4 * VDD, 0.6 * VDD])
    assert snm_mv(run(tmp_path, env_only=True)) == pytest.approx(400 * VDD, abs=1.0)


def lobe_side(first, second):
    # square above the diagonal, its lower left corner at (0, second high threshold)
    low, high = first
    gain = VDD / (high - low)
    if VDD - second[1] <= low:
        return VDD - second[1]
    return (gain * high - second[1]) / (1 + gain)


def test_lobe_formula_matches_symmetric_case():
    assert lobe_side([0.72, 1.08], [0.72, 1.08]) == pytest.approx(0.72)


@pytest.mark.parametrize(
    "q_thresholds, qb_thresholds",
    [
        ([0.54, 0.576], [0.882, 0.918]),
        ([0.882, 0.918], [0.54, 0.576]),
    ],
    ids=["small_lobe_above", "small_lobe_below"],
)
def test_unequal_lobes_pick_the_smaller(tmp_path, q_thresholds, qb_thresholds):
    above = lobe_side(q_thresholds, qb_thresholds)
    below = lobe_side(qb_thresholds, q_thresholds)
    assert abs(above - below) > 0.3
    write_curves(tmp_path, q_thresholds, qb_thresholds)
    assert snm_mv(run(tmp_path)) == pytest.approx(1e3 * min(above, below), abs=1.0)


def test_simulated_tt_curves():
    assert snm_mv(run(CASES / "snm_tt")) == pytest.approx(432.9, abs=0.5)


def test_missing_file(tmp_path):
    write_curves(tmp_path, [0.4 * VDD, 0.6 * VDD], [0.4 * VDD, 0.6 * VDD])
    (tmp_path / "butterfly_qb.dat").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "butterfly_qb.dat" in result.stderr


def test_empty_file(tmp_path):
    write_curves(tmp_path, [0.4 * VDD, 0.6 * VDD], [0.4 * VDD, 0.6 * VDD])
    (tmp_path / "butterfly_q.dat").write_text("")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "butterfly_q.dat" in result.stderr


@pytest.mark.parametrize("line", ["0.9 abc\n", "0.9\n", "0.9 0.5 0.1\n", "0.9 nan\n"])
def test_garbled_line(tmp_path, line):
    write_curves(tmp_path, [0.4 * VDD, 0.6 * VDD], [0.4 * VDD, 0.6 * VDD])
    path = tmp_path / "butterfly_q.dat"
    rows = path.read_text().splitlines(keepends=True)
    rows.insert(len(rows) // 2, line)
    path.write_text("".join(rows))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "butterfly_q.dat" in result.stderr


def test_no_folder():
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode != 0


# two parallel lines never meet, so there is no lobe
def test_curves_that_do_not_cross(tmp_path):
    sweep = np.linspace(0, VDD, 181)
    np.savetxt(tmp_path / "butterfly_q.dat", np.column_stack([sweep, VDD - sweep]))
    np.savetxt(tmp_path / "butterfly_qb.dat", np.column_stack([sweep, VDD + 0.3 - sweep]))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cross" in result.stderr
