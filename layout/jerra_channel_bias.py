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
    "nu":      mos("nmosHV", "2u", "2u",   "1"),     # MN3 2, MN4 3
    "ncu":     mos("nmosHV", "2u", "1u",   "1"),     # MN4C 3
    "nref":    mos("nmosHV", "1u", "2u",   "1"),     # MNR 1, MNM 4
    "switch":  mos("nmosHV", "1u", "0.5u", "1"),     # MN10, MN11, MNS
    "pu":      mos("pmosHV", "3u", "2u",   "1"),     # MP3 1, MP4 6
    "pswitch": mos("pmosHV", "1u", "0.5u", "1"),     # MP9, MP10
    "pweak":   mos("pmosHV", "1u", "5u",   "1"),     # MP3S, MPK
    "pref":    mos("pmosHV", "0.5u", "4u", "1"),     # MPR
    "plong":   mos("pmosHV", "0.3u", "20u", "1"),    # MPL
    "r3":      ("rhigh", {"w": "0.5u", "l": "21.5u", "b": "0"}),
    "r4":      ("rhigh", {"w": "0.5u", "l": "9.9u",  "b": "0"}),
    "ramp":    ("cmim", {"w": "16u", "l": "16u"}),
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

X_TRACK = 20.0     # signal tracks run at most from -X_TRACK to X_TRACK
X_NTAP  = 21.5     # centre of the n-well ring sides
X_PTAP  = 24.5     # centre of the outer substrate ring sides

# Resistors lie on their side, each given by the x of its origin, the y of
# its body's lower edge and the nets at its left and right ends. R3 is two
# segments in two lanes, the lower lane's ends clear of the upper's.
RESISTORS = [
    ("r3",  4.2, 2.0, "vbnc", "nr3"),
    ("r4", 17.3, 2.0, "vbp",  "vbpc"),
    ("r3",  6.1, 3.6, "nr3",  "vbn"),
]
RESISTOR_TRACKS = {"vbn": 5.0, "vbnc": 5.6, "vbpc": 6.2, "vbp": 6.8, "nr3": 7.4}

# The ramp capacitor stands right of the rings, its top plate reached from
# the ramp strap over metal4 and its bottom plate strapped to the n-well ring.
RAMP_CAP   = (28.5, 20.0)     # lower left corner of the MIM plate
RAMP_WIRE  = 30.0             # height of the metal4 run and the top via
RAMP_VIA_X = 25.8
VDD_PLATE  = 24.0             # height of the metal5 strap to the n-well ring

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# MN4 (4) around the two series units of MN3 (T over B) in one vbn mirror,
# the cascodes MN4C (K) together, then the park switches MN10 (0) and MN11
# (1). The supply runs along the foot of every unit so that the dummies tie
# to it.
NMOS_UNITS   = ["nu"] * 7 + ["ncu"] * 5 + ["switch"] * 2
NMOS_PATTERN = "D4T4B4D" + "DKKKD" + "01"
NMOS_LEGEND  = {
    "T": ("vbn",  "vbn",    "nstack"),
    "B": ("vbn",  "nstack", "vss"),
    "4": ("vbn",  "nsink",  "vss"),
    "K": ("vbnc", "vbpc",   "nsink"),
    "0": ("pdx",  "vbn",    "vss"),
    "1": ("pdx",  "vbnc",   "vss"),
    "D": NMOS_DUMMY,
}

# The ramp's reference MNR (R) inside its four-unit mirror MNM (M), then the
# ramp switch MNS (S)
RAMP_UNITS   = ["nref"] * 7 + ["switch"]
RAMP_PATTERN = "DMMRMMD" + "S"
RAMP_LEGEND  = {
    "R": ("nref",  "nref",  "vss"),
    "M": ("nref",  "ramp",  "nramp"),
    "S": ("pdx_b", "nramp", "vss"),
    "D": NMOS_DUMMY,
}

# MP3 (3) at the left end beside the pcore strap, so that pcore's gate track
# runs over its own gate and a dummy only, then MP4 (4), the drain switch
# MP3S (S) and the park switches MP9 (9) and MP10 (0). MP3 copies the core's
# MP1 and has nothing to match in this cell.
PMOS_UNITS   = ["pu"] * 9 + ["pweak"] + ["pswitch"] * 2
PMOS_PATTERN = "D3444444D" + "S90"
PMOS_LEGEND  = {
    "3": ("pcore", "ncopy", "vdd"),
    "4": ("vbp",   "vbp",   "vdd"),
    "S": ("ramp",  "vbnc",  "ncopy"),
    "9": ("pdx_b", "vbp",   "vdd"),
    "0": ("pdx_b", "vbpc",  "vdd"),
    "D": PMOS_DUMMY,
}

# The ramp's current reference MPR (R) beside the pcore strap, the park
# diode MPK (K) and the pull-up MPL (L)
PARK_UNITS   = ["pref", "pweak", "plong"]
PARK_PATTERN = "RKL"
PARK_LEGEND  = {
    "R": ("pcore", "nref", "vdd"),
    "K": ("npark", "npark", "vdd"),
    "L": ("pdx_b", "ramp",  "npark"),
}

