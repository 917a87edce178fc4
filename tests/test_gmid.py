# ---------------------------------------------------------------------------
# test_gmid.py   gm/ID table builder tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import gmid  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "gmid"

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19
WIDTH_M = 10e-6
VDS_STEP = 0.01


def synthetic_table(vgs, drain_current, early_voltage=20.0):
    id_lo = drain_current * (1 - VDS_STEP / early_voltage)
    id_hi = drain_current * (1 + VDS_STEP / early_voltage)
    cgg = np.full_like(vgs, 20e-15)
    return gmid.compute_table(vgs, id_lo, drain_current, id_hi, VDS_STEP, cgg, WIDTH_M)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_square_law():
    threshold, gain = 0.5, 200e-6
    vgs = np.arange(0.6, 2.0 + 1e-9, 0.002)
    table = synthetic_table(vgs, gain / 2 * (vgs - threshold) ** 2)
    expected = 2 / (vgs - threshold)
    assert np.allclose(table["gm_id_per_v"], expected, rtol=0.02)
    assert np.allclose(table["vdsat_v"], vgs - threshold, rtol=0.02)
    assert np.allclose(table["gm_gds"], expected * 20.0, rtol=0.02)


def test_weak_inversion():
    slope, scale = 1.3, 1e-15
    vgs = np.arange(0.0, 0.5 + 1e-9, 0.002)
    table = synthetic_table(vgs, scale * np.exp(vgs / (slope * THERMAL_VOLTAGE)))
    assert np.allclose(table["gm_id_per_v"], 1 / (slope * THERMAL_VOLTAGE), rtol=0.02)


def test_lookup_on_square_law():
    threshold, gain = 0.5, 200e-6
    vgs = np.arange(0.6, 2.0 + 1e-9, 0.002)
    table = synthetic_table(vgs, gain / 2 * (vgs - threshold) ** 2)
    table.update(device="sg13_hv_nmos", l_um=1.0, temp_c=27, vds_v=1.0,
                 vdss_v=np.zeros_like(vgs))
    row = gmid.interpolate(table, gmid.strong_branch(table), 10.0)
    assert row["vgs"] == pytest.approx(threshold + 0.2, rel=1e-3)
    assert row["id_per_w"] == pytest.approx(gain / 2 * 0.2 ** 2 / WIDTH_M, rel=1e-2)
    with pytest.raises(gmid.GmidError):
        gmid.interpolate(table, gmid.strong_branch(table), 40.0)


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def test_parser_reads_good_file():
    data = gmid.parse_wrdata(CASES / "sweep_good.txt", gmid.SWEEP_COLUMNS, 3)
    assert data["v-sweep"].tolist() == [0.0, 0.002, 0.004]
    assert data["id_mid"][0] == pytest.approx(6.3489711187e-14)


def test_parser_missing_file(tmp_path):
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.parse_wrdata(tmp_path / "sweep.txt", gmid.SWEEP_COLUMNS)


@pytest.mark.parametrize("name", [
    "sweep_text_in_number.txt",
    "sweep_truncated_row.txt",
    "sweep_blank_line.txt",
    "sweep_wrong_header.txt",
    "sweep_nan.txt",
    "sweep_empty.txt",
    "sweep_header_only.txt",
])
def test_parser_rejects_garbled_file(name):
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(CASES / name, gmid.SWEEP_COLUMNS)


def test_parser_row_count():
    with pytest.raises(gmid.GmidError, match="rows"):
        gmid.parse_wrdata(CASES / "sweep_good.txt", gmid.SWEEP_COLUMNS, gmid.VGS_POINTS)


def test_log_with_error():
    gmid.check_log((CASES / "ngspice_clean.txt").read_text(), [1001])
    with pytest.raises(gmid.GmidError, match="no such vector"):
        gmid.check_log((CASES / "ngspice_error.txt").read_text(), [1001])
    with pytest.raises(gmid.GmidError, match="rows"):
        gmid.check_log((CASES / "ngspice_clean.txt").read_text(), [1001] * 3)


def test_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.GmidError, match="kit file missing"):
        gmid.kit_paths()


# ---------------------------------------------------------------------------
# Kit sweep
# ---------------------------------------------------------------------------

def test_nmos_sweep(tmp_path):
    table = gmid.run_sweep(gmid.DEVICES["nmos"], 1.0, 27, 1.0, tmp_path)
    vgs = table["vgs_v"]
    gm_id = table["gm_id_per_v"]
    assert 20 < gm_id[np.argmin(np.abs(vgs - 0.4))] < 35
    assert gm_id[np.argmin(np.abs(vgs - 1.5))] < 10
