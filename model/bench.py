#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py   model parameters from macro runs, model against transistors
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import jerra_model  # noqa: E402
from probe import MOS, compose, expand  # noqa: E402
from spice import FIGURE, BenchError, figures_of, read_subckts, run, value  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
CELL = "jerra"
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"

QUANTITIES = ("gm", "gmb", "gds", "ids", "sid", "sfl", "lp_ef", "cgg", "cgs", "cjd", "cjs")
FOLD_NODES = ("fn1", "fn2", "fp1", "fp2")


# ================================================================ netlists
def elements_of(cells):
    """MOS devices and capacitors of the flat macro, by the nets of its netlist."""
    if CELL not in cells:
        raise BenchError(f"no subcircuit {CELL} in the netlist")
    devices, capacitors = [], []
    for words in cells[CELL][1]:
        name = words[0].lower()
        if name.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"capacitor {words[0]} has no value")
            capacitors.append(([words[1].lower(), words[2].lower()], value(words[3])))
        elif name.startswith("x") and len(words) > 5 and words[5].lower() in MOS:
            try:
                params = dict(word.lower().split("=", 1) for word in words[6:])
            except ValueError:
                raise BenchError(f"a parameter without a value in {words[0]}") from None
            if "w" not in params or "l" not in params:
                raise BenchError(f"{words[0]} has no w or l")
            devices.append({
                "path": name,
                "model": words[5].lower(),
                "drain": words[1].lower(), "gate": words[2].lower(), "source": words[3].lower(),
                "width": value(params["w"]), "length": value(params["l"]),
            })
    if not devices:
        raise BenchError(f"no MOS device in {CELL}")
    return devices, capacitors


def probe(device, quantity):
    return f"@n.xdut.{device['path']}.n{device['model']}[{quantity}]"


# ================================================================ groups
def group_of(device):
    """Signal-path role of a device, or None."""
    gate, model = device["gate"], device["model"]
    fold = next((node for node in (device["drain"], device["source"]) if node in FOLD_NODES), None)
    if gate in ("inn", "inp") and fold:
        return "pair_p" if model.endswith("pmos") else "pair_n"
    if fold and gate == "xin_ret":
        return "return"
    if fold and gate == "vbp":
        return "source"
    if fold and gate == "xsum_nb":
        return "mirror"
    return None


# ================================================================ miller branches
def passives_of(words):
    """Terminals and model of a subcircuit line such as an rppd or a cap_cmim."""
    bare = [word.lower() for word in words[1:] if "=" not in word]
    return bare[:-1], bare[-1] if bare else ""


def miller_branches(cells):
    """The Miller branches of the flat macro as a subcircuit jerra_miller.

    A branch is an rppd from gp or gn to an inner net and a cap_cmim from that
    net to out. Every capacitor on an inner net is kept, and nets other than
    gp, gn, out and the inner nets are joined into vss, the deck's ac ground.
    """
    if CELL not in cells:
        raise BenchError(f"no subcircuit {CELL} in the netlist")
    elements = cells[CELL][1]
    plates, resistors = {}, {}
    for words in elements:
        if words[0][0].lower() != "x":
            continue
        terminals, model = passives_of(words)
        if model == "cap_cmim" and len(terminals) == 2 and "out" in terminals:
            inner = terminals[1] if terminals[0] == "out" else terminals[0]
            plates.setdefault(inner, []).append(words)
        elif model == "rppd" and len(terminals) == 3:
            resistors.setdefault(frozenset(terminals[:2]), []).append(words)

    branches = {}
    for inner in plates:
        for gate in ("gp", "gn"):
            if frozenset((gate, inner)) in resistors:
                branches.setdefault(gate, []).append(inner)
    for gate in ("gp", "gn"):
        if len(branches.get(gate, [])) != 1:
            raise BenchError(f"{CELL}: {len(branches.get(gate, []))} Miller branches from {gate}, not one")
    inner_nets = {branches["gp"][0]: "gp", branches["gn"][0]: "gn"}

    def net(node):
        node = node.lower()
        return node if node in ("gp", "gn", "out") or node in inner_nets else "vss"

    lines = [".subckt jerra_miller gp gn out vss"]
    for inner, gate in inner_nets.items():
        for words in plates[inner] + resistors[frozenset((gate, inner))]:
            terminals, _ = passives_of(words)
            rest = words[1 + len(terminals):]
            lines.append(" ".join([words[0]] + [net(node) for node in terminals] + rest))
    for words in elements:
        if words[0][0].lower() == "c" and {words[1].lower(), words[2].lower()} & set(inner_nets):
            lines.append(" ".join([words[0], net(words[1]), net(words[2]), *words[3:]]))
    lines.append(".ends jerra_miller")
    return "\n".join(lines)


