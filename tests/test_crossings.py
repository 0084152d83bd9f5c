import importlib.util
import pathlib

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
SPEC = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

FF_COLD = [crossing for crossing in crossings.CROSSINGS if crossing[0] == "ff_cold_hv"][0]
SENSITIVITY = [bench for bench in crossings.BENCHES if bench[0] == "sensitivity"][0]


def result(text, job=(FF_COLD,) + SENSITIVITY, problems=()):
    figures, rows = crossings.parse(text, job[1])
    return {"job": job, "figures": figures, "rows": rows, "problems": list(problems), "cpu": 12.0}


def output(period, drop, status="met on the schematic"):
    return (f"sensitivity ff_cold_hv vdd=1.98: vth_shift_mv=50, ta=1.5e-08..1.6e-08, period_ns={period}, "
            f"drop_pct={drop}\n"
            f"row monitor_sensitivity, {status}: {drop} % (at least 3) at ff_cold_hv vdd=1.98\n"
            "Not a sign-off. Schematic of bitcell; runs in build/crossings/sensitivity/ff_cold_hv/spec\n")


def test_figures_and_verdict_are_read():
    line, held = crossings.verdicts(result(output(5.9028, 5.3734)))
    assert held
    assert line[2] == "period_ns=5.9028, drop_pct=5.3734"
    assert "monitor_sensitivity holds: 5.3734 % (at least 3)" in line[3]
    assert "period floor 4 ns holds" in line[3]


def test_a_row_not_met_fails():
    line, held = crossings.verdicts(result(output(5.9, 2.1, status="not met on the schematic")))
    assert not held
    assert "monitor_sensitivity FAILS" in line[3]


def test_period_under_the_floor_fails():
    line, held = crossings.verdicts(result(output(3.9, 5.3)))
    assert not held
    assert "period floor 4 ns FAILS" in line[3]


def test_a_run_with_problems_fails():
    _, held = crossings.verdicts(result(output(5.9, 5.3), problems=["signoff sim exit 1"]))
    assert not held


def test_mismatch_figures_keep_their_range():
    figures, _ = crossings.parse("snm sf_hot_hv vdd=1.98 mismatch: read_snm_mv=368.73..389.07(sigma 4.95)\n", "snm")
    assert figures == {"read_snm_mv": "368.73..389.07(sigma 4.95)"}
    assert crossings.number(figures["read_snm_mv"]) == 368.73
