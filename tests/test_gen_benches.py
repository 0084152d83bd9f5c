import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import gen_benches

CELLS = ["bitcell"]


def pwl_points(lines, name):
    line = next(line for line in lines if line.startswith(f"vin_{name} "))
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [0.0 if token == "0" else float(token.rstrip("n")) for token in body[0::2]]
    levels = [int(token.strip("{}").split("*")[0]) for token in body[1::2]]
    return times, levels


def test_neighbouring_words_differ_in_every_bit():
    for word in range(0, 16, 2):
        assert gen_benches.pattern(word) ^ gen_benches.pattern(word + 1) == 0xFFFF
    assert len({gen_benches.pattern(word) for word in range(16)}) == 16


def test_every_source_has_increasing_times():
    for bench in (gen_benches.function_bench, gen_benches.read_bench, gen_benches.power_bench):
        lines = bench(CELLS)
        for name in gen_benches.INPUTS:
            times, _ = pwl_points(lines, name.lower())
            assert all(later > earlier for earlier, later in zip(times, times[1:])), name


def test_function_checks_every_bit_of_every_read():
    lines = gen_benches.function_bench(CELLS)
    samples = [line for line in lines if line.startswith("meas tran qs find")]
    assert len(samples) == (len(gen_benches.PATTERN_WORDS) + 5) * 16


def test_read_check_expects_the_written_bit():
    lines = gen_benches.read_checks([(gen_benches.rise(5), 0x0001)])
    assert "let wrong = wrong + ((qs gt half) ne 1)" in lines[1]
    assert "let wrong = wrong + ((qs gt half) ne 0)" in lines[3]
    sample = float(re.search(r"at=([\d.]+)n", lines[0]).group(1))
    assert gen_benches.rise(5) < sample < gen_benches.rise(6)


def test_wakeup_clock_is_parked_high_with_an_edge_before_ready():
    lines = gen_benches.wakeup_bench(CELLS, 16.8)
    times, levels = pwl_points(lines, "clk")
    assert levels[0] == 1
    rising = [time for time, level, previous in zip(times[1:], levels[1:], levels) if level == 1 and previous == 0]
    assert rising[0] < 10
    assert rising[1] == 16.9


def test_inputs_change_on_the_falling_edge_before_their_access():
    stim = gen_benches.Stimulus()
    stim.cycle(3, address=5)
    times = [time for time, _ in stim.events["A0"][1:]]
    assert times == [gen_benches.rise(3) - gen_benches.PERIOD / 2]


def test_monitor_macro_shifts_the_conducting_device_of_each_side():
    lines = gen_benches.monitor_macro_bench(CELLS)
    shifted = {}
    for line in lines:
        match = re.match(r"alter @m\.xdut\.xc(\d+)\.xr(\d+)\.(xm[12])\.\S+ = \$(\w+)_old \+ 0\.05$", line)
        if match:
            assert int(match.group(1)) == gen_benches.MONITOR_COLUMN
            shifted[int(match.group(2))] = (match.group(3), match.group(4))
    assert sorted(shifted) == sorted(gen_benches.MONITOR_WORDS)
    for word, (device, side) in shifted.items():
        value = (gen_benches.pattern(word) >> gen_benches.MONITOR_COLUMN) & 1
        assert (device, side) == (("xm1", "bl") if value == 0 else ("xm2", "blb"))


def test_monitor_macro_windows_are_apart_and_each_is_timed():
    lines = gen_benches.monitor_macro_bench(CELLS)
    times, levels = pwl_points(lines, "tm")
    highs = [time for time, level, previous in zip(times[1:], levels[1:], levels) if level == 1 and previous == 0]
    lows = [time for time, level, previous in zip(times[1:], levels[1:], levels) if level == 0 and previous == 1]
    assert len(highs) == len(lows) == 2
    # one whole precharge cycle between the windows
    assert highs[1] - lows[0] >= gen_benches.PERIOD
    second = gen_benches.rise(gen_benches.MONITOR_WINDOWS[1][0])
    assert sum(f"rise=2 from={second:g}n" in line for line in lines) == 2
    assert "echo \"side_offset_pct = $&side_offset_pct\"" in lines
