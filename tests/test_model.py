# ---------------------------------------------------------------------------
# test_model.py   known-answer and garbled-input tests of the model
# ---------------------------------------------------------------------------

import copy
import importlib.util
import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
KIT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("jerra_model")
bench = load("bench")

# ---------------------------------------------------------------------------
# A round-number amplifier
# ---------------------------------------------------------------------------

# gm1 500 uS into Cc 3 pF with every other pole far away
PARAMS = {
    "vdd": 3.0,
    "load": {"cload": 10e-12, "rload": 10e3},
    "input": {"handover_v": 1.8, "split_low_v": 1.7, "split_high_v": 1.9,
              "gm_p": 500e-6, "gm_n": 500e-6, "gm_handover": 500e-6,
              "vos_p": 0.1e-3, "vos_n": -0.2e-3},
    "miller": {"cc": 3e-12, "rz": 0.0},
    "points": {"mid": {
        "vicm": 0.5, "gm2": 1.0, "g2": 1e-4, "g1": 1e-7, "c1": 1e-15,
        "c_fold_p": 1e-15, "c_fold_n": 1e-15, "g_fold_p": 1.0, "g_fold_n": 1.0,
        "c_mirror": 1e-15, "g_mirror": 1.0, "c_out": 10e-12,
        "noise_thermal": 4e-24, "noise_flicker": [[1e-18, 1.0]],
        "sigma_vt2": 9e-14, "sigma_beta2": 16e-14}},
}


def write(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    return path

# ---------------------------------------------------------------------------
# Crossover
# ---------------------------------------------------------------------------


def test_one_pole_crossover():
    gain, pole = 1e4, 2*math.pi*1e3
    frequency = model.frequency_grid()
    response = gain/(1 + 2j*math.pi*frequency/pole)
    ugf, margin = model.crossover(frequency, response)
    expected = pole*math.sqrt(gain**2 - 1)/(2*math.pi)
    assert ugf == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0])
def test_two_pole_margin(ratio):
    gain, first = 1e5, 2*math.pi*100.0
    second = ratio*2*math.pi*1e7
    frequency = model.frequency_grid()
    s = 2j*math.pi*frequency
    response = gain/((1 + s/first)*(1 + s/second))

    # |A| = 1 is a quadratic in omega squared
    a, b, c = 1/(first*second)**2, 1/first**2 + 1/second**2, 1 - gain**2
    omega = math.sqrt((-b + math.sqrt(b*b - 4*a*c))/(2*a))
    expected = 180 - math.degrees(math.atan(omega/first) + math.atan(omega/second))

    ugf, margin = model.crossover(frequency, response)
    assert ugf == pytest.approx(omega/(2*math.pi), rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_crossover_needs_gain_above_one():
    frequency = model.frequency_grid()
    with pytest.raises(model.ModelError):
        model.crossover(frequency, 0.5/(1 + 1j*frequency))
    with pytest.raises(model.ModelError):
        model.crossover(frequency, np.full(len(frequency), 10.0))


def test_miller_crossover_is_gm1_over_cc():
    params = copy.deepcopy(PARAMS)
    loop = model.loop_figures(params, params["points"]["mid"])
    assert loop["ugf_hz"] == pytest.approx(500e-6/(2*math.pi*3e-12), rel=0.01)
    assert loop["pm_deg"] == pytest.approx(90.0, abs=1.0)
    assert loop["gain_db"] == pytest.approx(20*math.log10(500e-6/1e-7*1.0/1e-4), abs=0.01)


def test_output_pole_costs_margin():
    params = copy.deepcopy(PARAMS)
    point = params["points"]["mid"]
    point["gm2"] = 2*math.pi*26.5e6*point["c_out"]
    loop = model.loop_figures(params, point)
    assert 40 < loop["pm_deg"] < 60

# ---------------------------------------------------------------------------
# Input stage
# ---------------------------------------------------------------------------


def test_tail_split_midpoint_and_width():
    width = model.split_width(1.7, 1.9)
    assert model.tail_split(1.8, 1.8, width) == pytest.approx(0.5)
    assert model.tail_split(1.7, 1.8, width) == pytest.approx(0.1)
    assert model.tail_split(1.9, 1.8, width) == pytest.approx(0.9)
    assert model.tail_split(0.0, 1.8, width) < 1e-6


def test_gm_exponent_limits():
    assert model.gm_exponent(400e-6, 400e-6, 400e-6) == pytest.approx(1.0)
    assert model.gm_exponent(400e-6, 400e-6, 800e-6*math.sqrt(0.5)) == pytest.approx(0.5)


def test_offset_weighted_by_share():
    assert model.input_offset(0.0, 5e-4, 5e-4, 1.0, 1e-3, -1e-3) == pytest.approx(1e-3)
    assert model.input_offset(1.0, 5e-4, 5e-4, 1.0, 1e-3, -1e-3) == pytest.approx(-1e-3)
    assert model.input_offset(0.5, 5e-4, 5e-4, 1.0, 1e-3, -1e-3) == pytest.approx(0.0, abs=1e-12)
    assert model.offset_shift(PARAMS, 3.0) == pytest.approx(0.3e-3, rel=1e-3)

# ---------------------------------------------------------------------------
# Noise, offset sigma and worst case
# ---------------------------------------------------------------------------


def test_noise_adds_in_power():
    point = {"noise_thermal": 9e-24, "noise_flicker": [[16e-21, 1.0]]}
    assert model.noise_density(point, 1.0, [1e3])[0] == pytest.approx(5e-12, rel=1e-9)
    two = {"noise_thermal": 0.0, "noise_flicker": [[1e-20, 1.0], [1e-20, 2.0]]}
    assert model.noise_density(two, 1.0, [10.0])[0] == pytest.approx(math.sqrt(1.1e-21), rel=1e-9)


def test_offset_sigma_adds_in_power():
    assert model.offset_sigma(PARAMS["points"]["mid"], 1.0) == pytest.approx(5e-7, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    values = [{"name": "a", "pm": 60.0}, {"name": "b", "pm": 50.0}][::order]
    assert model.worst(values, "pm", higher_is_worse=False)["name"] == "b"
    assert model.worst(values, "pm", higher_is_worse=True)["name"] == "a"

# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------


def test_parameter_file_round_trip(tmp_path):
    path = write(tmp_path, json.dumps(PARAMS))
    assert model.load_parameters(path)["miller"]["cc"] == 3e-12
    assert model.main([str(path)]) == 0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "none.json")
    assert model.main([str(tmp_path / "none.json")]) == 1


@pytest.mark.parametrize("case", ["garbled.json", "missing_cc.json", "text_gm.json",
                                  "no_flicker.json"])
def test_garbled_parameter_file_fails(case):
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / case)

