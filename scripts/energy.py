#!/usr/bin/env python3
"""Energy a cycle of each block of the macro, in write and in read cycles, on the power bench's stimulus.

Every supply pin of a block is fed from its own 0 V source in a copy of the netlists in the run folder.
"""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches
import run_deck

CONFIG = "signoff/colwear.toml"
RECORD = "currents.txt"
TABLE = "energy.md"
SUPPLY_NETS = {"vdd", "vddp"}
SUPPLY_PORTS = {"vdd", "vddp", "vpwr", "vpb"}
SC_HD = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# blocks by instance name in each subcircuit; an instance that none names is a block of its own
BLOCKS = {
    "column": [(r"xr\d+", "bitcells"), (r"xpre", "precharge"), (r"xwd", "write_driver"), (r"xsa", "sense_amp"),
               (r"xmsb?", "monitor_switches"), (r"xmcb?", "monitor_caps"), (r"xls", "level_sensor"),
               (r"xos", "one_shot"), (r"xrf", "refill"), (r"xd\d", "divider"),
               (r"xdi|xtn|xte|xid|xmn|xme|xmb\d", "test_gates")],
    "colwear": [(r"xctl", "control"), (r"xdec", "decoder"), (r"xc\d+", "column")],
    "aon": [(r"xh", "header"), (r"xhd", "header_driver"), (r"xwt", "wake_timer"), (r"xcl", "clamp_gate")],
    "": [(r"xmon\d+|xready", "loads")],
}
LABELS = {
    "bitcells": "bitcells", "precharge": "array precharge", "write_driver": "write drivers",
    "sense_amp": "sense amplifiers", "monitor_switches": "monitor switches", "monitor_caps": "monitor capacitors",
    "level_sensor": "level sensors", "one_shot": "one-shots", "refill": "refill", "divider": "dividers",
    "test_gates": "test-mode gates", "control": "control", "decoder": "decoder and word lines",
    "header": "header", "header_driver": "header driver", "wake_timer": "wake timer",
    "clamp_gate": "word-line clamp gate", "column": "columns (extracted)", "loads": "bench loads on MON and READY",
}


class EnergyError(Exception):
    pass


# netlists

def logical_lines(text):
    """Lines with their continuations joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


def subcircuit_ports(text):
    """Port list of every .subckt in a netlist, by lower-case name."""
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise EnergyError(f"unparsed line: {line!r}")
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def subcircuit(text, name):
    """Port list and body lines of one .subckt."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, body = [word for word in words[2:] if "=" not in word], []
        elif keyword == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(line)
    raise EnergyError(f"no complete .subckt {name}")


def block_of(parent, instance):
    for pattern, block in BLOCKS.get(parent, []):
        if re.fullmatch(pattern, instance.lower()):
            return block
    return instance.lower()


def split(parent, lines, ports, descend, shared=False):
    """Body lines with each instance's supply pins on a node of its block, fed from the supply through a
    0 V source. Instances of the cells in descend keep their supplies, since their own copy is split.
    With shared, the block nodes are global (one for all copies of parent) and the sources are left to the
    caller. Returns the lines, the sources as (name, block, supply net, block node, global) and the
    descended instances as (instance, cell, nets)."""
    kept, sources, children = [], {}, []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            kept.append(line)
            continue
        nets = [word for word in words[1:] if "=" not in word]
        cell = nets.pop().lower()
        if cell not in ports:
            raise EnergyError(f"{words[0]} in {parent or 'the deck'} is an instance of {cell}, which no netlist holds")
        if len(nets) != len(ports[cell]):
            raise EnergyError(f"{words[0]} has {len(nets)} pins and {cell} {len(ports[cell])} ports")
        if cell in descend:
            children.append((words[0].lower(), cell, nets))
            kept.append(line)
            continue
        block = block_of(parent, words[0])
        pins = list(words)
        for index, (net, port) in enumerate(zip(nets, ports[cell])):
            if port.lower() in SUPPLY_PORTS and net.lower() in SUPPLY_NETS:
                supply = net.lower()
                node = f"{parent}_{supply}_{block}" if shared else f"{supply}_{block}"
                sources[f"vsup_{block}_{supply}"] = (block, supply, node, shared)
                pins[index + 1] = node
        kept.append(" ".join(pins))
    if not shared:
        kept += [f"{name} {supply} {node} 0" for name, (block, supply, node, _) in sources.items()]
    return kept, [(name, *source) for name, source in sources.items()], children


