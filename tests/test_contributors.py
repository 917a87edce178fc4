# ---------------------------------------------------------------------------
# test_contributors.py   noise contributors named by schematic devices
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from scripts import ROOT, figures_of, load

SCRIPT = ROOT / "benches" / "curves" / "contributors.py"
CASES  = ROOT / "tests" / "cases" / "contributors"
DRAWN  = CASES / "ip"

contributors = load("benches/curves/contributors.py")


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def render(case, folder):
    """A case folder with each noise_*.txt (a vector name and its value a
    line) written out as the one-point ASCII raw file that ngspice's noise
    summary gives, beside the case's cells.spice."""
    folder.mkdir(parents=True)
    shutil.copy(case / "cells.spice", folder)
    for listing in sorted(case.glob("noise_*.txt")):
        rows = [line.split() for line in listing.read_text().splitlines() if line.strip()]
        lines = ["Title: contributors test case", "Date: none", "Command: tests/test_contributors.py",
                 "Plotname: Noise Spectral Density Curves", "Flags: real",
                 f"No. Variables: {len(rows)}", "No. Points: 1", "Variables:"]
        lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
                  for index, (name, _) in enumerate(rows)]
        values = [value for _, value in rows]
        lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
        (folder / listing.with_suffix(".raw").name).write_text("\n".join(lines) + "\n\n")
    return folder


RENDERED  = tempfile.TemporaryDirectory(prefix="contributors-")
FLAT      = render(CASES / "flat", Path(RENDERED.name) / "flat")
SCHEMATIC = render(CASES / "schematic", Path(RENDERED.name) / "schematic")


def roles_of(folder):
    cells = contributors.read_cells([folder / "cells.spice"])
    devices = list(contributors.flatten(cells, "jerra"))
    drawn = list(contributors.flatten(contributors.read_cells([DRAWN / "jerra.spice"]), "jerra"))
    return contributors.schematic_roles(devices, drawn)


