#!/usr/bin/env python3
"""Sequencer benches: the self-checking bench around the model (Verilator) and the reset test (Icarus).

Prints failures and unknown_outputs, each read from its simulation's own summary line.
"""

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "colwear_model.sv"
BENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
OFFSETS = ROOT / "model" / "column_offsets.csv"
# the model as fitted at tt by the model bench
PARAMS = ROOT / "model" / "params" / "tt.txt"
SEED = 1


class BenchError(Exception):
    pass


def summary(text, name):
    """The value of the one `name = N` line in a simulation's output."""
    pattern = re.compile(rf"^{name}\s*=\s*(\S*)\s*$")
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not re.match(rf"^{name}\b", line):
            continue
        match = pattern.match(line)
        if not match or not re.fullmatch(r"\d+", match.group(1)):
            raise BenchError(f"unparsed line: {line!r}")
        values.append(int(match.group(1)))
    if not values:
        raise BenchError(f"no {name} line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} {name} lines")
    return values[0]


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}")
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{command[0]} exited {result.returncode} (log {folder / log})\n{tail}")
    return result.stdout


def require(*paths):
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing {path}")


def model_bench(folder, sequencer=SEQUENCER):
    require(sequencer, MODEL, BENCH, OFFSETS, PARAMS)

    # Loops stay rolled, since unrolling inlines the period function hundreds of times and
    # quadruples the build. Two make jobs, and no host-specific code generation.
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--timescale", "1ns/1ps",
         "--unroll-count", "4", "--top-module", "logic_tb", "--Mdir", str(folder / "verilated"),
         "-o", "logic_tb", str(sequencer), str(MODEL), str(BENCH)], folder, "verilator.log")
    output = run([str(folder / "verilated" / "logic_tb"), f"+colwear_seed={SEED}", f"+offsets={OFFSETS}",
                     f"+colwear_params={PARAMS}"],
                 folder, "logic_tb.log")
    return summary(output, "failures")


def reset_bench(folder, sequencer=SEQUENCER):
    require(sequencer, RESET_BENCH)
    run(["iverilog", "-g2012", "-o", str(folder / "reset_tb.vvp"), str(sequencer), str(RESET_BENCH)],
        folder, "iverilog.log")
    output = run(["vvp", "-n", str(folder / "reset_tb.vvp")], folder, "reset_tb.log")
    return summary(output, "unknown_outputs")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=pathlib.Path, help="build folder, kept (default: a temporary folder)")
    args = parser.parse_args(argv)
    try:
        if args.build:
            args.build.mkdir(parents=True, exist_ok=True)
            folder = args.build.resolve()
            failures = model_bench(folder)
            unknown = reset_bench(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as name:
                failures = model_bench(pathlib.Path(name))
                unknown = reset_bench(pathlib.Path(name))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