def probes(name, path, nets, plans):
    """(block, current, supply node, block node) of every source under an instance of name at path, as ngspice
    names them.
    nets maps the subcircuit's ports to the nodes that they are at the top level."""
    _, sources, children = plans[name]

    def node(net):
        return nets.get(net.lower(), f"{path}.{net.lower()}" if path else net.lower())

    found = []
    for source, block, supply, block_node, shared in sources:
        current = f"i(v.{path}.{source})" if path else f"i({source})"
        found.append((block, current, node(supply), block_node if shared else node(block_node)))
    for instance, cell, pins in children:
        ports = plans[cell][0]
        found += probes(cell, f"{path}.{instance}" if path else instance,
                        {port.lower(): node(net) for port, net in zip(ports, pins)}, plans)
    return found


def energy_netlist(netlist_text, ports):
    """Split copies of the column (when it is hierarchical), the always-on block and the macro, and the
    plan of every split subcircuit: (ports, sources, descended instances)."""
    plans, texts = {}, {}
    column_ports, column = subcircuit(netlist_text, "column")
    hierarchical = any(line.split()[0].lower().startswith("x") and line.split()[-1].lower() == "bitcell"
                       for line in column if line.split())
    descend = {"aon"} | ({"column"} if hierarchical else set())
    sources = {"column": (column_ports, column)} if hierarchical else {}
    for name in ("aon", "colwear"):
        sources[name] = subcircuit((ROOT / "spice" / f"{name}.spice").read_text(), name)
    # A 0 V source in every copy of the column stalled the transient (timestep too small as VDDP rose), so
    # the column's block nodes are global and fed once, from the macro.
    shared = []
    for name, (subckt_ports, body) in sources.items():
        lines, found, children = split(name, body, ports, descend, shared=name == "column")
        if name == "column":
            shared, found = found, []
        elif name == "colwear" and shared:
            instance = next((nets for _, cell, nets in children if cell == "column"), None)
            if instance is None:
                raise EnergyError("the macro holds no column")
            pins = {port.lower(): net for port, net in zip(column_ports, instance)}
            for source, block, supply, node, _ in shared:
                lines.append(f"vsup_column_{block}_{supply} {pins[supply]} {node} 0")
                found.append((f"vsup_column_{block}_{supply}", block, pins[supply].lower(), node, True))
        plans[name] = (subckt_ports, found, children)
        texts[name] = "\n".join([f".subckt {name} {' '.join(subckt_ports)}"] + lines + [f".ends {name}"])

    # the column in place, the other two after it
    out, skip = [], False
    for line in logical_lines(netlist_text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "column":
            skip = hierarchical
            if hierarchical:
                out.append(texts["column"])
                continue
        if skip:
            skip = not (words and words[0].lower() == ".ends")
            continue
        out.append(line)
    out += ["", texts["aon"], "", texts["colwear"], ""]
    if shared:
        out.insert(0, ".global " + " ".join(node for _, _, _, node, _ in shared))
    return "\n".join(out), plans, hierarchical


def deck_ports(deck, netlist_text):
    """Ports of every subcircuit that the bench can instantiate: the supplied netlist, the project's own
    netlists and the standard cells of the bench's loads."""
    ports = {}
    for path in sorted((ROOT / "build" / "cells").glob("*.spice")) + sorted((ROOT / "spice").glob("*.spice")):
        ports.update(subcircuit_ports(path.read_text()))
    if "sky130_fd_sc_hd__" in deck:
        library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / SC_HD
        ports.update(subcircuit_ports("\n".join(line for line in library.read_text().splitlines()
                                                if line.lower().startswith(".subckt"))))
    ports.update(subcircuit_ports(netlist_text))
    return ports


# stimulus

def window(deck):
    """Start and stop of the power bench's mean, in ns."""
    match = re.search(r"^meas tran ivdd avg i\(vvdd\) from=([0-9.]+)n to=([0-9.]+)n\s*$", deck, re.MULTILINE)
    if not match:
        raise EnergyError("the power bench has no mean of i(vvdd)")
    return float(match.group(1)), float(match.group(2))


def write_levels(deck):
    """Points (ns, level) of WE's source."""
    match = re.search(r"^vin_we \S+ \S+ pwl\((.*)\)\s*$", deck, re.MULTILINE)
    if not match:
        raise EnergyError("the power bench has no source on WE")
    words = match.group(1).split()
    if len(words) % 2:
        raise EnergyError(f"odd point list on WE: {match.group(1)!r}")
    points = []
    for time, level in zip(words[::2], words[1::2]):
        number = re.fullmatch(r"([0-9.]+)(n?)", time)
        value = re.fullmatch(r"\{([01])\*vdd\}", level)
        if not number or not value:
            raise EnergyError(f"unparsed point on WE: {time} {level}")
        points.append((float(number.group(1)), int(value.group(1))))
    return points


def cycles(deck):
    """(start, stop, kind) of each cycle in the window, kind being write or read by WE at its CLK edge."""
    start, stop = window(deck)
    points = write_levels(deck)
    count = round((stop - start) / gen_benches.PERIOD)
    if count < 1 or abs(start + count * gen_benches.PERIOD - stop) > 1e-6:
        raise EnergyError(f"the window {start:g} to {stop:g} ns is not whole periods")
    found = []
    for index in range(count):
        edge = start + index * gen_benches.PERIOD
        # WE is registered at the rising edge and changes half a period before it
        level = [value for time, value in points if time <= edge - 1.0][-1]
        found.append((edge, edge + gen_benches.PERIOD, "write" if level else "read"))
    if {kind for _, _, kind in found} != {"write", "read"}:
        raise EnergyError("the window holds no write or no read cycle")
    return found


# record

def read_record(path):
    """Columns of a wrdata file written with one scale and vector names, by name."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise EnergyError(f"cannot read the record: {error}") from None
    if not lines:
        raise EnergyError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise EnergyError(f"{path} has no vector names")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise EnergyError(f"{path} line {number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise EnergyError(f"{path} line {number}: unparsed line {line.strip()!r}") from None
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2 or any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise EnergyError(f"{path} has no rising time scale")
    return dict(zip(names, columns))


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, interpolating at both ends."""
    if start < time[0] or stop > time[-1]:
        raise EnergyError(f"the record ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")

    def at(moment):
        index = next(index for index in range(1, len(time)) if time[index] >= moment)
        fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
        return values[index - 1] + fraction * (values[index] - values[index - 1])

    points = [(start, at(start))] + [(t, v) for t, v in zip(time, values) if start < t < stop] + [(stop, at(stop))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def energies(record, sums, supply, spans):
    """pJ of each block and of the supply in each cycle.
    sums maps block to [(current, voltage)], supply is (current, voltage) of the bench's source, whose current
    is negative, and spans are (start, stop, kind) in ns. Returns {block: [pJ a cycle]}, with 'total' from
    the supply."""
    result = {}
    for block, pairs in list(sums.items()) + [("total", [supply])]:
        for current, voltage in pairs:
            for name in (current, voltage):
                if name not in record:
                    raise EnergyError(f"the record has no {name}")
        power = [sum(record[current][index] * record[voltage][index] for current, voltage in pairs)
                 for index in range(len(record["time"]))]
        sign = -1 if block == "total" else 1
        result[block] = [sign * integral(record["time"], power, start * 1e-9, stop * 1e-9) * 1e12
                         for start, stop, _ in spans]
    return result


def summary(result, spans):
    """(block, write pJ, read pJ, mean pJ) of every block, largest first, then the sum of blocks and the total."""
    kinds = [kind for _, _, kind in spans]

    def mean(values, kind=None):
        chosen = [value for value, other in zip(values, kinds) if kind in (None, other)]
        return sum(chosen) / len(chosen)

    rows = [(block, mean(values, "write"), mean(values, "read"), mean(values))
            for block, values in result.items() if block != "total"]
    rows.sort(key=lambda row: -row[3])
    blocks = [sum(row[index] for row in rows) for index in (1, 2, 3)]
    total = result["total"]
    return rows + [("sum of blocks", *blocks), ("total from VDD", mean(total, "write"), mean(total, "read"), mean(total))]


def table(rows, title):
    lines = [f"## {title}", "", "| Block | Write cycle (pJ) | Read cycle (pJ) | Mean (pJ) |", "|---|---:|---:|---:|"]
    lines += [f"| {LABELS.get(block, block)} | {write:.3f} | {read:.3f} | {mean:.3f} |" for block, write, read, mean in rows]
    return "\n".join(lines) + "\n"


# bench

def energy_deck(header, netlist, folder):
    """The power bench on split netlists, with its record of block currents.
    Returns the deck, the record's currents as {name: (block, voltage)}, the cycles and whether the column
    is hierarchical."""
    cells = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
    deck = "\n".join(gen_benches.power_bench(cells)) + "\n"
    if ".options klu bypass=0" not in deck:
        raise EnergyError("the power bench does not run with bypass off")
    spans = cycles(deck)
    netlist_text = pathlib.Path(netlist).read_text()
    ports = deck_ports(deck, netlist_text)

    # split netlists, and the bench's loads on their own source
    text, plans, hierarchical = energy_netlist(netlist_text, ports)
    split_path = folder / "energy_cells.spice"
    split_path.write_text(text)
    lines = deck.splitlines()
    top = [line for line in lines if line.split() and line.split()[0].lower().startswith("x")]
    top_lines, top_sources, children = split("", top, ports, {"colwear"})
    plans[""] = ([], top_sources, children)
    replaced = dict(zip(top, top_lines))
    lines = [replaced.get(line, line) for line in lines]
    sources = top_lines[len(top):]

    # one current a block and supply, summed over the columns in the control section
    sums, moved = {}, {}
    for block, current, supply, node in probes("", "", {}, plans):
        sums.setdefault((block, f"v({supply})"), []).append(current)
        if "." in supply:
            moved.setdefault(supply, node)
    vectors = {f"i_{block}_{index}": (block, voltage, currents)
               for index, ((block, voltage), currents) in enumerate(sorted(sums.items()))}
    voltages = sorted({voltage for _, voltage, _ in vectors.values()} | {"v(vdd)"})
    control = ["set wr_singlescale", "set wr_vecnames"]
    control += [f"let {name} = {' + '.join(currents)}" for name, (_, _, currents) in vectors.items()]
    control.append(f"wrdata {RECORD} i(vvdd) {' '.join(voltages)} {' '.join(vectors)}")
    out = []
    for line in lines:
        if line.startswith(".save "):
            out.append(" ".join([line] + [voltage for voltage in voltages if voltage != "v(vdd)"]))
            out += [f".save {' '.join(currents)}" for _, _, currents in vectors.values()]
        elif line == ".endc":
            out += control + [line]
        elif line.startswith("xdut "):
            out += [line] + sources
        elif line.startswith(".ic "):
            # KLU refuses an .ic on a node that holds only sources, so it goes to a block's side of one
            for supply, node in moved.items():
                line = line.replace(f"v({supply})=", f"v({node})=")
            out.append(line)
        else:
            out.append(line)

    # the split netlist holds the supplied one, and takes the place of the macro's own files
    text = run_deck.assemble("\n".join(out) + "\n", header, str(split_path), r"xdut\.xc\d+")
    return text, {name: (block, voltage) for name, (block, voltage, _) in vectors.items()}, spans, hierarchical


def bench():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"energy: {error.args[0]} is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)
    try:
        text, vectors, spans, hierarchical = energy_deck(header, netlist, folder)
    except (OSError, EnergyError, run_deck.DeckError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(run_deck.SPICEINIT)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    output = (folder / "run.log").read_text()
    problems = run_deck.errors(output)
    if result.returncode != 0 or problems:
        print("\n".join(problems[:10] or output.splitlines()[-10:]), file=sys.stderr)
        print(f"energy: ngspice failed in {folder}", file=sys.stderr)
        return 1

    try:
        record = read_record(folder / RECORD)
        pairs = {}
        for name, (block, voltage) in vectors.items():
            pairs.setdefault(block, []).append((name, voltage))
        rows = summary(energies(record, pairs, ("i(vvdd)", "v(vdd)"), spans), spans)
        logged = re.findall(r"^active_power_mw\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(logged) != 1:
            raise EnergyError("the run printed no active_power_mw")
        bench_mw = float(logged[0])
    except (EnergyError, ValueError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    view = "schematic column" if hierarchical else "extracted column"
    period = gen_benches.PERIOD
    total = rows[-1][3]
    report = table(rows, f"Energy a cycle at {corner}, {view}, 16 columns")
    report += (f"\nactive_power_mw of the power bench: {bench_mw:.4f} mW ({bench_mw * period:.3f} pJ a cycle), "
               f"ngspice {cpu:.0f} s of CPU\n")
    (folder / TABLE).write_text(report)
    for block, write, read, mean in rows[:-2]:
        print(f"{block}_pj = {mean:.4f}")
    print(f"write_pj = {rows[-1][1]:.4f}")
    print(f"read_pj = {rows[-1][2]:.4f}")
    print(f"total_pj = {total:.4f}")
    print(f"blocks_pj = {rows[-2][3]:.4f}")
    print(f"active_power_mw = {bench_mw:.4f}")
    print(f"record_power_mw = {total / period:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


# driver

# the schematic macro with bypass off runs longer than an hour at tt
def config_text():
    return "\n".join([f'include = "{CONFIG}"', "", "[[bench]]", 'name = "energy"',
                      'command = "python3 scripts/energy.py --bench"', 'cell = "column"', "minutes = 180", ""])


def drive(args):
    view = "schematic" if args.schematic else "extracted"
    out = pathlib.Path(args.out).resolve() / view
    out.mkdir(parents=True, exist_ok=True)
    (out / "energy.toml").write_text(config_text())
    command = ["signoff", "sim", str(out / "energy.toml"), "energy", "--corner", args.corner, "--out", str(out / "sim")]
    if args.schematic:
        command.append("--schematic")
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    (out / "sim.log").write_text(" ".join(command) + "\n" + text)
    report = out / "sim" / "spec" / "energy" / args.corner / TABLE
    if os.waitstatus_to_exitcode(status) != 0 or not report.exists():
        print(text, end="")
        print(f"energy: signoff sim failed, see {out / 'sim.log'}", file=sys.stderr)
        return 1
    text = report.read_text() + f"signoff sim {usage.ru_utime + usage.ru_stime:.0f} s of CPU in all\n"
    (out / TABLE).write_text(text)
    print(text, end="")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="store_true", help="run as signoff's bench, in $SIGNOFF_DIR")
    parser.add_argument("--out", default=str(ROOT / "build" / "energy"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schematic", action="store_true", help="the schematic column in place of the extracted one")
    args = parser.parse_args(argv)
    return bench() if args.bench else drive(args)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