def garbled(tmp_path, old, new, name="noise_1k.raw"):
    text = (FLAT / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def test_schematic_flattens_to_flat_names():
    drawn = {path: (model, nets) for path, model, nets in
             contributors.flatten(contributors.read_cells([DRAWN / "jerra.spice"]), "jerra")}
    assert drawn["xin.xmp1"] == ("sg13_hv_pmos", ["fn1", "inn", "xin_tailp", "vdd"])
    assert drawn["xsum.xmn5"] == ("sg13_hv_nmos", ["fn1", "xsum_nb", "vss", "vss"])
    assert drawn["xsum.xr1"] == ("rppd", ["xsum_nb", "fn1", "vss"])


def test_extracted_devices_take_schematic_roles():
    roles = roles_of(FLAT)
    assert roles["x1"] == "xin.xmp1"
    assert roles["x2"] == "xin.xmp1"      # drain and source swapped
    assert roles["x3"] == "xin.xmp2"
    assert roles["x4"] == "xsum.xmn5"
    assert roles["x6"] == "xsum.xr1"      # terminals swapped
    assert roles["x5"] is None            # dummy on vdd
    assert roles["rfloat0"] is None
    assert roles["c0"] is None


def test_devices_on_the_same_nets_share_a_role():
    drawn = [("xa.xm1", "sg13_hv_nmos", ["d", "g", "s", "vss"]),
             ("xa.xm2", "sg13_hv_nmos", ["s", "g", "d", "vss"]),
             ("xa.xm3", "sg13_hv_pmos", ["d", "g", "s", "vdd"])]
    roles = contributors.schematic_roles([("x7", "sg13_hv_nmos", ["d", "g", "s", "vss"])], drawn)
    assert roles == {"x7": "xa.xm1+xa.xm2"}


def test_missing_cell_fails():
    with pytest.raises(contributors.ContributorError):
        list(contributors.flatten(contributors.read_cells([DRAWN / "jerra.spice"]), "nocell"))
    with pytest.raises(contributors.ContributorError):
        contributors.read_cells([CASES / "absent.spice"])


@pytest.mark.parametrize("vector, path", [
    ("onoise_n.xdut.x1.nsg13_hv_pmos", "x1"),
    ("onoise_r.xdut.rfloat0", "rfloat0"),
    ("onoise_n.xdut.x6.nr1", "x6"),
    ("onoise_rload", None),
])
def test_device_path(vector, path):
    assert contributors.device_path(vector, roles_of(FLAT)) == path


@pytest.mark.parametrize("vector", ["onoise_n.xother.x1.nsg13_hv_pmos", "onoise_n.xdut.x99.nsg13_hv_pmos"])
def test_device_path_outside_the_netlist_fails(vector):
    with pytest.raises(contributors.ContributorError):
        contributors.device_path(vector, roles_of(FLAT))


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def test_raw_known_answer():
    vectors = contributors.read_raw(FLAT / "noise_1k.raw", 1e3)
    assert len(vectors) == 16
    assert vectors[2] == ("onoise_spectrum", pytest.approx(8e-8))
    assert vectors[5] == ("onoise_n.xdut.x1.nsg13_hv_pmos_flicker", pytest.approx(1e-8))


def test_totals_leave_out_generators():
    totals = contributors.device_totals(contributors.read_raw(FLAT / "noise_1k.raw", 1e3))
    assert sorted(totals) == sorted([
        "onoise_n.xdut.x1.nsg13_hv_pmos", "onoise_n.xdut.x2.nsg13_hv_pmos",
        "onoise_n.xdut.x3.nsg13_hv_pmos", "onoise_n.xdut.x4.nsg13_hv_nmos",
        "onoise_n.xdut.x5.nsg13_hv_pmos", "onoise_n.xdut.x6.nr1",
        "onoise_r.xdut.rfloat0", "onoise_rload"])
    assert totals["onoise_n.xdut.x1.nsg13_hv_pmos"] == pytest.approx(3e-8)


def test_raw_at_another_frequency_fails():
    with pytest.raises(contributors.ContributorError, match="frequency"):
        contributors.read_raw(FLAT / "noise_1k.raw", 1e5)


@pytest.mark.parametrize("old, new", [
    ("\t1.000000000000000e-08\n\n", "\n\n"),                  # a value short
    ("\t4.000000000000000e-08", "\tabc"),                     # not a number
    ("\t4.000000000000000e-08", "\tnan"),                     # not finite
    ("Flags: real", "Flags: complex"),
    ("No. Points: 1", "No. Points: 2"),
    ("No. Variables: 16", "No. Variables: 17"),
    ("\t7\tonoise_n.xdut.x3", "\t9\tonoise_n.xdut.x3"),       # variables out of order
    (" 0\t1.0", " 1\t1.0"),                                   # no point 0
    ("Values:", "Data:"),
])
def test_garbled_raw_fails(tmp_path, old, new):
    with pytest.raises(contributors.ContributorError):
        contributors.read_raw(garbled(tmp_path, old, new), 1e3)


def test_missing_and_empty_raw_fail(tmp_path):
    with pytest.raises(contributors.ContributorError, match="absent.raw"):
        contributors.read_raw(tmp_path / "absent.raw", 1e3)
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(contributors.ContributorError):
        contributors.read_raw(tmp_path / "empty.raw", 1e3)


def test_raw_without_summary_fails(tmp_path):
    path = tmp_path / "noise_1k.raw"
    lines = (FLAT / "noise_1k.raw").read_text().splitlines()
    keep = lines[:5] + ["No. Variables: 3", "No. Points: 1", "Variables:"] + lines[8:11] \
        + ["Values:"] + lines[25:28]
    path.write_text("\n".join(keep) + "\n")
    with pytest.raises(contributors.ContributorError, match="no device noise"):
        contributors.device_totals(contributors.read_raw(path, 1e3))


# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------

def test_shares_known_answer_and_order():
    found = contributors.contributors(FLAT, DRAWN)
    ranked, inputs = found["1k"]
    assert inputs == pytest.approx(160e-9)
    assert [role for role, _, _, _ in ranked[:5]] == [
        "xsum.xmn5", "xin.xmp1", "bench.rload", "xin.xmp2", "xsum.xr1"]
    assert ranked[0][1] == pytest.approx(36 / 64)
    assert ranked[1][1] == pytest.approx(25 / 64)
    assert ranked[0][2] == pytest.approx(120e-9)
    assert ranked[1][2] == pytest.approx(100e-9)
    assert all(named for _, _, _, named in ranked[:5])

    # the pair and the mirror swap places at 100 kHz
    ranked, inputs = found["100k"]
    assert inputs == pytest.approx(400e-9)
    assert [role for role, _, _, _ in ranked[:2]] == ["xin.xmp1", "xsum.xmn5"]
    assert ranked[0][1] == pytest.approx(36 / 64)
    assert ranked[0][2] == pytest.approx(300e-9)


def test_schematic_run_names_its_own_devices():
    vectors = contributors.read_raw(SCHEMATIC / "noise_1k.raw", 1e3)
    ranked, _ = contributors.shares(vectors, roles_of(SCHEMATIC))
    assert [(role, round(share * 64)) for role, share, _, _ in ranked[:2]] == [
        ("xsum.xmn5", 36), ("xin.xmp1", 25)]


def test_devices_short_of_the_output_noise_fail(tmp_path):
    path = garbled(tmp_path, "\t8.000000000000000e-08", "\t9.000000000000000e-08")
    with pytest.raises(contributors.ContributorError, match="sum"):
        contributors.shares(contributors.read_raw(path, 1e3), roles_of(FLAT), path)


def test_loud_device_without_schematic_fails(tmp_path):
    # the dummy x5 given 2e-8 of the 8.25e-8 output noise, about 6% of its power
    text = (FLAT / "noise_1k.raw").read_text().splitlines()
    text[27] = "\t8.246211251235321e-08"
    text[35] = "\t2.000000000000000e-08"
    path = tmp_path / "noise_1k.raw"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(contributors.ContributorError, match="x5"):
        contributors.shares(contributors.read_raw(path, 1e3), roles_of(FLAT), path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_cli(folder, env_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT), "--schematic", str(DRAWN)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    return result.returncode, figures_of(result.stdout), result.stderr


def test_cli_known_answer():
    code, figures, _ = run_cli(FLAT)
    assert code == 0
    assert figures["share_1k_xsum_xmn5_pct"] == pytest.approx(56.25)
    assert figures["share_1k_xin_xmp1_pct"] == pytest.approx(39.06)
    assert figures["share_100k_xin_xmp1_pct"] == pytest.approx(56.25)
    assert figures["share_1k_bench_rload_pct"] == pytest.approx(1.563)
    assert figures["share_1k_unnamed_pct"] == 0
    assert len(figures) == 12


@pytest.mark.parametrize("missing", ["noise_1k.raw", "noise_100k.raw", "cells.spice"])
def test_cli_missing_file(tmp_path, missing):
    shutil.copytree(FLAT, tmp_path, dirs_exist_ok=True)
    (tmp_path / missing).unlink()
    code, figures, message = run_cli(tmp_path)
    assert (code, figures) == (2, {})
    assert missing in message


def test_cli_without_signoff_dir():
    code, figures, _ = run_cli(FLAT, env_dir=False)
    assert (code, figures) == (2, {})
