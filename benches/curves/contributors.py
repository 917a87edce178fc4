#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# contributors.py   noise contributors named by their schematic devices
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from probe import MOS, matches  # noqa: E402
from spice import BenchError, read_subckts  # noqa: E402

# ---------------------------------------------------------------------------
# Records and limits
# ---------------------------------------------------------------------------

SCHEMATIC = ROOT / "ip"
TOP       = "jerra"
INSTANCE  = "xdut"
CELLS     = "cells.spice"
RECORDS   = {"1k": ("noise_1k.raw", 1e3), "100k": ("noise_100k.raw", 1e5)}

SUM_TOLERANCE = 0.01     # devices' summed power against the output noise power
UNNAMED_MAX   = 0.01     # share of the output noise power without a schematic device
TOP_COUNT     = 5


class ContributorError(Exception):
    pass


# ---------------------------------------------------------------------------
# ASCII raw file
# ---------------------------------------------------------------------------

def read_raw(path, frequency):
    """(name, value) of every vector of a one-point ASCII noise raw file,
    in file order, after checking that its point is at frequency."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ContributorError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ContributorError(f"{path}: not an ASCII raw file") from None

    header = {}
    for number, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise ContributorError(f"{path}: no Variables section")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ContributorError(f"{path}: no variable or point count") from None
    if header.get("flags", "").lower() != "real":
        raise ContributorError(f"{path}: flags '{header.get('flags', '')}', not real")
    if points != 1:
        raise ContributorError(f"{path}: {points} points, one expected")

    # variables
    start = number + 1
    names = []
    for offset in range(count):
        fields = lines[start + offset].split() if start + offset < len(lines) else []
        if len(fields) < 2 or fields[0] != str(offset):
            raise ContributorError(f"{path}:{start + offset + 1}: not variable {offset}")
        names.append(fields[1].lower())
    if start + count >= len(lines) or lines[start + count].strip() != "Values:":
        raise ContributorError(f"{path}: no Values section after {count} variables")

    # values, the first led by the point's index
    fields = " ".join(lines[start + count + 1:]).split()
    if not fields or fields[0] != "0":
        raise ContributorError(f"{path}: values do not start with point 0")
    if len(fields) - 1 != count:
        raise ContributorError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise ContributorError(f"{path}: a value that is not a number") from None
    if not all(np.isfinite(values)):
        raise ContributorError(f"{path}: a value that is not finite")

    vectors = list(zip(names, values))
    if names[0] != "frequency" or not np.isclose(values[0], frequency, rtol=1e-9):
        raise ContributorError(f"{path}: point at {names[0]} {values[0]:g}, "
                               f"not frequency {frequency:g}")
    return vectors


def device_totals(vectors, path="record"):
    """Each noise source's total output density by device vector name.

    ngspice writes a device's total as onoise_NAME and its generators as
    onoise_NAME_GENERATOR, so a name that extends another by _ is a part.
    """
    names = {name for name, _ in vectors}
    totals = {}
    for name, value in vectors:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in names for index in cuts[1:]):
            continue
        if name in totals:
            raise ContributorError(f"{path}: device total {name} appears twice")
        totals[name] = value
    if not totals:
        raise ContributorError(f"{path}: no device noise, so no summary was asked for")
    return totals


def spectra(vectors, path="record"):
    found = dict(vectors)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in found:
            raise ContributorError(f"{path}: no {name}")
        if not found[name] > 0:
            raise ContributorError(f"{path}: {name} is {found[name]:g}")
    return found["onoise_spectrum"], found["inoise_spectrum"]


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def flatten(cells, cell, prefix="", rename=str.lower):
    """(path, model, nets) of every device under cell, nets in the flat names
    of the macro's extraction, where x1/n becomes x1_n."""
    if cell not in cells:
        raise ContributorError(f"no subcircuit {cell}")
    _, lines = cells[cell]
    for words in lines:
        name = words[0].lower()
        path = prefix + name
        if name[0] != "x":
            yield path, name[0], [rename(word) for word in words[1:3]]
            continue
        plain = [index for index, word in enumerate(words) if "=" not in word]
        model = words[plain[-1]].lower()
        nets = [rename(word) for word in words[1:plain[-1]]]
        if model not in cells:
            yield path, model, nets
            continue
        ports = cells[model][0]
        if len(ports) != len(nets):
            raise ContributorError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
        joined = dict(zip(ports, nets))
        inner = path.replace(".", "_")
        yield from flatten(cells, model, path + ".",
                           lambda net, joined=joined, inner=inner: joined.get(net.lower(),
                                                                             f"{inner}_{net.lower()}"))


def read_cells(paths):
    text = ""
    for path in paths:
        try:
            text += Path(path).read_text() + "\n"
        except OSError as error:
            raise ContributorError(f"{path}: {error.strerror or error}") from None
    return read_subckts(text)


