#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_output.py   class-AB output pair and Miller capacitors
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import (NMOS_DUMMY, PAD, PMOS_DUMMY, STACK_PAD, Drawing,  # noqa: E402
                   heights, mos, snap)

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

PLATE  = 30.6        # side of each Miller capacitor's MIM plate (um)
ZERO_W = 1.5         # width and length of each zero resistor's body (um)
ZERO_L = 15.5

UNITS = {
    "out_p":    mos("pmosHV", "7u", "0.4u",  "1"),          # MPO 35 units, MPD1 one
    "out_n":    mos("nmosHV", "2u", "0.45u", "1"),          # MNO 35 units, MND1 one
    "clamp_p":  mos("pmosHV", "4u", "0.5u",  "1"),          # MPCL
    "clamp_n":  mos("nmosHV", "2u", "0.5u",  "1"),          # MNCL
    "miller":   ("cmim", {"w": f"{PLATE}u", "l": f"{PLATE}u"}),
    "zero":     ("rppd", {"w": f"{ZERO_W}u", "l": f"{ZERO_L}u", "b": "0"}),
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

X_PTAP    = 40.0     # centre of the substrate ring sides
X_NTAP    = 35.3     # centre of the n-well ring sides
PTAP_Y    = (0.0, 62.0)
NTAP_Y    = (46.3, 58.8)
NWELL_Y   = (45.5, 60.6)
PTAP_STRIP = 37.6    # substrate strip between the capacitors and the nmos row

OUT_BAND  = (35.9, 37.0)              # metal5 joining the bottom plates, on out
MILLER_X  = 0.9                       # inner edge of each MIM plate
MILLER_Y  = OUT_BAND[0] - 0.6 - PLATE # bottom of both MIM plates
ZERO_X    = 34.4                      # centre of each zero resistor
ZERO_HEAD = MILLER_Y + PLATE / 2      # the resistor's inner end, level with the plate's middle
ZERO_Y    = ZERO_HEAD - ZERO_L - 0.28 # bottom of each zero resistor body

# Both replicas sit at the middle of their rows, so a gradient along the
# row moves them as it moves the 35 units around them.
OUT_PATTERN = "D" + "O" * 17 + "R" + "O" * 18 + "D"

ROWS = [
    # MNO and MND1, gates below, drains up to the pmos row
    dict(name="out_n", unit="out_n", bottom=42.0, flip=True, pattern=OUT_PATTERN,
         legend={"O": ("gn", "out", "vss"), "R": ("nd1", "nd1", "vss"), "D": NMOS_DUMMY},
         tracks={"vss": 42.35, "out": 43.0, "nd1": 43.65},
         gates={"gn": 40.6, "nd1": 40.0}, riser=0.5),
    dict(name="clamp_n", units=["clamp_n"], bottom=42.0, flip=True, offset=34.0, pattern="C",
         legend={"C": ("pdx", "gn", "vss")},
         tracks={"vss": 42.35, "gn": 43.0},
         gates={"pdx": 39.4}, riser=0.5),

    # MPO and MPD1, gates above, drains down to the nmos row
    dict(name="out_p", unit="out_p", bottom=48.5, flip=False, pattern=OUT_PATTERN,
         legend={"O": ("gp", "out", "vdd"), "R": ("pd1", "pd1", "vdd"), "D": PMOS_DUMMY},
         tracks={"vdd": [49.1, 51.1, 53.1], "out": [50.1, 52.1, 54.1], "pd1": 55.0},
         gates={"gp": 56.9, "pd1": 57.5}, riser=0.5),
    dict(name="clamp_p", units=["clamp_p"], bottom=48.5, flip=False, offset=32.6, pattern="C",
         legend={"C": ("pdx_b", "gp", "vdd")},
         tracks={"vdd": 49.1, "gp": 50.1},
         gates={"pdx_b": 54.0}, riser=0.5),
]

# Row supplies run to the tie ring on both sides.
SUPPLY_X = {"vdd": X_NTAP, "vss": X_PTAP}

# Metal3 straps from the nmos to the pmos drains and down to the capacitors
OUT_STRAPS = [-28.0, -20.0, -12.0, -4.0, 4.0, 12.0, 20.0, 28.0]

def build(out_path):
    import gdstk

    drawing = Drawing(gdstk, UNITS, "jerra_output", X_PTAP)

    # device rows
    extents = {}
    for spec in ROWS:
        extents[spec["name"]] = drawing.row(spec)

    # row tracks, each over its own row, supplies out to the ring
    for spec in ROWS:
        x0, _, x1, _ = extents[spec["name"]]
        for net, entry in list(spec["tracks"].items()) + list(spec["gates"].items()):
            for y in heights(entry):
                if drawing.has_track(net, y):
                    continue
                if net in SUPPLY_X:
                    drawing.supply_track(net, y, SUPPLY_X[net])
                elif net in ("pd1", "nd1"):
                    continue    # replica lines are drawn short, at the replica
                else:
                    drawing.track(net, y, x0, x1)

    # the output gates reach over to the clamp drains
    clamp_n, clamp_p = extents["clamp_n"], extents["clamp_p"]
    gn_x = snap(clamp_n[0] + sum(drawing.units["clamp_n"]["strips"][1]) / 2)
    gp_x = snap(clamp_p[0] + sum(drawing.units["clamp_p"]["strips"][1]) / 2)
    drawing.track("gn", 40.6, extents["out_n"][2], gn_x + PAD / 2)
    drawing.track("gp", 56.9, extents["out_p"][2], gp_x + PAD / 2)
    drawing.strap("gn", gn_x, 40.6, 43.0)
    drawing.strap("gp", gp_x, 50.1, 56.9)

    # replica diodes, drain to gate at the replica
    # Each output row is named after its unit.
    for row, net, band, gate in (("out_n", "nd1", 43.65, 40.0), ("out_p", "pd1", 55.0, 57.5)):
        x0 = extents[row][0]
        unit = drawing.units[row]
        pitch = unit["width"] + 0.6
        left = snap(x0 + OUT_PATTERN.index("R") * pitch)
        drain = snap(left + sum(unit["strips"][1]) / 2)
        drawing.track(net, gate, left - 0.6, drain + PAD / 2)
        drawing.via2(drain, band)
        drawing.rect("Metal2", drain - STACK_PAD / 2, band - STACK_PAD / 2,
                     drain + STACK_PAD / 2, band + STACK_PAD / 2)
        drawing.strap(net, drain, band, gate)

    # out straps, from the nmos drains through the pmos drains and down to
    # the metal5 band over the capacitors
    band_y = (OUT_BAND[0] + OUT_BAND[1]) / 2
    for x in OUT_STRAPS:
        drawing.strap("out", x, band_y, 54.1)
        drawing.stack(x, band_y, "Metal3", "Metal5")

    # Miller capacitors, bottom plates on out
    # Each top plate (cp1, cn1) is the first terminal in LVS, so the bottom
    # plate and its parasitic sit on out, the low-impedance side.
    drawing.place("miller", -MILLER_X - PLATE, MILLER_Y)
    drawing.place("miller", MILLER_X, MILLER_Y)
    edge = MILLER_X + PLATE + 0.6
    drawing.rect("Metal5", -edge, OUT_BAND[0] - 0.1, edge, OUT_BAND[1])
    drawing.rect("Metal5", -MILLER_X, MILLER_Y - 0.6, MILLER_X, OUT_BAND[1])

    # zero resistors beside them, the outer end on cp or cn
    for side in (-1, 1):
        x = side * ZERO_X
        drawing.place("zero", x - ZERO_W / 2, ZERO_Y)
        drawing.stack(x, ZERO_HEAD, "Metal1", "Metal5")
        drawing.top_via(x, ZERO_HEAD)
        inner = side * (MILLER_X + PLATE - 1.0)
        drawing.rect("TopMetal1", x, ZERO_HEAD - 0.82, inner, ZERO_HEAD + 0.82)

    # substrate ring and strip, n-well with its ring
    drawing.ties(X_PTAP, PTAP_Y, X_NTAP, NTAP_Y, NWELL_Y, [PTAP_STRIP])
    pmos = [extents["out_p"], extents["clamp_p"]]
    drawing.psd_over(pmos, 0.3, 0.4, 0.1)

    # thick gate oxide, ports
    drawing.oxide_and_supplies(X_PTAP, PTAP_Y, NTAP_Y)
    drawing.label("out", "Metal5", OUT_STRAPS[0], band_y)
    drawing.label_tracks(("gp", "gn", "pd1", "nd1", "pdx", "pdx_b"), PAD / 2)
    for side, net in ((-1, "cp"), (1, "cn")):
        drawing.label(net, "Metal1", side * ZERO_X, ZERO_Y - 0.28)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_output.py OUT.gds")
    build(sys.argv[1])
