#!/usr/bin/env python3
"""Spread of the sensor period between columns, from mismatch samples of benches/block/spread.sp.

Each sample's period is recomputed at the mean discharge slope, so the selected cell's own read current
does not count: period = fixed + discharge * slope / mean slope.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "block" / "spread.sp"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CSV = ROOT / "model" / "column_offsets.csv"

# first seed of the fixed list: sample n uses seed FIRST_SEED + n - 1
FIRST_SEED = 101
STATES = (0, 1)
CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot": ("ff", 1.98, 125),
    "sf_hot": ("sf", 1.62, 125),
    "fs_cold": ("fs", 1.62, -40),
}
FIGURES = ("falling_threshold_v", "rising_threshold_v", "top_v", "slope_v_ns", "fixed_ns", "discharge_ns",
           "period_ns", "missed_measures")
BUDGET_PCT = 1.0
THRESHOLD_BUDGET_MV = 8.0
# fixed and discharge must add up to the period, which is taken from other edges
CLOSURE = 2e-3
LINE = re.compile(r"^([a-z_]+)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


def seeds(samples):
    return [FIRST_SEED + index for index in range(samples)]


def folder(out, seed, state):
    return out / f"seed{seed}_state{state}"


def deck(corner, seed, state):
    process, vdd, temp = CORNERS[corner]
    body = BENCH.read_text().replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(MODELS.parents[3])).splitlines()
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise InputError(f"{BENCH.name} has no .end line")

    # a later .param wins in ngspice, so the state goes just before .end
    lines = [body[0], f".lib {MODELS} {process}_mm", f".temp {temp}", f".param vdd={vdd}", f".option seed={seed}"]
    lines += body[1:ends[-1]] + [f".param state={state}"] + body[ends[-1]:]
    return "\n".join(lines) + "\n"


def simulate(out, corner, seed, state):
    place = folder(out, seed, state)
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(deck(corner, seed, state))
    (place / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(place / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def parse(text, state, where):
    """Figures of one run; every one must be there once, as a finite number, for the state asked."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES + ("state",):
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise InputError(f"{where}: unparsed {name}: {value!r}") from None
        if not math.isfinite(number):
            raise InputError(f"{where}: {name} is not finite")
        if name in found:
            raise InputError(f"{where}: {name} printed twice")
        found[name] = number
    missing = [name for name in FIGURES + ("state",) if name not in found]
    if missing:
        raise InputError(f"{where}: no {', '.join(missing)}")
    if found.pop("state") != state:
        raise InputError(f"{where}: ran with another state than {state}")
    if found.pop("missed_measures") != 0:
        raise InputError(f"{where}: a measure found no crossing")
    for name in ("slope_v_ns", "discharge_ns", "period_ns", "fixed_ns"):
        if found[name] <= 0:
            raise InputError(f"{where}: {name} = {found[name]} is not positive")
    closure = found["fixed_ns"] + found["discharge_ns"] - found["period_ns"]
    if abs(closure) > CLOSURE * found["period_ns"]:
        raise InputError(f"{where}: fixed and discharge miss the period by {closure:g} ns")
    return found


def read(out, samples):
    runs = []
    for number, seed in enumerate(seeds(samples), 1):
        for state in STATES:
            log = folder(out, seed, state) / "run.log"
            if not log.is_file():
                raise InputError(f"{log}: no such file")
            runs.append({"sample": number, "seed": seed, "state": state,
                         **parse(log.read_text(errors="replace"), state, log)})
    return runs


