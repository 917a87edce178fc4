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
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import contributors  # noqa: E402
import measure  # noqa: E402

# ---------------------------------------------------------------------------
# Curves and figure settings
# ---------------------------------------------------------------------------

CONFIG     = ROOT / "benches" / "curves.toml"
RUNS       = ROOT / "build" / "signoff"
PLOTS      = ROOT / "doc" / "plots"
GENERATOR  = "benches/curves/plot.py"
MODEL_HEAD = ["vicm_v", "offset_mv"]

# netlist of a run, from the cells file signoff writes into each run folder
SOURCES = {"* jerra, extracted by the project": "transistors, whole macro extracted",
           "* jerra":                           "transistors, schematic"}

DPI       = 100
MAX_BYTES = 150_000
WIDE      = (6.4, 3.6)
TALL      = (6.4, 5.2)
WAKE_US   = (0.5, 2.5)      # shown part of the wake-up record
STEP_US   = (-0.05, 0.4)    # shown part of each step record, from its edge
SWING_MA  = 2.5             # largest load current shown
VBN_DEAD  = 0.4             # V, vbn under which a bias point counts as dead
THREE     = ["tt", "ss_cold", "ff_hot"]

# bench, record, corners and columns of each curve
CURVES = {
    "open_loop": ("curve_open_loop", "open_loop.txt", THREE,
                  ["frequency", "gain_db", "phase_deg"]),
    "ugf_pm":    ("curve_ugf_pm", "ugf_pm.txt", ["tt"],
                  ["vicm_v", "ugf_mhz", "pm_deg", "valid"]),
    "offset":    ("curve_offset", "offset.txt", ["tt"],
                  ["vicm_v", "offset_mv"]),
    "noise":     ("curve_noise", "noise.txt", ["tt"],
                  ["frequency", "vn_nv"]),
    "wakeup":    ("curve_wakeup", "wakeup.txt", ["tt"],
                  ["time", "v(pd)", "v(out)", "idd_ma"]),
    "psrr":      ("curve_psrr", "psrr.txt", THREE,
                  ["frequency", "psrr_vdd_db", "psrr_vss_db", "cmrr_db",
                   "psrr_vdd_high_db", "psrr_vss_high_db", "cmrr_high_db"]),
    "swing":     ("curve_swing", "swing.txt", THREE,
                  ["headroom_mv", "source_ma", "sink_ma"]),
    "step_2v":   ("curve_slew", "step_2v.txt", THREE,
                  ["time", "v(cm)", "v(out)"]),
    "step_20mv": ("curve_slew", "step_20mv.txt", THREE,
                  ["time", "v(cm)", "v(out)"]),
    "idd_vdd":   ("curve_idd", "idd_vdd.txt", ["tt"],
                  ["v-sweep", "idd_ma", "vbn_v"]),
    "idd_temp":  ("curve_idd", "idd_temp.txt", ["tt"],
                  ["temp-sweep", "idd_ma", "vbn_v"]),
}

