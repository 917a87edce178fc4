# ---------------------------------------------------------------------------
# test_fingers.py   known-answer and garbled-input tests of fingers.py
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fingers"

spec = importlib.util.spec_from_file_location("fingers", ROOT / "layout" / "fingers.py")
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XF"):
            params = dict(word.split("=") for word in words[6:])
            found[(*words[1:6], params["l"])] = params
    return found


def joined():
    return fingers.join((CASES / "mirror.spice").read_text())


def test_fingers_on_the_same_nets_join_either_way_round():
    pair = devices(joined())[("d", "g", "s", "vss", "sg13_hv_nmos", "2u")]
    assert pair["ng"] == "2"
    assert float(pair["w"]) == pytest.approx(10e-6)
    assert pair["l"] == "2u"

    # X1 is read with drain and source swapped, so its 3p drain area sits on s
    assert float(pair["ad"]) == pytest.approx(2e-12)
    assert float(pair["as"]) == pytest.approx(5e-12)
    assert float(pair["pd"]) == pytest.approx(8e-6)
    assert float(pair["ps"]) == pytest.approx(20e-6)
    assert pair["pre_layout"] == "0"


def test_other_length_and_other_nets_stay_apart():
    text = joined()
    found = [line for line in text.splitlines() if line.startswith("XF")]
    assert len(found) == 4
    assert any("l=1u ng=1" in line for line in found)
    assert devices(text)[("d", "g", "vss", "vss", "sg13_hv_nmos", "2u")]["ng"] == "1"


def test_dummies_keep_their_areas():
    dummy = devices(joined())[("vdd", "vdd", "vdd", "vdd", "sg13_hv_pmos", "2u")]
    assert dummy["ng"] == "2"
    assert float(dummy["as"]) == pytest.approx(0.5e-9)


def test_passives_and_capacitors_pass_through():
    text = joined()
    assert "X6 d vss s rppd l=8u w=2u b=0" in text
    assert "Cw0 d s 1.5e-15" in text
    assert text.index("XF0") < text.index(".ends mirror")


@pytest.mark.parametrize("text", [
    ".subckt a d g s\nX0 d g s vss sg13_hv_nmos w=5u l=2u\n.ends a\n",
    ".subckt a d g s\nX0 d g s vss sg13_hv_nmos w=5u l=2u as=1p ad=1p ps=4u pd=4u ng=2\n.ends a\n",
    ".subckt a d g s\nX0 d g s vss sg13_hv_nmos w=5x l=2u as=1p ad=1p ps=4u pd=4u\n.ends a\n",
    ".subckt a d g s\nX0 d g s vss sg13_hv_nmos w=5u l=2u as=1p ad=1p ps=4u pd\n.ends a\n",
    ".subckt a d g s\nX0 d g s vss sg13_hv_nmos w=5u l=2u as=1p ad=1p ps=4u pd=4u\n",
    ".subckt a d g s\nX0 d g s vss sg13_hv_nmos w=5u l=2u\n+ as=1p ad=1p ps=4u pd=4u\n.ends a\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(fingers.FingerError):
        fingers.join(text)


def test_command_fails_on_a_missing_file(tmp_path):
    assert fingers.main(["fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_command_writes_the_joined_netlist(tmp_path):
    out = tmp_path / "out.spice"
    assert fingers.main(["fingers.py", str(CASES / "mirror.spice"), str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* joined by layout/fingers.py")
    assert text.count("XF") == 4


# ---------------------------------------------------------------------------
# One leaf's fingers in a flat netlist
# ---------------------------------------------------------------------------

def leaf_only():
    only = fingers.leaf_groups((CASES / "leaf.spice").read_text(), "xbias")
    return fingers.join((CASES / "macro.spice").read_text(), only)


def test_only_the_leafs_fingers_join():
    text = leaf_only()
    found = devices(text)
    pair = found[("vss", "bias", "xbias_out", "vss", "sg13_hv_nmos", "2u")]
    assert pair["ng"] == "2"
    # X2's 2p junction sits on vss, the drain of the joined device
    assert float(pair["ad"]) == pytest.approx(3e-12)
    assert float(pair["as"]) == pytest.approx(2e-12)
    assert found[("bias", "bias", "vss", "vss", "sg13_hv_nmos", "2u")]["ng"] == "1"
    assert len(found) == 2

    # the other block's mirror and every dummy stay as extracted
    assert "X1 a bias vss vss" in text and "X5 a bias vss vss" in text
    assert text.count("vss vss vss vss sg13_hv_nmos") == 2
    assert "C0 xbias_out vss 2f" in text


def test_a_leaf_group_missing_or_split_fails():
    only = fingers.leaf_groups((CASES / "leaf.spice").read_text(), "xbias")
    text = (CASES / "macro.spice").read_text()
    with pytest.raises(fingers.FingerError):
        fingers.join(text.replace("X2 vss bias xbias_out", "X2 vss bias xbias_other"), only)
    with pytest.raises(fingers.FingerError):
        fingers.join(text.replace("X1 a bias vss", "X1 xbias_out bias vss"), only)


def test_a_wrong_instance_name_finds_nothing():
    only = fingers.leaf_groups((CASES / "leaf.spice").read_text(), "xin")
    with pytest.raises(fingers.FingerError):
        fingers.join((CASES / "macro.spice").read_text(), only)


@pytest.mark.parametrize("text", [
    "* no subcircuit\nX0 d g s vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=4u pd=4u\n",
    ".subckt a d\nX0 d d vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=4u pd=4u\n.ends a\n"
    ".subckt b d\n.ends b\n",
    ".subckt a d\nR0 d vss 1k\n.ends a\n",
])
def test_garbled_leaf_fails(text):
    with pytest.raises(fingers.FingerError):
        fingers.leaf_groups(text, "xbias")


def test_command_joins_one_leaf(tmp_path):
    out = tmp_path / "out.spice"
    assert fingers.main(["fingers.py", str(CASES / "macro.spice"), str(out),
                         "xbias", str(CASES / "leaf.spice")]) == 0
    assert out.read_text().count("XF") == 2
    assert fingers.main(["fingers.py", str(CASES / "macro.spice"), str(out), "xbias"]) == 2
