#!/usr/bin/env python3
"""Separation of the shifted cells from the healthy cells of their column, in units of their sigma.

Reads the cell periods that benches/separation.sp prints into run.log, each with the bitline that the
cell discharges, and one shifted word on each side. One LIMIT serves both halves of every cell, so the
healthy population is every healthy cell of both sides. For each shifted cell it takes
(mean of the healthy frequencies - shifted frequency) / their standard deviation, and prints the worse
as separation_sigma, with the healthy sigma, the shifted cells' drops and the offset between the mean
healthy frequencies of the two sides (an absolute value, in percent).
"""

import math
import os
import re
import sys

WORDS = 16
SIDES = ("bl", "blb")
PERIOD = re.compile(r"^cell_period_ns\s+(\d+)\s+(bl|blb)\s*=\s*(\S+)\s*$")
SHIFTED = re.compile(r"^shifted_word_(bl|blb)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


def parse(text):
    """Periods by word, the side of each word, and the shifted word of each side."""
    periods = {}
    sides = {}
    shifted = {}
    for line in text.splitlines():
        line = line.strip()
        match = PERIOD.match(line)
        if match:
            word, side = int(match.group(1)), match.group(2)
            try:
                value = float(match.group(3))
            except ValueError:
                raise InputError(f"unparsed period for word {word}: {match.group(3)!r}")
            if word in periods:
                raise InputError(f"word {word} has two periods")
            periods[word] = value
            sides[word] = side
            continue
        if line.startswith("cell_period_ns"):
            raise InputError(f"unparsed line: {line!r}")
        match = SHIFTED.match(line)
        if match:
            side = match.group(1)
            try:
                word = int(match.group(2))
            except ValueError:
                raise InputError(f"unparsed shifted word: {match.group(2)!r}")
            if side in shifted:
                raise InputError(f"two shifted words on {side}")
            shifted[side] = word
            continue
        if line.startswith("shifted_word"):
            raise InputError(f"unparsed line: {line!r}")

    for side in SIDES:
        if side not in shifted:
            raise InputError(f"no shifted word on {side}")
    missing = [word for word in range(WORDS) if word not in periods]
    if missing:
        raise InputError(f"no period for words {missing}")
    for side, word in shifted.items():
        if word not in periods:
            raise InputError(f"shifted word {word} is not a word of the column")
        if sides[word] != side:
            raise InputError(f"shifted word {word} discharges {sides[word]}, not {side}")
    for word, value in periods.items():
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"word {word} has period {value}")
    for side in SIDES:
        healthy = [word for word in periods if sides[word] == side and word != shifted[side]]
        if len(healthy) < 2:
            raise InputError(f"fewer than two healthy cells on {side}")
    return periods, sides, shifted


def mean_sigma(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def separation(periods, sides, shifted):
    """Figures of both sides against the healthy cells of the column."""
    frequencies = {word: 1.0 / period for word, period in periods.items()}
    weak = set(shifted.values())
    mean, sigma = mean_sigma([value for word, value in frequencies.items() if word not in weak])
    if sigma == 0:
        raise InputError("healthy cells have no spread, so sigma is undefined")
    side_means = {}
    for side in SIDES:
        side_means[side] = mean_sigma([value for word, value in frequencies.items()
                                       if sides[word] == side and word not in weak])[0]
    figures = {"healthy_sigma_pct": 100 * sigma / mean,
               "side_offset_pct": 100 * abs(side_means["blb"] - side_means["bl"]) / mean}
    for side in SIDES:
        figures[f"shifted_drop_{side}_pct"] = 100 * (1 - frequencies[shifted[side]] / mean)
        figures[f"separation_{side}_sigma"] = (mean - frequencies[shifted[side]]) / sigma
    figures["shifted_drop_pct"] = min(figures[f"shifted_drop_{side}_pct"] for side in SIDES)
    figures["separation_sigma"] = min(figures[f"separation_{side}_sigma"] for side in SIDES)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("separation: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            figures = separation(*parse(handle.read()))
    except (OSError, InputError) as error:
        print(f"separation: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
