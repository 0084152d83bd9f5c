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


def function_windows(lines):
    windows = []
    for line in lines:
        match = re.fullmatch(r"let inside = \(stamp gt ([\d.]+)n\) & \(stamp lt ([\d.]+)n\)", line)
        if match and (float(match.group(1)), float(match.group(2))) not in windows:
            windows.append((float(match.group(1)), float(match.group(2))))
    return windows


def level_at(lines, name, time):
    times, levels = pwl_points(lines, name)
    return [level for when, level in zip(times, levels) if when <= time][-1]


def registered(lines, edge):
    """Inputs as the macro registers them on CLK edge number edge."""
    time = gen_benches.rise(edge) - 1.0
    inputs = {name: level_at(lines, name.lower(), time) for name in ("WE", "TM", "MCAP")}
    inputs["A"] = sum(level_at(lines, f"a{bit}", time) << bit for bit in range(4))
    inputs["D"] = sum(level_at(lines, f"d{bit}", time) << bit for bit in range(gen_benches.BITS))
    return inputs


def function_reads(lines):
    """Each checked read as its sample time and the word that Q must hold."""
    reads = {}
    for sample, check in zip(lines, lines[1:]):
        match = re.fullmatch(r"meas tran qs find v\(q(\d+)\) at=([\d.]+)n", sample)
        if match:
            bit, time = int(match.group(1)), float(match.group(2))
            expected = int(re.fullmatch(r"let wrong = wrong \+ \(\(qs gt half\) ne ([01])\)", check).group(1))
            reads.setdefault(time, {})[bit] = expected
    for time, bits in reads.items():
        assert sorted(bits) == list(range(gen_benches.BITS))
        reads[time] = sum(value << bit for bit, value in bits.items())
    return sorted(reads.items())


