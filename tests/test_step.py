# ---------------------------------------------------------------------------
# test_step.py   slew rate and settling figures of measure.py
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

NAMES  = {"source": "v(cm)", "out": "v(out)"}
TOL_US = 1e-6

# Both records step 1 V to 3 V at 1 us and back at 4 us, 50% points on the
# microsecond. The slow edge ramps 2 V in 0.2 us after a 10 ns delay and then
# leaves its 2 mV band by 5 mV from 1.3 to 1.5 us after the edge; the fast
# edge ramps in 0.1 us after 5 ns.
SLOW = {"slew": 10.0, "settle": 0.46}
FAST = {"slew": 20.0, "settle": 0.005 + 0.1 * 0.999}


def record(name="step_rise_slow.txt"):
    return measure.read_wrdata(CASES / name)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_edges_at_half_way():
    data = record()
    (rise_start, rise), (fall_start, fall) = measure.find_edges(data["time"], data["v(cm)"])
    assert (rise_start, rise) == pytest.approx((0.9995e-6, 1e-6), abs=1e-15)
    assert (fall_start, fall) == pytest.approx((3.9995e-6, 4e-6), abs=1e-15)


@pytest.mark.parametrize("change", ["starts_high", "one_edge", "flat"])
def test_input_without_one_pulse_fails(change):
    data = record()
    time, source = data["time"], data["v(cm)"]
    if change == "starts_high":
        source = 4.0 - source
    elif change == "one_edge":
        time, source = time[:9], source[:9]
    else:
        source = np.full_like(source, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.find_edges(time, source)


# ---------------------------------------------------------------------------
# Slew and settling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, rise, fall", [
    ("step_rise_slow.txt", SLOW, FAST),
    ("step_fall_slow.txt", FAST, SLOW),
])
def test_step_known_answer_and_worst(case, rise, fall):
    figures = measure.step(record(case), NAMES)
    assert figures["slew_rise_v_us"] == pytest.approx(rise["slew"], rel=1e-6)
    assert figures["slew_fall_v_us"] == pytest.approx(fall["slew"], rel=1e-6)
    assert figures["settle_rise_us"] == pytest.approx(rise["settle"], abs=TOL_US)
    assert figures["settle_fall_us"] == pytest.approx(fall["settle"], abs=TOL_US)
    assert figures["slew_v_us"] == pytest.approx(SLOW["slew"], rel=1e-6)
    assert figures["settle_us"] == pytest.approx(SLOW["settle"], abs=TOL_US)


def test_settling_counts_from_the_input_edge():
    data = record()
    data["time"] = data["time"].copy()
    data["time"][3:8] += 20e-9       # the rising response 20 ns later, the input edge kept
    figures = measure.step(data, NAMES)
    assert figures["settle_rise_us"] == pytest.approx(SLOW["settle"] + 0.02, abs=TOL_US)
    assert figures["slew_rise_v_us"] == pytest.approx(SLOW["slew"], rel=1e-6)


@pytest.mark.parametrize("change", ["flat", "inverted"])
def test_output_that_does_not_follow_fails(change):
    data = record()
    if change == "flat":
        data["v(out)"] = np.full_like(data["v(out)"], 1.0)
    else:
        data["v(out)"] = 4.0 - data["v(out)"]
    with pytest.raises(measure.MeasureError, match="out steps by"):
        measure.step(data, NAMES)


def test_output_still_moving_at_the_plateau_end_fails():
    data = record()
    drift = np.clip((data["time"] - 1.5e-6) / 2.4995e-6, 0.0, 1.0) * 5e-3
    data["v(out)"] = data["v(out)"] + np.where(data["time"] <= 3.9995e-6, drift, 0.0)
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.step(data, NAMES)


def test_missing_column_fails():
    data = record()
    del data["v(cm)"]
    with pytest.raises(measure.MeasureError, match="v\\(cm\\)"):
        measure.step(data, NAMES)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_cli(folder, *args):
    env = dict(os.environ)
    env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT), "step", *args], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, figures_of(result.stdout), result.stderr


def test_cli_prefixes_each_record(tmp_path):
    shutil.copy(CASES / "step_rise_slow.txt", tmp_path / "step_2v.txt")
    shutil.copy(CASES / "step_fall_slow.txt", tmp_path / "step_20mv.txt")
    code, figures, _ = run_cli(tmp_path, "step_2v.txt", "step_20mv.txt")
    assert code == 0
    assert len(figures) == 12
    assert figures["step_2v_slew_rise_v_us"] == pytest.approx(10.0)
    assert figures["step_20mv_slew_rise_v_us"] == pytest.approx(20.0)
    assert figures["step_20mv_settle_us"] == pytest.approx(0.46)


@pytest.mark.parametrize("second", [None, "non_number.txt", "one_row.txt"])
def test_cli_missing_or_garbled_record(tmp_path, second):
    shutil.copy(CASES / "step_rise_slow.txt", tmp_path / "step_2v.txt")
    if second is not None:
        shutil.copy(CASES / second, tmp_path / "step_20mv.txt")
    code, figures, message = run_cli(tmp_path, "step_2v.txt", "step_20mv.txt")
    assert (code, figures) == (2, {})
    assert "step_20mv.txt" in message
