import importlib.util
import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "records.py"
MODEL = ROOT / "model" / "colwear_model.sv"
RECORDS = ROOT / "model" / "records.sv"
FREQUENCY_TB = ROOT / "model" / "frequency_tb.sv"
SPEC = importlib.util.spec_from_file_location("records", SCRIPT)
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)

# round values, far from the built-in ones
PARAMS = {
    "vdd": 1.8, "beta": 1e-4, "v_ov": 0.8, "alpha": 1.5, "lambda": 0.5, "v_low": 1.0, "v_top": 1.6,
    "c_mon": 1e-12, "c_bitline": 0.2e-12, "t_fixed": 2e-9, "jitter": 0.0, "t_ready": 10e-9, "t_access": 2e-9,
}

PERIOD_CHECK = """`timescale 1ns/1ps
module period_check;
  import colwear_model_pkg::*;
  colwear_params params = new();
  initial begin
    string file;
    if ($value$plusargs("colwear_params=%s", file)) params.load(file);
    $display("drawn = %.9f", period(params, 0.0, 1'b1, 0.0) * 1e9);
    $display("shifted = %.9f", period(params, 0.1, 1'b1, 0.02) * 1e9);
    $display("bare = %.9f", period(params, 0.05, 1'b0, -0.01) * 1e9);
    $display("current = %.9e", read_current(params, 1.5, 0.1));
    $finish(0);
  end
endmodule
"""

WINDOW_CHECK = """`timescale 1ns/1ps
module window_check;
  import colwear_model_pkg::*;
  import colwear_records_pkg::*;
  colwear_random random = new(7);
  real periods [@COUNT@] = '{@PERIODS@};
  initial begin
    int counted = 0;
    foreach (periods[index]) $display("count %.4f = %0d", periods[index], window_count(periods[index] * 1e-9, 0.0, random));
    for (int draw = 0; draw < @DRAWS@; draw++)
      if (window_count(@JITTERED@ * 1e-9, @JITTER@ * 1e-9, random) == @HIGH@) counted++;
    $display("counted = %0d", counted);
    $finish(0);
  end
endmodule
"""


def params_text(values=PARAMS, skip=(), extra=""):
    lines = ["# test values"] + [f"{name} {value!r}" for name, value in values.items() if name not in skip]
    return "\n".join(lines) + "\n" + extra


def expected_period_ns(dvt, mcap, offset, p=PARAMS):
    capacitance = p["c_bitline"] + (p["c_mon"] if mcap else 0.0)
    discharge = (capacitance * math.log(1 + p["lambda"] * (p["v_top"] - p["v_low"]))
                 / (p["lambda"] * p["beta"] * (p["v_ov"] - dvt) ** p["alpha"]))
    return (p["t_fixed"] + discharge) * (1 + offset) * 1e9


def sequencer_count(period_ns):
    """MON rises on sensor edges 1, 17, 33 and so on; those after the sample 5 cycles after the test-mode edge
    and up to the one 4101 cycles after it are counted."""
    count = sum(1 for rise in range(int(82020 / (16 * period_ns)) + 2) if 100 < (16 * rise + 1) * period_ns <= 82020)
    return min(count, 2047)


def icarus(tmp_path, name, sources, plusargs=()):
    image = tmp_path / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(image)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True, timeout=60)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# period equations of the model package

def test_period_function_known_answers(tmp_path):
    (tmp_path / "p.txt").write_text(params_text())
    (tmp_path / "period_check.sv").write_text(PERIOD_CHECK)
    result = icarus(tmp_path, "period_check", [MODEL, tmp_path / "period_check.sv"],
                    [f"+colwear_params={tmp_path / 'p.txt'}"])
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["drawn"] == pytest.approx(expected_period_ns(0.0, True, 0.0), rel=1e-6)
    assert values["drawn"] == pytest.approx(10.79996, rel=1e-5)
    assert values["shifted"] == pytest.approx(expected_period_ns(0.1, True, 0.02), rel=1e-6)
    assert values["bare"] == pytest.approx(expected_period_ns(0.05, False, -0.01), rel=1e-6)
    assert values["current"] == pytest.approx(1e-4 * 0.7 ** 1.5 * 1.25, rel=1e-6)


