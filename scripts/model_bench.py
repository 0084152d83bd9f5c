#!/usr/bin/env python3
"""Model bench: fits the real-number model from block simulations at the corner, runs the model, and
prints error_pct, the model's monitor period against the extracted column's at a 50 mV access shift,
which the fit does not use.

The level sensor gives its thresholds and its noise near the fold. In the column, the drawn cell's read
current is swept at shifts of 0, 100 and 150 mV and fitted with
I = beta * (v_ov - dvt)^alpha * (1 + lambda * (v - v_low)), and then, with the word lines off and a bench
sink of the cell's current on BL, the loop gives the bitline capacitance, the refill top and the fixed
delay from trip to the end of refill.
"""

import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import run_deck  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model" / "blocks.sp"
COLUMN = ROOT / "benches" / "model" / "column.sp"
MODEL = ROOT / "model" / "colwear_model.sv"
FREQUENCY_TB = ROOT / "model" / "frequency_tb.sv"

FIT_SHIFTS_MV = (0, 100, 150)
CHECK_SHIFT_MV = 50
# the column deck measures word 3 holding 0, column 0
WORD, COLUMN_INDEX = 3, 0
TIMEOUT = 1800

# read access of the sign-off run, and READY 21 ns after EN everywhere, above the wake timer's 15.8 ns at
# ss_cold (aon_tb, schematic), so that the model never raises READY early (s)
ACCESS = {"tt": 2.13e-9, "ss_cold": 3.27e-9, "ff_hot": 1.71e-9, "sf_hot": 2.53e-9, "fs_cold": 2.63e-9}
READY = {"tt": 21e-9, "ss_cold": 21e-9, "ff_hot": 21e-9, "sf_hot": 21e-9, "fs_cold": 21e-9}

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def figures(text, names):
    """The named figures of an ngspice log, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unparsed {name}: {match.group(2)!r}")
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    return found


def read_table(path):
    """Pairs of bitline voltage and read current written by wrdata."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"unparsed line in {path}: {line!r}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise BenchError(f"unparsed line in {path}: {line!r}")
    if len(rows) < 3:
        raise BenchError(f"{path} has {len(rows)} points")
    return sorted(rows)


def interpolate(rows, v):
    for (v0, i0), (v1, i1) in zip(rows, rows[1:]):
        if v0 <= v <= v1:
            return i0 + (i1 - i0) * (v - v0) / (v1 - v0)
    raise BenchError(f"{v:.3f} V is outside the swept range {rows[0][0]:.3f} to {rows[-1][0]:.3f} V")


def fit_lambda(rows, v_low, v_top):
    """Least-squares line of I against v over the discharge swing, normalised at v_low."""
    points = [(v, i) for v, i in rows if v_low <= v <= v_top]
    if len(points) < 3:
        raise BenchError("fewer than three current points between the threshold and the refill top")
    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_i = sum(i for _, i in points) / count
    slope = sum((v - mean_v) * (i - mean_i) for v, i in points) / sum((v - mean_v) ** 2 for v, _ in points)
    at_low = mean_i + slope * (v_low - mean_v)
    if at_low <= 0:
        raise BenchError("read current at the threshold is not positive")
    return slope / at_low


def fit_shift(currents):
    """beta, v_ov and alpha of I = beta * (v_ov - dvt)^alpha through the currents at FIT_SHIFTS_MV."""
    i0, i1, i2 = (currents[shift] for shift in FIT_SHIFTS_MV)
    d1, d2 = FIT_SHIFTS_MV[1] / 1000, FIT_SHIFTS_MV[2] / 1000
    if not (i0 > i1 > i2 > 0):
        raise BenchError(f"read current does not fall with the shift: {i0:.4g}, {i1:.4g}, {i2:.4g} A")
    target = math.log(i1 / i0) / math.log(i2 / i0)

    def ratio(v_ov):
        return math.log(1 - d1 / v_ov) / math.log(1 - d2 / v_ov)

    # ratio rises from 0 towards d1/d2 as v_ov grows, so bisect on it
    low, high = d2 * 1.0001, 20.0
    if not ratio(low) < target < ratio(high):
        raise BenchError(f"current ratios {i1 / i0:.4f}, {i2 / i0:.4f} fit no power law")
    for _ in range(200):
        middle = (low + high) / 2
        if ratio(middle) < target:
            low = middle
        else:
            high = middle
    v_ov = (low + high) / 2
    alpha = math.log(i1 / i0) / math.log(1 - d1 / v_ov)
    beta = i0 / v_ov ** alpha
    return beta, v_ov, alpha


def period(params, dvt, mcap=True):
    """The model's period equation, for the report and the tests."""
    capacitance = params["c_bitline"] + (params["c_mon"] if mcap else 0)
    swing = params["v_top"] - params["v_low"]
    current = params["beta"] * (params["v_ov"] - dvt) ** params["alpha"]
    discharge = capacitance * math.log(1 + params["lambda"] * swing) / (params["lambda"] * current)
    return params["t_fixed"] + discharge


def constant_current_capacitance(current, discharge, top, v_low):
    if top <= v_low or discharge <= 0:
        raise BenchError(f"no discharge from {top:.3f} V to {v_low:.3f} V in {discharge:.3g} s")
    return current * discharge / (top - v_low)


