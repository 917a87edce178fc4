#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spice.py   netlist reading and ngspice runs for command benches
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@:]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|failed!|no such command|unable to find|"
                     r"incomplete or empty netlist|^\s*undefined", re.I)


class BenchError(Exception):
    """A simulation, netlist or parameter that the bench cannot use."""


# ================================================================ netlists
def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"not a value: {text!r}")
    return float(match.group(1))*SCALE.get((match.group(2) or "").lower(), 1.0)


def read_subckts(text):
    """Subcircuits as {name: (ports, [element lines])}, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subckts[current] = ([port.lower() for port in words[2:]], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            subckts[current][1].append(words)
    return subckts


INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.I)


def drop_cells(text, cells, root):
    """The deck without its includes of cells that the netlist already holds.

    The decks include ip/jerra.spice, whose hierarchical jerra would clash
    with the extraction's flat subcircuit of the same name.
    """
    kept = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = Path(root, match.group(1))
            defined = set(read_subckts(path.read_text())) if path.is_file() else set()
            if defined and defined <= set(cells):
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


# ================================================================ ngspice
def compose(deck, header, netlist, extra=""):
    """The deck file's title, the corner's header and cells, extra lines, then the deck."""
    return compose_text(Path(deck).read_text(), header, netlist, extra)


def compose_text(text, header, netlist, extra=""):
    """As compose, for a deck already read."""
    lines = text.splitlines()
    head = [lines[0], f'.include "{header}"', f'.include "{netlist}"', *extra.splitlines()]
    return "\n".join(head + lines[1:]) + "\n"


def run(name, text, folder):
    """ngspice on one deck; its standard output, with errors raised."""
    Path(folder, f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log = Path(folder, f"{name}.log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{log}: ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{log}: {line.strip()}")
    return result.stdout


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures
