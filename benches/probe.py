#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# probe.py   deck runner that finds block devices by their nets
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import (BenchError, compose_text, drop_cells, figures_of, read_subckts,  # noqa: E402,F401
                   run)

ROOT = Path(__file__).resolve().parent.parent
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

# {current PATH CELL DRAIN GATE SOURCE} stands for the summed drain current
# of every device of CELL, instanced at PATH, whose gate is GATE and whose
# channel joins DRAIN and SOURCE. An extraction renames devices and may swap
# their drain and source, so no deck can name them itself. The kit's PSP
# model reports ids in the direction in which the channel conducts, so a
# swapped device needs no change of sign.
TERM = re.compile(r"\{current\s+([\w.]+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\}")
SAVE = re.compile(r"^\s*\.?save\b", re.I | re.M)
INCLUDE = re.compile(r"^(\s*\.include\s+)(?![\"'/])(\S+)\s*$", re.I | re.M)


# ================================================================ devices
def devices_of(cells, cell):
    """MOS devices of one cell as (name, model, drain, gate, source)."""
    if cell not in cells:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    found = []
    for words in cells[cell][1]:
        if words[0][0].lower() != "x" or len(words) < 6 or words[5].lower() not in MOS:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        found.append((words[0].lower(), words[5].lower(), drain, gate, source))
    return found


def matches(devices, drain, gate, source):
    """Names and models of the devices with that gate between those nets."""
    return [(name, model) for name, model, d, g, s in devices
            if g == gate and {d, s} == {drain, source}]


def current(cells, path, cell, drain, gate, source):
    """The ngspice expression of one term and the vectors that it reads."""
    found = matches(devices_of(cells, cell), drain, gate, source)
    if not found:
        raise BenchError(f"no device of {cell} with gate {gate} between {drain} and {source}")
    vectors = [f"@n.{path}.{name}.n{model}[ids]" for name, model in found]
    return "(" + " + ".join(vectors) + ")", vectors


# ================================================================ deck
def expand(deck, cells, root=ROOT):
    """The deck with every term replaced, its includes of the netlist's own
    cells dropped and the others made absolute, and the vectors to save."""
    saved = []

    def replace(match):
        expression, vectors = current(cells, *(part.lower() for part in match.groups()))
        saved.extend(vector for vector in vectors if vector not in saved)
        return expression

    text = TERM.sub(replace, drop_cells(deck, cells, root))
    if "{current" in text:
        raise BenchError("a {current ...} term that is not PATH CELL DRAIN GATE SOURCE")
    text = INCLUDE.sub(lambda m: f"{m.group(1)}{Path(root, m.group(2))}", text)
    return text, saved


def compose(deck, header, netlist, saved, extra=""):
    """Title, the corner's header and cells, a save line for each probe, extra
    lines, the deck."""
    # Any save line limits ngspice to what is saved, so a deck that saves
    # nothing itself keeps every vector beside the probes.
    saves = [".save all"] if saved and not SAVE.search(deck) else []
    saves += [f".save {vector}" for vector in saved]
    return compose_text(deck, header, netlist, "\n".join(saves + extra.splitlines()))


def main(argv):
    if len(argv) != 2:
        print("usage: probe.py DECK", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"probe.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        deck = Path(argv[1]).read_text()
        cells = read_subckts(Path(netlist).read_text())
        text, saved = expand(deck, cells)
        output = run(Path(argv[1]).stem, compose(text, header, netlist, saved), folder)
    except (BenchError, OSError) as error:
        print(f"probe.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
