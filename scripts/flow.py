#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on the sequencer and times the routed layout at the slow and fast corners."""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
VARIABLES = ("LOG_DIR", "RESULTS_DIR", "REPORTS_DIR", "OBJECTS_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"worst_slack (\S+) (\S+) (\S+)")

TIMING = """\
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# the SDC takes its port budgets from the built tree
set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# the figures carry the 5 % derate whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
  puts "worst_slack $corner setup [worst_slack -corner $corner -max]"
  puts "worst_slack $corner hold [worst_slack -corner $corner -min]"
}
"""


class FlowError(Exception):
    pass


class Stopped(Exception):
    pass


def flow_variables(text):
    """Values of the flow's variables from the lines that 'make print-NAME' writes."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in VARIABLES:
            found[name] = value.strip()
    missing = [name for name in VARIABLES if not found.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return found


def route_violations(log):
    """The detailed router's last violation count."""
    counts = []
    for line in log.splitlines():
        if "DRT-0199" not in line:
            continue
        match = VIOLATIONS.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unparsed line: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    return counts[-1]


def slacks(text):
    """{(corner, check): ns} from the timing run's slack lines, every corner and check exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst_slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unparsed line: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"unparsed line: {line!r}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unparsed line: {line!r}") from None
        # OpenSTA reports 1e30 where no path is constrained
        if not math.isfinite(slack) or abs(slack) >= 1e6:
            raise FlowError(f"{check} at {corner} is unconstrained: {line!r}")
        if (corner, check) in found:
            raise FlowError(f"{check} at {corner} is reported twice")
        found[(corner, check)] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return found


def worst(found, check):
    return min(found[(corner, check)] for corner in CORNERS)


def run(command, log, env):
    """Runs a command in its own process group, its output into log, and stops the group if this script is stopped."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env, start_new_session=True)
        try:
            return process.wait()
        except BaseException:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise


def stop(signum, frame):
    raise Stopped(f"stopped by signal {signum}")


def measure(config, out):
    """Runs the flow and the timing, and returns the route violations and the slacks."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if not config.is_file():
        raise FlowError(f"no config {config}")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # the tools see an empty home folder of their own
    home = out / "home"
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)
    env = dict(os.environ, HOME=str(home))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}"]

    listed = subprocess.run(make + [f"print-{name}" for name in VARIABLES], env=env, capture_output=True, text=True)
    if listed.returncode:
        raise FlowError(f"the flow can't read {config}: {listed.stderr.strip()}")
    variables = flow_variables(listed.stdout)
    env.update(variables)

    # a fresh run, so that no figure comes from an earlier one
    for name in ("LOG_DIR", "RESULTS_DIR", "REPORTS_DIR", "OBJECTS_DIR"):
        folder = pathlib.Path(variables[name]).resolve()
        if ROOT / "build" not in folder.parents:
            raise FlowError(f"{name} {folder} is outside {ROOT / 'build'}")
        shutil.rmtree(folder, ignore_errors=True)

    if run(make + ["finish"], out / "flow.log", env):
        raise FlowError(f"the flow failed, see {out / 'flow.log'} and {variables['LOG_DIR']}")
    route_log = pathlib.Path(variables["LOG_DIR"], "5_2_route.log")
    if not route_log.is_file():
        raise FlowError(f"no {route_log}")
    violations = route_violations(route_log.read_text())

    script = out / "timing.tcl"
    script.write_text(TIMING)
    timing_log = out / "timing.log"
    if run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)], timing_log, env):
        raise FlowError(f"the timing run failed, see {timing_log}")
    return violations, slacks(timing_log.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(ROOT / "flow" / "config.mk"), help="the design's config.mk")
    parser.add_argument("--out", default=str(ROOT / "build" / "flow"), help="folder for this script's logs")
    args = parser.parse_args(argv)

    start = time.monotonic()
    previous = signal.signal(signal.SIGTERM, stop)
    try:
        violations, found = measure(pathlib.Path(args.config).resolve(), pathlib.Path(args.out).resolve())
    except (FlowError, OSError, Stopped, KeyboardInterrupt) as error:
        print(f"flow: {error or 'interrupted'}", file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {usage.ru_utime + usage.ru_stime:.0f} s of CPU in {time.monotonic() - start:.0f} s", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(found, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(found, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