# ---------------------------------------------------------------------------
# Bench parsing
# ---------------------------------------------------------------------------


def test_values_with_prefixes():
    assert bench.value("10.3u") == pytest.approx(10.3e-6)
    assert bench.value("1meg") == pytest.approx(1e6)
    assert bench.value("4.2944e-16") == pytest.approx(4.2944e-16)
    with pytest.raises(bench.BenchError):
        bench.value("w=1u")


def flat(text=None):
    return bench.read_subckts(text if text is not None else (CASES / "flat.spice").read_text())


def test_netlist_roles():
    devices, capacitors = bench.elements_of(flat())
    roles = {d["path"]: bench.group_of(d) for d in devices}
    assert roles == {"x0": "pair_p", "x1": "pair_p", "x2": "pair_n", "x3": "return",
                     "x4": "source", "x5": "mirror", "x6": "mirror", "x7": None, "x8": None,
                     "x9": None}
    assert {d["path"]: d["width"] for d in devices}["x9"] == pytest.approx(5e-6)
    found = {tuple(nets): c for nets, c in capacitors}
    assert found[("fn2", "vss")] == pytest.approx(30e-15)
    assert found[("xsum_nb", "vss")] == pytest.approx(15e-15)
    assert found[("fn1", "fn2")] == pytest.approx(0.86776e-15)


@pytest.mark.parametrize("line", [
    "X0 fn1 inn xin_tailp vdd sg13_hv_pmos w=10u l",
    "X0 fn1 inn xin_tailp vdd sg13_hv_pmos w=10u",
    "X0 fn1 inn xin_tailp vdd sg13_hv_pmos w=ten l=1u",
    "Cw0 fn1 fn2",
    "Cw0 fn1 fn2 one",
])
def test_garbled_macro_line_fails(line):
    text = f".subckt jerra vdd vss inp inn out pd\n{line}\n.ends jerra\n"
    with pytest.raises(bench.BenchError):
        bench.elements_of(flat(text))