def function_edges(lines):
    stop = float(re.search(r"\.tran \S+ ([\d.]+)n", next(line for line in lines if line.startswith(".tran"))).group(1))
    return range(int((stop - gen_benches.PERIOD / 2) // gen_benches.PERIOD) + 1)


def test_function_writes_the_pattern_in_address_order_first():
    lines = gen_benches.function_bench(CELLS)
    writes = [(edge, registered(lines, edge)) for edge in function_edges(lines) if registered(lines, edge)["WE"]]
    assert [inputs["A"] for _, inputs in writes] == gen_benches.PATTERN_WORDS
    assert [edge for edge, _ in writes] == list(range(writes[0][0], writes[0][0] + len(writes)))
    assert all(inputs["D"] == gen_benches.pattern(inputs["A"]) for _, inputs in writes)
    toggled = 0
    for (_, earlier), (_, later) in zip(writes, writes[1:]):
        toggled |= earlier["A"] ^ later["A"]
    assert toggled == 0xF
    assert min(time for time, _ in function_reads(lines)) > gen_benches.rise(writes[-1][0])


def test_function_reads_every_pattern_word_and_every_bit_both_ways():
    lines = gen_benches.function_bench(CELLS)
    values = [value for _, value in function_reads(lines)]
    assert {gen_benches.pattern(word) for word in gen_benches.PATTERN_WORDS} <= set(values)
    ones = zeros = 0
    for value in values:
        ones |= value
        zeros |= value ^ 0xFFFF
    assert ones == zeros == 0xFFFF


def test_function_reads_expect_the_addressed_word():
    lines = gen_benches.function_bench(CELLS)
    for time, value in function_reads(lines):
        edge = round((time + 1.0 - gen_benches.PERIOD / 2) / gen_benches.PERIOD) - 1
        inputs = registered(lines, edge)
        assert not inputs["WE"] and not inputs["TM"]
        assert value == gen_benches.pattern(inputs["A"])


def test_function_writes_flip_every_bit_of_the_pattern():
    lines = gen_benches.function_bench(CELLS)
    held = " ".join(line for line in lines if line.startswith(".ic "))
    for word in gen_benches.PATTERN_WORDS:
        for bit in range(gen_benches.BITS):
            value = (gen_benches.pattern(word) >> bit) & 1
            assert f"v(xdut.xc{bit}.xr{word}.q)={{{1 - value}*vdd}}" in held
    assert "uic" in next(line for line in lines if line.startswith(".tran"))


def test_function_starts_accesses_after_ready():
    # READY rises at most 20 ns after EN
    lines = gen_benches.function_bench(CELLS)
    times, levels = pwl_points(lines, "en")
    enable = times[levels.index(1)]
    first = min(edge for edge in function_edges(lines) if registered(lines, edge)["WE"])
    assert gen_benches.rise(first) - enable >= 20


def test_function_counts_every_column_in_two_windows():
    lines = gen_benches.function_bench(CELLS)
    windows = function_windows(lines)
    assert len(windows) == 2
    assert gen_benches.SENSOR_EDGES >= 3
    counted = [line for line in lines if line.startswith("let inside = ")]
    assert len(counted) == 2 * gen_benches.BITS
    assert sum(line == f"let silent = silent + (count lt {gen_benches.SENSOR_EDGES})" for line in lines) == len(counted)
    nodes = [line for line in lines if line.startswith("let level = v(xdut.xc")]
    assert sorted(set(nodes)) == sorted(f"let level = v(xdut.xc{col}.s) gt half" for col in range(gen_benches.BITS))


def test_function_windows_hold_every_column_on_both_values():
    lines = gen_benches.function_bench(CELLS)
    held = []
    for start, stop in function_windows(lines):
        entry = round((start - gen_benches.WINDOW_DELAY - gen_benches.PERIOD / 2) / gen_benches.PERIOD)
        assert gen_benches.rise(entry) == start - gen_benches.WINDOW_DELAY
        inputs = registered(lines, entry)
        assert inputs["TM"] and inputs["MCAP"] and not inputs["WE"]
        assert inputs["D"] == gen_benches.ALL_COLUMNS
        held.append(gen_benches.pattern(inputs["A"]))
        for edge in range(entry + 1, entry + gen_benches.TEST_CYCLES):
            assert registered(lines, edge)["TM"] and registered(lines, edge)["MCAP"]
        assert not registered(lines, entry + gen_benches.TEST_CYCLES)["TM"]
        assert gen_benches.rise(entry + gen_benches.TEST_CYCLES) == stop
    assert held[0] ^ held[1] == 0xFFFF


def test_function_windows_hold_three_edges_of_the_slowest_loop():
    # third sensor edge of the slowest column, 53.6 ns after the edge that registers TM at sf_hot (extracted column)
    third = 53.6
    for start, stop in function_windows(gen_benches.function_bench(CELLS)):
        entry = start - gen_benches.WINDOW_DELAY
        assert stop - entry >= third + 5.0


def test_function_steps_the_address_in_the_second_window_only():
    lines = gen_benches.function_bench(CELLS)
    (first_start, first_stop), (second_start, second_stop) = function_windows(lines)
    entry = second_start - gen_benches.WINDOW_DELAY
    changes = set()
    for bit in range(4):
        times, _ = pwl_points(lines, f"a{bit}")
        changes |= {time for time in times if entry < time < second_stop}
        assert not [time for time in times if first_start < time < first_stop]
    step = entry + gen_benches.PERIOD / 2
    assert changes == {step, step + gen_benches.EDGE}


def test_function_reads_another_word_right_after_each_window():
    lines = gen_benches.function_bench(CELLS)
    reads = [time for time, _ in function_reads(lines)]
    for start, stop in function_windows(lines):
        entry = round((start - gen_benches.WINDOW_DELAY - gen_benches.PERIOD / 2) / gen_benches.PERIOD)
        word = registered(lines, entry)["A"]
        after = entry + gen_benches.TEST_CYCLES + 1
        assert gen_benches.rise(after) + gen_benches.PERIOD - 1.0 in reads
        assert registered(lines, after)["A"] != word
    (_, stop), = function_windows(lines)[1:]
    later = {value for time, value in function_reads(lines) if time > stop}
    assert {gen_benches.pattern(14), gen_benches.pattern(15)} <= later
    assert max(reads) < float(re.search(r"\.tran \S+ ([\d.]+)n",
                                         next(line for line in lines if line.startswith(".tran"))).group(1))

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
    assert "let drop_pct = (drop_bl_pct lt drop_blb_pct) ? drop_bl_pct : drop_blb_pct" in lines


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
    assert sum(f"rise={2 + gen_benches.MONITOR_PERIODS} from={second:g}n" in line for line in lines) == 2
    assert "echo \"side_offset_pct = $&side_offset_pct\"" in lines


def test_monitor_macro_clock_runs_through_the_reads():
    lines = gen_benches.monitor_macro_bench(CELLS)
    times, levels = pwl_points(lines, "clk")
    rises = [time for time, level, previous in zip(times[1:], levels[1:], levels) if level == 1 and previous == 0]
    reads = [float(match.group(1)) for line in lines
             for match in [re.search(r"^meas tran qs find v\(q0\) at=([\d.]+)n", line)] if match]
    assert len(reads) == len(gen_benches.MONITOR_WORDS)
    for read in reads:
        # the edge that starts the read lies within the clock's run
        assert any(read - gen_benches.PERIOD < rise < read for rise in rises)
