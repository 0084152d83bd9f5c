#!/usr/bin/env python3
"""Runs a bench deck on the column netlist that sign-off supplies, schematic or extracted.

An extracted column is flat and its devices are renumbered, so the access device that a deck shifts
(@m.COLUMN.xrW.xmS...) is found by its nets, and inner nets (COLUMN.xr3.q) take their flat names (COLUMN.xr3_q).
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICE = r"@m\.({column})\.xr(\d+)\.xm([12])\.msky130_fd_pr__nfet_01v8\[(\w+)\]"
NET = r"(?<!@m\.)\b({column})\.((?:\w+\.)+\w+)"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n"


class DeckError(Exception):
    pass


def subcircuits(text):
    """Body lines of every .subckt in a netlist, by lower-case name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    bodies = {}
    name = None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise DeckError(f"unparsed line: {line!r}")
            name = words[1].lower()
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    return bodies


def access_devices(column):
    """Map (word, side) to the instance name of each access device in an extracted column body.
    Side 1 joins BL to the cell's Q, side 2 joins BLB to its QB."""
    devices = {}
    for words in column:
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        if words[5].lower() != "sky130_fd_pr__nfet_01v8":
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        match = re.fullmatch(r"wl(\d+)", gate)
        if not match:
            continue
        word = int(match.group(1))
        for side, bitline, node in ((1, "bl", f"xr{word}_q"), (2, "blb", f"xr{word}_qb")):
            if {drain, source} == {bitline, node}:
                if (word, side) in devices:
                    raise DeckError(f"two access devices for word {word} side {side}")
                devices[(word, side)] = words[0].lower()
    return devices


def rewrite(deck, column_path, bodies):
    """The deck with its shifted devices and inner nets named as in the supplied column."""
    column = bodies.get("column")
    if column is None:
        raise DeckError("the netlist has no .subckt column")
    if any(words[-1].lower() == "bitcell" for words in column):
        return deck
    devices = access_devices(column)

    def device(match):
        word, side = int(match.group(2)), int(match.group(3))
        if (word, side) not in devices:
            raise DeckError(f"no access device of word {word} side {side} in the extracted column")
        return f"@m.{match.group(1)}.{devices[(word, side)]}.msky130_fd_pr__nfet_01v8[{match.group(4)}]"

    deck = re.sub(DEVICE.format(column=column_path), device, deck)
    return re.sub(NET.format(column=column_path), lambda match: f"{match.group(1)}.{match.group(2).replace('.', '_')}", deck)


def assemble(deck, header, netlist, column_path):
    """A runnable deck: sign-off's header and netlist first, then the bench without its own copies of them."""
    bodies = subcircuits(pathlib.Path(netlist).read_text())
    lines = deck.splitlines()
    if not lines:
        raise DeckError("empty deck")
    kept = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+\$ROOT/(?:build/cells|spice)/(\w+)\.spice\s*$", line)
        if match and match.group(1).lower() in bodies:
            continue
        kept.append(line)
    body = "\n".join(kept)
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    body = rewrite(body, column_path, bodies)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def errors(log, may_fail=()):
    """ngspice's error lines, leaving out failed measures that the bench expects."""
    found = []
    for line in log.splitlines():
        if not re.match(r"\s*(error|.*fatal)", line, re.IGNORECASE):
            continue
        match = re.match(r"\s*Error: measure\s+(\w+)\s", line)
        if match and match.group(1) in may_fail:
            continue
        found.append(line.strip())
    return found


def figures(log):
    return [line.strip() for line in log.splitlines() if FIGURE.match(line)]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--column", default="xdut", help="regular expression of the column instance paths")
    parser.add_argument("--macro", action="store_const", dest="column", const=r"xdut\.xc\d+",
                        help="the deck's columns are xdut.xc0 to xdut.xc15")
    parser.add_argument("--post", help="a command run in the run folder after ngspice")
    parser.add_argument("--may-fail", nargs="*", default=[], help="measures whose failure the bench expects")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"run_deck: {error.args[0]} is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)
    try:
        text = assemble(pathlib.Path(args.deck).read_text(), header, netlist, args.column)
    except (OSError, DeckError) as error:
        print(f"run_deck: {error}", file=sys.stderr)
        return 1
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    found = errors(output, set(args.may_fail))
    if result.returncode != 0 or found:
        print("\n".join(found[:10] or output.splitlines()[-10:]), file=sys.stderr)
        print(f"run_deck: ngspice failed in {folder}", file=sys.stderr)
        return 1
    print("\n".join(figures(output)))
    if args.post:
        return subprocess.run(args.post, shell=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder))).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