def test_netlist_without_the_macro_fails():
    leaf = flat(".subckt jerra_bias vdd vss\nX0 a a vss vss sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.elements_of(leaf)
    with pytest.raises(bench.BenchError):
        bench.miller_branches(leaf)

# ---------------------------------------------------------------------------
# Miller branches
# ---------------------------------------------------------------------------


def test_miller_branches_from_the_macro():
    lines = bench.miller_branches(flat()).splitlines()
    assert lines[0] == ".subckt jerra_miller gp gn out vss"
    assert lines[-1] == ".ends jerra_miller"
    assert sorted(lines[1:-1]) == sorted([
        "X10 xout_cp1 out cap_cmim w=32.7u l=32.7u",
        "X11 gp xout_cp1 vss rppd w=2u l=8u b=0",
        "X12 out xout_cn1 cap_cmim w=32.7u l=32.7u",
        "X13 xout_cn1 gn vss rppd w=2u l=8u b=0",
        "Cw3 xout_cp1 vss 10f",
        "Cw4 vss xout_cn1 5f",
        "Cw6 xout_cp1 xout_cn1 1f",
    ])


@pytest.mark.parametrize("change", [
    ("X13 xout_cn1 gn vss rppd w=2u l=8u b=0\n", ""),
    ("X12 out xout_cn1 cap_cmim w=32.7u l=32.7u\n", ""),
    ("X11 gp xout_cp1 vss rppd w=2u l=8u b=0\n",
     "X11 gp xout_cp1 vss rppd w=2u l=8u b=0\nX15 gp xout_cp2 vss rppd w=2u l=8u b=0\n"
     "X16 xout_cp2 out cap_cmim w=32.7u l=32.7u\n"),
])
def test_missing_or_extra_miller_branch_fails(change):
    text = (CASES / "flat.spice").read_text()
    assert change[0] in text
    with pytest.raises(bench.BenchError):
        bench.miller_branches(flat(text.replace(*change)))


# The two 32.7 um plates hold 1.5 fF/um2 each, and the two 4-square rppd
# zero resistors are read in parallel, so a lost branch doubles rz and
# halves cc.
def test_miller_deck_known_answer(tmp_path):
    (tmp_path / "header.spice").write_text(
        f".lib {KIT}/models/cornerCAP.lib cap_typ\n.lib {KIT}/models/cornerRES.lib res_typ\n"
        ".param vdd=3.0\n")
    (tmp_path / ".spiceinit").write_text(f"osdi {KIT}/osdi/r3_cmc.osdi\n")
    netlist = CASES / "flat.spice"
    cells = flat()
    text = bench.deck(ROOT / "model" / "decks" / "miller.sp", cells, tmp_path / "header.spice",
                      netlist, bench.miller_branches(cells))
    figures = bench.figures_of(bench.run("miller", text, tmp_path))
    assert figures["cc_pf"] == pytest.approx(2*1.5e-3*32.7**2, rel=0.03)
    assert 400 < figures["rz_ohm"] < 700

# ---------------------------------------------------------------------------
# Macro decks
# ---------------------------------------------------------------------------


def test_input_deck_finds_the_pair_by_its_nets():
    text = bench.deck(ROOT / "model" / "decks" / "input.sp", flat(), "/h.spice", "/n.spice",
                      ".param gp_level=2.2 gn_level=0.75")
    lines = text.splitlines()
    assert lines[1:6] == ['.include "/h.spice"', '.include "/n.spice"',
                          ".save @n.xdut.x0.nsg13_hv_pmos[ids]",
                          ".save @n.xdut.x1.nsg13_hv_pmos[ids]",
                          ".param gp_level=2.2 gn_level=0.75"]
    assert ("let ipair = (@n.xdut.x0.nsg13_hv_pmos[ids]) + (@n.xdut.x1.nsg13_hv_pmos[ids])"
            in lines)
    assert "{current" not in text


@pytest.mark.parametrize("name", ["ac", "noise", "offset"])
def test_transistor_decks_drop_the_schematic_macro(name):
    text = bench.deck(ROOT / "benches" / f"{name}.sp", flat(), "/h.spice", "/n.spice")
    assert "ip/jerra.spice" not in text
    assert "xdut  vdd 0 inp" in text


def test_missing_readout_fails():
    device = {"path": "xin.x1", "model": "sg13_hv_pmos"}
    text = "\n".join(f"{bench.probe(device, q)} = 1.0" for q in bench.QUANTITIES[:-1])
    with pytest.raises(bench.BenchError):
        bench.split_readouts(text + "\npoint = mid\n", [device], ["mid"])


def test_failed_simulation_raises(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nnosuchcommand\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.run("broken", deck, tmp_path)


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.need(bench.figures_of("ugf_mhz = 20.1\n"), ["ugf_mhz", "pm_deg"], "ac")
