#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid.py   gm/ID tables for the SG13G2 HV MOS devices
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


# ---------------------------------------------------------------------------
# Sweep settings
# ---------------------------------------------------------------------------

REPO_ROOT      = Path(__file__).resolve().parents[1]
TABLE_DIR      = REPO_ROOT / "build" / "gmid"

CORNER         = "mos_tt"
TEMPERATURES_C = (27, -40, 85)
WIDTH_UM       = 10.0
DIFFUSION_UM   = 0.34

VGS_STOP       = 2.0
VGS_STEP       = 0.002
VGS_POINTS     = round(VGS_STOP / VGS_STEP) + 1
VDS_DEFAULT    = 1.0
VDS_STEP       = 0.01

MAX_JOBS       = 4

# Cgg is cross-checked against a small-signal AC probe at this |VGS|
PROBE_VGS       = 1.0
PROBE_FREQUENCY = 1e5

# numeric gm and gds are compared with the model's own above this ID/W
CHECK_FLOOR_UA_UM = 1e-3
CHECK_TOLERANCE   = 0.02


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    lengths_um: tuple


DEVICES = {
    "nmos": Device("sg13_hv_nmos", +1, (0.45, 1.0, 2.0, 4.0)),
    "pmos": Device("sg13_hv_pmos", -1, (0.4,  1.0, 2.0, 4.0)),
}

# ID/W in uA/um is numerically equal to A/m
# vdsat_v is the 2/(gm/ID) proxy, vdss_v is the model's own saturation voltage
TABLE_COLUMNS = (
    "device", "l_um", "temp_c", "vds_v", "vgs_v", "id_per_w_ua_um",
    "gm_id_per_v", "gm_gds", "ft_hz", "vdsat_v", "vdss_v", "cgg_per_w_ff_um",
)

SWEEP_COLUMNS = (
    "v-sweep", "id_lo", "id_mid", "id_hi", "gm_op", "gds_op", "cgg_op", "vdss_op",
)
PROBE_COLUMNS = ("frequency", "cgg_ac")

# ngspice often exits 0 after an error, so its log is screened as well
LOG_FAILURES = re.compile(
    r"error|warning|fatal|abort|fail|singular|too small|iteration limit"
    r"|no such|unknown|not found|cannot|can't|interrupted|nan\b",
    re.IGNORECASE,
)


class GmidError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Kit and deck
# ---------------------------------------------------------------------------

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {
        "models": tech / "models" / "cornerMOShv.lib",
        "osdi": [tech / "osdi" / name for name in
                 ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")],
    }
    for path in [paths["models"], *paths["osdi"]]:
        if not path.is_file():
            raise GmidError(f"kit file missing: {path}")
    return paths


def ngspice_binary():
    binary = shutil.which("ngspice")
    if binary is None:
        raise GmidError("ngspice not found on PATH")
    return binary


def spiceinit_text(paths):
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
    ]
    lines += [f"osdi {path}" for path in paths["osdi"]]
    return "\n".join(lines) + "\n"


def diffusion(width_um):
    area = width_um * DIFFUSION_UM
    perimeter = 2 * (width_um + DIFFUSION_UM)
    return f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.4f}u pd={perimeter:.4f}u"


def deck_text(device, l_um, temp_c, vds, paths):
    sign = device.polarity
    inst = f"n.xm1.n{device.name}"
    vgs_end = sign * VGS_STOP
    vgs_step = sign * VGS_STEP
    op_vector = lambda name: f"@{inst}[{name}]"
    cgg_total = " + ".join(op_vector(name) for name in ("cgg", "cgsol", "cgdol", "lp_cgbov"))

    return f"""\
* gm/ID sweep {device.name} L={l_um}u T={temp_c}C
.lib {paths['models']} {CORNER}
.temp {temp_c}

* Tight tolerances because gds comes from a 20 mV VDS difference
.options reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-15 itl1=500 itl2=200

vd d 0 dc {sign * vds}
vg g 0 dc 0 ac 1
xm1 d g 0 0 {device.name} w={WIDTH_UM}u l={l_um}u ng=1 {diffusion(WIDTH_UM)}

.control
save all {op_vector('gm')} {op_vector('gds')} {op_vector('cgg')} {op_vector('cgsol')} {op_vector('cgdol')} {op_vector('lp_cgbov')} {op_vector('vdss')}

* VDS below, above and at the bias
alter vd dc={sign * (vds - VDS_STEP)}
dc vg 0 {vgs_end} {vgs_step}
alter vd dc={sign * (vds + VDS_STEP)}
dc vg 0 {vgs_end} {vgs_step}
alter vd dc={sign * vds}
dc vg 0 {vgs_end} {vgs_step}

* Overlap and gate-bulk terms are kept apart from cgg by the model
let id_lo = {-sign}*dc1.vd#branch
let id_hi = {-sign}*dc2.vd#branch
let id_mid = {-sign}*vd#branch
let gm_op = {op_vector('gm')}
let gds_op = {op_vector('gds')}
let cgg_op = {cgg_total}
let vdss_op = abs({op_vector('vdss')})
set wr_singlescale
set wr_vecnames
wrdata sweep.txt id_lo id_mid id_hi gm_op gds_op cgg_op vdss_op

* AC probe of the total gate capacitance
alter vg dc={sign * PROBE_VGS}
op
ac lin 1 {PROBE_FREQUENCY} {PROBE_FREQUENCY}
let cgg_ac = -imag(vg#branch)/(2*pi*{PROBE_FREQUENCY})
wrdata probe.txt cgg_ac
.endc

.end
"""


# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

def check_log(text, analyses):
    for number, line in enumerate(text.splitlines(), 1):
        if LOG_FAILURES.search(line):
            raise GmidError(f"ngspice log line {number}: {line.strip()}")
    rows = re.findall(r"No\. of Data Rows : (\d+)", text)
    if [int(count) for count in rows] != analyses:
        raise GmidError(f"ngspice ran analyses with rows {rows}, expected {analyses}")


def parse_wrdata(path, columns, rows=None):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice output missing: {path}")
    lines = path.read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise GmidError(f"{path}: empty file")

    header = lines[0].split()
    if header != list(columns):
        raise GmidError(f"{path}: header {header}, expected {list(columns)}")

    data = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise GmidError(f"{path} line {number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{path} line {number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path} line {number}: non-finite value")
        data.append(values)

    if not data:
        raise GmidError(f"{path}: no data rows")
    if rows is not None and len(data) != rows:
        raise GmidError(f"{path}: {len(data)} rows, expected {rows}")
    array = np.array(data)
    return {name: array[:, index] for index, name in enumerate(columns)}


# ---------------------------------------------------------------------------
# Table computation
# ---------------------------------------------------------------------------

def compute_table(vgs, id_lo, id_mid, id_hi, vds_step, cgg, width_m):
    vgs = np.asarray(vgs, dtype=float)
    id_mid = np.asarray(id_mid, dtype=float)
    if vgs.size < 3 or np.any(np.diff(vgs) <= 0):
        raise GmidError("VGS must rise monotonically over at least three points")
    if np.any(id_mid <= 0):
        raise GmidError(f"non-positive drain current at VGS {vgs[np.argmax(id_mid <= 0)]:.3f} V")

    gm = np.gradient(id_mid, vgs, edge_order=2)
    gds = (np.asarray(id_hi) - np.asarray(id_lo)) / (2 * vds_step)
    if np.any(gds == 0):
        raise GmidError("zero output conductance, the VDS step did not resolve")
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise GmidError("non-positive gate capacitance")

    gm_id = gm / id_mid
    table = {
        "vgs_v": vgs,
        "id_per_w_ua_um": id_mid / width_m,
        "gm_id_per_v": gm_id,
        "gm_gds": gm / gds,
        "ft_hz": gm / (2 * np.pi * cgg),
        "vdsat_v": 2 / gm_id,
        "cgg_per_w_ff_um": cgg / width_m * 1e9,
        "gm": gm,
        "gds": gds,
    }
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise GmidError(f"non-finite {name} in table")
    return table


def cross_check(table, sweep, label):
    valid = table["id_per_w_ua_um"] > CHECK_FLOOR_UA_UM
    if not np.any(valid):
        raise GmidError(f"{label}: no point above {CHECK_FLOOR_UA_UM} uA/um")
    for name, model in (("gm", sweep["gm_op"]), ("gds", sweep["gds_op"])):
        deviation = np.abs(table[name][valid] / model[valid] - 1)
        if np.max(deviation) > CHECK_TOLERANCE:
            worst = table["vgs_v"][valid][np.argmax(deviation)]
            raise GmidError(f"{label}: numeric {name} is {np.max(deviation):.1%} "
                            f"off the model's at VGS {worst:.3f} V")


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------