def node_capacitance(node, devices, readouts, capacitors):
    total = sum(c for nets, c in capacitors if node in nets)
    for device in devices:
        reading = readouts[device["path"]]
        if device["drain"] == node:
            total += reading["cjd"]
        if device["source"] == node:
            total += reading["cjs"] + reading["cgs"]
        if device["gate"] == node:
            total += reading["cgg"]
    return total


def mismatch_figures(pdk_root):
    text = Path(pdk_root, MISMATCH_LIB).read_text()
    figures = {}
    for kind in ("nmos", "pmos"):
        entry = {}
        for key in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"sg13g2_hv_{kind}_{key}_mm\s*=\s*(\S+)", text)
            if not match:
                raise BenchError(f"{MISMATCH_LIB}: no {kind} {key} mismatch figure")
            entry[key] = value(match.group(1))
        figures[kind] = entry
    return figures


def point_parameters(vicm, devices, readouts, capacitors, mismatch, rload, cload):
    """Lumped conductances, capacitances, noise and mismatch at one common mode."""
    def find(role, node=None, gate=None):
        found = [d for d in devices
                 if (role is None or group_of(d) == role)
                 and (node is None or node in (d["drain"], d["source"]))
                 and (gate is None or d["gate"] == gate)]
        if not found:
            raise BenchError(f"no device of role {role} at node {node} gate {gate}")
        return found

    def total(found, quantity):
        return sum(abs(readouts[d["path"]][quantity]) for d in found)

    out_p = find(None, "out", "gp")
    out_n = find(None, "out", "gn")
    casc_p = find(None, "fp2", "vbpc")
    casc_n = find(None, "fn2", "vbnc")
    mirror_diode = find("mirror", "fn1")

    # stage one output conductance, the two cascoded sides in parallel
    below_p = total(find(None, "fp2"), "gds") - total(casc_p, "gds")
    below_n = total(find(None, "fn2"), "gds") - total(casc_n, "gds")
    g_up = total(casc_p, "gds")*below_p/(total(casc_p, "gm") + total(casc_p, "gmb"))
    g_down = total(casc_n, "gds")*below_n/(total(casc_n, "gm") + total(casc_n, "gmb"))

    # signal path noise and mismatch
    thermal = sigma_vt2 = sigma_beta2 = 0.0
    flicker = {}
    for device in (d for d in devices if group_of(d)):
        reading = readouts[device["path"]]
        thermal += abs(reading["sid"])
        exponent = round(reading["lp_ef"], 6)
        flicker[exponent] = flicker.get(exponent, 0.0) + abs(reading["sfl"])

        kind = mismatch["pmos" if device["model"].endswith("pmos") else "nmos"]
        area = device["width"]*device["length"]*1e12
        gm = abs(reading["gm"])
        ids = abs(reading["ids"])
        sigma_vt2 += (gm*kind["delvto"]/math.sqrt(area))**2
        beta = (kind["factuo"]/math.sqrt(area))**2 + (kind["dw"]/device["width"])**2 \
            + (kind["dl"]/device["length"])**2
        sigma_beta2 += ids**2*beta

    c_fold_p = node_capacitance("fp2", devices, readouts, capacitors)
    c_fold_n = node_capacitance("fn2", devices, readouts, capacitors)
    c_gates = sum(node_capacitance(node, devices, readouts, capacitors) for node in ("gp", "gn"))
    return {
        "vicm": vicm,
        "gm2": total(out_p, "gm") + total(out_n, "gm"),
        "g2": total(out_p, "gds") + total(out_n, "gds") + 1.0/rload,
        "g1": g_up + g_down,
        "c1": c_gates,
        "c_fold_p": c_fold_p,
        "c_fold_n": c_fold_n,
        "g_fold_p": total(casc_p, "gm") + total(casc_p, "gmb") + total(casc_p, "gds"),
        "g_fold_n": total(casc_n, "gm") + total(casc_n, "gmb") + total(casc_n, "gds"),
        "c_mirror": sum(node_capacitance(node, devices, readouts, capacitors)
                        for node in ("xsum_nb", "xsum_na")),
        "g_mirror": total(mirror_diode, "gm"),
        "c_out": cload + sum(node_capacitance(node, devices, readouts, capacitors)
                             for node in ("out", "inn")),
        "noise_thermal": thermal,
        "noise_flicker": [[coefficient, exponent] for exponent, coefficient in sorted(flicker.items())],
        "sigma_vt2": sigma_vt2,
        "sigma_beta2": sigma_beta2,
    }


