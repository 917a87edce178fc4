# ---------------------------------------------------------------------------
# test_measure.py   known-answer and garbled-input tests of measure.py
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from scripts import ROOT, figures_of, load

SCRIPT = ROOT / "benches" / "measure.py"
CASES  = ROOT / "tests" / "cases" / "measure"

measure = load("benches/measure.py")

# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

VDD      = 3.0
STEP     = 1e-9
PD_EDGE  = 0.2e-6          # pd starts to fall here, 5 ns edge
T0       = 0.2025e-6       # half-way down the edge
TOL_US   = 1e-4            # a tenth of the sample step

FINALS   = {"out": 1.5, "idd": 0.6e-3, "gp": 1.9, "gn": 1.1}
OFF      = {"out": 1.5, "idd": 1e-9, "gp": VDD, "gn": 0.0}
BANDS    = {"out": 1.5e-3, "idd": 6e-6, "gp": 10e-3, "gn": 10e-3}
NAMES    = {"out": "v(out)", "idd": "i(vmeas)", "gp": "v(xdut.gp)", "gn": "v(xdut.gn)",
            "pd": "v(pd)"}
SETTLE   = {"out": 1.0e-6, "idd": 1.5e-6, "gp": 0.7e-6, "gn": 0.9e-6}
WHOLE_US = (4e-6 - T0) * 1e6   # whole default record after the release

TRACK_STEP = 10e-9


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")


def approach(time, start, final, band, settle):
    # linear ramp from start at T0 that enters final +- band at T0 + settle
    ramp = settle / (1 - band / abs(start - final))
    share = np.clip((time - T0) / ramp, 0.0, 1.0)
    return start + (final - start) * share


def pd_release(time):
    return np.interp(time, [0.0, PD_EDGE, PD_EDGE + 5e-9, 1.0], [VDD, VDD, 0.0, 0.0])


def wake_record(settle=SETTLE, end=4e-6, finals=FINALS):
    time = np.arange(round(end / STEP) + 1) * STEP
    out = approach(time, finals["out"] + 0.02, finals["out"], BANDS["out"], settle["out"])
    record = {
        "time": time,
        "v(pd)": pd_release(time),
        "v(out)": np.where(time < T0, finals["out"], out),
    }
    for signal, name in (("idd", "i(vmeas)"), ("gp", "v(xdut.gp)"), ("gn", "v(xdut.gn)")):
        record[name] = approach(time, OFF[signal], finals[signal], BANDS[signal], settle[signal])
    return record


def reference_record(finals=FINALS):
    time = np.arange(1001) * 10e-9
    flat = np.ones_like(time)
    return {
        "time": time,
        "v(pd)": 0.0 * flat,
        "v(out)": finals["out"] * flat,
        "i(vmeas)": finals["idd"] * flat,
        "v(xdut.gp)": finals["gp"] * flat,
        "v(xdut.gn)": finals["gn"] * flat,
    }


def track_record(error=3e-3, pd_high=(10e-6, 14e-6), end=40e-6):
    count = round(end / TRACK_STEP) + 1
    time = np.arange(count) * TRACK_STEP
    phase = (time / 20e-6) % 1.0
    inp = 0.15 + (VDD - 0.3) * (1 - np.abs(2 * phase - 1))
    rise, fall = pd_high
    pd = np.interp(time, [0.0, rise, rise + 5e-9, fall, fall + 5e-9, 1.0],
                   [0.0, 0.0, VDD, VDD, 0.0, 0.0])
    return {"time": time, "v(inp)": inp, "v(out)": inp + error, "v(pd)": pd}


def sample(seconds):
    return round(seconds / TRACK_STEP)


