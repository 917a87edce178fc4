#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_model.py   small-signal, offset and noise model of Jerra
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys

import numpy as np


class ModelError(Exception):
    """A parameter file that is missing, garbled or incomplete."""


# ================================================================ parameters
# Parameter files hold SI units.
POINT_KEYS = ("vicm", "gm2", "g2", "c1", "g1", "c_fold_p", "c_fold_n", "g_fold_p",
              "g_fold_n", "c_mirror", "g_mirror", "c_out", "noise_thermal",
              "sigma_vt2", "sigma_beta2")
INPUT_KEYS = ("handover_v", "split_low_v", "split_high_v", "gm_p", "gm_n",
              "gm_handover", "vos_p", "vos_n")


def load_parameters(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    check_parameters(params, path)
    return params


def check_parameters(params, path="parameters"):
    def number(section, key, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {section}.{key} is not a finite number: {value!r}")

    if not isinstance(params, dict):
        raise ModelError(f"{path}: the top level is not an object")
    if "vdd" not in params:
        raise ModelError(f"{path}: vdd is missing")
    number("top", "vdd", params["vdd"])
    for section, keys in (("load", ("cload", "rload")), ("input", INPUT_KEYS),
                          ("miller", ("cc", "rz"))):
        block = params.get(section)
        if not isinstance(block, dict):
            raise ModelError(f"{path}: section {section} is missing")
        for key in keys:
            if key not in block:
                raise ModelError(f"{path}: {section}.{key} is missing")
            number(section, key, block[key])
    points = params.get("points")
    if not isinstance(points, dict) or "mid" not in points:
        raise ModelError(f"{path}: points.mid is missing")
    for name, point in points.items():
        if not isinstance(point, dict):
            raise ModelError(f"{path}: points.{name} is not an object")
        for key in POINT_KEYS:
            if key not in point:
                raise ModelError(f"{path}: points.{name}.{key} is missing")
            number(f"points.{name}", key, point[key])
        flicker = point.get("noise_flicker")
        if not isinstance(flicker, list) or not flicker:
            raise ModelError(f"{path}: points.{name}.noise_flicker is missing")
        for term in flicker:
            if not isinstance(term, list) or len(term) != 2:
                raise ModelError(f"{path}: points.{name}.noise_flicker holds {term!r}")
            number(f"points.{name}", "noise_flicker", term[0])
            number(f"points.{name}", "noise_flicker", term[1])


# ================================================================ input stage
def tail_split(vicm, handover, width):
    """Share of the tail current steered to the nmos pair."""
    return 1.0/(1.0 + np.exp(-(np.asarray(vicm, dtype=float) - handover)/width))


def split_width(split_low, split_high):
    """Logistic width from the common modes of 10% and 90% share."""
    return (split_high - split_low)/(2.0*math.log(9.0))


def gm_exponent(gm_p, gm_n, gm_handover):
    """Exponent of gm against pair current, from the summed gm at equal shares.

    It is 1 in weak inversion and 0.5 in strong inversion.
    """
    return math.log(gm_handover/(gm_p + gm_n))/math.log(0.5)


def pair_gms(share, gm_p, gm_n, exponent):
    """Each pair's transconductance at its share of the tail."""
    share = np.asarray(share, dtype=float)
    return gm_p*(1.0 - share)**exponent, gm_n*share**exponent


def summed_gm(share, gm_p, gm_n, exponent):
    part_p, part_n = pair_gms(share, gm_p, gm_n, exponent)
    return part_p + part_n


def input_offset(share, gm_p, gm_n, exponent, vos_p, vos_n):
    """Pair offsets weighted by each pair's part of the summed gm."""
    part_p, part_n = pair_gms(share, gm_p, gm_n, exponent)
    return (part_p*vos_p + part_n*vos_n)/(part_p + part_n)


def stage_split(params, vicm):
    stage = params["input"]
    width = split_width(stage["split_low_v"], stage["split_high_v"])
    exponent = gm_exponent(stage["gm_p"], stage["gm_n"], stage["gm_handover"])
    return tail_split(vicm, stage["handover_v"], width), exponent


def offset_curve(params, vicm):
    stage = params["input"]
    share, exponent = stage_split(params, vicm)
    return input_offset(share, stage["gm_p"], stage["gm_n"], exponent, stage["vos_p"], stage["vos_n"])


def vicm_grid(vdd, step=0.01):
    """Input common modes from -0.1 V to VDD+0.1 V."""
    return np.arange(-0.1, vdd + 0.1 + step/2, step)


def offset_shift(params, vdd, step=0.01):
    """Systematic offset shift over vicm from -0.1 V to VDD+0.1 V."""
    offset = offset_curve(params, vicm_grid(vdd, step))
    return float(offset.max() - offset.min())


def point_gm(params, point):
    stage = params["input"]
    share, exponent = stage_split(params, point["vicm"])
    part_p, part_n = pair_gms(share, stage["gm_p"], stage["gm_n"], exponent)
    return float(part_p), float(part_n)


def point_summed_gm(params, point):
    stage = params["input"]
    share, exponent = stage_split(params, point["vicm"])
    return float(summed_gm(share, stage["gm_p"], stage["gm_n"], exponent))


# ================================================================ gain and poles
def dc_gain(gm1, g1, gm2, g2):
    return (gm1/g1)*(gm2/g2)


def output_pole(gm2, c1, c2, cc):
    """Second pole of the Miller-split pair, in rad/s."""
    return gm2*cc/(c1*c2 + cc*(c1 + c2))


def dominant_pole(g1, g2, gm2, cc):
    return g1*g2/(gm2*cc)


def node_pole(conductance, capacitance):
    return conductance/capacitance


def miller_zero(gm2, cc, rz):
    """Zero of the Miller branch; negative (left half-plane) when rz > 1/gm2."""
    return 1.0/(cc*(1.0/gm2 - rz))


def folded_transfer(s, pole_fold, pole_mirror):
    """Half the pair's current comes straight through, half through the mirror."""
    fold = 1.0/(1.0 + s/pole_fold)
    return fold*(0.5 + 0.5/(1.0 + s/pole_mirror))


def open_loop(params, point, frequency):
    """Full transfer function of the two stages, solved node by node."""
    s = 2j*math.pi*np.asarray(frequency, dtype=float)
    gm_p, gm_n = point_gm(params, point)
    mirror = node_pole(point["g_mirror"], point["c_mirror"])
    gm_fold = (gm_p*folded_transfer(s, node_pole(point["g_fold_n"], point["c_fold_n"]), mirror)
               + gm_n*folded_transfer(s, node_pole(point["g_fold_p"], point["c_fold_p"]), mirror))
    miller = 1.0/(params["miller"]["rz"] + 1.0/(s*params["miller"]["cc"]))
    y1 = point["g1"] + s*point["c1"]
    y2 = point["g2"] + s*point["c_out"]
    gm2 = point["gm2"]

    # node 1 (y1 + yc) v1 - yc v2 = -gm1 vin, node 2 (gm2 - yc) v1 + (y2 + yc) v2 = 0
    determinant = (y1 + miller)*(y2 + miller) + miller*(gm2 - miller)
    return gm_fold*(gm2 - miller)/determinant


def crossover(frequency, response):
    """Unity-gain frequency and phase margin of a loop gain sampled on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(response)
    phase = np.degrees(np.unwrap(np.angle(response)))
    above = magnitude >= 1.0
    if not above[0]:
        raise ModelError("loop gain is below one at the lowest frequency")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise ModelError("loop gain never falls below one")
    index = falls[0]
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    fraction = log_m[0]/(log_m[0] - log_m[1])
    ugf = 10.0**(log_f[0] + fraction*(log_f[1] - log_f[0]))
    phase_u = phase[index] + fraction*(phase[index + 1] - phase[index])
    return ugf, 180.0 + phase_u


def frequency_grid(low=1.0, high=1e10, per_decade=400):
    decades = math.log10(high/low)
    return np.logspace(math.log10(low), math.log10(high), int(decades*per_decade) + 1)


def loop_figures(params, point):
    frequency = frequency_grid()
    response = open_loop(params, point, frequency)
    ugf, margin = crossover(frequency, response)
    gm1 = point_summed_gm(params, point)
    gain = dc_gain(gm1, point["g1"], point["gm2"], point["g2"])
    return {"ugf_hz": ugf, "pm_deg": margin, "gain_db": 20*math.log10(gain), "gm1": gm1}


# ================================================================ noise and offset sigma
def noise_density(point, gm1, frequency):
    """Input-referred noise of every signal-path drain current, added in power.

    Flicker terms are (density at 1 Hz, frequency exponent) pairs.
    """
    frequency = np.asarray(frequency, dtype=float)
    drain = point["noise_thermal"] + sum(coefficient/frequency**exponent
                                         for coefficient, exponent in point["noise_flicker"])
    return np.sqrt(drain)/gm1


def offset_sigma(point, gm1):
    """Threshold and current-factor mismatch referred to the input."""
    return math.sqrt(point["sigma_vt2"] + point["sigma_beta2"])/gm1


# ================================================================ worst case
def worst(values, key, higher_is_worse):
    """The entry of values whose key is worst, first one on a tie."""
    pick = max if higher_is_worse else min
    return pick(values, key=lambda entry: entry[key])


# ================================================================ figures
def figures(params):
    vdd = params["vdd"]
    result = {}
    margins = []
    for name, point in params["points"].items():
        loop = loop_figures(params, point)
        margins.append({"name": name, "pm_deg": loop["pm_deg"]})
        result[f"ugf_{name}_mhz"] = loop["ugf_hz"]/1e6
        result[f"pm_{name}_deg"] = loop["pm_deg"]
        result[f"sigma_{name}_mv"] = 1e3*offset_sigma(point, loop["gm1"])
        if name == "mid":
            result["gain_db"] = loop["gain_db"]
            result["noise_100k_nv"] = 1e9*float(noise_density(point, loop["gm1"], [1e5])[0])
            result["ugf_gm_cc_mhz"] = loop["gm1"]/(2*math.pi*params["miller"]["cc"])/1e6
            result["p1_hz"] = dominant_pole(point["g1"], point["g2"], point["gm2"],
                                            params["miller"]["cc"])/(2*math.pi)
            result["p2_mhz"] = output_pole(point["gm2"], point["c1"], point["c_out"],
                                           params["miller"]["cc"])/(2*math.pi*1e6)
            result["mirror_mhz"] = node_pole(point["g_mirror"], point["c_mirror"])/(2*math.pi*1e6)
            result["zero_mhz"] = miller_zero(point["gm2"], params["miller"]["cc"],
                                             params["miller"]["rz"])/(2*math.pi*1e6)
    result["pm_least_deg"] = worst(margins, "pm_deg", higher_is_worse=False)["pm_deg"]
    result["shift_mv"] = 1e3*offset_shift(params, vdd)
    result["handover_v"] = params["input"]["handover_v"]
    return result


# ================================================================ records
def loaded_point(params, load_pf):
    """The mid-supply point with the bench's load capacitance replaced."""
    point = dict(params["points"]["mid"])
    point["c_out"] += load_pf*1e-12 - params["load"]["cload"]
    return point


def record_offset(params, step=0.01):
    vicm = vicm_grid(params["vdd"], step)
    return ["vicm_v,offset_mv"] + [f"{v:.3f},{1e3*o:.5f}" for v, o in zip(vicm, offset_curve(params, vicm))]


def record_noise(params, per_decade=20):
    point = params["points"]["mid"]
    gm1 = point_summed_gm(params, point)
    frequency = frequency_grid(10.0, 1e7, per_decade)
    density = noise_density(point, gm1, frequency)
    return ["frequency_hz,noise_nv"] + [f"{f:.4g},{1e9*d:.4f}" for f, d in zip(frequency, density)]


def record_load(params, loads_pf=(2, 5, 10, 15, 20, 30, 50, 100)):
    lines = ["cload_pf,gain_db,ugf_mhz,pm_deg"]
    for load in loads_pf:
        loop = loop_figures(params, loaded_point(params, load))
        lines.append(f"{load},{loop['gain_db']:.3f},{loop['ugf_hz']/1e6:.4f},{loop['pm_deg']:.3f}")
    return lines


def spot_figures(params, load_pf=20.0):
    """Model figures at the points the transistor spot checks measure."""
    offset = 1e3*offset_curve(params, vicm_grid(params["vdd"]))
    point = params["points"]["mid"]
    noise = 1e9*noise_density(point, point_summed_gm(params, point), [1e3, 1e5])
    loop = loop_figures(params, loaded_point(params, load_pf))
    return {"vos_min_mv": offset.min(), "vos_max_mv": offset.max(),
            "shift_mv": offset.max() - offset.min(),
            "vn_1k_nv": noise[0], "vn_100k_nv": noise[1],
            f"gain_{load_pf:g}p_db": loop["gain_db"], f"ugf_{load_pf:g}p_mhz": loop["ugf_hz"]/1e6,
            f"pm_{load_pf:g}p_deg": loop["pm_deg"]}


RECORDS = {"offset": record_offset, "noise": record_noise, "load": record_load}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jerra's model figures and records")
    parser.add_argument("parameters", help="JSON file written by model/bench.py")
    parser.add_argument("--record", choices=sorted(RECORDS), help="print a record as CSV")
    parser.add_argument("--spots", action="store_true", help="print the spot-check figures")
    args = parser.parse_args(argv)
    try:
        params = load_parameters(args.parameters)
        if args.record:
            print("\n".join(RECORDS[args.record](params)))
        else:
            chosen = spot_figures(params) if args.spots else figures(params)
            for name, value in chosen.items():
                print(f"{name} = {value:.6g}")
    except ModelError as error:
        print(f"jerra_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