def find_line(pattern, text, message):
    match = re.search(pattern, text, re.M)
    if not match:
        raise BenchError(message)
    return match.group(1)


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def readout_control(devices, points):
    lines = [".control"]
    for label, vicm in points:
        lines += [f"alter vcm dc = {vicm}", "op"]
        for device in devices:
            for quantity in QUANTITIES:
                lines.append(f"print {probe(device, quantity)}")
        lines += ["let gp_level = v(xdut.gp)", "let gn_level = v(xdut.gn)",
                  f'echo "gp_{label} = $&gp_level"', f'echo "gn_{label} = $&gn_level"',
                  f'echo "point = {label}"']
    lines.append(".endc")
    return "\n".join(lines)


def split_readouts(text, devices, labels):
    """The print lines of each operating point, by device path."""
    readouts, current = {label: {} for label in labels}, {}
    names = {probe(d, q).lower(): (d["path"], q) for d in devices for q in QUANTITIES}
    for line in text.splitlines():
        if line.startswith("point = "):
            readouts[line.split("=")[1].strip()] = current
            current = {}
            continue
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            path, quantity = names[match.group(1).lower()]
            current.setdefault(path, {})[quantity] = float(match.group(2))
    for label in labels:
        for device in devices:
            got = readouts[label].get(device["path"], {})
            if len(got) != len(QUANTITIES):
                raise BenchError(f"stages: readouts of {device['path']} missing at {label}")
    return readouts


