import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic

BENCH_OUTPUT = """- V e r i l a t i o n   R e p o r t
window word 3 column 7 half 0 count 412
failures = 0
- logic_tb.sv:120: Verilog $finish
"""


def test_known_answers():
    assert logic.summary(BENCH_OUTPUT, "failures") == 0
    assert logic.summary("failures = 12\n", "failures") == 12
    assert logic.summary("  unknown_outputs=3  \n", "unknown_outputs") == 3


def test_other_names_are_not_taken():
    text = "failures = 2\nunknown_outputs = 5\n"
    assert logic.summary(text, "failures") == 2
    assert logic.summary(text, "unknown_outputs") == 5


def test_missing_line_fails():
    with pytest.raises(logic.BenchError):
        logic.summary("window word 3 column 7 half 0 count 412\n", "failures")


def test_doubled_line_fails():
    with pytest.raises(logic.BenchError):
        logic.summary("failures = 0\nfailures = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 1.5", "failures: 0"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.summary(f"{line}\n", "failures")


def test_crash_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"], tmp_path, "crash.log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["no_such_simulator"], tmp_path, "missing.log")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.reset_bench(tmp_path, tmp_path / "sequencer.sv")


def test_reset_bench_counts_unreset_bits(tmp_path):
    assert logic.reset_bench(tmp_path) == 0

    # WEAK left out of the reset leaves its 16 bits unknown
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    lines = [line for line in text.splitlines() if not line.strip().startswith("WEAK       <= '0;")]
    assert len(lines) == len(text.splitlines()) - 1
    broken = tmp_path / "sequencer.sv"
    broken.write_text("\n".join(lines) + "\n")
    assert logic.reset_bench(tmp_path, broken) == 16


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "sequencer.sv"
    broken.write_text((ROOT / "rtl" / "sequencer.sv").read_text().replace("endmodule", ""))
    with pytest.raises(logic.BenchError):
        logic.reset_bench(tmp_path, broken)