def run_cli(folder, *args, env_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, figures_of(result.stdout), result.stderr


def write_wake(folder, wake=None, ref=None):
    write_wrdata(folder / "wake.txt", wake if wake is not None else wake_record())
    write_wrdata(folder / "wake_ref.txt", ref if ref is not None else reference_record())


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_reader_takes_ngspice_layout():
    data = measure.read_wrdata(CASES / "ngspice_layout.txt")
    assert list(data) == ["time", "v(out)", "i(vmeas)", "v(xdut.gp)"]
    assert data["time"][-1] == pytest.approx(3e-9)
    assert data["i(vmeas)"][1] == pytest.approx(-2.5e-5)
    assert data["v(xdut.gp)"][3] == pytest.approx(1.9)


@pytest.mark.parametrize("case", [
    "non_number.txt", "not_finite.txt", "short_row.txt", "backwards_time.txt",
    "one_row.txt", "header_only.txt", "no_time.txt", "repeated_column.txt",
])
def test_reader_refuses_garbled(case):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / case)


def test_reader_refuses_missing_and_empty(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "empty.txt")


def test_column_lookup_is_by_name():
    data = measure.read_wrdata(CASES / "ngspice_layout.txt")
    assert measure.column(data, "V(OUT)", "x")[1] == pytest.approx(1.501)
    with pytest.raises(measure.MeasureError):
        measure.column(data, "v(xdut.gn)", "x")


# ---------------------------------------------------------------------------
# Wake-up, direct
# ---------------------------------------------------------------------------

def test_release_is_half_way_down_the_falling_edge():
    record = wake_record()
    assert measure.find_release(record["time"], record["v(pd)"]) == pytest.approx(T0, abs=1e-13)


