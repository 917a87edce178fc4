#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py   wake-up, tracking and step figures from wrdata records
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

# ---------------------------------------------------------------------------
# Bands and limits
# ---------------------------------------------------------------------------

PD_HIGH_MIN   = 1.0      # V, lowest pd level read as asserted
OUT_BAND      = 1e-3     # of |final out|
IDD_BAND      = 1e-2     # of |final supply current|
GATE_BAND     = 10e-3    # V, gp and gn
REF_TAIL      = 0.1      # last part of the reference run that must hold still
WINDOW_MIN    = 0.2      # judged part of the track record
MIN_RECORD_US = 3.0      # us after the release, longer than the wake-up limit
STEP_BAND     = 1e-3     # of the output step, settling band
STEP_TAIL     = 0.2      # last part of each plateau that must sit inside a quarter band
STEP_FOLLOW   = 0.5      # least output step, as a share of the input step

WAKE_FILE     = "wake.txt"
WAKE_REF_FILE = "wake_ref.txt"
TRACK_FILE    = "track.txt"


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> array."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty")

    _, names = rows[0]
    names = [name.lower() for name in names]
    if names[0] != "time":
        raise MeasureError(f"{path}: header starts with '{names[0]}', not 'time'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {repeated[0]} appears twice")

    values = np.empty((len(rows) - 1, len(names)))
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: field that is not a number") from None
        if not np.all(np.isfinite(values[index])):
            raise MeasureError(f"{path}:{number}: field that is not finite")

    if len(values) < 2:
        raise MeasureError(f"{path}: {len(values)} data rows, at least 2 needed")
    time = values[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        number = rows[1 + int(np.argmax(steps < 0)) + 1][0]
        raise MeasureError(f"{path}:{number}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not advance")

    return {name: values[:, index] for index, name in enumerate(names)}


def column(data, name, path):
    key = name.lower()
    if key not in data:
        raise MeasureError(f"{path}: no column {name} (has {' '.join(data)})")
    return data[key]


def crossing(time, values, level, index):
    # linear crossing of level between samples index-1 and index
    before, after = values[index - 1], values[index]
    if before == after:
        return time[index]
    share = (before - level) / (before - after)
    return time[index - 1] + share * (time[index] - time[index - 1])


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def find_release(time, pd):
    """Time at which pd falls through half its initial value."""
    start = pd[0]
    if start < PD_HIGH_MIN:
        raise MeasureError(f"pd starts at {start:.4g} V, so the record has no release")
    half = start / 2
    below = np.nonzero(pd < half)[0]
    if below.size == 0:
        raise MeasureError("pd never falls through half its initial value")
    index = below[0]
    if np.any(pd[index:] >= half):
        raise MeasureError("pd is asserted again after the release")
    return crossing(time, pd, half, index)


def settle_time(time, values, final, band, t0):
    """End of the last stretch outside final +- band, no earlier than t0.

    A signal still outside its band at the end of the record settles no
    earlier than the record's end, which is returned with settled = False.
    """
    if not band > 0:
        raise MeasureError("band of zero width")
    excess = np.abs(values - final) - band
    if excess[-1] > 0:
        return time[-1], False
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return t0, True
    index = outside[-1] + 1
    return max(t0, crossing(time, excess, 0.0, index)), True


def reference_settled(time, values, band):
    # The finals are only as good as the reference run's own settling, so its
    # last tenth must already sit inside each band.
    tail = time >= time[-1] - REF_TAIL * (time[-1] - time[0])
    drift = np.max(np.abs(values[tail] - values[-1]))
    return drift <= band, drift


def wakeup(wake, ref, names, wake_path=WAKE_FILE, ref_path=WAKE_REF_FILE,
           min_record_us=MIN_RECORD_US):
    """Wake-up figures from the release record and the awake reference record.

    A signal that has not settled by the end of the record makes t_wake_us
    the whole record after the release, so a dead start reads as a wake-up
    at least that long and fails its limit.
    """
    time = column(wake, "time", wake_path)
    t0 = find_release(time, column(wake, names["pd"], wake_path))

    ref_time = column(ref, "time", ref_path)
    finals, bands = {}, {}
    for signal in ("out", "idd", "gp", "gn"):
        finals[signal] = column(ref, names[signal], ref_path)[-1]
    bands["out"] = OUT_BAND * abs(finals["out"])
    bands["idd"] = IDD_BAND * abs(finals["idd"])
    bands["gp"] = GATE_BAND
    bands["gn"] = GATE_BAND

    # A record too short after the release can't bound a late wake-up.
    if time[-1] - t0 < min_record_us * 1e-6:
        raise MeasureError(f"record ends {(time[-1] - t0) * 1e6:.4g} us after the release, "
                           f"under {min_record_us:.4g} us")

    # An awake reference that still drifts has no final value, so the
    # amplifier counts as not awake by the end of the released record.
    settled, unsettled = {}, []
    for signal in ("out", "idd", "gp", "gn"):
        reference = column(ref, names[signal], ref_path)
        values = column(wake, names[signal], wake_path)
        steady, drift = reference_settled(ref_time, reference, bands[signal])
        if not steady:
            settled[signal] = time[-1]
            unsettled.append(f"{names[signal]} of the awake reference still moves by {drift:.4g}")
            continue
        settled[signal], inside = settle_time(time, values, finals[signal], bands[signal], t0)
        if not inside:
            unsettled.append(f"{names[signal]} ends at {values[-1]:.6g}, "
                             f"final {finals[signal]:.6g}")

    figures = {"t_wake_us": (max(settled.values()) - t0) * 1e6}
    for signal in ("out", "idd", "gp", "gn"):
        figures[f"t_{signal}_us"] = (settled[signal] - t0) * 1e6

    # supply current sign follows the bench's source orientation
    figures["out_final_v"] = finals["out"]
    figures["idd_final_ma"] = abs(finals["idd"]) * 1e3
    figures["gp_final_v"] = finals["gp"]
    figures["gn_final_v"] = finals["gn"]
    figures["unsettled"] = len(unsettled)
    for line in unsettled:
        print(f"measure.py wakeup: not awake by the end of the record, {line}", file=sys.stderr)
    return figures


# ---------------------------------------------------------------------------
# Tracking
# ---------------------------------------------------------------------------

def track(data, names, settle_us=2.0, start_us=2.0, path=TRACK_FILE):
    """Follower error while awake, outside each wake-up transient."""
    if settle_us < 0 or start_us < 0:
        raise MeasureError("settle and start times must not be negative")
    time = column(data, "time", path)
    inp = column(data, names["inp"], path)
    out = column(data, names["out"], path)
    pd = column(data, names["pd"], path)

    # pd state and releases
    if pd.max() >= PD_HIGH_MIN:
        threshold = pd.max() / 2
        low = pd < threshold
    else:
        threshold = None
        low = np.ones(len(time), dtype=bool)
    releases = [crossing(time, pd, threshold, index)
                for index in range(1, len(time)) if low[index] and not low[index - 1]]

    # judged samples
    judged = low & (time >= time[0] + start_us * 1e-6)
    if releases:
        releases = np.array(releases)
        latest = np.searchsorted(releases, time, side="right") - 1
        since = np.where(latest >= 0, time - releases[np.maximum(latest, 0)], np.inf)
        judged &= since >= settle_us * 1e-6

    # window and error
    error = np.abs(out - inp)
    pairs = judged[:-1] & judged[1:]
    steps = np.diff(time)[pairs]
    window = steps.sum()
    record = time[-1] - time[0]
    if window < WINDOW_MIN * record:
        raise MeasureError(f"judged window of {window * 1e6:.4g} us is under "
                           f"{WINDOW_MIN:.0%} of the {record * 1e6:.4g} us record")
    squares = error ** 2
    energy = np.sum(0.5 * (squares[:-1] + squares[1:])[pairs] * steps)

    return {
        "track_error_mv": error[judged].max() * 1e3,
        "track_rms_mv":   np.sqrt(energy / window) * 1e3,
        "window_us":      window * 1e6,
    }


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def find_edges(time, source):
    """The rising and then the falling edge of a one-pulse source, each as
    the time at which it leaves its level and the time at which it crosses
    half-way between its levels."""
    low, high = source.min(), source.max()
    if not high > low:
        raise MeasureError("the input never steps")
    half = (low + high) / 2
    above = source > half
    changes = np.nonzero(above[1:] != above[:-1])[0] + 1
    if above[0] or len(changes) != 2:
        raise MeasureError(f"the input must start low and step up and down once, "
                           f"it crosses its half-way level {len(changes)} times"
                           + (" and starts high" if above[0] else ""))

    edges = []
    tolerance = STEP_BAND * (high - low)
    for index, level in zip(changes, (low, high)):
        still = np.nonzero(np.abs(source[:index] - level) <= tolerance)[0]
        start = time[still[-1]] if still.size else time[0]
        edges.append((start, crossing(time, source, half, index)))
    return edges


def first_crossing(time, values, level, start, rising):
    """First time after start at which values reach level in the given direction."""
    after = time > start
    reached = (values >= level) if rising else (values <= level)
    found = np.nonzero(after & reached)[0]
    if found.size == 0:
        raise MeasureError(f"out never reaches {level:.6g} V")
    index = found[0]
    if index == 0 or not after[index - 1]:
        return time[index]
    return crossing(time, values, level, index)


def edge_figures(time, out, edge, end, initial, step_in, rising, band_share=STEP_BAND):
    """Slew rate, 10% to 90%, and settling time of out after one input edge,
    its final value taken where the plateau ends."""
    final = np.interp(end, time, out)
    step = final - initial
    if (step > 0) != rising or abs(step) < STEP_FOLLOW * abs(step_in):
        raise MeasureError(f"out steps by {step:.6g} V for an input step of {step_in:.6g} V")
    band = band_share * abs(step)

    # the final value holds only if the plateau's tail already sits inside a quarter band
    tail_start = end - STEP_TAIL * (end - edge)
    tail = (time >= tail_start) & (time <= end)
    drift = np.max(np.abs(np.append(out[tail], np.interp(tail_start, time, out)) - final))
    if drift > band / 4:
        raise MeasureError(f"out still moves by {drift:.4g} V at the end of the plateau, "
                           f"band {band:.4g} V")

    t10 = first_crossing(time, out, initial + 0.1 * step, edge, rising)
    t90 = first_crossing(time, out, initial + 0.9 * step, edge, rising)
    window = (time >= edge) & (time <= end)
    settled, inside = settle_time(time[window], out[window], final, band, edge)
    if not inside:
        raise MeasureError("out outside its band at the end of the plateau")
    return {"slew": 0.8 * abs(step) / (t90 - t10) * 1e-6,
            "settle": (settled - edge) * 1e6,
            "final": final}


def step(data, names, path="step.txt"):
    """Rising and falling slew rate, V/us, and settling time to 0.1% of the
    output step, us, from the 50% point of each input edge."""
    time = column(data, "time", path)
    source = column(data, names["source"], path)
    out = column(data, names["out"], path)
    (rise_start, rise), (fall_start, fall) = find_edges(time, source)

    step_in = source.max() - source.min()
    initial = np.interp(rise_start, time, out)
    rising = edge_figures(time, out, rise, fall_start, initial, step_in, True)
    falling = edge_figures(time, out, fall, time[-1], rising["final"], -step_in, False)

    return {
        "slew_rise_v_us":  rising["slew"],
        "slew_fall_v_us":  falling["slew"],
        "slew_v_us":       min(rising["slew"], falling["slew"]),
        "settle_rise_us":  rising["settle"],
        "settle_fall_us":  falling["settle"],
        "settle_us":       max(rising["settle"], falling["settle"]),
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_wakeup(args, folder):
    names = {"out": args.out, "idd": args.idd, "gp": args.gp, "gn": args.gn, "pd": args.pd}
    wake_path = os.path.join(folder, WAKE_FILE)
    ref_path = os.path.join(folder, WAKE_REF_FILE)
    return wakeup(read_wrdata(wake_path), read_wrdata(ref_path), names, wake_path, ref_path)


def run_track(args, folder):
    names = {"inp": args.inp, "out": args.out, "pd": args.pd}
    path = os.path.join(folder, TRACK_FILE)
    return track(read_wrdata(path), names, args.settle_us, args.start_us, path)


def run_step(args, folder):
    figures = {}
    for record in args.records:
        path = os.path.join(folder, record)
        prefix = os.path.splitext(os.path.basename(record))[0]
        names = {"source": args.source, "out": args.out}
        for name, value in step(read_wrdata(path), names, path).items():
            figures[f"{prefix}_{name}"] = value
    return figures


def build_parser():
    parser = argparse.ArgumentParser(
        prog="measure.py",
        description="Figures from the wrdata records in $SIGNOFF_DIR.")
    commands = parser.add_subparsers(dest="command", required=True)

    wake = commands.add_parser("wakeup", help=f"wake-up time from {WAKE_FILE} and {WAKE_REF_FILE}")
    wake.add_argument("--out", default="v(out)")
    wake.add_argument("--idd", default="i(vmeas)")
    wake.add_argument("--gp", default="v(xdut.gp)")
    wake.add_argument("--gn", default="v(xdut.gn)")
    wake.add_argument("--pd", default="v(pd)")
    wake.set_defaults(run=run_wakeup)

    follow = commands.add_parser("track", help=f"follower error from {TRACK_FILE}")
    follow.add_argument("--inp", default="v(inp)")
    follow.add_argument("--out", default="v(out)")
    follow.add_argument("--pd", default="v(pd)")
    follow.add_argument("--settle-us", type=float, default=2.0)
    follow.add_argument("--start-us", type=float, default=2.0)
    follow.set_defaults(run=run_track)

    steps = commands.add_parser("step", help="slew rate and settling of each one-pulse record")
    steps.add_argument("records", nargs="+", help="records, whose names prefix their figures")
    steps.add_argument("--source", default="v(cm)")
    steps.add_argument("--out", default="v(out)")
    steps.set_defaults(run=run_step)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = args.run(args, folder)
    except MeasureError as error:
        print(f"measure.py {args.command}: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
