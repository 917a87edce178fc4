# ---------------------------------------------------------------------------
# test_macro.py   leaf placement of the macro's drawing script
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

spec = importlib.util.spec_from_file_location("jerra_layout", ROOT / "layout" / "jerra.py")
jerra_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(jerra_layout)

from cells import Drawing  # noqa: E402


def write_leaves(folder, shared=None):
    """One small GDS for each leaf, its top cell holding a unit of its own
    name (or of the name shared) and a port label at (1, 2)."""
    for cell, *_ in jerra_layout.LEAVES.values():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        unit = library.new_cell(shared if shared and cell in ("jerra_input", "jerra_summing")
                                else f"{cell}_unit")
        unit.add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=0))
        top = library.new_cell(cell)
        top.add(gdstk.Reference(unit))
        top.add(gdstk.Label("port", (1.0, 2.0), layer=8, texttype=25))
        library.write_gds(str(folder / f"{cell}.gds"))


def test_leaves_are_placed_and_their_ports_found(tmp_path):
    write_leaves(tmp_path)
    drawing = Drawing(gdstk, {}, "jerra", 0.0)
    ports = jerra_layout.place_leaves(gdstk, drawing, str(tmp_path))
    assert len(drawing.top.references) == 6

    # the summing stage is mirrored top to bottom, the others are not
    _, x, y, _ = jerra_layout.LEAVES["xsum"]
    assert ports["xsum", "port"] == pytest.approx((x + 1.0, y - 2.0))
    _, x, y, _ = jerra_layout.LEAVES["xout"]
    assert ports["xout", "port"] == pytest.approx((x + 1.0, y + 2.0))


def test_a_cell_name_met_twice_stops_the_script(tmp_path):
    write_leaves(tmp_path, shared="mirror_n")
    drawing = Drawing(gdstk, {}, "jerra", 0.0)
    with pytest.raises(SystemExit, match="mirror_n is in both jerra_input and jerra_summing"):
        jerra_layout.place_leaves(gdstk, drawing, str(tmp_path))


def test_a_leaf_named_as_the_macro_stops_the_script(tmp_path):
    write_leaves(tmp_path, shared="jerra")
    drawing = Drawing(gdstk, {}, "jerra", 0.0)
    with pytest.raises(SystemExit, match="cell jerra is in both"):
        jerra_layout.place_leaves(gdstk, drawing, str(tmp_path))


def test_a_missing_leaf_fails(tmp_path):
    write_leaves(tmp_path)
    (tmp_path / "jerra_bias.gds").unlink()
    drawing = Drawing(gdstk, {}, "jerra", 0.0)
    with pytest.raises(OSError):
        jerra_layout.place_leaves(gdstk, drawing, str(tmp_path))
