# ---------------------------------------------------------------------------
# test_curves.py   record and model readers of the curve plot script
# ---------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "curves" / "plot.py"
CASES  = ROOT / "tests" / "cases" / "curves"

spec = importlib.util.spec_from_file_location("curves_plot", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

OPEN_LOOP = ["frequency", "gain_db", "phase_deg"]
IDD       = ["v-sweep", "idd_ma", "vbn_v"]

# ---------------------------------------------------------------------------
# Bench records
# ---------------------------------------------------------------------------

def test_record_known_answer():
    data = plot.read_wrdata(CASES / "open_loop_good.txt", OPEN_LOOP)
    assert list(data) == OPEN_LOOP
    assert np.allclose(data["frequency"], [10, 1e4, 23.119e6, 1e9])
    assert data["gain_db"][0] == pytest.approx(92.672327173)
    assert data["phase_deg"][2] == pytest.approx(-101.58)
    assert data["gain_db"][-1] == pytest.approx(-28.4)


@pytest.mark.parametrize("case", [
    "non_number.txt", "short_row.txt", "not_finite.txt", "header_only.txt",
    "one_row.txt", "no_phase.txt", "backwards_scale.txt",
])
def test_record_refuses_garbled(case):
    with pytest.raises(plot.CurveError):
        plot.read_wrdata(CASES / case, OPEN_LOOP)


def test_record_refuses_missing_and_empty(tmp_path):
    with pytest.raises(plot.CurveError, match="absent.txt"):
        plot.read_wrdata(tmp_path / "absent.txt", OPEN_LOOP)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(plot.CurveError, match="empty"):
        plot.read_wrdata(tmp_path / "empty.txt", OPEN_LOOP)


def test_lost_sweep_point_fails():
    path = CASES / "ugf_pm_lost_point.txt"
    sweep = plot.read_wrdata(path, ["vicm_v", "ugf_mhz", "pm_deg", "valid"])
    with pytest.raises(plot.CurveError, match="vicm 0.15 V"):
        plot.check_sweep(sweep, path)


@pytest.mark.parametrize("case, label", [
    ("cells_extracted.spice", "transistors, whole macro extracted"),
    ("cells_schematic.spice", "transistors, schematic"),
])
def test_netlist_of_run(tmp_path, case, label):
    shutil.copy(CASES / case, tmp_path / "cells.spice")
    assert plot.netlist_of(tmp_path) == label


def test_netlist_of_run_unknown_or_missing(tmp_path):
    with pytest.raises(plot.CurveError, match="cells.spice"):
        plot.netlist_of(tmp_path)
    shutil.copy(CASES / "cells_unknown.spice", tmp_path / "cells.spice")
    with pytest.raises(plot.CurveError, match="neither"):
        plot.netlist_of(tmp_path)


def test_live_bias_passes():
    data = plot.read_wrdata(CASES / "idd_alive.txt", IDD)
    plot.check_bias(data, "idd_alive.txt")
    assert data["idd_ma"] == pytest.approx([0.45132065716, 0.46007214476, 0.49110454779])


def test_dead_bias_point_fails():
    data = plot.read_wrdata(CASES / "idd_dead_point.txt", IDD)
    with pytest.raises(plot.CurveError, match="v-sweep 2.75$"):
        plot.check_bias(data, "idd_dead_point.txt")


def test_step_record_without_pulse_fails():
    time = np.linspace(0, 7e-6, 8)
    with pytest.raises(plot.CurveError, match="step.txt"):
        plot.check_edges({"time": time, "v(cm)": np.full(8, 1.5)}, "step.txt")


# ---------------------------------------------------------------------------
# Model CSV
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["model_good.csv", "model_unsorted.csv"])
def test_model_known_answer(case):
    model = plot.read_model(CASES / case)
    assert np.allclose(model["vicm_v"], [-0.1, 1.5, 3.1])
    assert np.allclose(model["offset_mv"], [0.112, 0.102, 0.046])


@pytest.mark.parametrize("case", [
    "model_wrong_header.csv", "model_non_number.csv", "model_short_row.csv",
    "model_repeated_vicm.csv", "open_loop_good.txt",
])
def test_model_refuses_garbled(case):
    with pytest.raises(plot.CurveError):
        plot.read_model(CASES / case)


def test_model_refuses_missing_and_empty(tmp_path):
    with pytest.raises(plot.CurveError, match="offset_tt.csv"):
        plot.read_model(tmp_path / "offset_tt.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(plot.CurveError, match="empty"):
        plot.read_model(tmp_path / "empty.csv")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_missing_model(tmp_path, capsys):
    status = plot.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plots"),
                        "--model", str(tmp_path / "offset_tt.csv")])
    assert status != 0
    assert "offset_tt.csv" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_cli_missing_record(tmp_path, capsys):
    status = plot.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plots"),
                        "--model", str(CASES / "model_good.csv")])
    assert status != 0
    assert "open_loop.txt" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_cli_characterise_missing_record(tmp_path, capsys):
    status = plot.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plots"),
                        "--group", "characterise"])
    assert status != 0
    assert "psrr.txt" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_cli_model_outside_curves(tmp_path, capsys):
    status = plot.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plots"),
                        "--group", "characterise", "--model", str(CASES / "model_good.csv")])
    assert status != 0
    assert "--model" in capsys.readouterr().err
