import math
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402

SCRIPT = pathlib.Path(model_bench.__file__)


def test_figures_known_answer():
    log = "chatter\nfalling_threshold_v = 1.152\n  sensor_gain = 896.8 \nother = 3\n"
    found = model_bench.figures(log, ["falling_threshold_v", "sensor_gain"])
    assert found == {"falling_threshold_v": 1.152, "sensor_gain": 896.8}


@pytest.mark.parametrize("log", [
    "sensor_gain = 2\n",
    "falling_threshold_v = 1.1\nfalling_threshold_v = 1.2\nsensor_gain = 2\n",
    "falling_threshold_v = 1.1x\nsensor_gain = 2\n",
    "falling_threshold_v = nan\nsensor_gain = 2\n",
])
def test_figures_missing_doubled_or_garbled_fail(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(log, ["falling_threshold_v", "sensor_gain"])


def test_table_sorted_and_interpolated(tmp_path):
    path = tmp_path / "read_current_0"
    path.write_text(" 1.8 7.0e-05\n 1.6 6.8e-05\n 1.4 6.6e-05\n")
    rows = model_bench.read_table(path)
    assert rows[0][0] == 1.4
    assert model_bench.interpolate(rows, 1.5) == pytest.approx(6.7e-05)
    with pytest.raises(model_bench.BenchError):
        model_bench.interpolate(rows, 1.9)


@pytest.mark.parametrize("text", ["1.8 7e-05\n1.6\n1.4 6.6e-05\n", "1.8 7e-05\n1.6 x\n1.4 6.6e-05\n", "1.8 7e-05\n"])
def test_table_garbled_or_short_fails(tmp_path, text):
    path = tmp_path / "read_current_0"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.read_table(tmp_path / "read_current_0")


def test_fit_shift_recovers_power_law():
    beta, v_ov, alpha = 7.5e-05, 0.94, 1.31
    currents = {shift: beta * (v_ov - shift / 1000) ** alpha for shift in model_bench.FIT_SHIFTS_MV}
    fitted = model_bench.fit_shift(currents)
    assert fitted == pytest.approx((beta, v_ov, alpha), rel=1e-6)


def test_fit_shift_needs_falling_current():
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_shift({0: 6e-05, 100: 7e-05, 150: 8e-05})


def test_fit_lambda_known_line():
    v_low, slope_per_volt = 1.15, 0.06
    rows = [(v / 100, 7e-05 * (1 + slope_per_volt * (v / 100 - v_low))) for v in range(100, 182, 2)]
    assert model_bench.fit_lambda(rows, v_low, 1.8) == pytest.approx(slope_per_volt, rel=1e-6)


def test_period_known_answer():
    params = {"beta": 7.5e-05, "v_ov": 0.94, "alpha": 1.3, "lambda": 0.06, "v_low": 1.15, "v_top": 1.80,
              "c_mon": 1.0e-12, "c_bitline": 0.14e-12, "t_fixed": 2.45e-09}
    current = 7.5e-05 * 0.94 ** 1.3
    discharge = 1.14e-12 * math.log(1 + 0.06 * 0.65) / (0.06 * current)
    assert model_bench.period(params, 0) == pytest.approx(2.45e-09 + discharge, rel=1e-9)
    assert model_bench.period(params, 0.05) > model_bench.period(params, 0)
    bare = 0.14e-12 * math.log(1 + 0.06 * 0.65) / (0.06 * current)
    assert model_bench.period(params, 0, mcap=False) == pytest.approx(2.45e-09 + bare, rel=1e-9)


def test_capacitance_known_answer_and_swapped_levels():
    assert model_bench.constant_current_capacitance(70e-06, 10e-09, 1.8, 1.15) == pytest.approx(1.0769e-12, rel=1e-4)
    with pytest.raises(model_bench.BenchError):
        model_bench.constant_current_capacitance(70e-06, 10e-09, 1.15, 1.8)


def test_jitter_known_answer():
    assert model_bench.jitter(0.08, 900.0, 6e07) == pytest.approx(math.sqrt(2) * 0.08 / 900 / 6e07)
    with pytest.raises(model_bench.BenchError):
        model_bench.jitter(0.08, 0.5, 6e07)


def test_error_is_positive_either_way():
    assert model_bench.error_pct(13.0, 12.5) == pytest.approx(4.0)
    assert model_bench.error_pct(12.5, 13.0) == pytest.approx(100 * (1 - 12.5 / 13.0))
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(0, 13.0)


def test_written_params_read_back(tmp_path):
    names = ("vdd", "beta", "v_ov", "alpha", "lambda", "v_low", "v_top", "c_mon", "c_bitline", "t_fixed",
             "jitter", "t_ready", "t_access")
    params = {name: index + 0.5 for index, name in enumerate(names)}
    model_bench.write_params(tmp_path / "params.txt", params)
    lines = (tmp_path / "params.txt").read_text().split("\n")
    assert [line.split()[0] for line in lines if line] == list(names)
    assert float(lines[2].split()[1]) == 2.5


def test_without_signoff_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=tmp_path,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "is not set" in result.stderr
