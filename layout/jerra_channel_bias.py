#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_channel_bias.py   layout of one channel's bias lines
# ---------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import LAYER, NMOS_DUMMY, PAD, PMOS_DUMMY, Drawing, mos, turned  # noqa: E402

# ---------------------------------------------------------------------------
# Devices, drawn by the kit
# ---------------------------------------------------------------------------

UNITS = {
    "nu":      mos("nmosHV", "2u", "2u",   "1"),     # MN3 1, MN4 3
    "ncu":     mos("nmosHV", "2u", "1u",   "1"),     # MN4C 3
    "switch":  mos("nmosHV", "1u", "0.5u", "1"),     # MN10, MN11
    "pu":      mos("pmosHV", "3u", "2u",   "1"),     # MP3 2, MP4 6
    "pswitch": mos("pmosHV", "1u", "0.5u", "1"),     # MP3S, MP9, MP10
    "r3":      ("rhigh", {"w": "0.5u", "l": "21.5u", "b": "0"}),
    "r4":      ("rhigh", {"w": "0.5u", "l": "9.9u",  "b": "0"}),
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

X_TRACK = 20.0     # signal tracks run at most from -X_TRACK to X_TRACK
X_NTAP  = 21.5     # centre of the n-well ring sides
X_PTAP  = 24.5     # centre of the outer substrate ring sides

# Resistors lie on their side, each given by the x of its origin, the y of
# its body's lower edge and the nets at its left and right ends.
RESISTORS = [
    ("r3",  4.2, 2.0, "vbnc", "vbn"),
    ("r4", 17.3, 2.0, "vbp",  "vbpc"),
]
RESISTOR_TRACKS = {"vbn": 3.4, "vbnc": 4.0, "vbpc": 4.6, "vbp": 5.2}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# MN4 (4) around MN3 (3) in one vbn mirror, the cascodes MN4C (K) together,
# then the park switches MN10 (0) and MN11 (1). The supply runs along the
# foot of every unit so that the dummies tie to it.
NMOS_UNITS   = ["nu"] * 6 + ["ncu"] * 5 + ["switch"] * 2
NMOS_PATTERN = "D4344D" + "DKKKD" + "01"
NMOS_LEGEND  = {
    "3": ("vbn",  "vbn",   "vss"),
    "4": ("vbn",  "nsink", "vss"),
    "K": ("vbnc", "vbpc",  "nsink"),
    "0": ("pdx",  "vbn",   "vss"),
    "1": ("pdx",  "vbnc",  "vss"),
    "D": NMOS_DUMMY,
}

# MP3 (3) at the centre of MP4 (4) on one centroid, then the drain switch
# MP3S (S) and the park switches MP9 (9) and MP10 (0)
PMOS_UNITS   = ["pu"] * 10 + ["pswitch"] * 3
PMOS_PATTERN = "D44433444D" + "S90"
PMOS_LEGEND  = {
    "3": ("pcore", "ncopy", "vdd"),
    "4": ("vbp",   "vbp",   "vdd"),
    "S": ("pdx",   "vbnc",  "ncopy"),
    "9": ("pdx_b", "vbp",   "vdd"),
    "0": ("pdx_b", "vbpc",  "vdd"),
    "D": PMOS_DUMMY,
}

ROWS = [
    dict(name="nmos", units=NMOS_UNITS, bottom=8.4, flip=False,
         pattern=NMOS_PATTERN, legend=NMOS_LEGEND,
         tracks={"vss": 8.55, "vbpc": 5.8, "vbnc": 6.4, "vbn": 7.0, "nsink": 7.6},
         gates={"vbn": 11.6, "vbnc": 12.2, "pdx": 12.8}, riser=0.5),
    dict(name="pmos", units=PMOS_UNITS, bottom=18.5, flip=False,
         pattern=PMOS_PATTERN, legend=PMOS_LEGEND,
         tracks={"vdd": 18.65, "vbp": 16.1, "vbpc": 16.7, "vbnc": 17.3, "ncopy": 17.9},
         gates={"pcore": 22.2, "vbp": 22.8, "pdx_b": 23.4, "pdx": 24.0}, riser=0.5),
]

# Every signal port has a vertical metal3 strap over the whole cell, joining
# its tracks, where the macro can land at any height. pcore is shared with
# the other channel, which may be running while this one wakes, and keeps a
# bias line between itself and the power-down lines.
STRAPS = {
    "pcore": -3.0, "vbp": -2.0, "vbpc": -1.0, "vbnc": 0.0,
    "vbn": 1.0, "pdx": 2.0, "pdx_b": 3.0,
}
STRAP_Y = (RESISTOR_TRACKS["vbn"], 24.0)

# Ties
NWELL_Y = (13.6, 26.6)
NTAP_Y  = (14.4, 24.8)            # bottoms of the n-well ring sides
PTAP_Y  = (0.0, 27.6)             # bottoms of the outer ring sides

SUPPLY_X = {"vdd": X_NTAP, "vss": X_PTAP}


def resistors(drawing):
    for name, x, y, left_net, right_net in RESISTORS:
        unit = drawing.units[name]
        drawing.place(name, x, y, rotation=math.pi / 2)

        # markers that Magic drops on its way back to GDS
        for layer in ("EXTBlock", "nSD"):
            for box in unit["boxes"].get(LAYER[layer], []):
                drawing.rect(layer, *turned(box, x, y))

        # each end up to its track in metal1
        pads = sorted(turned(box, x, y) for box in unit["boxes"][LAYER["Metal1"]])
        for (x0, y0, x1, _), net in zip(pads, (left_net, right_net)):
            track = RESISTOR_TRACKS[net]
            drawing.rect("Metal1", x0, y0, x1, track + PAD / 2)
            drawing.via1((x0 + x1) / 2, track)


def build(out_path):
    import gdstk

    drawing = Drawing(gdstk, UNITS, "jerra_channel_bias", X_TRACK)

    # device rows and their tracks, metal3 straps
    resistors(drawing)
    extents = {spec["name"]: drawing.row(spec) for spec in ROWS}
    drawing.row_tracks(ROWS, SUPPLY_X, first=RESISTOR_TRACKS.items(), straps=STRAPS)
    for net, x in STRAPS.items():
        drawing.strap(net, x, *STRAP_Y)

    # substrate ring, n-well with its ring
    drawing.ties(X_PTAP, PTAP_Y, X_NTAP, NTAP_Y, NWELL_Y)
    drawing.psd_over([extents["pmos"]], 0.5, 0.5, 0.1)

    # thick gate oxide, ports
    drawing.oxide_and_supplies(X_PTAP, PTAP_Y, NTAP_Y)
    drawing.label_tracks(("pcore", "vbp", "vbpc", "vbn", "vbnc", "pdx", "pdx_b"), PAD / 2)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_channel_bias.py OUT.gds")
    build(sys.argv[1])
