#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py   datasheet curves from the curve bench records
# ---------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------------------
# Curves and figure settings
# ---------------------------------------------------------------------------

CONFIG     = ROOT / "benches" / "curves.toml"
RUNS       = ROOT / "build" / "signoff"
PLOTS      = ROOT / "doc" / "plots"
SOURCE     = "transistors, whole macro extracted"
GENERATOR  = "benches/curves/plot.py"
MODEL_HEAD = ["vicm_v", "offset_mv"]

DPI       = 100
MAX_BYTES = 150_000
WIDE      = (6.4, 3.6)
TALL      = (6.4, 5.2)
WAKE_US   = (0.5, 2.5)      # shown part of the wake-up record

# bench, record, corners and columns of each curve
CURVES = {
    "open_loop": ("curve_open_loop", "open_loop.txt", ["tt", "ss_cold", "ff_hot"],
                  ["frequency", "gain_db", "phase_deg"]),
    "ugf_pm":    ("curve_ugf_pm", "ugf_pm.txt", ["tt"],
                  ["vicm_v", "ugf_mhz", "pm_deg", "valid"]),
    "offset":    ("curve_offset", "offset.txt", ["tt"],
                  ["vicm_v", "offset_mv"]),
    "noise":     ("curve_noise", "noise.txt", ["tt"],
                  ["frequency", "vn_nv"]),
    "wakeup":    ("curve_wakeup", "wakeup.txt", ["tt"],
                  ["time", "v(pd)", "v(out)", "idd_ma"]),
}


class CurveError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_lines(path, kind):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"{kind} {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise CurveError(f"{kind} {path}: not a text file") from None
    return lines


