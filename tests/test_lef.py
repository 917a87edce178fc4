# ---------------------------------------------------------------------------
# test_lef.py   Magic's LEF abstract through lef.tcl, and its failures
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "layout" / "lef.tcl"
CASES   = ROOT / "tests" / "cases" / "lef"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# kit layer numbers, drawing; labels on the text datatype unless a case gives one
LAYERS = {
    "Metal1":    (8, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "boundary":  (189, 4),
}
TEXT = 25
PIN  = 2

PINS = {
    "vdd": ("INOUT",  "POWER",  "TopMetal1"),
    "vss": ("INOUT",  "GROUND", "Metal5"),
    "inp": ("INPUT",  "SIGNAL", "Metal4"),
    "inn": ("INPUT",  "SIGNAL", "Metal4"),
    "pd":  ("INPUT",  "SIGNAL", "Metal4"),
    "out": ("OUTPUT", "SIGNAL", "Metal5"),
}


# ---------------------------------------------------------------------------
# Case file to GDS, and one Magic run
# ---------------------------------------------------------------------------

def case_lines(drop=(), replace=None, case="macro.txt"):
    lines = []
    for line in (CASES / case).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words or " ".join(words[:2]) in drop or words[0] in drop:
            continue
        if replace and " ".join(words[:2]) in replace:
            words = replace[" ".join(words[:2])].split()
        lines.append(words)
    return lines


def write_gds(lines, path, labels_below=False):
    # metal in a placed sub-cell, boundary and labels in the top cell
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core = library.new_cell("jerra_core")
    top = library.new_cell("jerra")
    top.add(gdstk.Reference(core))
    for words in lines:
        if words[0] == "label":
            layer = LAYERS[words[2]][0]
            x, y = map(float, words[3:5])
            texttype = int(words[5]) if len(words) > 5 else TEXT
            (core if labels_below else top).add(gdstk.Label(words[1], (x, y), layer=layer, texttype=texttype))
        elif words[0] == "pin":
            x0, y0, x1, y1 = map(float, words[2:6])
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[words[1]][0], datatype=PIN))
        else:
            layer, datatype = LAYERS[words[0]]
            x0, y0, x1, y1 = map(float, words[1:5])
            (top if words[0] == "boundary" else core).add(
                gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


# Magic 8.3.629 dies on a segmentation fault inside lef write in about one
# run of six on these small cells, at random from one run to the next, and
# never with address randomisation turned off. A run killed by a signal is
# therefore repeated, three times at most; an exit status of its own is
# never repeated.
ATTEMPTS = 3


def run_magic(tmp_path, gds, rcfile=MAGICRC, **settings):
    lef = tmp_path / "jerra.lef"
    env = dict(os.environ, LEF_CELL="jerra", LEF_GDS=str(gds), LEF_OUT=str(lef))
    env.update(settings)
    for _ in range(ATTEMPTS):
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                                cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=120)
        if result.returncode >= 0:
            break
    return result, lef


def pin_body(text, name):
    match = re.search(rf"\n *PIN {name}\n(.*?)\n *END {name}\n", text, re.S)
    assert match, f"no PIN {name}"
    return match.group(1)


def obstruction(text, layer):
    body = re.search(r"\n *OBS\n(.*?)\n *END\n", text, re.S).group(1)
    match = re.search(rf"LAYER {layer} ;\n((?: *RECT .*\n?)*)", body)
    return match.group(1).split("\n")[0].split() if match else None


# ---------------------------------------------------------------------------
# The abstract
# ---------------------------------------------------------------------------

def test_macro_pins_size_and_cover(tmp_path):
    result, lef = run_magic(tmp_path, write_gds(case_lines(), tmp_path / "jerra.gds"))
    assert result.returncode == 0, result.stderr
    text = lef.read_text()
    assert "CLASS BLOCK ;" in text
    assert "SIZE 60.000 BY 54.000 ;" in text
    for name, (direction, use, layer) in PINS.items():
        body = pin_body(text, name)
        assert f"DIRECTION {direction} ;" in body
        assert f"USE {use} ;" in body
        assert re.findall(r"LAYER (\S+) ;", body) == [layer]

    # the inner wire under one obstruction over the whole outline
    assert obstruction(text, "Metal1") == ["RECT", "0.000", "0.000", "60.000", "54.000", ";"]
    assert obstruction(text, "TopMetal2") is None


