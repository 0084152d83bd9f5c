#!/usr/bin/env python3
"""Datasheet plots, each drawn from a sign-off run.

monitor     monitor frequency against threshold shift at every corner: the model's curve from
            model/params/CORNER.txt and the extracted column's two points from the model bench logs
separation  every word's period against its column's healthy mean, from the separation run's logs
read        a read waveform, from the read bench rerun with its waveforms written out
wakeup      the wake-up waveform, from the wakeup bench rerun with its waveforms written out
"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_inputs  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/colwear.toml"
CORNERS = model_inputs.CORNERS
EDGE = re.compile(r"^\s*(ta|tb)\s*=\s*(\S+)\s*$")
# shift of the model bench's shifted column run
SHIFT_MV = 50

WAVES = {
    "read": {"corner": "tt", "circuit": "extracted column 0", "start_ns": 100, "stop_ns": 150,
             "signals": ["v(clk)", "v(xdut.wl0)", "v(xdut.wl1)", "v(xdut.sae)", "v(xdut.xc0.bl)",
                         "v(xdut.xc0.blb)", "v(q0)"],
             "labels": ["CLK", "WL0", "WL1", "SAE", "BL, column 0", "BLB, column 0", "Q0"]},
    "wakeup": {"corner": "ss_cold", "circuit": "extracted column", "start_ns": 0, "stop_ns": 70,
               "signals": ["v(en)", "v(xdut.vddp)", "v(ready)", "v(clk)", "v(xdut.sae)", "v(q0)"],
               "labels": ["EN", "VDDP", "READY", "CLK", "SAE", "Q0"]},
}


class PlotError(Exception):
    pass


def figures(text, names, where):
    """The named `name = value` figures of a log, each printed exactly once, by the model bench's reader."""
    try:
        return model_bench.figures(text, names)
    except model_bench.BenchError as error:
        raise PlotError(f"{where}: {error}") from None


def word_periods(text, where):
    """Periods of the 16 words from a separation log's ta, tb pairs, and the shifted word."""
    shifted = int(figures(text, ["shifted_word"], where)["shifted_word"])
    edges = []
    for line in text.splitlines():
        match = EDGE.match(line)
        if match:
            try:
                edges.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise PlotError(f"{where}: unparsed line {line.strip()!r}") from None
    if len(edges) != 32 or [name for name, _ in edges] != ["ta", "tb"] * 16:
        raise PlotError(f"{where}: {len(edges)} edges, not 16 ta, tb pairs")
    periods = [edges[2 * i + 1][1] - edges[2 * i][1] for i in range(16)]
    if min(periods) <= 0:
        raise PlotError(f"{where}: a period is not positive")
    if not 0 <= shifted < 16:
        raise PlotError(f"{where}: shifted word {shifted}")
    return periods, shifted


def relative(periods, shifted):
    """Each word's period in percent over the mean of the healthy words."""
    healthy = [p for word, p in enumerate(periods) if word != shifted]
    mean = sum(healthy) / len(healthy)
    return [100 * (p / mean - 1) for p in periods]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def plot_monitor(runs, params_folder, out):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        params = model_inputs.read_params(params_folder / f"{corner}.txt")
        log = runs / f"model_{corner}" / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise PlotError(f"no model bench log {log}")
        column = figures(log.read_text(), ["column_period_ns", "shifted_column_period_ns"], log)
        shifts = [s / 1000 for s in range(0, 151, 5)]
        line, = ax.plot([s * 1000 for s in shifts], [1e-6 / model_bench.period(params, s) for s in shifts],
                        label=corner)
        ax.plot([0, SHIFT_MV], [1e3 / column["column_period_ns"], 1e3 / column["shifted_column_period_ns"]],
                "o", color=line.get_color())
    ax.set_xlabel("access-nMOS threshold shift (mV)")
    ax.set_ylabel("monitor frequency (MHz)")
    ax.set_title("Lines: model; points: extracted column (model bench)")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out)


