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


def is_mos(words):
    return words[0].lower().startswith("x") and len(words) > 5 and words[5].lower() in MOS


def leaf_groups(text, prefix):
    """Finger counts of each device of a leaf's extraction, its inner nets
    named as in a flat extraction of the level above (x1/n becomes x1_n)."""
    counts, ports = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if ports is not None:
                raise FingerError("the leaf holds more than one subcircuit")
            ports = {word.lower() for word in words[2:]}
        elif ports is not None and is_mos(words):
            # Dummies tied wholly to a supply stay as drawn, because every
            # leaf draws them alike and no net tells whose they are.
            if len({net.lower() for net in words[1:5]}) == 1:
                continue
            nets = [net if net.lower() in ports else f"{prefix}_{net}" for net in words[1:5]]
            key, _ = device([words[0], *nets, *words[5:]])
            counts[key] = counts.get(key, 0) + 1
    if not counts:
        raise FingerError("the leaf holds no MOS device")
    return counts


def join(text, only=None):
    """The netlist with every group of fingers on the same nets and of the same
    width and length written as one device of that many fingers. With only,
    the finger counts of one leaf, just that leaf's groups are joined, and
    each must be found whole."""
    out, groups, inside = [], {}, False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head.startswith("+"):
            raise FingerError("continued lines are not read")
        if head == ".subckt":
            inside = True
        if inside and words and is_mos(words):
            key, params = device(words)
            if only is None or key in only:
                groups.setdefault(key, []).append(params)
                continue
        if head == ".ends":
            if not inside:
                raise FingerError(".ends without .subckt")
            for key, count in (only or {}).items():
                found = len(groups.get(key, []))
                if found != count:
                    raise FingerError(f"{found} fingers {' '.join(key[:5])} w={key[5]} l={key[6]} "
                                      f"where the leaf has {count}")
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
    if len(argv) not in (3, 5):
        print("usage: fingers.py EXTRACTED.spice OUT.spice [INSTANCE LEAF.spice]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        only = None
        if len(argv) == 5:
            with open(argv[4]) as handle:
                only = leaf_groups(handle.read(), argv[3].lower())
        joined = join(text, only)
    except (OSError, FingerError) as error:
        print(f"fingers.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* joined by layout/fingers.py from {argv[1]}\n" + joined)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