def run_sweep(device, l_um, temp_c, vds, run_dir):
    paths = kit_paths()
    binary = ngspice_binary()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in ("sweep.txt", "probe.txt", "ngspice.log"):
        (run_dir / name).unlink(missing_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text(paths))
    (run_dir / "deck.sp").write_text(deck_text(device, l_um, temp_c, vds, paths))

    result = subprocess.run([binary, "-b", "deck.sp"], cwd=run_dir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "ngspice.log").write_text(result.stdout)
    label = f"{device.name} L={l_um}u T={temp_c}C"
    if result.returncode != 0:
        raise GmidError(f"{label}: ngspice exit code {result.returncode}, see {run_dir}/ngspice.log")
    check_log(result.stdout, [VGS_POINTS] * 3 + [1, 1])

    sweep = parse_wrdata(run_dir / "sweep.txt", SWEEP_COLUMNS, VGS_POINTS)
    probe = parse_wrdata(run_dir / "probe.txt", PROBE_COLUMNS, 1)

    vgs = device.polarity * sweep["v-sweep"]
    if np.max(np.abs(vgs - np.linspace(0, VGS_STOP, VGS_POINTS))) > 1e-9:
        raise GmidError(f"{label}: VGS grid differs from the requested sweep")

    width_m = WIDTH_UM * 1e-6
    table = compute_table(vgs, sweep["id_lo"], sweep["id_mid"], sweep["id_hi"],
                          VDS_STEP, sweep["cgg_op"], width_m)
    cross_check(table, sweep, label)

    probe_index = round(PROBE_VGS / VGS_STEP)
    cgg_ac = probe["cgg_ac"][0]
    if abs(sweep["cgg_op"][probe_index] / cgg_ac - 1) > 0.005:
        raise GmidError(f"{label}: Cgg from the model's terms disagrees with the AC probe")

    table["vdss_v"] = sweep["vdss_op"]
    table.update(device=device.name, l_um=l_um, temp_c=temp_c, vds_v=vds)
    return table


def table_path(table_dir, device_name, temp_c):
    return Path(table_dir) / f"{device_name}_{temp_c}c.csv"


def write_table(path, tables):
    path = Path(path)
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for table in tables:
            for index in range(VGS_POINTS):
                row = [table["device"], f"{table['l_um']:g}", table["temp_c"], f"{table['vds_v']:g}"]
                row += [f"{table[name][index]:.6e}" for name in TABLE_COLUMNS[4:]]
                writer.writerow(row)
    temporary.replace(path)


def summary_line(table):
    branch = strong_branch(table)
    peak = table["gm_id_per_v"][branch.start]
    line = (f"{table['device']:<13} L {table['l_um']:4.2f} um  T {table['temp_c']:>3} C  "
            f"gm/ID max {peak:5.1f} at VGS {table['vgs_v'][branch.start]:.3f} V")
    if peak > 10:
        point = interpolate(table, branch, 10.0)
        line += (f"  gm/ID 10 at VGS {point['vgs']:.3f} V  ID/W {point['id_per_w']:.3g} uA/um"
                 f"  gm/gds {point['gm_gds']:.0f}  fT {point['ft'] / 1e9:.3g} GHz")
    return line


def build(table_dir=TABLE_DIR, vds=VDS_DEFAULT, jobs=MAX_JOBS):
    if not 1 <= jobs <= MAX_JOBS:
        raise GmidError(f"jobs must be 1 to {MAX_JOBS}")
    if not VDS_STEP < vds <= 3.6:
        raise GmidError(f"VDS {vds} V out of range")
    table_dir = Path(table_dir)
    table_dir.mkdir(parents=True, exist_ok=True)
    kit_paths()
    ngspice_binary()

    sweeps = [(device, l_um, temp_c)
              for device in DEVICES.values()
              for temp_c in TEMPERATURES_C
              for l_um in device.lengths_um]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_sweep, device, l_um, temp_c, vds,
                               table_dir / "runs" / f"{device.name}_l{l_um:g}_t{temp_c}")
                   for device, l_um, temp_c in sweeps]
        tables = [future.result() for future in futures]

    for device in DEVICES.values():
        for temp_c in TEMPERATURES_C:
            group = [table for table in tables
                     if table["device"] == device.name and table["temp_c"] == temp_c]
            write_table(table_path(table_dir, device.name, temp_c), group)
    for table in tables:
        print(summary_line(table))
    return tables


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def resolve_device(name):
    for key, device in DEVICES.items():
        if name in (key, device.name):
            return device
    raise GmidError(f"unknown device '{name}', use one of {', '.join(DEVICES)}")


