#!/usr/bin/env python3
"""Long records of the self-test over many arrays a corner, from the real-number model (model/records.sv).

Each array has a threshold shift on every cell half, a period offset on every column and one cell half with an
extra 0.1 V. The records give how often that cell is missed and how often a healthy word is flagged, with one
LIMIT for the whole macro at a corner.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "colwear_model.sv", ROOT / "model" / "records.sv")
TOP = "colwear_records"

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
# fixed seeds, one a corner
SEEDS = {"tt": 4101, "ss_cold": 4102, "ff_hot": 4103, "sf_hot": 4104, "fs_cold": 4105}
ARRAYS = 100000
WEAK_SHIFT_V = 0.1
WORDS = 16
COLUMNS = 16
HEALTHY_WINDOWS = 2 * WORDS * COLUMNS - 1
CONFIDENCE = 0.95
RULE = ("LIMIT = floor(nominal * (1 - m)), m = half the frequency drop of a cell shifted by 0.1 V "
        "(so LIMIT sits midway between the healthy and the shifted count)")

MISMATCH_COLUMNS = ("cell_sigma_v", "column_sigma_pct")
REFERENCE = re.compile(r"^(nominal|weak) period_ns (\S+) count (\d+)$")
ARRAY = re.compile(r"^array (\d+) weak (\d+) (\d+) ([01]) (\d+) lowest((?: \d+){%d}) sum (\d+) squares (\d+)$" % WORDS)
DONE = re.compile(r"^done (\d+)$")


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


def read_mismatch(path, corners):
    """cell_sigma_v and column_sigma_pct of every corner asked, each given once; other columns are passed over."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    rows = [line.strip() for line in path.read_text().splitlines()]
    rows = [line for line in rows if line and not line.startswith("#")]
    header = [field.strip() for field in rows[0].split(",")] if rows else []
    if header[:1] != ["corner"] or any(header.count(name) != 1 for name in MISMATCH_COLUMNS):
        raise InputError(f"{path}: the header must start with corner and name {' and '.join(MISMATCH_COLUMNS)} once")
    columns = [header.index(name) for name in MISMATCH_COLUMNS]

    found = {}
    for line in rows[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise InputError(f"{path}: '{line}' does not have {len(header)} fields")
        corner = fields[0]
        if corner in found:
            raise InputError(f"{path}: {corner} is given twice")
        sigmas = tuple(number(fields[column], f"{path}: {corner}") for column in columns)
        if min(sigmas) < 0:
            raise InputError(f"{path}: {corner} has a negative sigma")
        found[corner] = sigmas

    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise InputError(f"{path}: no row for {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def parse(text, arrays, where):
    """The reference counts and every array of one corner's records, in order and complete."""
    lines = text.splitlines()
    if len(lines) != arrays + 3:
        raise InputError(f"{where}: {len(lines)} lines for {arrays} arrays")

    references = {}
    for line, name in zip(lines[:2], ("nominal", "weak")):
        match = REFERENCE.match(line)
        if not match or match.group(1) != name:
            raise InputError(f"{where}: expected the {name} line, got '{line}'")
        references[name] = (number(match.group(2), where), int(match.group(3)))

    records = []
    for index, line in enumerate(lines[2:-1]):
        match = ARRAY.match(line)
        if not match or int(match.group(1)) != index:
            raise InputError(f"{where}: line for array {index} is garbled: '{line}'")
        word, column = int(match.group(2)), int(match.group(3))
        if word >= WORDS or column >= COLUMNS:
            raise InputError(f"{where}: array {index} has its weak cell outside the array")
        records.append({
            "word": word,
            "count": int(match.group(5)),
            "lowest": [int(value) for value in match.group(6).split()],
            "sum": int(match.group(7)),
            "squares": int(match.group(8)),
        })

    match = DONE.match(lines[-1])
    if not match or int(match.group(1)) != arrays:
        raise InputError(f"{where}: the records end without 'done {arrays}'")
    return {"nominal": references["nominal"], "weak": references["weak"], "arrays": records}


def margin_of(nominal_period, weak_period):
    if not 0 < nominal_period < weak_period:
        raise InputError(f"a shifted cell must be slower than one as drawn ({weak_period} ns, {nominal_period} ns)")
    return (1 - nominal_period / weak_period) / 2


def limit_of(nominal, margin):
    return math.floor(nominal * (1 - margin))


def upper_bound(trials):
    """95 % upper bound of a rate where none was seen in so many trials."""
    return 1 - (1 - CONFIDENCE) ** (1 / trials)


def summarise(records, margin=None):
    nominal_period, nominal = records["nominal"]
    weak_period, _ = records["weak"]
    arrays = records["arrays"]
    if margin is None:
        margin = margin_of(nominal_period, weak_period)
    limit = limit_of(nominal, margin)

    misses = sum(1 for array in arrays if array["count"] >= limit)
    flagged = [sum(1 for word, lowest in enumerate(array["lowest"]) if word != array["word"] and lowest < limit)
               for array in arrays]
    windows = len(arrays) * HEALTHY_WINDOWS
    healthy_mean = sum(array["sum"] for array in arrays) / windows
    healthy_variance = sum(array["squares"] for array in arrays) / windows - healthy_mean ** 2
    weak_counts = [array["count"] for array in arrays]
    weak_mean = sum(weak_counts) / len(arrays)
    weak_variance = sum((count - weak_mean) ** 2 for count in weak_counts) / len(arrays)

    return {
        "arrays": len(arrays),
        "margin": margin,
        "limit": limit,
        "nominal": nominal,
        "nominal_period_ns": nominal_period,
        "misses": misses,
        "flagged_words": sum(flagged),
        "words": len(arrays) * (WORDS - 1),
        "flagged_arrays": sum(1 for count in flagged if count),
        "healthy_mean": healthy_mean,
        "healthy_sigma": math.sqrt(max(healthy_variance, 0.0)),
        "healthy_lowest": min(min(lowest for word, lowest in enumerate(array["lowest"]) if word != array["word"])
                              for array in arrays),
        "weak_mean": weak_mean,
        "weak_sigma": math.sqrt(weak_variance),
        "weak_highest": max(weak_counts),
    }


def rate(count, trials):
    if count == 0:
        return f"0 (95 % upper bound {upper_bound(trials):.2e})"
    return f"{count / trials:.2e}"


def report(corner, figures):
    f = figures
    lines = [
        f"{corner}: arrays = {f['arrays']}, nominal = {f['nominal']} ({f['nominal_period_ns']:.3f} ns), "
        f"m = {f['margin']:.4f}, LIMIT = {f['limit']}",
        f"{corner}: misses = {f['misses']}, miss_fraction = {rate(f['misses'], f['arrays'])}",
        f"{corner}: flagged_words = {f['flagged_words']}, word_fraction = {rate(f['flagged_words'], f['words'])}, "
        f"flagged_arrays = {f['flagged_arrays']}, array_fraction = {rate(f['flagged_arrays'], f['arrays'])}",
    ]
    healthy_distance = (f["healthy_mean"] - f["limit"]) / f["healthy_sigma"] if f["healthy_sigma"] else math.inf
    weak_distance = (f["limit"] - f["weak_mean"]) / f["weak_sigma"] if f["weak_sigma"] else math.inf
    lines.append(
        f"{corner}: healthy {f['healthy_mean']:.1f} +- {f['healthy_sigma']:.2f} counts (lowest {f['healthy_lowest']}), "
        f"shifted {f['weak_mean']:.1f} +- {f['weak_sigma']:.2f} (highest {f['weak_highest']}), "
        f"LIMIT {healthy_distance:.2f} sigma below healthy and {weak_distance:.2f} sigma above shifted")
    return lines


def build(out, simulator):
    """Compile the records once; returns the command that runs them."""
    if simulator == "verilator":
        folder = out / "verilator"
        command = ["verilator", "--binary", "--timing", "-j", "2",
                   "--top-module", TOP, "--Mdir", str(folder), "-o", TOP] + [str(path) for path in SOURCES]
        run = [str(folder / TOP), "+verilator+quiet"]
    else:
        image = out / f"{TOP}.vvp"
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + [str(path) for path in SOURCES]
        run = ["vvp", "-n", str(image)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise InputError(f"{command[0]} is not installed") from None
    (out / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise InputError(f"{command[0]} failed, see {out / 'build.log'}")
    return run


def simulate(run, out, corner, params, sigmas, arrays):
    place = out / corner
    place.mkdir(parents=True, exist_ok=True)
    records = place / "records.txt"
    records.unlink(missing_ok=True)
    arguments = [f"+colwear_params={params}", f"+records={records}", f"+cell_sigma_v={sigmas[0]!r}",
                 f"+column_sigma_pct={sigmas[1]!r}", f"+weak_shift_v={WEAK_SHIFT_V!r}", f"+arrays={arrays}",
                 f"+seed={SEEDS[corner]}"]
    with open(place / "run.log", "w") as log:
        process = subprocess.Popen(run + arguments, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, records


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "records")
    parser.add_argument("--params", type=pathlib.Path, default=ROOT / "model" / "params",
                        help="folder of <corner>.txt parameter files")
    parser.add_argument("--mismatch", type=pathlib.Path, default=ROOT / "model" / "mismatch.csv")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--arrays", type=int, default=ARRAYS)
    parser.add_argument("--margin", type=float, help="a fixed m in place of the rule")
    parser.add_argument("--simulator", choices=("verilator", "icarus"), default="verilator",
                        help="Icarus draws the same arrays about 150 times slower")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    try:
        if args.arrays < 1:
            raise InputError("--arrays must be at least 1")
        if args.margin is not None and not 0 <= args.margin < 1:
            raise InputError("--margin must be from 0 to below 1")
        sigmas = read_mismatch(args.mismatch, args.corners)
        params = {corner: (args.params / f"{corner}.txt").resolve() for corner in args.corners}
        for path in params.values():
            if not path.is_file():
                raise InputError(f"{path}: no such file")
        args.out.mkdir(parents=True, exist_ok=True)
        run = build(args.out, args.simulator)
    except InputError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {corner: pool.submit(simulate, run, args.out, corner, params[corner], sigmas[corner], args.arrays)
                   for corner in args.corners}
        results = {corner: future.result() for corner, future in futures.items()}

    failed = False
    lines = [f"rule: {RULE}" if args.margin is None else f"rule: LIMIT = floor(nominal * (1 - m)), m = {args.margin}",
             "a miss is a shifted cell whose own count is not below LIMIT; a flagged word is a word without it "
             "that has a count below LIMIT"]
    cpu = 0.0
    for corner in args.corners:
        status, seconds, records = results[corner]
        cpu += seconds
        try:
            if status != 0:
                raise InputError(f"the run ended with status {status}, see {records.parent / 'run.log'}")
            if not records.is_file():
                raise InputError(f"{records}: no records written")
            figures = summarise(parse(records.read_text(), args.arrays, records), args.margin)
        except InputError as error:
            lines.append(f"{corner}: FAILED, {error}")
            failed = True
            continue
        cell_sigma_v, column_sigma_pct = sigmas[corner]
        lines.append(f"{corner}: seed = {SEEDS[corner]}, cell_sigma_v = {cell_sigma_v}, "
                     f"column_sigma_pct = {column_sigma_pct}, params = {params[corner]}")
        lines += report(corner, figures)
    lines.append(f"simulation_cpu_s = {cpu:.1f}")

    text = "\n".join(lines) + "\n"
    (args.out / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
