#!/usr/bin/env python3
"""Wake-up time over the phase of the free-running CLK against READY, one macro run a phase."""

import argparse
import concurrent.futures
import fcntl
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "colwear.toml"
PERIOD = 20.0
# the generator's default edge, 1 ns before READY at ss_cold
FIRST_EDGE = 16.8
COMMITTED = "benches/wakeup.sp"
# shared with the crossings
MACRO_LOCK = ROOT / "build" / "sweep" / "macro.lock"

FIGURES = re.compile(r"^wakeup (\S+)[^:]*: (.*)$")
ROW = re.compile(r"^row wakeup, ([^:]+): (.*)$")


class SweepError(Exception):
    pass


def edges(phases):
    return [FIRST_EDGE + PERIOD * index / phases for index in range(phases)]


def config_text(deck):
    """A configuration that judges the locked wakeup row on another deck. It takes the cells and the
    bench's settings from signoff/colwear.toml, so that the two cannot drift apart."""
    config = tomllib.loads(CONFIG.read_text())
    bench = [dict(entry) for entry in config["bench"] if entry["name"] == "wakeup"]
    if len(bench) != 1:
        raise SweepError(f"{CONFIG.name} has {len(bench)} wakeup benches")
    bench = bench[0]
    if "deck" in bench:
        bench["deck"] = deck
    elif bench.get("command", "").count(COMMITTED) == 1:
        bench["command"] = bench["command"].replace(COMMITTED, deck)
    else:
        raise SweepError(f"the wakeup bench of {CONFIG.name} names {COMMITTED} neither as its deck nor once in its command")
    lines = [f"include = {json.dumps(config['include'])}", "", "[library]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in config["library"].items()]
    for table, entries in (("cell", config.get("cell", [])), ("bench", [bench])):
        for entry in entries:
            lines += ["", f"[[{table}]]"] + [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def parse(text):
    """wakeup_ns, wrong_bits and the row's verdict from the output of signoff sim."""
    figures = {}
    verdict = None
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            verdict = (match.group(1).strip(), match.group(2).strip())
            continue
        match = FIGURES.match(line)
        if match:
            for item in re.split(r",\s+(?=[A-Za-z_][A-Za-z_0-9]*=)", match.group(2)):
                name, _, value = item.partition("=")
                figures[name.strip()] = value.strip()
    for name in ("wakeup_ns", "wrong_bits"):
        if name not in figures:
            # signoff cuts a long summary line short, and the run log has the figure
            logged = [match.group(1) for match in re.finditer(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)]
            if len(logged) != 1:
                raise SweepError(f"no {name} in the output")
            figures[name] = logged[0]
        try:
            figures[name] = float(figures[name])
        except ValueError:
            raise SweepError(f"unparsed {name}: {figures[name]!r}") from None
    if verdict is None:
        raise SweepError("no verdict for the wakeup row")
    return figures["wakeup_ns"], figures["wrong_bits"], verdict


def worst(results):
    """The phase with the longest wake-up; a failed read counts as 1000 ns, as the bench prints it."""
    if not results:
        raise SweepError("no phase ran")
    return max(results, key=lambda result: result["wakeup_ns"])


def run_phase(index, edge, args, out):
    folder = out / f"phase{index}"
    folder.mkdir(parents=True, exist_ok=True)
    generate = [sys.executable, str(ROOT / "scripts" / "gen_benches.py"), "--out", str(folder),
                "--wake-edge", f"{edge:g}"]
    if args.word0_only:
        generate.append("--wake-word0-only")
    subprocess.run(generate, check=True)
    deck = folder / "wakeup.sp"
    (folder / "sweep.toml").write_text(config_text(str(deck.relative_to(ROOT))))
    command = ["signoff", "sim", str(folder / "sweep.toml"), "wakeup", "-j", "1", "--corner", args.corner,
               "--out", str(folder / "signoff")]

    # one macro run at a time
    with open(MACRO_LOCK, "w") as handle:
        if args.jobs == 1:
            fcntl.flock(handle, fcntl.LOCK_EX)
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        text = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    (folder / "sim.log").write_text(" ".join(command) + "\n" + text)
    text += "".join(log.read_text(errors="replace") for log in sorted((folder / "signoff").glob("spec/**/run.log")))
    result = {"phase": index, "edge": edge, "cpu": usage.ru_utime + usage.ru_stime,
              "code": os.waitstatus_to_exitcode(status)}
    try:
        result["wakeup_ns"], result["wrong_bits"], result["verdict"] = parse(text)
    except SweepError as error:
        result["error"] = str(error)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--phases", type=int, default=8)
    parser.add_argument("--only", help="phase numbers to run, with commas, for a short check")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--word0-only", action="store_true", help="read back word 0 alone after the wake-up read")
    parser.add_argument("--jobs", type=int, default=1, help="macro runs at once, about 4.9 GB each")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    MACRO_LOCK.parent.mkdir(parents=True, exist_ok=True)

    chosen = list(enumerate(edges(args.phases)))
    if args.only:
        wanted = {int(number) for number in args.only.split(",")}
        if not wanted <= set(range(args.phases)):
            raise SweepError(f"phases {sorted(wanted)} are not all below {args.phases}")
        chosen = [(index, edge) for index, edge in chosen if index in wanted]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda item: run_phase(*item, args, out), chosen))

    lines = [f"corner {args.corner}, read-back {'word 0' if args.word0_only else 'every word'}, "
             f"CLK period {PERIOD:g} ns, EN at 2 ns",
             "phase  first_edge_ns  wakeup_ns  wrong_bits  row wakeup  cpu_s"]
    failed = 0
    for result in results:
        if "error" in result or result["code"] != 0:
            failed += 1
            reason = result.get("error", f"signoff sim exit {result['code']}")
            lines.append(f"{result['phase']:5d}  {result['edge']:13.2f}  FAILED TO RUN: {reason}  {result['cpu']:.0f}")
            continue
        status, detail = result["verdict"]
        failed += not status.startswith("met")
        lines.append(f"{result['phase']:5d}  {result['edge']:13.2f}  {result['wakeup_ns']:9.2f}  "
                     f"{result['wrong_bits']:10.0f}  {status}: {detail}  {result['cpu']:.0f}")
    ran = [result for result in results if "wakeup_ns" in result]
    if ran:
        slowest = worst(ran)
        lines.append(f"worst phase {slowest['phase']}, first edge {slowest['edge']:.2f} ns, "
                     f"wakeup_ns = {slowest['wakeup_ns']:g}")
    lines.append(f"phases {len(results)}, not holding {failed}, "
                 f"cpu seconds {sum(result['cpu'] for result in results):.0f}")
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed or not ran else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"wakeup_sweep: {error}", file=sys.stderr)
        sys.exit(2)
