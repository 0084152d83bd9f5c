import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import flow

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 141 violations.
[INFO DRT-0199]   Number of violations = 159.
Viol/Layer        met1    via   met2   met3
Short               81      1      1      0
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 77.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

TIMING_LOG = """\
[WARNING STA-0441] set_input_delay relative to a clock defined on the same port/pin not allowed.
worst_slack slow setup 10.72246588534349
worst_slack slow hold 0.1740101445521521
worst_slack fast setup 11.577750641459126
worst_slack fast hold 0.21076796460253627
"""

MAKE_PRINT = """\
make: Entering directory '/opt/orfs/flow'
LOG_DIR: /work/build/flow/logs/sky130hd/sequencer/base
RESULTS_DIR: /work/build/flow/results/sky130hd/sequencer/base
REPORTS_DIR: /work/build/flow/reports/sky130hd/sequencer/base
OBJECTS_DIR: /work/build/flow/objects/sky130hd/sequencer/base
SDC_FILE: /work/flow/constraint.sdc
SLOW_LIB_FILES: /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB_FILES: /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib
make: Leaving directory '/opt/orfs/flow'
"""


def test_last_violation_count_is_taken():
    assert flow.route_violations(ROUTE_LOG) == 3


def test_clean_route_reads_zero():
    assert flow.route_violations(ROUTE_LOG.replace("= 3.", "= 0.")) == 0


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_garbled_violation_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.replace("= 3.", "= three."))


def test_slacks_by_corner_and_check():
    found = flow.slacks(TIMING_LOG)
    assert found[("slow", "setup")] == pytest.approx(10.7225, abs=1e-4)
    assert found[("fast", "hold")] == pytest.approx(0.2108, abs=1e-4)


def timing_log(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"worst_slack slow setup {slow_setup}\nworst_slack slow hold {slow_hold}\n"
            f"worst_slack fast setup {fast_setup}\nworst_slack fast hold {fast_hold}\n")


def test_worst_from_the_slow_corner():
    found = flow.slacks(timing_log(5.25, 0.125, 7.5, 0.375))
    assert flow.worst(found, "setup") == 5.25
    assert flow.worst(found, "hold") == 0.125


def test_worst_from_the_fast_corner():
    found = flow.slacks(timing_log(7.5, 0.375, 5.25, 0.125))
    assert flow.worst(found, "setup") == 5.25
    assert flow.worst(found, "hold") == 0.125


def test_worst_from_different_corners():
    found = flow.slacks(timing_log(5.25, 0.375, 7.5, 0.125))
    assert flow.worst(found, "setup") == 5.25
    assert flow.worst(found, "hold") == 0.125


def test_order_of_the_lines_does_not_matter():
    lines = timing_log(7.5, 0.375, 5.25, 0.125).splitlines()
    found = flow.slacks("\n".join(reversed(lines)))
    assert flow.worst(found, "setup") == 5.25
    assert flow.worst(found, "hold") == 0.125


def test_negative_slack_keeps_its_sign():
    found = flow.slacks(timing_log(5.25, 0.375, 7.5, -0.125))
    assert flow.worst(found, "hold") == -0.125


def test_missing_corner_fails():
    text = "\n".join(line for line in TIMING_LOG.splitlines() if "fast hold" not in line)
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks("")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(TIMING_LOG.replace("0.1740101445521521", "0.17x"))


def test_slack_without_a_value_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(TIMING_LOG.replace(" 0.1740101445521521", ""))


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(TIMING_LOG.replace("11.577750641459126", "1e+30"))


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(TIMING_LOG + "worst_slack slow hold 0.3\n")


def test_unknown_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(TIMING_LOG + "worst_slack typical hold 0.3\n")


def test_flow_variables_are_read():
    found = flow.flow_variables(MAKE_PRINT)
    assert found["RESULTS_DIR"] == "/work/build/flow/results/sky130hd/sequencer/base"
    assert found["SLOW_LIB_FILES"].endswith("ss_100C_1v60.lib")


def test_unset_flow_variable_fails():
    with pytest.raises(flow.FlowError):
        flow.flow_variables(MAKE_PRINT.replace("/pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib", ""))


def test_missing_flow_fails(monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/nokit")
    assert flow.main([]) != 0
    assert capsys.readouterr().out == ""


def test_missing_config_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    assert flow.main(["--config", str(tmp_path / "config.mk"), "--out", str(tmp_path / "out")]) != 0
    assert capsys.readouterr().out == ""