# ================================================================ bench
def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder, header, netlist, vdd, temp, pdk_root)
    except (BenchError, jerra_model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


def deck(path, cells, header, netlist, extra=""):
    """A deck on the flat macro, with its device terms found by their nets."""
    text, saved = expand(Path(path).read_text(), cells)
    return compose(text, header, netlist, saved, extra)


def measure(folder, header, netlist, vdd, temp, pdk_root):
    cells = read_subckts(Path(netlist).read_text())
    devices, capacitors = elements_of(cells)
    ac_deck = (ROOT / "benches" / "ac.sp").read_text()
    cload = value(find_line(r"^\.param\s+cload\s*=\s*(\S+)", ac_deck, "ac.sp: no cload"))
    rload = value(find_line(r"^rload\s+\S+\s+\S+\s+(\S+)", ac_deck, "ac.sp: no rload"))

    # macro runs
    points = [("low", 0.3), ("mid", vdd/2), ("high", vdd - 0.3)]
    readout_devices = [d for d in devices
                       if group_of(d) or {d["drain"], d["source"], d["gate"]}
                       & {"out", "gp", "gn", "fp2", "fn2", "xsum_nb", "xsum_na", "inn"}]
    stages = run("stages", deck(DECKS / "stages.sp", cells, header, netlist,
                                readout_control(readout_devices, points)), folder)
    readouts = split_readouts(stages, readout_devices, [label for label, _ in points])
    gp_level, gn_level = need(figures_of(stages), ["gp_mid", "gn_mid"], "stages")
    levels = f".param gp_level={gp_level:.6f} gn_level={gn_level:.6f}"
    stage_in = figures_of(run("input", deck(DECKS / "input.sp", cells, header, netlist, levels), folder))
    miller = figures_of(run("miller", deck(DECKS / "miller.sp", cells, header, netlist,
                                           miller_branches(cells)), folder))

    # parameter file
    handover, low, high, gm_p, gm_n, gm_handover, vos_p, vos_n = need(
        stage_in, ["handover_v", "split_low_v", "split_high_v", "gm_p_us", "gm_n_us",
                   "gm_handover_us", "vos_p_mv", "vos_n_mv"], "input")
    cc, rz = need(miller, ["cc_pf", "rz_ohm"], "miller")
    mismatch = mismatch_figures(pdk_root)
    params = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": vdd,
        "temp": temp,
        "load": {"cload": cload, "rload": rload},
        "input": {"handover_v": handover, "split_low_v": low, "split_high_v": high,
                  "gm_p": gm_p*1e-6, "gm_n": gm_n*1e-6,
                  "gm_handover": gm_handover*1e-6, "vos_p": vos_p*1e-3, "vos_n": vos_n*1e-3},
        "miller": {"cc": cc*1e-12, "rz": rz},
        "points": {label: point_parameters(vicm, readout_devices, readouts[label], capacitors,
                                           mismatch, rload, cload)
                   for label, vicm in points},
    }
    Path(folder, "parameters.json").write_text(json.dumps(params, indent=1) + "\n")
    model = jerra_model.figures(jerra_model.load_parameters(Path(folder, "parameters.json")))

    # transistors at the same corner
    loop = figures_of(run("ac", deck(ROOT / "benches" / "ac.sp", cells, header, netlist), folder))
    noise = figures_of(run("noise", deck(ROOT / "benches" / "noise.sp", cells, header, netlist), folder))
    offset = figures_of(run("offset", deck(ROOT / "benches" / "offset.sp", cells, header, netlist), folder))
    ugf, margin, gain = need(loop, ["ugf_mhz", "pm_deg", "gain_db"], "ac")
    (density,) = need(noise, ["vn_100k_nv"], "noise")
    (shift,) = need(offset, ["shift_mv"], "offset")

    return {
        "ugf_error_pct": 100*abs(model["ugf_mid_mhz"] - ugf)/ugf,
        "ugf_mhz": model["ugf_mid_mhz"],
        "ugf_transistor_mhz": ugf,
        "ugf_gm_cc_mhz": model["ugf_gm_cc_mhz"],
        "pm_deg": model["pm_mid_deg"],
        "pm_transistor_deg": margin,
        "pm_least_deg": model["pm_least_deg"],
        "gain_db": model["gain_db"],
        "gain_transistor_db": gain,
        "shift_mv": model["shift_mv"],
        "shift_transistor_mv": shift,
        "sigma_mv": model["sigma_mid_mv"],
        "sigma_low_mv": model["sigma_low_mv"],
        "sigma_high_mv": model["sigma_high_mv"],
        "noise_nv": model["noise_100k_nv"],
        "noise_transistor_nv": density,
        "p2_mhz": model["p2_mhz"],
        "mirror_mhz": model["mirror_mhz"],
        "zero_mhz": model["zero_mhz"],
        "p1_hz": model["p1_hz"],
        "handover_v": model["handover_v"],
    }


if __name__ == "__main__":
    sys.exit(main())
