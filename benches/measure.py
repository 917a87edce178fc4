#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py   wake-up and tracking figures from wrdata records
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