def parse_rows(path, rows, width):
    """Numbers of (line number, fields) rows, each exactly width fields and finite."""
    values = np.empty((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise CurveError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: field that is not a number") from None
        if not np.all(np.isfinite(values[index])):
            raise CurveError(f"{path}:{number}: field that is not finite")
    if len(values) < 2:
        raise CurveError(f"{path}: {len(values)} data rows, at least 2 needed")
    return values


def read_wrdata(path, names):
    """Named columns of an ngspice wrdata record (wr_singlescale, wr_vecnames).

    The first column is the record's scale, which must not run backwards.
    """
    rows = [(number, line.split()) for number, line in enumerate(read_lines(path, "record"), 1)
            if line.strip()]
    if not rows:
        raise CurveError(f"{path}: empty")

    _, header = rows[0]
    header = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise CurveError(f"{path}: no column {missing[0]} (has {' '.join(header)})")
    values = parse_rows(path, rows[1:], len(header))

    scale = values[:, 0]
    steps = np.diff(scale)
    if np.any(steps < 0):
        number = rows[2 + int(np.argmax(steps < 0))][0]
        raise CurveError(f"{path}:{number}: {header[0]} runs backwards")
    if scale[-1] <= scale[0]:
        raise CurveError(f"{path}: {header[0]} does not advance")

    # wrdata repeats the scale when it is also asked for, so the first match is taken
    return {name: values[:, header.index(name.lower())] for name in names}


def read_model(path):
    """vicm_v and offset_mv of the model's offset CSV, sorted by vicm_v."""
    lines = read_lines(path, "model CSV")
    rows = [(number, [field.strip() for field in line.split(",")])
            for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise CurveError(f"{path}: empty")
    number, header = rows[0]
    if header != MODEL_HEAD:
        raise CurveError(f"{path}:{number}: header is '{lines[number - 1].strip()}', "
                         f"not '{','.join(MODEL_HEAD)}'")
    values = parse_rows(path, rows[1:], len(MODEL_HEAD))
    order = np.argsort(values[:, 0], kind="stable")
    vicm, offset = values[order, 0], values[order, 1]
    if np.any(np.diff(vicm) == 0):
        raise CurveError(f"{path}: vicm_v {vicm[np.argmax(np.diff(vicm) == 0)]:g} appears twice")
    return {"vicm_v": vicm, "offset_mv": offset}


def read_corners(config):
    """Corner entries of a configuration and every file it includes, by name."""
    corners, pending, seen = {}, [Path(config)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                settings = tomllib.load(handle)
        except OSError as error:
            raise CurveError(f"{path}: {error.strerror or error}") from None
        except tomllib.TOMLDecodeError as error:
            raise CurveError(f"{path}: {error}") from None
        for entry in settings.get("corner", []):
            corners[entry["name"]] = entry
        if "include" in settings:
            pending.append(ROOT / settings["include"])
    return corners


def record_path(runs, curve, corner):
    bench, record, _, _ = CURVES[curve]
    return Path(runs) / f"curves.sim.{bench}" / "spec" / bench / corner / record


def load_records(runs):
    """Every curve's record at each of its corners, as curve -> corner -> columns."""
    records = {}
    for curve, (_, _, corners, names) in CURVES.items():
        records[curve] = {corner: read_wrdata(record_path(runs, curve, corner), names)
                          for corner in corners}

    check_sweep(records["ugf_pm"]["tt"], record_path(runs, "ugf_pm", "tt"))
    return records


def check_sweep(sweep, path):
    # The deck writes a failed point as zeros, so such a point must stop the plot.
    lost = sweep["vicm_v"][sweep["valid"] < 0.5]
    if lost.size:
        raise CurveError(f"{path}: the follower or a measure failed at vicm "
                         f"{', '.join(f'{value:g}' for value in lost)} V")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.4,
                         "legend.fontsize": 7, "legend.title_fontsize": 7,
                         "lines.linewidth": 1.2})
    return plt


def corner_label(corners, name):
    entry = corners.get(name)
    if entry is None:
        raise CurveError(f"corner {name} is not in {CONFIG.relative_to(ROOT)} or its includes")
    return f"{name}, {entry['vdd']:.1f} V, {entry['temp']:g} C"


def save(plt, figure, path, inputs):
    path.parent.mkdir(parents=True, exist_ok=True)
    note = f"generated by {GENERATOR} from {inputs}"
    figure.savefig(path, dpi=DPI, metadata={"Description": note})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise CurveError(f"{path}: {size} bytes, over the {MAX_BYTES} byte limit")
    print(f"{os.path.relpath(path)}: {size} bytes")


def plot_open_loop(plt, records, corners, out):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=TALL)
    for corner, data in records["open_loop"].items():
        label = corner_label(corners, corner)
        gain.semilogx(data["frequency"], data["gain_db"], label=label)
        phase.semilogx(data["frequency"], data["phase_deg"], label=label)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Loop phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_xlim(10, 1e9)
    gain.set_title("Open-loop gain and phase, unity follower, 10 pF || 10 kOhm")
    gain.legend(title=SOURCE, loc="upper right")
    figure.tight_layout()
    save(plt, figure, out / "jerra_open_loop.png", "the curve_open_loop runs at tt, ss_cold and ff_hot")


def plot_ugf_pm(plt, records, corners, out):
    data = records["ugf_pm"]["tt"]
    label = corner_label(corners, "tt")
    figure, (ugf, margin) = plt.subplots(2, 1, sharex=True, figsize=TALL)
    ugf.plot(data["vicm_v"], data["ugf_mhz"], marker=".", markersize=3, label=label)
    margin.plot(data["vicm_v"], data["pm_deg"], marker=".", markersize=3, label=label)
    ugf.set_ylabel("Unity-gain frequency (MHz)")
    margin.set_ylabel("Phase margin (deg)")
    margin.set_xlabel("Input common mode vicm (V)")
    ugf.set_ylim(bottom=0)
    margin.set_ylim(0, 90)
    ugf.set_title("Unity-gain frequency and phase margin against common mode")
    ugf.legend(title=SOURCE, loc="lower center")
    figure.tight_layout()
    save(plt, figure, out / "jerra_ugf_pm_vicm.png", "the curve_ugf_pm run at tt")


def plot_offset(plt, records, corners, out, model=None, model_path=None):
    data = records["offset"]["tt"]
    figure, axes = plt.subplots(figsize=WIDE)
    axes.plot(data["vicm_v"], data["offset_mv"], label=f"{SOURCE}, {corner_label(corners, 'tt')}")
    inputs = "the curve_offset run at tt"
    if model is not None:
        axes.plot(model["vicm_v"], model["offset_mv"], linestyle="--",
                  label=f"model, {corner_label(corners, 'tt')}")
        inputs += f" and the model in {model_path}"
    for rail in (0.0, corners["tt"]["vdd"]):
        axes.axvline(rail, color="gray", linewidth=0.6, linestyle=":")
    axes.set_xlabel("Input common mode vicm (V)")
    axes.set_ylabel("Systematic input offset (mV)")
    axes.set_title("Systematic input offset against common mode, nominal devices")
    axes.legend(loc="best")
    figure.tight_layout()
    save(plt, figure, out / "jerra_offset_vicm.png", inputs)


def plot_noise(plt, records, corners, out):
    data = records["noise"]["tt"]
    figure, axes = plt.subplots(figsize=WIDE)
    axes.loglog(data["frequency"], data["vn_nv"], label=corner_label(corners, "tt"))
    axes.set_xlim(10, 1e7)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise density (nV/rtHz)")
    axes.set_title("Input-referred noise density, unity follower")
    axes.grid(True, which="minor", alpha=0.15)
    axes.legend(title=SOURCE, loc="upper right")
    figure.tight_layout()
    save(plt, figure, out / "jerra_noise.png", "the curve_noise run at tt")


def plot_wakeup(plt, records, corners, out):
    data = records["wakeup"]["tt"]
    label = corner_label(corners, "tt")
    time_us = data["time"] * 1e6
    figure, (control, volts, current) = plt.subplots(
        3, 1, sharex=True, figsize=(6.4, 6.0), gridspec_kw={"height_ratios": [1, 2, 2]})
    control.plot(time_us, data["v(pd)"], color="gray", label=f"pd, {label}")
    volts.plot(time_us, data["v(out)"], label=f"out, {label}")
    current.plot(time_us, data["idd_ma"], label=f"supply current, {label}")
    control.set_ylabel("pd (V)")
    volts.set_ylabel("out (V)")
    current.set_ylabel("Supply current (mA)")
    current.set_xlabel("Time (us)")
    current.set_xlim(*WAKE_US)
    control.set_title("Wake-up of the follower at mid-supply, pd released at 1 us")
    control.legend(loc="upper right")
    volts.legend(title=SOURCE, loc="lower right")
    current.legend(title=SOURCE, loc="center right")
    figure.tight_layout()
    save(plt, figure, out / "jerra_wakeup.png", "the curve_wakeup run at tt")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(
        prog="plot.py",
        description="Datasheet curves from the runs of benches/curves.toml.")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder holding the curves.sim.* runs (default build/signoff)")
    parser.add_argument("--out", type=Path, default=PLOTS,
                        help="folder for the PNG files (default doc/plots)")
    parser.add_argument("--model", type=Path,
                        help="model offset CSV with header vicm_v,offset_mv, drawn beside the transistors")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        corners = read_corners(CONFIG)
        model = read_model(args.model) if args.model is not None else None
        records = load_records(args.runs)

        plt = pyplot()
        plot_open_loop(plt, records, corners, args.out)
        plot_ugf_pm(plt, records, corners, args.out)
        plot_offset(plt, records, corners, args.out, model, args.model)
        plot_noise(plt, records, corners, args.out)
        plot_wakeup(plt, records, corners, args.out)
    except CurveError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
