import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import run_deck

EXTRACTED = """* column, extracted
.subckt column WL0 WL1 WL2 WL3 BL VDD VSS
X7 xr3_q WL3 bl VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=1.96
+ as=0.126 ps=1.44 w=0.42 l=0.5
X8 blb WL3 xr3_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X9 bl WL2 xr2_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X10 xr3_q xr3_qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.5
C1 bl VSS 6e-14
.ends
"""

SCHEMATIC = """.subckt column WL0 WL1 WL2 WL3 VDD VSS
xr3 bl blb WL3 VDD VSS bitcell
.ends column
"""

DECK = """* bench
.include $ROOT/build/cells/bitcell.spice
.include $ROOT/spice/column.spice
.ic v(xdut.xr3.q)=0 v(xdut.bl)=1.8
alter @m.xdut.xr3.xm1.msky130_fd_pr__nfet_01v8[delvto] = 0.05
alter @m.xdut.xr3.xm2.msky130_fd_pr__nfet_01v8[delvto] = 0.05
"""


def test_extracted_access_devices_are_found_by_their_nets():
    devices = run_deck.access_devices(run_deck.subcircuits(EXTRACTED)["column"])
    assert devices == {(3, 1): "x7", (3, 2): "x8", (2, 1): "x9"}


def test_extracted_deck_names_the_device_and_flat_nets():
    text = run_deck.rewrite(DECK, "xdut", run_deck.subcircuits(EXTRACTED))
    assert "@m.xdut.x7.msky130_fd_pr__nfet_01v8[delvto]" in text
    assert "@m.xdut.x8.msky130_fd_pr__nfet_01v8[delvto]" in text
    assert "v(xdut.xr3_q)=0" in text
    assert "v(xdut.bl)=1.8" in text


def test_macro_column_path_keeps_the_column_instance():
    deck = ".ic v(xdut.xc5.xr3.q)=0 v(xdut.vddp)=0\nlet a = @m.xdut.xc5.xr3.xm2.msky130_fd_pr__nfet_01v8[delvto]\n"
    text = run_deck.rewrite(deck, r"xdut\.xc\d+", run_deck.subcircuits(EXTRACTED))
    assert "v(xdut.xc5.xr3_q)=0" in text
    assert "v(xdut.vddp)=0" in text
    assert "@m.xdut.xc5.x8.msky130_fd_pr__nfet_01v8[delvto]" in text


def test_schematic_deck_is_unchanged():
    assert run_deck.rewrite(DECK, "xdut", run_deck.subcircuits(SCHEMATIC)) == DECK


def test_missing_access_device_fails():
    deck = "alter @m.xdut.xr7.xm1.msky130_fd_pr__nfet_01v8[delvto] = 0.1\n"
    with pytest.raises(run_deck.DeckError, match="word 7 side 1"):
        run_deck.rewrite(deck, "xdut", run_deck.subcircuits(EXTRACTED))


def test_netlist_without_column_fails():
    with pytest.raises(run_deck.DeckError, match="no .subckt column"):
        run_deck.rewrite(DECK, "xdut", run_deck.subcircuits(".subckt other a b\n.ends\n"))


def test_garbled_subckt_line_fails():
    with pytest.raises(run_deck.DeckError, match="unparsed"):
        run_deck.subcircuits(".subckt\n")


def test_assemble_drops_the_decks_own_column(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    text = run_deck.assemble(DECK, "header.spice", str(netlist), "xdut")
    lines = text.splitlines()
    assert lines[:3] == ["* bench", ".include header.spice", f".include {netlist}"]
    assert not any(line.endswith("spice/column.spice") for line in lines)
    assert any(line.endswith("build/cells/bitcell.spice") for line in lines)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert run_deck.main(["benches/sensitivity.sp"]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_expected_failed_measure_is_not_an_error():
    log = "x = 1\nError: measure  tq3  when(WHEN) : out of interval\nError: measure  tb  when(WHEN) : out of interval\n"
    assert run_deck.errors(log, {"tq3"}) == ["Error: measure  tb  when(WHEN) : out of interval"]
    assert len(run_deck.errors(log)) == 2


def test_other_errors_are_kept():
    log = "Error on line 89 or its substitute:\n Error: .ic syntax error.\nperiod_ns = 12.8\n"
    assert len(run_deck.errors(log, {"tq3"})) == 2


def test_figures_are_the_name_value_lines():
    log = "period_ns = 12.8286\nta                  =  4.342921e-08\nNo. of Data Rows : 59\ndrop_pct = 6.04593\n"
    assert run_deck.figures(log) == ["period_ns = 12.8286", "ta                  =  4.342921e-08", "drop_pct = 6.04593"]