def jitter(output_noise, gain, slew):
    """One sigma of a period: the sensor's output noise referred to its input over the bitline's slew,
    at the trip that starts the period and the one that ends it."""
    if gain <= 1 or slew <= 0:
        raise BenchError(f"sensor gain {gain:.3g} or slew {slew:.3g} V/s leaves the jitter undefined")
    return math.sqrt(2) * output_noise / gain / slew


def error_pct(column_ns, model_ns):
    """Frequency error of the model against the column, in percent of the column's frequency."""
    if column_ns <= 0 or model_ns <= 0:
        raise BenchError(f"periods {column_ns} and {model_ns} ns")
    return 100 * abs(column_ns / model_ns - 1)


def write_params(path, params):
    names = ("vdd", "beta", "v_ov", "alpha", "lambda", "v_low", "v_top", "c_mon", "c_bitline", "t_fixed",
             "jitter", "t_ready", "t_access")
    lines = [f"{name} {params[name]:.6e}" for name in names]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(run_deck.SPICEINIT)
    try:
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} timed out")
    output = (folder / f"{name}.log").read_text()
    found = run_deck.errors(output)
    if result.returncode != 0 or found:
        raise BenchError(f"{name} failed in {folder}: " + "; ".join(found[:5] or output.splitlines()[-5:]))
    return output


def model_period(folder, params_path, shift_mv):
    build = folder / "model.vvp"
    if not build.exists():
        result = subprocess.run(["iverilog", "-g2012", "-o", str(build), str(MODEL), str(FREQUENCY_TB)],
                                capture_output=True, text=True, timeout=TIMEOUT)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed: {result.stderr.strip()[-500:]}")
    result = subprocess.run(["vvp", "-n", str(build), f"+colwear_params={params_path}", f"+word={WORD}",
                             f"+column={COLUMN_INDEX}", "+data=0", f"+shift_mv={shift_mv}", "+mcap=1"],
                            capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        raise BenchError(f"model run failed: {(result.stdout + result.stderr).strip()[-500:]}")
    return figures(result.stdout, ["model_period_ns"])["model_period_ns"]


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)
    try:
        if corner not in ACCESS:
            raise BenchError(f"no access and wake-up figures for corner {corner}")

        # blocks
        text = run_deck.assemble(BLOCKS.read_text().replace("@VDD@", f"{vdd:g}"), header, netlist, "xdut")
        log = simulate(folder, "blocks", text)
        sensor = figures(log, ["falling_threshold_v", "rising_threshold_v", "sensor_gain", "output_noise_v"])
        v_low = sensor["falling_threshold_v"]

        # drawn cell, then the column on a sink of the cell's own current at the threshold
        deck = COLUMN.read_text().replace("@VLOW@", f"{v_low:.6f}")
        log = simulate(folder, "column", run_deck.assemble(deck, header, netlist, "xdut"))
        tables = {shift: read_table(folder / f"read_current_{shift}") for shift in FIT_SHIFTS_MV}
        currents = {shift: interpolate(rows, v_low) for shift, rows in tables.items()}
        column = figures(log, ["sink_fixed_ns", "sink_discharge_ns", "sink_top_v", "bare_discharge_ns",
                               "bare_top_v", "column_period_ns", "shifted_column_period_ns"])

        # fit
        v_top = column["sink_top_v"]
        beta, v_ov, alpha = fit_shift(currents)
        params = {
            "vdd": vdd, "beta": beta, "v_ov": v_ov, "alpha": alpha,
            "lambda": fit_lambda(tables[0], v_low, v_top), "v_low": v_low, "v_top": v_top,
            "c_bitline": constant_current_capacitance(currents[0], column["bare_discharge_ns"] * 1e-9,
                                                      column["bare_top_v"], v_low),
            "t_fixed": column["sink_fixed_ns"] * 1e-9, "t_ready": READY[corner], "t_access": ACCESS[corner],
        }
        loaded = constant_current_capacitance(currents[0], column["sink_discharge_ns"] * 1e-9, v_top, v_low)
        params["c_mon"] = loaded - params["c_bitline"]
        if params["c_mon"] <= 0:
            raise BenchError(f"the monitor capacitors add {params['c_mon']:.3g} F")
        params["jitter"] = jitter(sensor["output_noise_v"], sensor["sensor_gain"], currents[0] / loaded)
        params_path = folder / "params.txt"
        write_params(params_path, params)

        # model against the column
        drawn = model_period(folder, params_path, 0)
        shifted = model_period(folder, params_path, CHECK_SHIFT_MV)
    except (OSError, BenchError, run_deck.DeckError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name in ("beta", "v_ov", "alpha", "lambda", "v_low", "v_top", "c_mon", "c_bitline", "t_fixed", "jitter"):
        print(f"{name} = {params[name]:.6g}")
    print(f"column_period_ns = {column['column_period_ns']:.4f}")
    print(f"model_period_ns = {drawn:.4f}")
    print(f"drawn_error_pct = {error_pct(column['column_period_ns'], drawn):.3f}")
    print(f"shifted_column_period_ns = {column['shifted_column_period_ns']:.4f}")
    print(f"shifted_model_period_ns = {shifted:.4f}")
    print(f"error_pct = {error_pct(column['shifted_column_period_ns'], shifted):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
