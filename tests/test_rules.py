# ---------------------------------------------------------------------------
# test_rules.py   known-answer and failure tests of rules.py
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES  = ROOT / "tests" / "cases" / "rules"

# kit layer numbers, kept apart from the script's own table
LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "IND":       (27, 0),
    "Metal1":    (8, 0),
    "Metal3":    (30, 0),
    "TopMetal2": (134, 0),
}

TOL_UM = 1e-3


# ---------------------------------------------------------------------------
# Case files to GDS
# ---------------------------------------------------------------------------

def write_gds(lines, path):
    # one rectangle a line, "LAYER x0 y0 x1 y1" in um, placed in a sub-cell
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core = library.new_cell("core")
    for line in lines:
        words = line.split("#")[0].split()
        if words:
            layer, datatype = LAYERS[words[0]]
            x0, y0, x1, y1 = map(float, words[1:])
            core.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    top = library.new_cell("jerra_input")
    top.add(gdstk.Reference(core, (10, 20)))
    library.write_gds(path)
    return path


def run_script(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def run_case(tmp_path, case, *args, reverse=False):
    lines = (CASES / case).read_text().splitlines()
    if reverse:
        lines.reverse()
    return run_script(write_gds(lines, tmp_path / "case.gds"), *args)


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, farthest, violations", [
    ("lub_corner.txt", 15.0, 0),     # far corner, not centre (7.8) or edge (2)
    ("lub_ring.txt",   16.0, 0),     # centre of a ringed area, not its edge (1)
    ("lub_inside.txt", 65 / 3, 1),   # inside, off centre, vertex and edge
    ("lub_nwell.txt",  30.0, 1),     # p+ in n-well is no tie, N+ in it no area
    ("lub_no_tie.txt", 1e9,  1),
])
def test_lub_known_answers(tmp_path, case, farthest, violations):
    code, figures, _ = run_case(tmp_path, case)
    assert code == 0
    assert figures["lub_areas"] == 1
    assert figures["lub_max_um"] == pytest.approx(farthest, abs=TOL_UM)
    assert figures["lub_violations"] == violations


@pytest.mark.parametrize("reverse", [False, True])
def test_lub_takes_the_farthest_area(tmp_path, reverse):
    code, figures, _ = run_case(tmp_path, "lub_two.txt", reverse=reverse)
    assert code == 0
    assert figures["lub_areas"] == 2
    assert figures["lub_max_um"] == pytest.approx(25.0, abs=TOL_UM)
    assert figures["lub_violations"] == 1


def test_lub_without_n_plus(tmp_path):
    code, figures, _ = run_case(tmp_path, "m1_space.txt")
    assert code == 0
    assert (figures["lub_areas"], figures["lub_max_um"], figures["lub_violations"]) == (0, -1, 0)


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, layer, lines, space, rule, violations", [
    ("m1_space.txt",      "metal1",    2, 0.20, 0.22, 1),
    ("m1_merged.txt",     "metal1",    1, 0.20, 0.22, 1),
    ("m1_short_run.txt",  "metal1",    2, -1,   -1,   0),
    ("m1_narrow.txt",     "metal1",    0, -1,   -1,   0),
    ("m3_wide_long.txt",  "metal3",    2, 0.50, 0.60, 1),
    ("m3_short_run.txt",  "metal3",    2, 0.50, 0.24, 0),
    ("m3_narrow.txt",     "metal3",    2, 0.50, 0.24, 0),
    ("tm2_space.txt",     "topmetal2", 2, 4.00, 5.00, 1),
    ("tm2_short_run.txt", "topmetal2", 2, -1,   -1,   0),
    ("tm2_inductor.txt",  "topmetal2", 0, -1,   -1,   0),
])
def test_wide_known_answers(tmp_path, case, layer, lines, space, rule, violations):
    code, figures, _ = run_case(tmp_path, case)
    assert code == 0
    assert figures[f"{layer}_wide_lines"] == lines
    assert figures[f"{layer}_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures[f"{layer}_wide_rule_um"] == pytest.approx(rule, abs=1e-6)
    assert figures[f"{layer}_wide_violations"] == violations
    assert figures["wide_violations"] == violations


def test_layer_without_wide_metal(tmp_path):
    code, figures, _ = run_case(tmp_path, "m1_space.txt")
    assert code == 0
    for layer in ("metal2", "metal3", "metal4", "metal5", "topmetal2"):
        assert figures[f"{layer}_wide_lines"] == 0
        assert figures[f"{layer}_wide_space_um"] == -1
        assert figures[f"{layer}_wide_rule_um"] == -1
        assert figures[f"{layer}_wide_violations"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_takes_the_closest_pair(tmp_path, reverse):
    code, figures, _ = run_case(tmp_path, "m1_pairs.txt", reverse=reverse)
    assert code == 0
    assert figures["metal1_wide_space_um"] == pytest.approx(0.20, abs=1e-6)
    assert figures["metal1_wide_violations"] == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_worst_is_by_margin(tmp_path, reverse):
    # the 0.25 um pair is closer, the 0.5 um pair is further below its rule
    code, figures, _ = run_case(tmp_path, "m3_mixed.txt", reverse=reverse)
    assert code == 0
    assert figures["metal3_wide_space_um"] == pytest.approx(0.50, abs=1e-6)
    assert figures["metal3_wide_rule_um"] == pytest.approx(0.60, abs=1e-6)
    assert figures["metal3_wide_violations"] == 1


# ---------------------------------------------------------------------------
# Cells and inputs that must fail
# ---------------------------------------------------------------------------

def test_named_sub_cell(tmp_path):
    code, figures, _ = run_case(tmp_path, "lub_corner.txt", "--cell", "core")
    assert code == 0
    assert figures["lub_max_um"] == pytest.approx(15.0, abs=TOL_UM)


@pytest.mark.parametrize("netlist, code", [
    (".SUBCKT jerra_input vdd vss\n.ends\n", 0),
    (".subckt jerra_output vdd vss\n.ends\n", 2),
    (None, 2),
])
def test_netlist_must_hold_the_cell(tmp_path, netlist, code):
    path = tmp_path / "cells.spice"
    if netlist is not None:
        path.write_text(netlist)
    result, figures, _ = run_case(tmp_path, "lub_corner.txt", "--netlist", path)
    assert result == code
    assert bool(figures) == (code == 0)


def test_missing_cell_fails(tmp_path):
    code, figures, message = run_case(tmp_path, "lub_corner.txt", "--cell", "absent")
    assert (code, figures) == (2, {})
    assert "absent" in message


def test_missing_file_fails(tmp_path):
    code, figures, message = run_script(tmp_path / "absent.gds")
    assert (code, figures) == (2, {})
    assert len(message.splitlines()) == 1


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, garble):
    path = tmp_path / "garbled.gds"
    if garble == "text":
        path.write_text("Metal1 0 0 1 1\n")
    else:
        whole = write_gds((CASES / "lub_corner.txt").read_text().splitlines(), path).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    code, figures, message = run_script(path)
    assert (code, figures) == (2, {})
    assert len(message.splitlines()) == 1


@pytest.mark.parametrize("case, layer", [("no_psd.txt", "pSD"), ("no_metal.txt", "Metal1")])
def test_missing_layer_fails(tmp_path, case, layer):
    code, figures, message = run_case(tmp_path, case)
    assert (code, figures) == (2, {})
    assert layer in message