def test_size_from_boundary_not_metal(tmp_path):
    lines = case_lines(replace={"boundary 0.0": "boundary -1.0 -1.0 61.0 55.0"})
    result, lef = run_magic(tmp_path, write_gds(lines, tmp_path / "jerra.gds"))
    assert result.returncode == 0, result.stderr
    assert "SIZE 62.000 BY 56.000 ;" in lef.read_text()

    result, lef = run_magic(tmp_path, write_gds(case_lines(drop={"boundary"}), tmp_path / "bare.gds"))
    assert result.returncode == 0, result.stderr
    assert "SIZE 60.000 BY 54.000 ;" in lef.read_text()


def test_every_label_of_a_pin_joins_it(tmp_path):
    lines = case_lines() + [["Metal5", "0.0", "40.0", "60.0", "44.0"], ["label", "vss", "Metal5", "30.0", "42.0"]]
    result, lef = run_magic(tmp_path, write_gds(lines, tmp_path / "jerra.gds"))
    assert result.returncode == 0, result.stderr
    body = pin_body(lef.read_text(), "vss")
    assert body.count("PORT") == 2
    assert "RECT 0.000 40.000 60.000 44.000 ;" in body


def test_pin_shape_is_the_whole_pin(tmp_path):
    # a text label's pin is the via-free piece of metal under it
    lines = case_lines(drop={"pin"}, case="stripe.txt")
    result, lef = run_magic(tmp_path, write_gds(lines, tmp_path / "text.gds"), LEF_PINS="vdd:power")
    assert result.returncode == 0, result.stderr
    assert "RECT 11.000 0.000 39.900 4.000 ;" in pin_body(lef.read_text(), "vdd")

    lines = case_lines(replace={"label vdd": "label vdd TopMetal1 30.0 2.0 2"}, case="stripe.txt")
    result, lef = run_magic(tmp_path, write_gds(lines, tmp_path / "pin.gds"), LEF_PINS="vdd:power")
    assert result.returncode == 0, result.stderr
    assert re.findall(r"RECT .* ;", pin_body(lef.read_text(), "vdd")) == ["RECT 0.000 0.000 60.000 4.000 ;"]


def test_leaf_pins_from_settings(tmp_path):
    result, lef = run_magic(tmp_path, write_gds(case_lines(), tmp_path / "jerra.gds"),
                            LEF_PINS="vdd:power vss:ground out:inout")
    assert result.returncode == 0, result.stderr
    text = lef.read_text()
    assert "DIRECTION INOUT ;" in pin_body(text, "out")
    assert "PIN inp" not in text


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

SPARE = [["Metal4", "0.0", "34.0", "3.0", "34.5"], ["label", "spare", "Metal4", "0.2", "34.25", "2"]]


@pytest.mark.parametrize("lines, settings, reason", [
    (case_lines(drop={"label pd"}), {}, "no label pd in the top cell"),
    (case_lines(replace={"label out": "label out Metal5 50.0 40.0"}), {}, "port of pin out has no metal"),
    (case_lines() + [["label", "vss", "Metal5", "30.0", "40.0"]], {}, "port of pin vss has no metal"),
    (case_lines() + SPARE, {}, "has the pins spare"),
    (case_lines(), {"LEF_CELL": "jerra_nocell"}, "no cell jerra_nocell"),
    (case_lines(), {"LEF_PINS": "vdd:power vss:supply"}, "bad pin 'vss:supply'"),
])
def test_bad_layout_or_settings_fail(tmp_path, lines, settings, reason):
    lef = tmp_path / "jerra.lef"
    lef.write_text("stale\n")
    result, lef = run_magic(tmp_path, write_gds(lines, tmp_path / "jerra.gds"), **settings)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not lef.exists()


def test_labels_in_a_sub_cell_fail(tmp_path):
    result, lef = run_magic(tmp_path, write_gds(case_lines(), tmp_path / "jerra.gds", labels_below=True))
    assert result.returncode != 0
    assert "no label vdd in the top cell" in result.stderr
    assert not lef.exists()


def test_unreadable_gds_fails(tmp_path):
    result, lef = run_magic(tmp_path, tmp_path / "missing.gds")
    assert result.returncode != 0
    assert not lef.exists()

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream file" * 8)
    result, lef = run_magic(tmp_path, garbled)
    assert result.returncode != 0
    assert not lef.exists()


def test_without_the_kit_fails(tmp_path):
    result, lef = run_magic(tmp_path, write_gds(case_lines(), tmp_path / "jerra.gds"), rcfile=os.devnull)
    assert result.returncode != 0
    assert not lef.exists()
