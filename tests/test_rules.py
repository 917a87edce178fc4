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
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
TEXT_TYPE = 25
PIN_TYPE  = 2

PLACE  = (10, 20)   # the sub-cell's origin in the top cell
TOL_UM = 1e-3


# ---------------------------------------------------------------------------
# Case files to GDS
# ---------------------------------------------------------------------------

def write_gds(lines, path):
    # one shape a line in a sub-cell, "LAYER x0 y0 x1 y1" a rectangle in um
    # and "LAYER x0 y0 x1 y1 x2 y2 ..." a polygon, or a label, "LABEL net
    # LAYER x y top|sub [pin]", on that layer's text or with pin on its pin
    # layer, where top puts it in the top cell over the same point of the
    # sub-cell
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core = library.new_cell("core")
    top = library.new_cell("jerra_input")
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "LABEL":
            net, name, x, y, place = words[1:6]
            x, y = float(x), float(y)
            texttype = PIN_TYPE if words[6:] == ["pin"] else TEXT_TYPE
            if place == "top":
                top.add(gdstk.Label(net, (x + PLACE[0], y + PLACE[1]),
                                    layer=LAYERS[name][0], texttype=texttype))
            else:
                assert place == "sub", line
                core.add(gdstk.Label(net, (x, y), layer=LAYERS[name][0], texttype=texttype))
            continue
        layer, datatype = LAYERS[words[0]]
        numbers = list(map(float, words[1:]))
        if len(numbers) == 4:
            core.add(gdstk.rectangle(numbers[:2], numbers[2:], layer=layer, datatype=datatype))
        else:
            points = list(zip(numbers[0::2], numbers[1::2]))
            core.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    top.add(gdstk.Reference(core, PLACE))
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


def run_case(tmp_path, case, *args, reverse=False, drop=()):
    # drop leaves out the lines that hold every word of one of its entries,
    # comments included
    lines = [line for line in (CASES / case).read_text().splitlines()
             if not any(set(entry.split()) <= set(line.split()) for entry in drop)]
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
# Supply continuity
# ---------------------------------------------------------------------------

SUPPLY_FIGURES = ("vdd_pieces", "vdd_apart", "vss_pieces", "vss_apart",
                  "supply_apart", "supply_shorts")


def supply_figures(figures):
    return tuple(figures[name] for name in SUPPLY_FIGURES)


@pytest.mark.parametrize("reverse", [False, True])
def test_supply_stack_is_one_piece(tmp_path, reverse):
    code, figures, _ = run_case(tmp_path, "supply_stack.txt", "--supplies", "vdd,vss",
                                reverse=reverse)
    assert code == 0
    assert supply_figures(figures) == (1, 0, 1, 0, 0, 0)


@pytest.mark.parametrize("via, vdd_apart", [
    ("Via1", 1), ("Via2", 1), ("Via3", 1), ("Via4", 1), ("TopVia1", 0), ("TopVia2", 0),
])
def test_supply_stack_needs_every_via(tmp_path, via, vdd_apart):
    # the vss label is two pieces from its pin once one step loses its via
    code, figures, _ = run_case(tmp_path, "supply_stack.txt", "--supplies", "vdd,vss",
                                drop=(via,))
    assert code == 0
    assert supply_figures(figures) == (1 + vdd_apart, vdd_apart, 2, 1, 1 + vdd_apart, 0)


@pytest.mark.parametrize("supplies", ["vdd,vss", "vss,vdd"])
@pytest.mark.parametrize("cut, expected", [
    ((),                             (1, 0, 1, 0, 0, 0)),
    (("bridge vss",),                (1, 0, 2, 1, 1, 0)),
    (("bridge vdd",),                (2, 1, 1, 0, 1, 0)),
    (("bridge vdd", "bridge vss"),   (2, 1, 2, 1, 2, 0)),
])
def test_supply_cut_is_on_its_own_net(tmp_path, supplies, cut, expected):
    code, figures, _ = run_case(tmp_path, "supply_two.txt", "--supplies", supplies, drop=cut)
    assert code == 0
    assert supply_figures(figures) == expected


@pytest.mark.parametrize("drop, expected", [
    ((),               (1, 0, 1, 0, 0, 0)),
    (("crossing",),    (1, 0, 2, 1, 1, 0)),
])
def test_supply_crossing_joins_through_its_via(tmp_path, drop, expected):
    code, figures, _ = run_case(tmp_path, "supply_cross.txt", "--supplies", "vdd,vss", drop=drop)
    assert code == 0
    assert supply_figures(figures) == expected


def test_supply_polygons_cut_into_rectangles(tmp_path):
    code, figures, _ = run_case(tmp_path, "supply_polygon.txt", "--supplies", "vdd,vss")
    assert code == 0
    assert supply_figures(figures) == (1, 0, 1, 0, 0, 0)
    code, figures, _ = run_case(tmp_path, "supply_polygon.txt", "--supplies", "vdd,vss",
                                drop=("Via1",))
    assert code == 0
    assert supply_figures(figures) == (2, 1, 2, 1, 2, 0)


def test_supply_short(tmp_path):
    code, figures, _ = run_case(tmp_path, "supply_short.txt", "--supplies", "vdd,vss")
    assert code == 0
    assert supply_figures(figures) == (1, 0, 1, 0, 0, 1)


def test_supply_figures_only_when_asked(tmp_path):
    code, figures, _ = run_case(tmp_path, "supply_two.txt")
    assert code == 0
    assert not set(SUPPLY_FIGURES) & set(figures)
    code, asked, _ = run_case(tmp_path, "supply_two.txt", "--supplies", "vdd,vss")
    assert code == 0
    assert list(asked)[:len(figures)] == list(figures)
    assert list(asked)[len(figures):] == list(SUPPLY_FIGURES)


@pytest.mark.parametrize("case, supplies, word", [
    ("supply_no_pin.txt",    "vdd,vss",     "vss"),
    ("supply_two.txt",       "vdd,vss,vcc", "vcc"),
    ("supply_off_metal.txt", "vdd,vss",     "vss"),
    ("supply_two.txt",       "vdd,,vss",    "--supplies"),
    ("supply_two.txt",       "vdd,VDD",     "--supplies"),
    ("supply_diagonal.txt",  "vdd,vss",     "Manhattan"),
])
def test_supply_without_pin_or_metal_fails(tmp_path, case, supplies, word):
    code, figures, message = run_case(tmp_path, case, "--supplies", supplies)
    assert (code, figures) == (2, {})
    assert word in message
    assert len(message.splitlines()) == 1


@pytest.mark.parametrize("garble", ["absent", "text", "truncated"])
def test_supply_garbled_gds_fails(tmp_path, garble):
    path = tmp_path / "garbled.gds"
    if garble == "text":
        path.write_text("Metal1 0 0 1 1\n")
    elif garble == "truncated":
        whole = write_gds((CASES / "supply_two.txt").read_text().splitlines(), path).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    code, figures, message = run_script(path, "--supplies", "vdd,vss")
    assert (code, figures) == (2, {})
    assert len(message.splitlines()) == 1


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


@pytest.mark.parametrize("cut, apart", [((), 0), (("bridge vdd",), 1)])
def test_pins_named_on_the_pin_layer(tmp_path, cut, apart):
    code, figures, _ = run_case(tmp_path, "supply_pin.txt", "--supplies", "vdd,vss", drop=cut)
    assert code == 0
    assert figures["vdd_apart"] == apart
    assert figures["vss_apart"] == 0
