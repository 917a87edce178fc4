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
# Decks
# ---------------------------------------------------------------------------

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