def test_wake_known_answer():
    figures = measure.wakeup(wake_record(), reference_record(), NAMES)
    assert figures["t_wake_us"] == pytest.approx(1.5, abs=TOL_US)
    assert figures["t_out_us"] == pytest.approx(1.0, abs=TOL_US)
    assert figures["t_idd_us"] == pytest.approx(1.5, abs=TOL_US)
    assert figures["t_gp_us"] == pytest.approx(0.7, abs=TOL_US)
    assert figures["t_gn_us"] == pytest.approx(0.9, abs=TOL_US)
    assert figures["out_final_v"] == pytest.approx(1.5)
    assert figures["idd_final_ma"] == pytest.approx(0.6)
    assert figures["gp_final_v"] == pytest.approx(1.9)
    assert figures["gn_final_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("latest", ["out", "idd", "gp", "gn"])
def test_wake_takes_the_latest_signal(latest):
    settle = {"out": 0.6e-6, "idd": 0.8e-6, "gp": 0.5e-6, "gn": 0.7e-6}
    settle[latest] = 1.3e-6
    figures = measure.wakeup(wake_record(settle), reference_record(), NAMES)
    assert figures["t_wake_us"] == pytest.approx(1.3, abs=TOL_US)
    for signal in settle:
        assert figures[f"t_{signal}_us"] == pytest.approx(settle[signal] * 1e6, abs=TOL_US)


def test_supply_current_sign_is_ignored():
    wake, ref = wake_record(), reference_record()
    wake["i(vmeas)"] = -wake["i(vmeas)"]
    ref["i(vmeas)"] = -ref["i(vmeas)"]
    figures = measure.wakeup(wake, ref, NAMES)
    assert figures["t_idd_us"] == pytest.approx(1.5, abs=TOL_US)
    assert figures["idd_final_ma"] == pytest.approx(0.6)


@pytest.mark.parametrize("signal, inside, outside", [
    ("out", 1.2e-3, 1.8e-3),
    ("out", -1.2e-3, -1.8e-3),
    ("idd", 4.8e-6, 7.2e-6),
    ("idd", -4.8e-6, -7.2e-6),
    ("gp", 8e-3, 12e-3),
    ("gp", -8e-3, -12e-3),
    ("gn", 8e-3, 12e-3),
    ("gn", -8e-3, -12e-3),
])
def test_wake_band_widths(signal, inside, outside):
    name = NAMES[signal]
    wake = wake_record()
    wake[name] = wake[name] + inside
    measure.wakeup(wake, reference_record(), NAMES)
    wake = wake_record()
    wake[name] = wake[name] + outside
    figures = measure.wakeup(wake, reference_record(), NAMES)
    assert figures["unsettled"] == 1
    assert figures["t_wake_us"] == pytest.approx(WHOLE_US, abs=TOL_US)


@pytest.mark.parametrize("dead", [["idd", "gp", "gn"], ["idd"], ["gp"], ["gn"]])
def test_dead_start_reads_the_whole_record(dead):
    # out rests at its final value throughout, held by the load
    wake = wake_record()
    wake["v(out)"] = FINALS["out"] + 0.0 * wake["time"]
    for signal in dead:
        wake[NAMES[signal]] = OFF[signal] + 0.0 * wake["time"]
    figures = measure.wakeup(wake, reference_record(), NAMES)
    assert figures["unsettled"] == len(dead)
    assert figures["t_wake_us"] == pytest.approx(WHOLE_US, abs=TOL_US)
    assert figures["t_out_us"] == pytest.approx(0.0, abs=TOL_US)
    assert figures["t_wake_us"] > 2.0


def test_record_ending_before_wake_fails():
    wake = wake_record(end=1.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.wakeup(wake, reference_record(), NAMES)


def test_record_too_short_to_bound_fails():
    # settled, but the record could not have shown a wake-up past 3 us
    wake = wake_record(end=3.0e-6)
    with pytest.raises(measure.MeasureError):
        measure.wakeup(wake, reference_record(), NAMES)


def test_record_settling_away_from_reference_reads_the_whole_record():
    # settles within its own record, but not to the awake reference
    finals = dict(FINALS, gn=1.3)
    figures = measure.wakeup(wake_record(finals=finals), reference_record(), NAMES)
    assert figures["unsettled"] == 1
    assert figures["t_gn_us"] == pytest.approx(WHOLE_US, abs=TOL_US)
    assert figures["t_wake_us"] == pytest.approx(WHOLE_US, abs=TOL_US)


@pytest.mark.parametrize("start, unsettled, t_wake_us", [
    (0.985, 1, WHOLE_US),      # moves by 1.5% in its last tenth, outside the 1% band
    (0.992, 0, 1.5),           # moves by 0.8%, inside it
])
def test_reference_drift_against_its_band(start, unsettled, t_wake_us):
    # ends on the right value either way
    ref = reference_record()
    ref["i(vmeas)"] = FINALS["idd"] * np.interp(ref["time"], [0.0, 9e-6, 10e-6], [start, start, 1.0])
    figures = measure.wakeup(wake_record(), ref, NAMES)
    assert figures["unsettled"] == unsettled
    assert figures["t_wake_us"] == pytest.approx(t_wake_us, abs=TOL_US)
    if unsettled:
        assert figures["t_idd_us"] == pytest.approx(WHOLE_US, abs=TOL_US)


@pytest.mark.parametrize("levels", [
    [0.0, 0.0, VDD, VDD],      # asserted, never released
    [VDD, VDD, VDD, VDD],      # held high
    [0.0, 0.0, 0.0, 0.0],      # held low
])
def test_no_release_fails(levels):
    wake = wake_record()
    wake["v(pd)"] = np.interp(wake["time"], [0.0, PD_EDGE, PD_EDGE + 5e-9, 1.0], levels)
    with pytest.raises(measure.MeasureError):
        measure.wakeup(wake, reference_record(), NAMES)


def test_second_assertion_fails():
    wake = wake_record()
    wake["v(pd)"] = np.interp(wake["time"], [0.0, PD_EDGE, PD_EDGE + 5e-9, 2e-6, 2.005e-6, 1.0],
                              [VDD, VDD, 0.0, 0.0, VDD, VDD])
    with pytest.raises(measure.MeasureError):
        measure.wakeup(wake, reference_record(), NAMES)


# ---------------------------------------------------------------------------
# Wake-up, command line
# ---------------------------------------------------------------------------

def test_wake_cli_known_answer(tmp_path):
    write_wake(tmp_path)
    code, figures, _ = run_cli(tmp_path, "wakeup")
    assert code == 0
    assert list(figures) == ["t_wake_us", "t_out_us", "t_idd_us", "t_gp_us", "t_gn_us",
                             "out_final_v", "idd_final_ma", "gp_final_v", "gn_final_v",
                             "unsettled"]
    assert figures["unsettled"] == 0
    assert figures["t_wake_us"] == pytest.approx(1.5, abs=TOL_US)
    assert figures["idd_final_ma"] == pytest.approx(0.6)


def test_wake_cli_column_options(tmp_path):
    wake, ref = wake_record(), reference_record()
    for record in (wake, ref):
        record["i(vdd)"] = -record.pop("i(vmeas)")
    write_wake(tmp_path, wake, ref)
    code, figures, _ = run_cli(tmp_path, "wakeup", "--idd", "i(vdd)", "--out", "v(out)",
                               "--gp", "v(xdut.gp)", "--gn", "v(xdut.gn)", "--pd", "v(pd)")
    assert code == 0
    assert figures["t_idd_us"] == pytest.approx(1.5, abs=TOL_US)


def test_wake_cli_dead_start(tmp_path):
    wake = wake_record()
    wake["v(xdut.gp)"] = VDD + 0.0 * wake["time"]
    write_wake(tmp_path, wake)
    code, figures, message = run_cli(tmp_path, "wakeup")
    assert code == 0
    assert figures["unsettled"] == 1
    assert figures["t_wake_us"] == pytest.approx(WHOLE_US, abs=TOL_US)
    assert "v(xdut.gp)" in message


def test_wake_cli_missing_file(tmp_path):
    write_wrdata(tmp_path / "wake_ref.txt", reference_record())
    code, figures, _ = run_cli(tmp_path, "wakeup")
    assert (code, figures) == (2, {})


def test_wake_cli_missing_reference(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_record())
    code, figures, _ = run_cli(tmp_path, "wakeup")
    assert (code, figures) == (2, {})


def test_wake_cli_empty_file(tmp_path):
    write_wake(tmp_path)
    (tmp_path / "wake.txt").write_text("")
    code, figures, _ = run_cli(tmp_path, "wakeup")
    assert (code, figures) == (2, {})


def test_wake_cli_non_number(tmp_path):
    write_wake(tmp_path)
    shutil.copy(CASES / "non_number.txt", tmp_path / "wake.txt")
    code, figures, _ = run_cli(tmp_path, "wakeup")
    assert (code, figures) == (2, {})


def test_wake_cli_missing_column(tmp_path):
    wake = wake_record()
    del wake["v(xdut.gn)"]
    write_wake(tmp_path, wake)
    code, figures, message = run_cli(tmp_path, "wakeup")
    assert (code, figures) == (2, {})
    assert "v(xdut.gn)" in message


def test_wake_cli_no_release(tmp_path):
    wake = wake_record()
    wake["v(pd)"] = 0.0 * wake["time"]
    write_wake(tmp_path, wake)
    code, figures, _ = run_cli(tmp_path, "wakeup")
    assert (code, figures) == (2, {})


def test_cli_without_signoff_dir(tmp_path):
    write_wake(tmp_path)
    code, figures, _ = run_cli(tmp_path, "wakeup", env_dir=False)
    assert (code, figures) == (2, {})


# ---------------------------------------------------------------------------
# Tracking
# ---------------------------------------------------------------------------

def with_spikes(record, *times):
    for seconds in times:
        record["v(out)"][sample(seconds)] += 50e-3
    return record


def test_track_constant_error():
    figures = measure.track(track_record(), {"inp": "v(inp)", "out": "v(out)", "pd": "v(pd)"})
    assert figures["track_error_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["track_rms_mv"] == pytest.approx(3.0, abs=1e-6)
    # judged: 2.00 to 10.00 us, then 16.01 to 40.00 us
    assert figures["window_us"] == pytest.approx(31.99, abs=1e-6)


def test_track_error_sign():
    figures = measure.track(track_record(error=-3e-3),
                            {"inp": "v(inp)", "out": "v(out)", "pd": "v(pd)"})
    assert figures["track_error_mv"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3e-3, 4e-3), (4e-3, 3e-3)])
def test_track_worst_and_rms(first, second):
    record = track_record()
    record["v(out)"] = record["v(inp)"] + np.where(record["time"] < 12e-6, first, second)
    figures = measure.track(record, {"inp": "v(inp)", "out": "v(out)", "pd": "v(pd)"})
    rms = np.sqrt((8.0 * first ** 2 + 23.99 * second ** 2) / 31.99)
    assert figures["track_error_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["track_rms_mv"] == pytest.approx(rms * 1e3, abs=1e-6)


@pytest.mark.parametrize("seconds, counted", [
    (1.99e-6, False),      # initial wake
    (2.01e-6, True),
    (10.00e-6, True),      # last sample before pd rises
    (10.01e-6, False),     # power-down
    (12.00e-6, False),
    (14.01e-6, False),     # settle window after the release at 14.005 us
    (16.00e-6, False),
    (16.01e-6, True),      # first sample after the settle window
    (30.00e-6, True),
])
def test_track_window_edges(seconds, counted):
    record = with_spikes(track_record(), seconds)
    figures = measure.track(record, {"inp": "v(inp)", "out": "v(out)", "pd": "v(pd)"})
    expected = 53.0 if counted else 3.0
    assert figures["track_error_mv"] == pytest.approx(expected, abs=1e-6)


def test_track_excluded_stretches_whole():
    record = track_record()
    time = record["time"]
    excluded = (time < 2e-6) | ((time > 10.005e-6) & (time < 16.005e-6))
    record["v(out)"] = record["v(out)"] + np.where(excluded, 50e-3, 0.0)
    figures = measure.track(record, {"inp": "v(inp)", "out": "v(out)", "pd": "v(pd)"})
    assert figures["track_error_mv"] == pytest.approx(3.0, abs=1e-6)


def test_track_cli_known_answer(tmp_path):
    write_wrdata(tmp_path / "track.txt", with_spikes(track_record(), 16.01e-6))
    code, figures, _ = run_cli(tmp_path, "track")
    assert code == 0
    assert list(figures) == ["track_error_mv", "track_rms_mv", "window_us"]
    assert figures["track_error_mv"] == pytest.approx(53.0, abs=1e-4)
    assert figures["window_us"] == pytest.approx(31.99, abs=1e-4)


def test_track_cli_settle_option(tmp_path):
    write_wrdata(tmp_path / "track.txt", with_spikes(track_record(), 15.5e-6))
    code, figures, _ = run_cli(tmp_path, "track")
    assert figures["track_error_mv"] == pytest.approx(3.0, abs=1e-4)
    code, figures, _ = run_cli(tmp_path, "track", "--settle-us", "1.0")
    assert code == 0
    assert figures["track_error_mv"] == pytest.approx(53.0, abs=1e-4)


def test_track_cli_short_window(tmp_path):
    write_wrdata(tmp_path / "track.txt", track_record(pd_high=(5e-6, 38e-6)))
    code, figures, _ = run_cli(tmp_path, "track")
    assert (code, figures) == (2, {})


def test_track_cli_missing_column(tmp_path):
    record = track_record()
    del record["v(inp)"]
    write_wrdata(tmp_path / "track.txt", record)
    code, figures, _ = run_cli(tmp_path, "track")
    assert (code, figures) == (2, {})


def test_track_cli_missing_file(tmp_path):
    code, figures, _ = run_cli(tmp_path, "track")
    assert (code, figures) == (2, {})