def analyse(runs):
    """Offsets of each run's period at the mean slope, against the mean of all, and the sigmas."""
    if len(runs) < 2:
        raise InputError("fewer than two runs")
    mean_slope = statistics.fmean(run["slope_v_ns"] for run in runs)
    for run in runs:
        run["normal_ns"] = run["fixed_ns"] + run["discharge_ns"] * run["slope_v_ns"] / mean_slope
    mean_period = statistics.fmean(run["normal_ns"] for run in runs)
    for run in runs:
        run["offset_pct"] = 100 * (run["normal_ns"] / mean_period - 1)
    result = {"mean_period_ns": mean_period, "mean_slope_v_ns": mean_slope}
    groups = {"all": runs}
    groups.update({f"state{state}": [run for run in runs if run["state"] == state] for state in STATES})
    for name, group in groups.items():
        if len(group) < 2:
            continue
        result[name] = {
            "threshold_sigma_mv": 1e3 * statistics.stdev(run["falling_threshold_v"] for run in group),
            "top_sigma_mv": 1e3 * statistics.stdev(run["top_v"] for run in group),
            "fixed_sigma_ps": 1e3 * statistics.stdev(run["fixed_ns"] for run in group),
            "slope_sigma_pct": 100 * statistics.stdev(run["slope_v_ns"] for run in group) / mean_slope,
            "period_sigma_pct": statistics.stdev(run["offset_pct"] for run in group),
        }
    result["worst"] = max(runs, key=lambda run: abs(run["offset_pct"]))
    return result


def write_csv(path, runs, corner):
    by_sample = {}
    for run in runs:
        by_sample.setdefault((run["sample"], run["seed"]), {})[run["state"]] = run["offset_pct"]
    lines = [f"# generated by scripts/spread.py: {corner}, {len(by_sample)} mismatch samples, sensor period offset "
             "at the mean discharge slope in %, cells holding 0 and holding 1",
             "sample,seed,zero_pct,one_pct"]
    for (sample, seed), offsets in sorted(by_sample.items()):
        lines.append(f"{sample},{seed},{offsets[0]:.4f},{offsets[1]:.4f}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def report(result, corner, samples):
    lines = [f"corner {corner}, {samples} samples, seeds {FIRST_SEED} to {FIRST_SEED + samples - 1}, "
             f"mean period at the mean slope {result['mean_period_ns']:.4f} ns"]
    for name in ("state0", "state1", "all"):
        if name not in result:
            continue
        figures = result[name]
        lines.append(f"{name}: threshold_sigma_mv = {figures['threshold_sigma_mv']:.3f}, "
                     f"fixed_sigma_ps = {figures['fixed_sigma_ps']:.2f}, "
                     f"period_sigma_pct = {figures['period_sigma_pct']:.4f}, "
                     f"top_sigma_mv = {figures['top_sigma_mv']:.3f}, "
                     f"slope_sigma_pct = {figures['slope_sigma_pct']:.3f}")
    worst = result["worst"]
    lines.append(f"worst: sample {worst['sample']} (seed {worst['seed']}, state {worst['state']}), "
                 f"offset {worst['offset_pct']:+.4f} %")
    spread = result["all"]["period_sigma_pct"]
    threshold = result["all"]["threshold_sigma_mv"]
    lines.append(f"threshold_sigma_mv = {threshold:.3f} (budget {THRESHOLD_BUDGET_MV:g}, "
                 f"{'within' if threshold <= THRESHOLD_BUDGET_MV else 'OVER'})")
    lines.append(f"fixed_sigma_ps = {result['all']['fixed_sigma_ps']:.2f}")
    lines.append(f"period_sigma_pct = {spread:.4f} (budget {BUDGET_PCT:g}, {'within' if spread <= BUDGET_PCT else 'OVER'})")
    return lines, spread <= BUDGET_PCT and threshold <= THRESHOLD_BUDGET_MV


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "spread"))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--csv", default=str(CSV))
    parser.add_argument("--analyse-only", action="store_true", help="read the logs already in --out")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    if args.samples < 2:
        raise InputError("at least two samples are needed for a sigma")

    cpu = 0.0
    if not args.analyse_only:
        work = [(seed, state) for seed in seeds(args.samples) for state in STATES]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = list(pool.map(lambda item: simulate(out, args.corner, *item), work))
        cpu = sum(seconds for _, seconds in done)
        crashed = [f"seed {seed} state {state}" for (seed, state), (code, _) in zip(work, done) if code != 0]
        if crashed:
            raise InputError(f"ngspice failed for {', '.join(crashed)}")

    runs = read(out, args.samples)
    result = analyse(runs)
    lines, held = report(result, args.corner, args.samples)
    if not args.analyse_only:
        lines.append(f"runs {len(runs)}, cpu seconds {cpu:.0f}")
    write_csv(pathlib.Path(args.csv), runs, args.corner)
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if held else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"spread: {error}", file=sys.stderr)
        sys.exit(2)
