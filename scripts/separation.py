#!/usr/bin/env python3
"""Separation of a shifted cell from the healthy cells of its column, in units of their sigma.

Reads the cell periods that benches/separation.sp prints into run.log and prints
separation_sigma = (mean of the healthy frequencies - shifted frequency) / their standard deviation,
with the healthy sigma and the shifted cell's drop in percent of the healthy mean.
"""

import math
import os
import re
import sys

WORDS = 16
PERIOD = re.compile(r"^cell_period_ns\s+(\d+)\s*=\s*(\S+)\s*$")
SHIFTED = re.compile(r"^shifted_word\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


def parse(text):
    periods = {}
    shifted = None
    for line in text.splitlines():
        line = line.strip()
        match = PERIOD.match(line)
        if match:
            word = int(match.group(1))
            try:
                value = float(match.group(2))
            except ValueError:
                raise InputError(f"unparsed period for word {word}: {match.group(2)!r}")
            if word in periods:
                raise InputError(f"word {word} has two periods")
            periods[word] = value
            continue
        if line.startswith("cell_period_ns"):
            raise InputError(f"unparsed line: {line!r}")
        match = SHIFTED.match(line)
        if match:
            try:
                shifted = int(match.group(1))
            except ValueError:
                raise InputError(f"unparsed shifted word: {match.group(1)!r}")
    if shifted is None:
        raise InputError("no shifted_word line")
    missing = [word for word in range(WORDS) if word not in periods]
    if missing:
        raise InputError(f"no period for words {missing}")
    if shifted not in periods:
        raise InputError(f"shifted word {shifted} is not a word of the column")
    for word, value in periods.items():
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"word {word} has period {value}")
    return periods, shifted


def spread(periods, shifted):
    """Mean and sample sigma of the healthy frequencies, and the shifted cell's frequency."""
    frequencies = {word: 1.0 / period for word, period in periods.items()}
    healthy = [value for word, value in frequencies.items() if word != shifted]
    mean = sum(healthy) / len(healthy)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in healthy) / (len(healthy) - 1))
    if sigma == 0:
        raise InputError("healthy cells have no spread, so sigma is undefined")
    return mean, sigma, frequencies[shifted]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("separation: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            periods, shifted = parse(handle.read())
        mean, sigma, weak = spread(periods, shifted)
    except (OSError, InputError) as error:
        print(f"separation: {error}", file=sys.stderr)
        return 1
    print(f"healthy_sigma_pct = {100 * sigma / mean:.4f}")
    print(f"shifted_drop_pct = {100 * (1 - weak / mean):.4f}")
    print(f"separation_sigma = {(mean - weak) / sigma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
