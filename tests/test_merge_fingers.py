import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers

NETLIST = """* column, extracted by Magic
.subckt cell A B Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=3.0 w=0.5 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.4 ps=4.0 w=0.6 l=0.15
X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5 l=0.15
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5 l=0.3
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.15
C0 Y VSS 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def values(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words[6:]}


def test_parallel_fingers_merge_with_areas_on_their_nets():
    text, before, after = merge_fingers.merge(NETLIST)
    assert (before, after) == (5, 4)
    merged = devices(text)
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    first = values(merged["X0"])
    assert merged["X0"][1:6] == ["Y", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert first["w"] == pytest.approx(1.1)
    # X1 is drawn the other way round, so its as lies on Y with X0's ad
    assert first["ad"] == pytest.approx(0.1 + 0.4)
    assert first["as"] == pytest.approx(0.3 + 0.2)
    assert first["pd"] == pytest.approx(1.0 + 4.0)
    assert first["ps"] == pytest.approx(3.0 + 2.0)
    assert first["l"] == pytest.approx(0.15)
    assert first["nf"] == 2
    assert values(merged["X2"])["nf"] == 1
    assert "C0 Y VSS 1.5f" in text


def test_other_gate_length_or_model_stays_apart():
    merged = devices(merge_fingers.merge(NETLIST)[0])
    assert values(merged["X2"])["w"] == pytest.approx(0.5)
    assert values(merged["X3"])["l"] == pytest.approx(0.3)
    assert merged["X4"][5] == "sky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize("line", [
    "X5 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5",
    "X5 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5u l=0.15",
    "X5 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w 0.5 l=0.15",
    "X5 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.15 nf=2",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace(".ends", line + "\n.ends"))


def test_continuation_lines_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace(" w=1 l=0.15", "\n+ w=1 l=0.15"))


def test_missing_or_empty_netlist_fails(tmp_path):
    script = ROOT / "scripts" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"])
    assert missing.returncode != 0
    (tmp_path / "empty.spice").write_text("* nothing\n")
    empty = subprocess.run([sys.executable, script, tmp_path / "empty.spice", tmp_path / "out.spice"])
    assert empty.returncode != 0
