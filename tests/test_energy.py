import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import energy
import gen_benches

NAMES = ["time", "i(vvdd)", "v(vdd)", "v(xdut.vddp)", "i_precharge_0", "i_loads_1"]
PAIRS = {"precharge": [("i_precharge_0", "v(xdut.vddp)")], "loads": [("i_loads_1", "v(vdd)")]}
SUPPLY = ("i(vvdd)", "v(vdd)")
VDDP = 1.7
VDD = 1.8
WRITE_PEAK = 100e-6
READ_PEAK = 30e-6
STEADY = 10e-6


@pytest.fixture(scope="module")
def spans():
    return energy.cycles("\n".join(gen_benches.power_bench([])) + "\n")


# CLK edges of the power bench's window, in ns, and the peak current after each
EDGES = {170.0: WRITE_PEAK, 190.0: READ_PEAK, 210.0: WRITE_PEAK, 230.0: READ_PEAK}


def pulse(time):
    """A triangle of 1 ns at half height, 1 ns after each edge of the window."""
    for edge, peak in EDGES.items():
        offset = time - (edge + 1.0)
        if 0 <= offset <= 2:
            return peak * (1 - abs(offset - 1))
    return 0.0


def record_text():
    lines = [" ".join(NAMES)]
    for step in range(521):
        time = step * 0.5
        precharge = pulse(time)
        # the source carries both blocks, each at its own supply
        total = -(precharge * VDDP / VDD + STEADY)
        lines.append(" ".join(f"{value:.10e}" for value in (time * 1e-9, total, VDD, VDDP, precharge, STEADY)))
    return "\n".join(lines) + "\n"


def test_power_bench_alternates_writes_and_reads(spans):
    assert spans == [(170.0, 190.0, "write"), (190.0, 210.0, "read"), (210.0, 230.0, "write"), (230.0, 250.0, "read")]


def test_known_charge_gives_known_energy(tmp_path, spans):
    path = tmp_path / "currents.txt"
    path.write_text(record_text())
    rows = energy.summary(energy.energies(energy.read_record(path), PAIRS, SUPPLY, spans), spans)
    table = {block: (write, read, mean) for block, write, read, mean in rows}

    # a triangle of peak I and 1 ns at half height carries I times 1 ns
    write, read = WRITE_PEAK * 1e-9 * VDDP * 1e12, READ_PEAK * 1e-9 * VDDP * 1e12
    steady = STEADY * gen_benches.PERIOD * 1e-9 * VDD * 1e12
    assert table["precharge"] == pytest.approx((write, read, (write + read) / 2), rel=1e-3)
    assert table["loads"] == pytest.approx((steady, steady, steady), rel=1e-3)
    assert table["sum of blocks"] == pytest.approx((write + steady, read + steady, (write + read) / 2 + steady), rel=1e-3)
    assert table["total from VDD"] == pytest.approx(table["sum of blocks"], rel=1e-3)
    assert [row[0] for row in rows[:2]] == ["loads", "precharge"]


def test_missing_record_fails(tmp_path, spans):
    with pytest.raises(energy.EnergyError):
        energy.read_record(tmp_path / "currents.txt")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("e-04", "e-0x", 1),
    lambda text: text.replace("\n", " 0\n", 3),
    lambda text: text.replace("time ", "", 1),
    lambda text: "",
    lambda text: "\n".join(text.splitlines()[:400]),
    lambda text: text.replace(" i_loads_1", " i_load_1"),
])
def test_garbled_record_fails(tmp_path, spans, damage):
    path = tmp_path / "currents.txt"
    path.write_text(damage(record_text()))
    with pytest.raises(energy.EnergyError):
        energy.energies(energy.read_record(path), PAIRS, SUPPLY, spans)


def test_supply_pins_split_and_tied_inputs_kept():
    ports = {"inv": ["A", "Y", "VDD", "VSS"], "dffr": ["D", "CK", "CKB", "RB", "Q", "QB", "VDD", "VSS"]}
    lines, sources, children = energy.split("column", ["xpre CLK clkb VDDP VSS inv",
                                                       "xaq0 am0 ck ckb VDDP AQ0 aqb0 VDDP VSS dffr"], ports, set())
    assert lines == ["xpre CLK clkb vddp_precharge VSS inv", "xaq0 am0 ck ckb VDDP AQ0 aqb0 vddp_xaq0 VSS dffr",
                     "vsup_precharge_vddp vddp vddp_precharge 0", "vsup_xaq0_vddp vddp vddp_xaq0 0"]
    assert sources == [("vsup_precharge_vddp", "precharge", "vddp", "vddp_precharge", False),
                       ("vsup_xaq0_vddp", "xaq0", "vddp", "vddp_xaq0", False)]
    assert children == []


def test_shared_block_nodes_are_global_and_fed_by_the_caller():
    ports = {"inv": ["A", "Y", "VDD", "VSS"]}
    lines, sources, _ = energy.split("column", ["xpre CLK clkb VDDP VSS inv"], ports, set(), shared=True)
    assert lines == ["xpre CLK clkb column_vddp_precharge VSS inv"]
    assert sources == [("vsup_precharge_vddp", "precharge", "vddp", "column_vddp_precharge", True)]
    assert energy.probes("", "", {}, {"": ([], sources, [])}) == [
        ("precharge", "i(vsup_precharge_vddp)", "vddp", "column_vddp_precharge")]


@pytest.mark.parametrize("line", ["xpre CLK clkb VDDP VSS nand9", "xpre CLK VDDP VSS inv"])
def test_unknown_cell_or_wrong_pin_count_fails(line):
    with pytest.raises(energy.EnergyError):
        energy.split("column", [line], {"inv": ["A", "Y", "VDD", "VSS"]}, set())


@pytest.mark.parametrize("old, new", [
    ("meas tran ivdd avg i(vvdd)", "meas tran ivdd max i(vvdd)"),
    ("vin_we we_src", "vin_wex we_src"),
    ("{1*vdd}", "{high}"),
])
def test_unreadable_stimulus_fails(old, new):
    deck = "\n".join(gen_benches.power_bench([])) + "\n"
    assert old in deck
    with pytest.raises(energy.EnergyError):
        energy.cycles(deck.replace(old, new))
