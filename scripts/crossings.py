#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the supply and temperature ranges."""

import argparse
import concurrent.futures
import contextlib
import fcntl
import os
import pathlib
import re
import subprocess
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/colwear.toml"

# name, process, vdd, temp, res and cap, what it stresses
CROSSINGS = [
    ("ss_cold_hv", "ss", 1.98, -40, "high", "slow and cold at the top of the supply"),
    ("ff_hot_lv", "ff", 1.62, 125, "low", "fast and hot at the bottom of the supply"),
    ("ff_cold_hv", "ff", 1.98, -40, "low", "period floor"),
    ("sf_hot_hv", "sf", 1.98, 125, "low", "read stability"),
    ("ss_cold_rc_low", "ss", 1.62, -40, "low", "slow transistors, low passives"),
    ("ff_hot_rc_high", "ff", 1.98, 125, "high", "fast transistors, high passives"),
]
HOT = {"ff_hot_lv", "sf_hot_hv", "ff_hot_rc_high"}

# bench, figures it must print, locked rows it carries
BENCHES = [
    ("snm", ["read_snm_mv"], ["read_snm"]),
    ("sensitivity", ["period_ns", "drop_pct"], ["monitor_sensitivity"]),
    ("startup", ["start_ns"], ["monitor_startup"]),
    ("control_tb", ["failures"], []),
    ("aon_tb", ["failures"], []),
    ("leakage", ["pd_leakage_ua"], ["pd_leakage"]),
]
MACRO = {"leakage"}
BLOCK_DECKS = {"control_tb": "benches/block/control_tb.sp", "aon_tb": "benches/block/aon_tb.sp"}
PERIOD_FLOOR_NS = 4.0
# shared with the wake-up sweep
MACRO_LOCK = ROOT / "build" / "sweep" / "macro.lock"

FIGURES = re.compile(r"^(\S+) (\S+)(?: [^:]*)?: (.*)$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def config_text():
    lines = [f'include = "{CONFIG}"', ""]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', ""]
    for bench, deck in BLOCK_DECKS.items():
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', ""]
    return "\n".join(lines)


def jobs():
    for crossing in CROSSINGS:
        for bench, figures, rows in BENCHES:
            if bench in MACRO and crossing[0] not in HOT:
                continue
            yield crossing, bench, figures, rows


def parse(text, bench):
    """Figures as printed and locked rows with their verdicts, from the output of signoff sim."""
    figures = {}
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = (match.group(2).strip(), match.group(3).strip())
            continue
        match = FIGURES.match(line)
        if match and match.group(1) == bench:
            body = match.group(3)
            if body.startswith("mismatch: "):
                body = body[len("mismatch: "):]
            for item in re.split(r",\s+(?=[A-Za-z_][A-Za-z_0-9]*=)", body):
                name, _, value = item.partition("=")
                figures[name.strip()] = value.strip()
    return figures, rows


def logged(folder, name):
    """A figure that signoff left off its one-line summary, from the run logs; samples give a range."""
    pattern = re.compile(rf"^{name}\s*=\s*(\S+)\s*$")
    values = []
    for log in sorted(folder.glob("spec/**/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = pattern.match(line.strip())
            if match:
                values.append(float(match.group(1)))
    if not values:
        return None
    low, high = min(values), max(values)
    return f"{low:g}" if low == high else f"{low:g}..{high:g}"


def number(value):
    """First number of a figure as printed: a value, or a range low..high."""
    return float(value.split("..")[0].split("(")[0])


def run(job, out, macro_lock, threads):
    (name, _, vdd, _, _, _), bench, wanted, row_names = job
    folder = out / bench / name
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(out / "crossings.toml"), bench, "-j", str(threads), "--corner", name,
               "--at", f"vdd={vdd}", "--out", str(folder)]

    # one macro run at a time
    with macro_lock if bench in MACRO else contextlib.nullcontext():
        with open(MACRO_LOCK, "w") as handle:
            if bench in MACRO:
                fcntl.flock(handle, fcntl.LOCK_EX)
            process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            text = process.stdout.read()
            _, status, usage = os.wait4(process.pid, 0)
    (out / "logs").mkdir(exist_ok=True)
    (out / "logs" / f"{bench}.{name}.log").write_text(" ".join(command) + "\n" + text)
    code = os.waitstatus_to_exitcode(status)
    figures, rows = parse(text, bench)
    for figure in wanted:
        if figure not in figures and logged(folder, figure) is not None:
            figures[figure] = logged(folder, figure)
    problems = []
    if code != 0:
        problems.append(f"signoff sim exit {code}")
    problems += [f"no {figure}" for figure in wanted if figure not in figures]
    problems += [f"no verdict for {row}" for row in row_names if row not in rows]
    return {"job": job, "figures": figures, "rows": rows, "problems": problems,
            "cpu": usage.ru_utime + usage.ru_stime}


def verdicts(result):
    """Lines of the summary for one run, and whether everything in them holds."""
    (name, _, vdd, _, _, _), bench, wanted, row_names = result["job"]
    held = not result["problems"]
    shown = ", ".join(f"{figure}={result['figures'][figure]}" for figure in wanted if figure in result["figures"])
    notes = list(result["problems"])
    for row in row_names:
        if row not in result["rows"]:
            continue
        status, detail = result["rows"][row]
        good = status.startswith("met")
        held = held and good
        bound = re.match(r"^(.*?\))", detail)
        notes.append(f"{row} {'holds' if good else 'FAILS'}: {bound.group(1) if bound else detail} ({status})")
    if bench in BLOCK_DECKS and "failures" in result["figures"]:
        failures = number(result["figures"]["failures"])
        held = held and failures == 0
        notes.append("no locked row; bench's own failures " + ("0" if failures == 0 else f"{failures:g}, FAILS"))
    if bench == "sensitivity" and name == "ff_cold_hv" and "period_ns" in result["figures"]:
        period = number(result["figures"]["period_ns"])
        good = period >= PERIOD_FLOOR_NS
        held = held and good
        notes.append(f"period floor {PERIOD_FLOOR_NS:g} ns {'holds' if good else 'FAILS'}")
    if bench == "snm" and vdd != 1.62:
        notes.append("read_snm is locked at 1.62 V, shown here at the crossing's supply")
    return [bench, name, shown, "; ".join(notes), f"{result['cpu']:.0f}"], held


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--benches", help="some benches only, with commas, into a summary of their own")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    MACRO_LOCK.parent.mkdir(parents=True, exist_ok=True)
    (out / "crossings.toml").write_text(config_text())

    macro_lock = threading.Lock()
    work = list(jobs())
    summary = out / "summary.txt"
    if args.benches:
        chosen = args.benches.split(",")
        unknown = set(chosen) - {bench for bench, _, _ in BENCHES}
        if unknown:
            print(f"crossings: no bench {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        work = [job for job in work if job[1] in chosen]
        summary = out / f"summary.{'_'.join(chosen)}.txt"
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(job, out, macro_lock, 1), work))

    table = [["bench", "crossing", "figures", "limits", "cpu_s"]]
    failed = 0
    for result in results:
        line, held = verdicts(result)
        table.append(line)
        failed += not held
    described = [f"{name}: {process}, {vdd} V, {temp} C, res and cap {passives} ({about})"
                 for name, process, vdd, temp, passives, about in CROSSINGS]
    total = sum(result["cpu"] for result in results)
    widths = [max(len(row[column]) for row in table) for column in range(4)]
    text = described + [""]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[4] for row in table]
    text += ["", f"runs {len(results)}, not holding {failed}, cpu seconds {total:.0f}"]
    summary.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