def schematic_roles(devices, schematic):
    """Schematic device paths of each device, found by model and nets."""
    mos = [(path, model, *nets[:3]) for path, model, nets in schematic if model in MOS]
    others = {}
    for path, model, nets in schematic:
        if model not in MOS:
            others.setdefault((model, frozenset(nets[:2])), []).append(path)

    roles = {}
    for path, model, nets in devices:
        if model in MOS:
            found = [name for name, kind in matches(mos, *nets[:3]) if kind == model]
        else:
            found = others.get((model, frozenset(nets[:2])), [])
        roles[path] = "+".join(sorted(found)) if found else None
    return roles


def device_path(vector, devices):
    """Path of a noise vector's device under the macro's instance, or None for
    a bench element. ngspice names a device in a subcircuit TYPE.PATH, where
    PATH ends in the device itself or, inside a kit cell, in its own element,
    so the longest part of PATH that names a device is the device."""
    name = vector[len("onoise_"):]
    if "." not in name:
        return None
    parts = name.split(".")[1:]
    if len(parts) < 2 or parts[0] != INSTANCE:
        raise ContributorError(f"{vector}: not a device of {INSTANCE}")
    for end in range(len(parts), 1, -1):
        path = ".".join(parts[1:end])
        if path in devices:
            return path
    raise ContributorError(f"{vector}: no device of the netlist on its path")


# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------

def shares(vectors, roles, path="record"):
    """Contributors at one frequency as (role, share, input density V/rtHz,
    named), largest first, with the input noise density."""
    output, inputs = spectra(vectors, path)
    totals = device_totals(vectors, path)

    power = sum(value ** 2 for value in totals.values())
    if abs(power / output ** 2 - 1) > SUM_TOLERANCE:
        raise ContributorError(f"{path}: devices sum to {np.sqrt(power):.4g} V/rtHz, "
                               f"output noise is {output:.4g} V/rtHz")

    grouped = {}
    for vector, value in totals.items():
        device = device_path(vector, roles)
        if device is None:
            role, named = f"bench.{vector[len('onoise_'):]}", True
        elif roles[device] is None:
            role, named = device, False
        else:
            role, named = roles[device], True
        share, _ = grouped.get(role, (0.0, named))
        grouped[role] = (share + value ** 2 / power, named)

    gain = output / inputs
    ranked = sorted(((role, share, np.sqrt(share * power) / gain, named)
                     for role, (share, named) in grouped.items()),
                    key=lambda entry: (-entry[1], entry[0]))
    unnamed = sum(share for _, share, _, named in ranked if not named)
    if unnamed > UNNAMED_MAX:
        worst = next(role for role, _, _, named in ranked if not named)
        raise ContributorError(f"{path}: {unnamed:.2%} of the noise comes from devices "
                               f"with no schematic device, most from {worst}")
    return ranked, inputs


def contributors(folder, schematic=SCHEMATIC):
    """Ranked contributors at each record's frequency, by label."""
    folder = Path(folder)
    cells = read_cells([folder / CELLS])
    devices = list(flatten(cells, TOP))
    drawn = list(flatten(read_cells(sorted(Path(schematic).glob("*.spice"))), TOP))
    roles = schematic_roles(devices, drawn)

    found = {}
    for label, (record, frequency) in RECORDS.items():
        path = folder / record
        found[label] = shares(read_raw(path, frequency), roles, path)
    return found


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def figure_name(label, role):
    return f"share_{label}_{role.replace('.', '_').replace('+', '_')}_pct"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="contributors.py",
        description="Noise contributors of the macro from the noise runs in $SIGNOFF_DIR.")
    parser.add_argument("--top", type=int, default=TOP_COUNT, help="contributors printed at each frequency")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC,
                        help="folder of the schematic netlists (default ip)")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise ContributorError("SIGNOFF_DIR is not set")
        found = contributors(folder, args.schematic)
    except (ContributorError, BenchError) as error:
        print(f"contributors.py: {error}", file=sys.stderr)
        return 2

    for label, (ranked, inputs) in found.items():
        print(f"contributors at {label}Hz, input noise {inputs * 1e9:.4g} nV/rtHz")
        for role, share, density, named in ranked[:args.top]:
            note = "" if named else ", no schematic device"
            print(f"  {role:<24s} {share:7.2%}  {density * 1e9:8.4g} nV/rtHz{note}")
        for role, share, _, _ in ranked[:args.top]:
            print(f"{figure_name(label, role)} = {100 * share:.4g}")
        unnamed = sum(share for _, share, _, named in ranked if not named)
        print(f"share_{label}_unnamed_pct = {100 * unnamed:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
