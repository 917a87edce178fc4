#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fingers.py   parallel fingers of an extraction joined into devices
# ---------------------------------------------------------------------------

import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$", re.I)
AREAS = ("as", "ad", "ps", "pd")


class FingerError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise FingerError(f"not a value: {text!r}")
    return float(match.group(1))*SCALE[match.group(2).lower()]


def device(words):
    """Nets, model and parameters of one MOS line, drain and source in name order."""
    drain, gate, source, bulk, model = (word.lower() for word in words[1:6])
    try:
        params = dict(word.lower().split("=", 1) for word in words[6:])
    except ValueError:
        raise FingerError(f"a parameter without a value in {words[0]}")
    missing = [key for key in ("w", "l", *AREAS) if key not in params]
    if missing:
        raise FingerError(f"{words[0]} has no {', '.join(missing)}")
    if params.get("ng", "1") not in ("1", "1.0"):
        raise FingerError(f"{words[0]} already has ng={params['ng']}")

    # A finger read with drain and source swapped keeps its junctions with
    # the nets they sit on.
    if source < drain:
        drain, source = source, drain
        params["as"], params["ad"] = params["ad"], params["as"]
        params["ps"], params["pd"] = params["pd"], params["ps"]
    extra = tuple(sorted((name, text) for name, text in params.items()
                         if name not in ("w", "l", "ng", *AREAS)))
    return (drain, gate, source, bulk, model, params["w"], params["l"], extra), params


def join(text):
    """The netlist with every group of fingers on the same nets and of the same
    width and length written as one device of that many fingers."""
    out, groups, inside = [], {}, False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head.startswith("+"):
            raise FingerError("continued lines are not read")
        if head == ".subckt":
            inside = True
        if inside and head.startswith("x") and len(words) > 5 and words[5].lower() in MOS:
            key, params = device(words)
            groups.setdefault(key, []).append(params)
            continue
        if head == ".ends":
            if not inside:
                raise FingerError(".ends without .subckt")
            for index, (key, fingers) in enumerate(groups.items()):
                drain, gate, source, bulk, model, width, length, extra = key
                count = len(fingers)
                areas = " ".join(f"{name}={sum(value(f[name]) for f in fingers):.6g}" for name in AREAS)
                others = "".join(f" {name}={text}" for name, text in extra)
                out.append(f"XF{index} {drain} {gate} {source} {bulk} {model} "
                           f"w={value(width)*count:.6g} l={length} ng={count} {areas}{others}")
            groups, inside = {}, False
        out.append(line)
    if inside:
        raise FingerError("a subcircuit without .ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        joined = join(text)
    except (OSError, FingerError) as error:
        print(f"fingers.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* joined by layout/fingers.py from {argv[1]}\n" + joined)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