def plot_separation(runs, out):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for index, corner in enumerate(CORNERS):
        logs = sorted(runs.glob(f"{corner}_sample_*/command.log"))
        if not logs:
            raise PlotError(f"no separation logs for {corner} under {runs}")
        healthy, weak = [], []
        for log in logs:
            periods, shifted = word_periods(log.read_text(), log)
            values = relative(periods, shifted)
            weak.append(values[shifted])
            healthy += [v for word, v in enumerate(values) if word != shifted]
        ax.plot([index + 0.15 * ((i % 5) - 2) / 2 for i in range(len(healthy))], healthy, ".", color="0.5",
                markersize=3, label="healthy words" if index == 0 else None)
        ax.plot([index] * len(weak), weak, "x", color="tab:red", label="word with a 100 mV shift" if index == 0 else None)
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_ylabel("period over the column's healthy mean (%)")
    ax.set_title("Separation run, 10 mismatch samples a corner, extracted column")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out)


def waveform_deck(text, signals, data):
    """The bench deck with its signals saved and written out after its first run."""
    lines = text.splitlines()
    try:
        control = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        run = next(i for i in range(control, len(lines)) if lines[i].strip().lower() == "run")
    except StopIteration:
        raise PlotError("the deck has no .control section with a run") from None
    lines.insert(run + 1, f"wrdata {data} {' '.join(signals)}")
    lines.insert(control, f".save {' '.join(signals)}")
    return "\n".join(lines) + "\n"


def read_wrdata(path, count):
    """Time and values of a wrdata file, which repeats the time before every signal."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise PlotError(f"{path}: a row of {len(words)} values, not {2 * count}")
        rows.append([float(w) for w in words])
    if len(rows) < 10:
        raise PlotError(f"{path}: {len(rows)} rows")
    time = [row[0] for row in rows]
    return time, [[row[2 * i + 1] for row in rows] for i in range(count)]


def plot_wave(name, out, build):
    spec = WAVES[name]
    folder = build / name
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, name, "--corner", spec["corner"], "--out", str(folder)]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise PlotError(f"{' '.join(command)} failed")
    run = folder / "spec" / name / spec["corner"]
    deck = run / "run.sp"
    if not deck.is_file():
        raise PlotError(f"no deck {deck}")
    (run / "wave.sp").write_text(waveform_deck(deck.read_text(), spec["signals"], "wave.txt"))
    with open(run / "wave.log", "w") as log:
        if subprocess.run(["ngspice", "-b", "wave.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise PlotError(f"ngspice failed in {run}")
    time, values = read_wrdata(run / "wave.txt", len(spec["signals"]))
    plt = pyplot()
    fig, axes = plt.subplots(len(values), 1, sharex=True, figsize=(5.5, 0.7 * len(values) + 0.8), dpi=110)
    for ax, label, trace in zip(axes, spec["labels"], values):
        ax.plot([t * 1e9 for t in time], trace, linewidth=0.9)
        ax.set_ylabel(label, rotation=0, ha="right", va="center")
        ax.set_ylim(-0.1, 2.0)
        ax.set_yticks([0, 1.8])
        ax.grid(alpha=0.3)
    axes[-1].set_xlim(spec["start_ns"], spec["stop_ns"])
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"{name} bench at {spec['corner']}, {spec['circuit']} (V)")
    fig.tight_layout(h_pad=0.2)
    fig.savefig(out)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plot", choices=("monitor", "separation", "read", "wakeup"))
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "model_inputs",
                        help="model_inputs output folder, which holds the model and separation runs")
    parser.add_argument("--params", type=pathlib.Path, default=ROOT / "model" / "params")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build" / "plots")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        if args.plot == "monitor":
            plot_monitor(args.runs, args.params, args.out)
        elif args.plot == "separation":
            plot_separation(args.runs / "separation" / "spec" / "separation", args.out)
        else:
            args.build.mkdir(parents=True, exist_ok=True)
            plot_wave(args.plot, args.out, args.build.resolve())
    except (OSError, PlotError, model_bench.BenchError, model_inputs.InputError) as error:
        print(f"plot_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