def test_built_in_values_give_the_typical_period(tmp_path):
    (tmp_path / "period_check.sv").write_text(PERIOD_CHECK)
    result = icarus(tmp_path, "period_check", [MODEL, tmp_path / "period_check.sv"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["drawn"] == pytest.approx(12.87, abs=1e-3)


@pytest.mark.parametrize("text", [
    params_text(extra="vdd_core 1.8\n"),
    params_text(skip=("beta",), extra="beta 1e-4x\n"),
    params_text(skip=("alpha",), extra="alpha one\n"),
    params_text(skip=("v_top",), extra="v_top 1.6 V\n"),
    params_text(skip=("t_access",)),
    params_text(extra="lambda 0.5\n"),
])
def test_bad_parameter_file_is_fatal(tmp_path, text):
    (tmp_path / "p.txt").write_text(text)
    (tmp_path / "period_check.sv").write_text(PERIOD_CHECK)
    result = icarus(tmp_path, "period_check", [MODEL, tmp_path / "period_check.sv"],
                    [f"+colwear_params={tmp_path / 'p.txt'}"])
    assert result.returncode != 0
    assert "colwear_model" in result.stdout + result.stderr
    assert "drawn" not in result.stdout


def test_missing_parameter_file_is_fatal(tmp_path):
    (tmp_path / "period_check.sv").write_text(PERIOD_CHECK)
    result = icarus(tmp_path, "period_check", [MODEL, tmp_path / "period_check.sv"],
                    [f"+colwear_params={tmp_path / 'none.txt'}"])
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


@pytest.mark.parametrize("top, bench", [("frequency_tb", FREQUENCY_TB), ("colwear_records", RECORDS)])
def test_verilator_accepts_the_model(top, bench):
    result = subprocess.run(["verilator", "--lint-only", "--timing", "--top-module", top, str(MODEL), str(bench)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


# the model itself, through the frequency bench

@pytest.fixture(scope="module")
def frequency_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frequency")
    image = folder / "frequency.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(FREQUENCY_TB)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    (folder / "p.txt").write_text(params_text())
    return image, folder / "p.txt"


@pytest.mark.parametrize("word, column, data, shift_mv, mcap", [(0, 0, 0, 0, 1), (9, 13, 1, 50, 1), (15, 6, 0, 0, 0)])
def test_frequency_bench_measures_the_conducting_half(frequency_bench, word, column, data, shift_mv, mcap):
    image, params = frequency_bench
    result = subprocess.run(["vvp", "-n", str(image), f"+colwear_params={params}", f"+word={word}",
                             f"+column={column}", f"+data={data}", f"+shift_mv={shift_mv}", f"+mcap={mcap}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = expected_period_ns(shift_mv / 1000, mcap, 0.0)
    assert figures(result.stdout)["model_period_ns"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("plusargs", [["+column=1", "+data=0", "+mcap=1"],
                                      ["+word=1", "+column=1", "+data=0", "+mcap=1", "+shift_mv=5x"],
                                      ["+word=1", "+column=16", "+data=0", "+mcap=1"]])
def test_frequency_bench_refuses_bad_plusargs(frequency_bench, plusargs):
    image, params = frequency_bench
    result = subprocess.run(["vvp", "-n", str(image), f"+colwear_params={params}"] + plusargs,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "model_period_ns" not in result.stdout


BEHAVIOUR_CHECK = """`timescale 1ns/1ps
module behaviour_check;
  logic EN = 0, CLK = 0, WE = 0, TM = 0, MCAP = 0;
  logic [3:0] A = 0;
  logic [15:0] D = 0;
  wire READY;
  wire [15:0] Q, MON;
  int errors = 0;
  int rises [2] = '{0, 0};
  real wake;
  colwear_model dut (.*);
  always #10 CLK = ~CLK;
  always @(posedge MON[0]) rises[0]++;
  always @(posedge MON[1]) rises[1]++;

  task automatic expect_value(string what, logic [15:0] got, logic [15:0] want);
    if (got !== want) begin
      errors++;
      $display("%s: %h, not %h", what, got, want);
    end
  endtask

  // inputs at the falling edge, then the rising edge that registers them
  task automatic drive(logic [3:0] address, logic write, logic [15:0] data, logic test);
    @(negedge CLK) A = address; WE = write; D = data; TM = test; MCAP = test;
    @(posedge CLK);
  endtask

  initial begin
    #5 expect_value("Q in power-down", Q, 16'h0000);
    @(negedge CLK) EN = 1; A = 1; WE = 1; D = 16'h1234;
    wake = $realtime;
    #1 expect_value("Q after wake-up", Q, 16'hxxxx);
    @(negedge CLK) WE = 0;
    @(posedge READY) expect_value("READY delay in ps", $rtoi(($realtime - wake) * 1000), 21000);

    drive(2, 1, 16'hA5A5, 0);
    drive(2, 0, 16'h0000, 0);
    #2.1 expect_value("Q before the access time", Q, 16'hxxxx);
    #0.1 expect_value("read", Q, 16'hA5A5);
    drive(1, 0, 16'h0000, 0);
    #3 expect_value("write before READY", Q, 16'hxxxx);

    drive(2, 0, 16'h0001, 1);
    drive(7, 1, 16'h0001, 1);
    #1500 drive(7, 1, 16'hFFFF, 0);
    #1 expect_value("MON after test mode", MON, 16'h0000);
    drive(7, 0, 16'h0000, 0);
    #3 expect_value("write in or just after test mode", Q, 16'hxxxx);

    @(negedge CLK) EN = 0;
    #1 expect_value("Q in power-down", Q, 16'h0000);
    expect_value("READY in power-down", READY, 1'b0);
    #100 @(negedge CLK) EN = 1;
    @(posedge READY) drive(2, 0, 16'h0000, 0);
    #3 expect_value("data kept in power-down", Q, 16'hA5A5);
    expect_value("MON rises of the enabled column", rises[0], 16'd8);
    expect_value("MON rises of an idle column", rises[1], 16'd0);
    $display("errors = %0d", errors);
    $finish(0);
  end
endmodule
"""


def test_model_reads_writes_and_keeps_data(tmp_path):
    (tmp_path / "behaviour_check.sv").write_text(BEHAVIOUR_CHECK)
    result = icarus(tmp_path, "behaviour_check", [MODEL, tmp_path / "behaviour_check.sv"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["errors"] == 0, result.stdout


# window count of the records against the sequencer's counting

def test_window_count_matches_the_sequencer_counting(tmp_path):
    # 12.8764 and 12.8796 put the last counted rise 10 ns before and after the window's end, 5.3 and 6.5 the
    # first rise 10 ns before and after its start
    periods = [12.87, 4.0, 17.48, 6.3, 2.0, 12.8764, 12.8796, 5.3, 6.5]
    # the last rise 1 sigma of the walk after the window's end, so it is counted with probability 0.159
    jitter = 0.2
    edge = 16 * 398 + 1
    jittered = (82020 + jitter * math.sqrt(edge)) / edge
    text = WINDOW_CHECK
    for token, value in (("COUNT", len(periods)), ("PERIODS", ", ".join(repr(period) for period in periods)),
                         ("DRAWS", 4000), ("JITTERED", repr(jittered)), ("JITTER", repr(jitter)), ("HIGH", 398)):
        text = text.replace(f"@{token}@", str(value))
    (tmp_path / "window_check.sv").write_text(text)
    result = icarus(tmp_path, "window_check", [MODEL, RECORDS, tmp_path / "window_check.sv"])
    assert result.returncode == 0, result.stdout + result.stderr

    counts = {float(period): int(count) for period, count in re.findall(r"^count (\S+) = (\d+)$", result.stdout,
                                                                         re.MULTILINE)}
    assert counts == {period: sequencer_count(period) for period in periods}
    assert counts[12.87] == 398 and counts[4.0] == 1280 and counts[2.0] == 2047
    assert counts[12.8764] == counts[12.8796] + 1
    assert 0.13 < figures(result.stdout)["counted"] / 4000 < 0.19


CLOCKED_CHECK = """`timescale 1ns/1ps
module clocked_check;
  import colwear_model_pkg::*;
  import colwear_records_pkg::*;
  logic EN = 0, CLK = 0, WE = 0, TM = 0, MCAP = 0;
  logic [3:0] A = 0;
  logic [15:0] D = 0;
  wire READY;
  wire [15:0] Q, MON;
  logic [2:0] sync = 0;
  int edge_index = -1;
  int count = 0;
  real shifts [4] = '{@SHIFTS@};
  bit mcaps [4] = '{1, 1, 0, 1};
  colwear_random random = new(3);
  colwear_model dut (.*);
  always #10 CLK = ~CLK;

  // the sequencer's counting: two synchroniser flops and an edge flop, window edges 8 to 4103 after TM
  always @(posedge CLK) begin
    if (edge_index >= 0) edge_index++;
    if (edge_index >= SETTLE_CYCLES && edge_index < SETTLE_CYCLES + WINDOW_CYCLES && sync[1] && !sync[2]) count++;
    sync <= {sync[1:0], MON[3]};
  end

  initial begin
    @(negedge CLK) EN = 1;
    wait (READY === 1'b1);
    @(negedge CLK) WE = 1; A = 5; D = 16'h0000;
    foreach (shifts[index]) begin
      dut.set_shift(5, 3, 0, shifts[index]);
      @(negedge CLK) WE = 0; TM = 1; MCAP = mcaps[index]; D = 16'h0008;
      @(posedge CLK) #1 edge_index = 0;
      count = 0;
      wait (edge_index == SETTLE_CYCLES + WINDOW_CYCLES);
      @(negedge CLK) TM = 0;
      $display("window %0d = %0d %0d", index, count,
               window_count(period(dut.params, shifts[index], mcaps[index], 0.0), 0.0, random));
      edge_index = -1;
      repeat (3) @(negedge CLK);
    end
    $finish(0);
  end
endmodule
"""


def shift_for(period_ns, mcap=True, p=PARAMS):
    capacitance = p["c_bitline"] + (p["c_mon"] if mcap else 0.0)
    overdrive = (capacitance * math.log(1 + p["lambda"] * (p["v_top"] - p["v_low"]))
                 / (p["lambda"] * p["beta"] * (period_ns * 1e-9 - p["t_fixed"])))
    return p["v_ov"] - overdrive ** (1 / p["alpha"])


def test_model_counted_like_the_sequencer_gives_the_records_count(tmp_path):
    # the second cell puts a MON rise 10 ns after the window's end, the third (MCAP off) one 14 ns after its start
    shifts = [0.0, shift_for(82030 / 7585), 0.0, 0.1]
    assert 114 < 33 * expected_period_ns(0.0, False, 0.0) < 120
    (tmp_path / "p.txt").write_text(params_text())
    (tmp_path / "clocked_check.sv").write_text(
        CLOCKED_CHECK.replace("@SHIFTS@", ", ".join(repr(shift) for shift in shifts)))
    result = icarus(tmp_path, "clocked_check", [MODEL, RECORDS, tmp_path / "clocked_check.sv"],
                    [f"+colwear_params={tmp_path / 'p.txt'}"])
    assert result.returncode == 0, result.stdout + result.stderr
    windows = re.findall(r"^window (\d) = (\d+) (\d+)$", result.stdout, re.MULTILINE)
    assert len(windows) == 4
    for _, clocked, computed in windows:
        assert clocked == computed
    assert int(windows[0][1]) == sequencer_count(expected_period_ns(0.0, True, 0.0))


# parsing and summary

def array_line(index, word, count, lowest, total=200000, squares=80000000, column=3, half=1):
    return (f"array {index} weak {word} {column} {half} {count} lowest {' '.join(str(value) for value in lowest)} "
            f"sum {total} squares {squares}")


def record_text(arrays):
    lines = ["nominal period_ns 12.870000 count 398", "weak period_ns 14.587461 count 351"]
    lines += arrays + [f"done {len(arrays)}"]
    return "\n".join(lines) + "\n"


def test_summary_known_answers():
    # m = (1 - 12.87 / 14.587461) / 2 = 0.058868, LIMIT = floor(398 * 0.941132) = 374
    healthy = [380] * 16
    text = record_text([
        array_line(0, 2, 374, healthy[:2] + [360] + healthy[3:]),
        array_line(1, 5, 373, healthy[:7] + [373] + healthy[8:9] + [370] + healthy[10:]),
        array_line(2, 0, 380, healthy),
    ])
    figures = records.summarise(records.parse(text, 3, "test"))
    assert figures["margin"] == pytest.approx((1 - 12.87 / 14.587461) / 2, rel=1e-9)
    assert figures["limit"] == 374
    assert figures["misses"] == 2
    assert figures["flagged_words"] == 2
    assert figures["words"] == 45
    assert figures["flagged_arrays"] == 1
    assert figures["healthy_lowest"] == 370
    assert figures["weak_highest"] == 380
    assert figures["weak_mean"] == pytest.approx(1127 / 3)


def test_worst_is_found_in_either_order():
    low = [390] * 15 + [365]
    high = [395] * 16
    forward = records.summarise(records.parse(record_text([array_line(0, 0, 340, low), array_line(1, 1, 360, high)]),
                                              2, "test"))
    backward = records.summarise(records.parse(record_text([array_line(0, 1, 360, high),
                                                            array_line(1, 0, 340, low)]), 2, "test"))
    for figures in (forward, backward):
        assert figures["healthy_lowest"] == 365
        assert figures["weak_highest"] == 360
        assert figures["flagged_words"] == 1


def test_fixed_margin_and_limit_rounding():
    text = record_text([array_line(0, 0, 376, [376] * 16)])
    assert records.summarise(records.parse(text, 1, "test"), 0.06)["limit"] == 374
    assert records.limit_of(400, 0.05) == 380
    assert records.limit_of(398, 0.0589) == 374


def test_healthy_spread_from_sums():
    # every healthy window at 400 in one array and 390 in the other: mean 395, sigma 5
    windows = records.HEALTHY_WINDOWS
    text = record_text([array_line(0, 0, 350, [400] * 16, 400 * windows, 160000 * windows),
                        array_line(1, 0, 350, [390] * 16, 390 * windows, 152100 * windows)])
    figures = records.summarise(records.parse(text, 2, "test"))
    assert figures["healthy_mean"] == pytest.approx(395)
    assert figures["healthy_sigma"] == pytest.approx(5)


def test_zero_count_gets_an_upper_bound():
    assert records.upper_bound(1000) == pytest.approx(2.9913e-3, rel=1e-4)
    assert "upper bound 2.99e-03" in records.rate(0, 1000)
    assert records.rate(3, 1000) == "3.00e-03"


@pytest.mark.parametrize("text", [
    record_text([array_line(0, 2, 374, [380] * 16)]).replace("done 1", "done 2"),
    record_text([array_line(0, 2, 374, [380] * 15)]),
    record_text([array_line(1, 2, 374, [380] * 16)]),
    record_text([array_line(0, 16, 374, [380] * 16)]),
    record_text([array_line(0, 2, 374, [380] * 16) + " extra"]),
    record_text([array_line(0, 2, 374, [380] * 16)]).replace("nominal period_ns 12.870000", "nominal period_ns x"),
    record_text([array_line(0, 2, 374, [380] * 16)]).replace("weak period", "shifted period"),
    record_text([array_line(0, 2, 374, [380] * 16)]).replace("done 1\n", ""),
    "",
])
def test_garbled_records_fail(text):
    with pytest.raises(records.InputError):
        records.parse(text, 1, "test")


def test_margin_needs_a_slower_shifted_cell():
    with pytest.raises(records.InputError):
        records.margin_of(12.87, 12.0)


def test_mismatch_table(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text("# from the transistor runs\ncorner,cell_sigma_v,column_sigma_pct\ntt,0.012,0.81\n"
                    "ss_cold,0.0125,0.9\n")
    assert records.read_mismatch(path, ["ss_cold", "tt"]) == {"ss_cold": (0.0125, 0.9), "tt": (0.012, 0.81)}
    path.write_text("corner,column_sigma_pct,cell_sigma_v,healthy_sigma_pct\ntt,0.81,0.012,1.52\n")
    assert records.read_mismatch(path, ["tt"]) == {"tt": (0.012, 0.81)}


@pytest.mark.parametrize("text", [
    "corner,cell_sigma_v,column_sigma_pct\nss_cold,0.012,0.81\n",
    "corner,cell_sigma_v,column_sigma_pct\ntt,0.012x,0.81\n",
    "corner,cell_sigma_v,column_sigma_pct\ntt,0.012\n",
    "corner,cell_sigma_v,column_sigma_pct\ntt,0.012,0.81\ntt,0.012,0.81\n",
    "corner,sigma,column_sigma_pct\ntt,0.012,0.81\n",
    "corner,cell_sigma_v,column_sigma_pct,cell_sigma_v\ntt,0.012,0.81,0.013\n",
    "cell_sigma_v,corner,column_sigma_pct\n0.012,tt,0.81\n",
    "corner,cell_sigma_v,column_sigma_pct,healthy_sigma_pct\ntt,0.012,0.81\n",
    "corner,cell_sigma_v,column_sigma_pct\ntt,nan,0.81\n",
    "corner,cell_sigma_v,column_sigma_pct\ntt,-0.012,0.81\n",
])
def test_bad_mismatch_table_fails(tmp_path, text):
    path = tmp_path / "mismatch.csv"
    path.write_text(text)
    with pytest.raises(records.InputError):
        records.read_mismatch(path, ["tt"])


# the whole command

def command(tmp_path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "out"), "--params", str(tmp_path),
                           "--mismatch", str(tmp_path / "mismatch.csv"), "--corners", "tt", "--simulator", "icarus",
                           "--jobs", "1"] + list(extra), capture_output=True, text=True, timeout=120)


def test_command_runs_the_model(tmp_path):
    (tmp_path / "tt.txt").write_text(params_text())
    (tmp_path / "mismatch.csv").write_text("corner,cell_sigma_v,column_sigma_pct\ntt,0.01,0.5\n")
    result = command(tmp_path, "--arrays", "4")
    assert result.returncode == 0, result.stdout + result.stderr

    nominal = sequencer_count(expected_period_ns(0.0, True, 0.0))
    margin = (1 - expected_period_ns(0.0, True, 0.0) / expected_period_ns(0.1, True, 0.0)) / 2
    line = next(line for line in result.stdout.splitlines() if line.startswith("tt:") and "LIMIT =" in line)
    assert f"nominal = {nominal} " in line
    assert line.endswith(f"LIMIT = {math.floor(nominal * (1 - margin))}")
    assert "misses = " in result.stdout and "flagged_words = " in result.stdout
    assert (tmp_path / "out" / "summary.txt").read_text() == result.stdout


@pytest.mark.parametrize("case", ["no mismatch", "no corner row", "no params", "bad params"])
def test_command_fails_on_bad_inputs(tmp_path, case):
    if case != "no params":
        (tmp_path / "tt.txt").write_text(params_text(skip=("alpha",)) if case == "bad params" else params_text())
    if case != "no mismatch":
        row = "ss_cold" if case == "no corner row" else "tt"
        (tmp_path / "mismatch.csv").write_text(f"corner,cell_sigma_v,column_sigma_pct\n{row},0.01,0.5\n")
    result = command(tmp_path, "--arrays", "2")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr


def test_icarus_and_verilator_draw_the_same_arrays(tmp_path):
    (tmp_path / "tt.txt").write_text(params_text())
    (tmp_path / "mismatch.csv").write_text("corner,cell_sigma_v,column_sigma_pct\ntt,0.012,0.81\n")
    outputs = []
    for simulator in ("icarus", "verilator"):
        out = tmp_path / simulator
        result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--params", str(tmp_path),
                                 "--mismatch", str(tmp_path / "mismatch.csv"), "--corners", "tt", "--arrays", "3",
                                 "--simulator", simulator, "--jobs", "1"], capture_output=True, text=True,
                                timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        outputs.append((out / "tt" / "records.txt").read_text())
    assert outputs[0] == outputs[1]
    assert outputs[0].count("\narray ") == 3