ROWS = [
    dict(name="nmos", units=NMOS_UNITS, bottom=11.2, flip=False,
         pattern=NMOS_PATTERN, legend=NMOS_LEGEND,
         tracks={"vss": 11.35, "vbpc": 8.0, "vbnc": 8.6, "vbn": 9.2, "nsink": 9.8, "nstack": 10.4},
         gates={"vbn": 14.4, "vbnc": 15.0, "pdx": 15.6}, riser=0.5),
    dict(name="ramp", units=RAMP_UNITS, bottom=18.4, flip=False,
         pattern=RAMP_PATTERN, legend=RAMP_LEGEND,
         tracks={"vss": 18.55, "ramp": 16.2, "nref": 16.8, "nramp": 17.4},
         gates={"nref": 20.6, "pdx_b": 21.2}, riser=0.5),
    dict(name="pmos", units=PMOS_UNITS, bottom=26.9, flip=False,
         pattern=PMOS_PATTERN, legend=PMOS_LEGEND,
         tracks={"vdd": 27.05, "vbp": 24.5, "vbpc": 25.1, "vbnc": 25.7, "ncopy": 26.3},
         gates={"pcore": 30.6, "vbp": 31.2, "pdx_b": 31.8, "ramp": 32.4}, riser=0.5),
    dict(name="park", units=PARK_UNITS, bottom=34.8, flip=False,
         pattern=PARK_PATTERN, legend=PARK_LEGEND,
         tracks={"vdd": 34.95, "nref": 33.0, "npark": 33.6, "ramp": 34.2},
         gates={"pcore": 36.5, "npark": 37.1, "pdx_b": 37.7}, riser=0.5),
]

# Every signal port but pcore has a vertical metal3 strap over the whole
# cell, joining its tracks, where the macro can land at any height, and so
# do the inner nets whose tracks lie in more than one row. pcore is shared with
# the other channel, which may be running while this one wakes. Every line
# of the channel steps at a wake or a sleep, and 0.1 fF from a line that
# steps 1 V moves pcore by 1 mV, so pcore's strap stands at the left end,
# runs only from the macro's landing in the quiet band over the n-well ring
# up to its last gate track, and has a vss strap on either side.
STRAPS = {
    "pcore": -18.5, "vbp": -2.0, "vbpc": -1.0, "vbnc": 0.0,
    "vbn": 1.0, "pdx": 2.0, "pdx_b": 3.0, "ramp": 4.0, "nref": 5.0, "npark": 6.0,
}
STRAP_Y = (RESISTOR_TRACKS["vbn"], 37.7)
SPANS   = {"pcore": (22.5, 36.5), "npark": (33.6, 37.1)}
SHIELDS = {-19.5: (18.55, 36.8), -17.5: (18.55, 36.8)}

# Ties
NWELL_Y = (22.0, 40.3)
NTAP_Y  = (22.8, 38.5)            # bottoms of the n-well ring sides
PTAP_Y  = (0.0, 41.3)             # bottoms of the outer ring sides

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


def ramp_capacitor(drawing):
    x, y = RAMP_CAP
    drawing.place("ramp", x, y)
    drawing.stack(STRAPS["ramp"], RAMP_WIRE, "Metal3", "Metal4", landing=True)
    drawing.rect("Metal4", STRAPS["ramp"], RAMP_WIRE - 0.15, RAMP_VIA_X, RAMP_WIRE + 0.15)
    drawing.stack(RAMP_VIA_X, RAMP_WIRE, "Metal4", "Metal5")
    drawing.top_via(RAMP_VIA_X, RAMP_WIRE)
    drawing.rect("TopMetal1", RAMP_VIA_X, RAMP_WIRE - 0.82, x + 1.0, RAMP_WIRE + 0.82)
    drawing.stack(X_NTAP, VDD_PLATE, "Metal1", "Metal5")
    drawing.rect("Metal5", X_NTAP, VDD_PLATE - 0.4, x, VDD_PLATE + 0.4)


def build(out_path):
    import gdstk

    drawing = Drawing(gdstk, UNITS, "jerra_channel_bias", X_TRACK)

    # device rows and their tracks, metal3 straps
    resistors(drawing)
    extents = {spec["name"]: drawing.row(spec) for spec in ROWS}
    drawing.row_tracks(ROWS, SUPPLY_X, first=RESISTOR_TRACKS.items(), straps=STRAPS)
    for net, x in STRAPS.items():
        drawing.strap(net, x, *SPANS.get(net, STRAP_Y))
    for x, span in SHIELDS.items():
        drawing.strap("vss", x, *span)

    # substrate ring, n-well with its ring
    drawing.ties(X_PTAP, PTAP_Y, X_NTAP, NTAP_Y, NWELL_Y)
    drawing.psd_over([extents["pmos"], extents["park"]], 0.5, 0.5, 0.1)

    # ramp capacitor, top plate on ramp, bottom plate on vdd
    ramp_capacitor(drawing)

    # thick gate oxide, ports
    drawing.oxide_and_supplies(X_PTAP, PTAP_Y, NTAP_Y)
    drawing.label_tracks(("pcore", "vbp", "vbpc", "vbn", "vbnc", "pdx", "pdx_b"), PAD / 2)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_channel_bias.py OUT.gds")
    build(sys.argv[1])
