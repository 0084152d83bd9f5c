import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_inputs

PARAMS = {"vdd": 1.8, "beta": 7.5e-5, "v_ov": 0.94, "alpha": 1.3, "lambda": 1e-9, "v_low": 1.15, "v_top": 1.8,
          "c_mon": 1e-12, "c_bitline": 1.4e-13, "t_fixed": 0.0, "jitter": 2e-12}


def test_threshold_sigma_known_answer():
    # frequency goes as (v_ov - dvt)^alpha with no fixed delay, so its relative slope is alpha / v_ov
    sigma = model_inputs.threshold_sigma(PARAMS, 1.0)
    assert sigma == pytest.approx(0.01 * 0.94 / 1.3, rel=1e-3)


def test_threshold_sigma_falls_with_a_fixed_delay():
    slowed = dict(PARAMS, t_fixed=5e-9)
    assert model_inputs.threshold_sigma(slowed, 1.0) > model_inputs.threshold_sigma(PARAMS, 1.0)


def test_read_params(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("# generated\nbeta 7.5e-05\nv_ov 0.94  # overdrive\n")
    assert model_inputs.read_params(path) == {"beta": 7.5e-5, "v_ov": 0.94}


@pytest.mark.parametrize("text", ["beta\n", "beta 1 2\n", "beta x\n"])
def test_garbled_params_fail(tmp_path, text):
    path = tmp_path / "tt.txt"
    path.write_text(text)
    with pytest.raises(model_inputs.InputError):
        model_inputs.read_params(path)


def test_healthy_sigma_is_the_mean(tmp_path):
    logs = []
    for index, value in enumerate((1.5, 2.5)):
        path = tmp_path / f"s{index}.log"
        path.write_text(f"ta = 1e-9\nhealthy_sigma_pct = {value}\nseparation_sigma = 5\n")
        logs.append(path)
    assert model_inputs.healthy_sigma(logs) == pytest.approx(2.0)
    assert model_inputs.healthy_sigma(list(reversed(logs))) == pytest.approx(2.0)


@pytest.mark.parametrize("text", ["separation_sigma = 5\n", "healthy_sigma_pct = x\n", "healthy_sigma_pct = 0\n",
                                  "healthy_sigma_pct = 1\nhealthy_sigma_pct = 1\n"])
def test_bad_separation_log_fails(tmp_path, text):
    path = tmp_path / "s.log"
    path.write_text(text)
    with pytest.raises(model_inputs.InputError):
        model_inputs.healthy_sigma([path])


def test_no_logs_fail():
    with pytest.raises(model_inputs.InputError):
        model_inputs.healthy_sigma([])
