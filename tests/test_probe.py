# ---------------------------------------------------------------------------
# test_probe.py   known-answer and failure tests of probe.py
# ---------------------------------------------------------------------------

import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "probe"
KIT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("probe", ROOT / "benches" / "probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)


def cells():
    return probe.read_subckts((CASES / "cells.spice").read_text())


# ---------------------------------------------------------------------------
# Device terms
# ---------------------------------------------------------------------------

def test_term_sums_devices_drawn_either_way():
    expression, vectors = probe.current(cells(), "xdut", "mirror", "d", "g", "s")
    assert expression == "(@n.xdut.x1.nsg13_hv_nmos[ids] + @n.xdut.x2.nsg13_hv_nmos[ids])"
    assert vectors == ["@n.xdut.x1.nsg13_hv_nmos[ids]", "@n.xdut.x2.nsg13_hv_nmos[ids]"]


def test_term_with_swapped_device_first():
    expression, _ = probe.current(cells(), "xa.xb", "swapped_first", "s", "g", "d")
    assert expression == "(@n.xa.xb.x7.nsg13_hv_nmos[ids] + @n.xa.xb.x8.nsg13_hv_nmos[ids])"


def test_continued_line_is_read():
    expression, _ = probe.current(cells(), "xdut", "mirror", "d", "g", "vss")
    assert expression == "(@n.xdut.x4.nsg13_hv_nmos[ids])"


@pytest.mark.parametrize("term", [
    ("xdut", "mirror", "d", "nogate", "s"),
    ("xdut", "mirror", "d", "g", "nowhere"),
    ("xdut", "nocell", "d", "g", "s"),
])
def test_term_without_device_fails(term):
    with pytest.raises(probe.BenchError):
        probe.current(cells(), *term)


# ---------------------------------------------------------------------------
# Flat macro
# ---------------------------------------------------------------------------

def flat():
    return probe.read_subckts((CASES / "flat.spice").read_text())


@pytest.mark.parametrize("term, names", [
    (("xbias_pcore", "pdx_b", "xbias_inject"), ["x3"]),
    (("xbias_inject", "pdx_b", "xbias_pcore"), ["x3"]),
    (("xbias_ncore", "xbias_ncore", "vss"), ["x0", "x1"]),
    (("vss", "xbias_ncore", "xbias_ncore"), ["x0", "x1"]),
    (("out", "gp", "vdd"), ["x5", "x6"]),
])
def test_flat_terms_by_inner_nets(term, names):
    _, vectors = probe.current(flat(), "xdut", "jerra", *term)
    models = {"x5": "pmos", "x6": "pmos"}
    assert vectors == [f"@n.xdut.{name}.nsg13_hv_{models.get(name, 'nmos')}[ids]" for name in names]


@pytest.mark.parametrize("term", [
    ("xbias.pcore", "pdx_b", "xbias.inject"),
    ("xbias_pcore", "xbias_pdx_b", "xbias_inject"),
])
def test_flat_term_with_schematic_names_fails(term):
    with pytest.raises(probe.BenchError):
        probe.current(flat(), "xdut", "jerra", *term)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def schematic_root(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "jerra.spice").write_text(".subckt jerra vdd vss\nxbias vdd vss jerra_bias\n.ends\n")
    (tmp_path / "ip" / "pair.spice").write_text(".subckt jerra vdd vss\n.ends\n.subckt other a\n.ends\n")
    return tmp_path


def test_expand_drops_the_schematic_of_a_cell_in_the_netlist(tmp_path):
    root = schematic_root(tmp_path)
    deck = ("title\n.include ip/jerra.spice\n.include ip/pair.spice\n.include ip/none.spice\n"
            "let a = {current xdut jerra out gp vdd}\n")
    text, saved = probe.expand(deck, flat(), root=root)
    assert text.splitlines() == [
        "title", f".include {root}/ip/pair.spice", f".include {root}/ip/none.spice",
        "let a = (@n.xdut.x5.nsg13_hv_pmos[ids] + @n.xdut.x6.nsg13_hv_pmos[ids])"]
    assert len(saved) == 2


def test_expand_keeps_the_schematic_of_a_cell_not_in_the_netlist(tmp_path):
    root = schematic_root(tmp_path)
    text, _ = probe.expand("title\n.include ip/jerra.spice\n", cells(), root=root)
    assert text.splitlines() == ["title", f".include {root}/ip/jerra.spice"]


def test_expand_drops_a_quoted_absolute_include(tmp_path):
    root = schematic_root(tmp_path)
    text, _ = probe.expand(f'title\n.include "{root}/ip/jerra.spice"\n', flat(), root=root)
    assert text.splitlines() == ["title"]


def test_expand_replaces_terms_and_saves_each_vector_once():
    deck = ("title\n.include ip/jerra.spice\n.include \"/abs/path.spice\"\n"
            "let a = {current xdut mirror d g s}\nlet b = {current xdut mirror d g s}\n")
    text, saved = probe.expand(deck, cells(), root=Path("/root/of/project"))
    assert "{current" not in text
    assert ".include /root/of/project/ip/jerra.spice" in text
    assert '.include "/abs/path.spice"' in text
    assert saved == ["@n.xdut.x1.nsg13_hv_nmos[ids]", "@n.xdut.x2.nsg13_hv_nmos[ids]"]


@pytest.mark.parametrize("term", ["{current xdut mirror d g}", "{current xdut mirror d g s extra}",
                                  "{currents xdut mirror d g s}"])
def test_garbled_term_fails(term):
    with pytest.raises(probe.BenchError):
        probe.expand(f"title\nlet a = {term}\n", cells())


def test_compose_puts_saves_after_the_includes():
    text = probe.compose("title\n.save v(a)\nv1 a 0 1\n.end\n", "/h.spice", "/n.spice", ["@n.x.y[ids]"])
    assert text.splitlines() == ["title", '.include "/h.spice"', '.include "/n.spice"',
                                 ".save @n.x.y[ids]", ".save v(a)", "v1 a 0 1", ".end"]


def test_compose_puts_extra_lines_after_the_saves():
    text = probe.compose("title\nv1 a 0 1\n.save v(a)\n.end\n", "/h.spice", "/n.spice",
                         ["@n.x.y[ids]"], ".param level=1\n.subckt s a\n.ends s")
    assert text.splitlines()[3:7] == [".save @n.x.y[ids]", ".param level=1", ".subckt s a", ".ends s"]


def test_compose_keeps_every_vector_of_a_deck_that_saves_none():
    text = probe.compose("title\nv1 a 0 1\n.end\n", "/h.spice", "/n.spice", ["@n.x.y[ids]"])
    assert text.splitlines()[3:5] == [".save all", ".save @n.x.y[ids]"]


# ---------------------------------------------------------------------------
# One simulation with a known answer
# ---------------------------------------------------------------------------

# The two devices carry a quarter and three quarters of the current, so a
# term that lost one, or took one with the wrong sign, is far off.
PAIR = """* two nmos in parallel, one drawn swapped
.subckt pair d g vss
X1 d g vss vss sg13_hv_nmos w=2u l=1u
X2 vss g d vss sg13_hv_nmos w=6u l=1u
.ends pair
"""

DECK = """probe.py known answer
vd   dd  0  1.0
vm   dd  d  0
vg   g   0  1.2
xdut d g 0 pair
.control
op
let i_term = {current xdut pair d g vss}
let i_meter = i(vm)
echo "i_term = $&i_term"
echo "i_meter = $&i_meter"
.endc
.end
"""


def test_term_equals_the_drain_current(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text(f".lib {KIT}/models/cornerMOShv.lib mos_tt\n")
    (tmp_path / "cells.spice").write_text(PAIR)
    (tmp_path / "pair.sp").write_text(DECK)
    (tmp_path / ".spiceinit").write_text(
        "".join(f"osdi {KIT}/osdi/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert probe.main(["probe.py", str(tmp_path / "pair.sp")]) == 0
    figures = probe.figures_of(capsys.readouterr().out)
    assert figures["i_meter"] > 1e-6
    assert figures["i_term"] == pytest.approx(figures["i_meter"], rel=1e-3)


def test_failing_deck_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(PAIR)
    (tmp_path / "pair.sp").write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert probe.main(["probe.py", str(tmp_path / "pair.sp")]) == 1


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert probe.main(["probe.py", "deck.sp"]) == 1