# curves of each make target
GROUPS = {
    "curves":       ["open_loop", "ugf_pm", "offset", "noise", "wakeup"],
    "characterise": ["psrr", "swing", "step_2v", "step_20mv", "idd_vdd", "idd_temp", "noise"],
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


def netlist_of(folder):
    """Label of the netlist that a run simulated, from its cells file."""
    path = Path(folder) / "cells.spice"
    lines = [line.strip() for line in read_lines(path, "cells file")]
    for line in lines:
        if line in SOURCES:
            return SOURCES[line]
    raise CurveError(f"{path}: names neither the extracted macro nor its schematic")


def load_records(runs, curves=GROUPS["curves"]):
    """Each curve's record at each of its corners, as curve -> corner -> columns,
    and the netlist that each curve's runs simulated."""
    records, sources = {}, {}
    for curve in curves:
        _, _, corners, names = CURVES[curve]
        records[curve] = {corner: read_wrdata(record_path(runs, curve, corner), names)
                          for corner in corners}
        labels = {netlist_of(record_path(runs, curve, corner).parent) for corner in corners}
        if len(labels) != 1:
            raise CurveError(f"the {curve} runs simulated different netlists: {', '.join(sorted(labels))}")
        sources[curve] = labels.pop()

    if "ugf_pm" in records:
        check_sweep(records["ugf_pm"]["tt"], record_path(runs, "ugf_pm", "tt"))
    for curve in ("idd_vdd", "idd_temp"):
        if curve in records:
            check_bias(records[curve]["tt"], record_path(runs, curve, "tt"))
    for curve in ("step_2v", "step_20mv"):
        for corner, data in records.get(curve, {}).items():
            check_edges(data, record_path(runs, curve, corner))
    return records, sources


def check_sweep(sweep, path):
    # The deck writes a failed point as zeros, so such a point must stop the plot.
    lost = sweep["vicm_v"][sweep["valid"] < 0.5]
    if lost.size:
        raise CurveError(f"{path}: the follower or a measure failed at vicm "
                         f"{', '.join(f'{value:g}' for value in lost)} V")


def check_bias(data, path):
    # A DC point may find the bias dead, whose low supply current must not be drawn.
    dead = data["vbn_v"] < VBN_DEAD
    if np.any(dead):
        scale = next(iter(data))
        points = ", ".join(f"{value:g}" for value in data[scale][dead])
        raise CurveError(f"{path}: bias dead, vbn under {VBN_DEAD:g} V, at {scale} {points}")


def check_edges(data, path):
    try:
        measure.find_edges(data["time"], data["v(cm)"])
    except measure.MeasureError as error:
        raise CurveError(f"{path}: {error}") from None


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


def plot_open_loop(plt, records, sources, corners, out):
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
    gain.legend(title=sources["open_loop"], loc="upper right")
    figure.tight_layout()
    save(plt, figure, out / "jerra_open_loop.png", "the curve_open_loop runs at tt, ss_cold and ff_hot")


def plot_ugf_pm(plt, records, sources, corners, out):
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
    ugf.legend(title=sources["ugf_pm"], loc="lower center")
    figure.tight_layout()
    save(plt, figure, out / "jerra_ugf_pm_vicm.png", "the curve_ugf_pm run at tt")


def plot_offset(plt, records, sources, corners, out, model=None, model_path=None):
    data = records["offset"]["tt"]
    figure, axes = plt.subplots(figsize=WIDE)
    axes.plot(data["vicm_v"], data["offset_mv"], label=f"{sources['offset']}, {corner_label(corners, 'tt')}")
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


def plot_noise(plt, records, sources, corners, out, shares):
    data = records["noise"]["tt"]
    figure = plt.figure(figsize=(6.4, 6.4))
    grid = figure.add_gridspec(2, 2, height_ratios=[3, 2])
    axes = figure.add_subplot(grid[0, :])
    axes.loglog(data["frequency"], data["vn_nv"], label=corner_label(corners, "tt"))
    axes.set_xlim(10, 1e7)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise density (nV/rtHz)")
    axes.set_title("Input-referred noise density, unity follower")
    axes.grid(True, which="minor", alpha=0.15)
    axes.legend(title=sources["noise"], loc="upper right")

    # top contributors at each frequency, by schematic device
    for column, (label, (ranked, inputs)) in enumerate(shares.items()):
        bars = figure.add_subplot(grid[1, column])
        shown = ranked[:contributors.TOP_COUNT][::-1]
        bars.barh([role for role, _, _, _ in shown], [100 * share for _, share, _, _ in shown])
        bars.set_xlim(0, 100)
        bars.set_xlabel("Share of the noise power (%)")
        bars.set_title(f"At {label}Hz, {inputs * 1e9:.3g} nV/rtHz", fontsize=8)
        bars.tick_params(axis="y", labelsize=7)
    figure.tight_layout()
    save(plt, figure, out / "jerra_noise.png", "the curve_noise run at tt")


def plot_wakeup(plt, records, sources, corners, out):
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
    volts.legend(title=sources["wakeup"], loc="lower right")
    current.legend(title=sources["wakeup"], loc="center right")
    figure.tight_layout()
    save(plt, figure, out / "jerra_wakeup.png", "the curve_wakeup run at tt")


def plot_psrr(plt, records, sources, corners, out):
    figure, panels = plt.subplots(3, 1, sharex=True, figsize=(6.4, 7.2))
    rows = [("psrr_vdd", "PSRR from vdd (dB)"), ("psrr_vss", "PSRR from vss (dB)"),
            ("cmrr", "CMRR (dB)")]
    for index, (corner, data) in enumerate(records["psrr"].items()):
        colour = f"C{index}"
        shown = data["frequency"] >= 10
        for axes, (name, _) in zip(panels, rows):
            axes.semilogx(data["frequency"][shown], data[f"{name}_db"][shown], color=colour,
                          label=f"{corner_label(corners, corner)}, vicm mid-supply")
            axes.semilogx(data["frequency"][shown], data[f"{name}_high_db"][shown], color=colour,
                          linestyle="--", label=f"{corner_label(corners, corner)}, vicm VDD-0.3 V")
    for axes, (_, title) in zip(panels, rows):
        axes.set_ylabel(title)
        axes.grid(True, which="minor", alpha=0.15)
    panels[-1].set_xlabel("Frequency (Hz)")
    panels[-1].set_xlim(10, 1e7)
    panels[0].set_title("Supply and common-mode rejection, unity follower, 10 pF || 10 kOhm")
    panels[0].legend(title=sources["psrr"], loc="lower left", ncol=2, fontsize=6)
    figure.tight_layout()
    save(plt, figure, out / "jerra_psrr.png", "the curve_psrr runs at tt, ss_cold and ff_hot")


def plot_swing(plt, records, sources, corners, out):
    figure, axes = plt.subplots(figsize=WIDE)
    for index, (corner, data) in enumerate(records["swing"].items()):
        label = corner_label(corners, corner)
        for name, style, side in (("source_ma", "-", "sourcing, to vdd"),
                                  ("sink_ma", "--", "sinking, to vss")):
            shown = data[name] <= SWING_MA
            axes.plot(data[name][shown], data["headroom_mv"][shown], color=f"C{index}",
                      linestyle=style, label=f"{label}, {side}")
    axes.set_xlim(0, SWING_MA)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Load current (mA)")
    axes.set_ylabel("Output headroom to the rail (mV)")
    axes.set_title("Output swing against load current, follower driven to each rail")
    axes.legend(title=sources["swing"], loc="upper left", fontsize=6)
    figure.tight_layout()
    save(plt, figure, out / "jerra_swing.png", "the curve_swing runs at tt, ss_cold and ff_hot")


def plot_slew(plt, records, sources, corners, out):
    figure, panels = plt.subplots(2, 2, sharex=True, figsize=(6.4, 5.6))
    rows = [("step_2v", 1.0, "V"), ("step_20mv", 1e3, "mV")]
    for row, (curve, scale, unit) in enumerate(rows):
        for index, (corner, data) in enumerate(records[curve].items()):
            time, source, output = data["time"], data["v(cm)"], data["v(out)"]
            for column, (start, half) in enumerate(measure.find_edges(time, source)):
                axes = panels[row, column]
                since = (time - half) * 1e6
                shown = (since >= STEP_US[0]) & (since <= STEP_US[1])
                level = np.interp(start, time, output)
                axes.plot(since[shown], scale * (output[shown] - level), color=f"C{index}",
                          label=corner_label(corners, corner))
                if index == 0:
                    axes.plot(since[shown], scale * (source[shown] - np.interp(start, time, source)),
                              color="gray", linestyle=":", label="input, tt")
        panels[row, 0].set_ylabel(f"out from its level ({unit})")
    panels[0, 0].set_title("Rising step", fontsize=8)
    panels[0, 1].set_title("Falling step", fontsize=8)
    for axes in panels[1]:
        axes.set_xlabel("Time from the input edge (us)")
    panels[1, 1].set_xlim(*STEP_US)
    figure.suptitle("Follower steps of 2 V and 20 mV at mid-supply, 10 pF || 10 kOhm", fontsize=9)
    panels[0, 1].legend(title=sources["step_2v"], loc="center right", fontsize=6)
    figure.tight_layout()
    save(plt, figure, out / "jerra_slew.png", "the curve_slew runs at tt, ss_cold and ff_hot")


def plot_idd(plt, records, sources, corners, out):
    supply, heat = records["idd_vdd"]["tt"], records["idd_temp"]["tt"]
    figure, (left, right) = plt.subplots(1, 2, sharey=True, figsize=WIDE)
    left.plot(supply["v-sweep"], supply["idd_ma"], marker=".", markersize=3,
              label=f"tt, {corners['tt']['temp']:g} C")
    right.plot(heat["temp-sweep"], heat["idd_ma"], marker=".", markersize=3,
               label=f"tt, {corners['tt']['vdd']:.1f} V")
    left.set_xlabel("Supply vdd (V)")
    right.set_xlabel("Temperature (C)")
    left.set_ylabel("Supply current (mA)")
    left.set_ylim(bottom=0)
    left.legend(title=sources["idd_vdd"], loc="lower right", fontsize=6)
    right.legend(title=sources["idd_temp"], loc="lower right", fontsize=6)
    figure.suptitle("Supply current, follower at mid-supply, 10 pF || 10 kOhm", fontsize=9)
    figure.tight_layout()
    save(plt, figure, out / "jerra_idd.png", "the curve_idd run at tt")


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
    parser.add_argument("--group", choices=sorted(GROUPS), default="curves",
                        help="curves of make curves or of make characterise (default curves)")
    parser.add_argument("--model", type=Path,
                        help="model offset CSV with header vicm_v,offset_mv, drawn beside the transistors")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.model is not None and args.group != "curves":
            raise CurveError("--model draws on the offset curve, which only the curves group holds")
        corners = read_corners(CONFIG)
        model = read_model(args.model) if args.model is not None else None
        records, sources = load_records(args.runs, GROUPS[args.group])
        noise_run = record_path(args.runs, "noise", "tt").parent
        try:
            shares = contributors.contributors(noise_run)
        except contributors.ContributorError as error:
            raise CurveError(str(error)) from None

        plt = pyplot()
        if args.group == "curves":
            plot_open_loop(plt, records, sources, corners, args.out)
            plot_ugf_pm(plt, records, sources, corners, args.out)
            plot_offset(plt, records, sources, corners, args.out, model, args.model)
            plot_wakeup(plt, records, sources, corners, args.out)
        else:
            plot_psrr(plt, records, sources, corners, args.out)
            plot_swing(plt, records, sources, corners, args.out)
            plot_slew(plt, records, sources, corners, args.out)
            plot_idd(plt, records, sources, corners, args.out)
        plot_noise(plt, records, sources, corners, args.out, shares)
    except CurveError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