def read_table(path, device, l_um):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table missing: {path} (run 'gmid.py build')")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != list(TABLE_COLUMNS):
            raise GmidError(f"{path}: unexpected header {header}")
        rows = []
        for number, row in enumerate(reader, 2):
            if len(row) != len(TABLE_COLUMNS):
                raise GmidError(f"{path} line {number}: {len(row)} fields")
            try:
                values = [float(field) for field in row[1:]]
            except ValueError:
                raise GmidError(f"{path} line {number}: not a number") from None
            if row[0] != device.name:
                raise GmidError(f"{path} line {number}: device {row[0]}")
            if math.isclose(values[0], l_um, abs_tol=1e-6):
                rows.append(values)
    if not rows:
        lengths = ", ".join(f"{length:g}" for length in device.lengths_um)
        raise GmidError(f"no rows for L = {l_um:g} um in {path} (tables hold {lengths})")
    array = np.array(rows)
    table = {name: array[:, index] for index, name in enumerate(TABLE_COLUMNS[1:])}
    table.update(device=device.name, l_um=l_um, temp_c=int(table["temp_c"][0]),
                 vds_v=table["vds_v"][0])
    return table


def strong_branch(table):
    # Lookups run from the gm/ID peak upwards in VGS, where gm/ID falls
    # monotonically. Below the peak leakage bends it back down.
    gm_id = table["gm_id_per_v"]
    peak = int(np.argmax(gm_id))
    branch = slice(peak, len(gm_id))
    if np.any(np.diff(gm_id[branch]) >= 0):
        raise GmidError(f"{table['device']} L={table['l_um']:g}u: gm/ID is not monotonic above its peak")
    return branch


def interpolate(table, branch, gm_id):
    index = table["gm_id_per_v"][branch][::-1]
    if not index[0] <= gm_id <= index[-1]:
        raise GmidError(f"gm/ID {gm_id:g} outside {index[0]:.2f} to {index[-1]:.2f} "
                        f"for {table['device']} L={table['l_um']:g}u T={table['temp_c']}C")
    value = lambda name: float(np.interp(gm_id, index, table[name][branch][::-1]))
    return {
        "device": table["device"],
        "l_um": table["l_um"],
        "temp_c": table["temp_c"],
        "vds": float(table["vds_v"]),
        "gm_id": gm_id,
        "vgs": value("vgs_v"),
        "id_per_w": value("id_per_w_ua_um"),
        "gm_gds": value("gm_gds"),
        "ft": value("ft_hz"),
        "vdsat": value("vdsat_v"),
        "vdss": value("vdss_v"),
        "cgg_per_w": value("cgg_per_w_ff_um"),
    }


def lookup(device, l_um, gm_id, temp=27, table_dir=TABLE_DIR):
    device = resolve_device(device)
    table = read_table(table_path(table_dir, device.name, temp), device, l_um)
    return interpolate(table, strong_branch(table), gm_id)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

LOOKUP_UNITS = (
    ("device", ""), ("l_um", "um"), ("temp_c", "C"), ("vds", "V"), ("gm_id", "1/V"),
    ("vgs", "V"), ("id_per_w", "uA/um"), ("gm_gds", ""), ("ft", "Hz"),
    ("vdsat", "V (2/(gm/ID))"), ("vdss", "V (model)"), ("cgg_per_w", "fF/um"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gmid.py", description="gm/ID tables for sg13_hv MOS")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="sweep the kit and write the tables")
    build_parser.add_argument("--vds", type=float, default=VDS_DEFAULT)
    build_parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    build_parser.add_argument("--out", type=Path, default=TABLE_DIR)

    lookup_parser = commands.add_parser("lookup", help="interpolate one row at a gm/ID")
    lookup_parser.add_argument("device", choices=[*DEVICES, *(d.name for d in DEVICES.values())])
    lookup_parser.add_argument("l_um", type=float)
    lookup_parser.add_argument("gm_id", type=float)
    lookup_parser.add_argument("--temp", type=int, default=27, choices=TEMPERATURES_C)
    lookup_parser.add_argument("--tables", type=Path, default=TABLE_DIR)

    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.out, args.vds, args.jobs)
        else:
            row = lookup(args.device, args.l_um, args.gm_id, args.temp, args.tables)
            for name, unit in LOOKUP_UNITS:
                value = row[name]
                text = value if isinstance(value, str) else f"{value:.4g}"
                print(f"{name:<10} {text:>12}  {unit}".rstrip())
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
