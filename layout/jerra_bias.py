#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_bias.py   layout of the beta-multiplier core and start-up
# ---------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import LAYER, NMOS_DUMMY, PAD, PMOS_DUMMY, Drawing, heights, mos, turned  # noqa: E402

# ---------------------------------------------------------------------------
# Devices, drawn by the kit
# ---------------------------------------------------------------------------

UNITS = {
    "core":    mos("nmosHV", "5u",   "1u",   "1"),     # MN1 4, MN2 32, MN1C 2, MN2C 2, MN5 2
    "switch":  mos("nmosHV", "1u",   "0.5u", "1"),     # MN7 to MN9
    "inject":  mos("nmosHV", "0.3u", "5u",   "1"),     # MN6
    "pu":      mos("pmosHV", "3u",   "2u",   "1"),     # MP1, MP2
    "pswitch": mos("pmosHV", "1u",   "0.5u", "1"),     # MP8, MP11
    "pullup":  mos("pmosHV", "0.3u", "100u", "1"),     # MP5
    "r1":      ("rppd", {"w": "1u", "l": "92.5u", "b": "0"}),
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

# MP5, 100 um long, sets the width. The core array sits on the left, the
# small NMOS row on the right, with the straps between and beside them.
X_TRACK = 51.0     # signal tracks run at most from -X_TRACK to X_TRACK
X_NTAP  = 52.5     # centre of the n-well ring sides
X_PTAP  = 55.5     # centre of the outer substrate ring sides

CORE_LEFT  = -44.6
SMALL_LEFT = 4.6
PMOS_LEFT  = 17.0

# R1 lies on its side along the foot, its left end on ndegen and its right
# end on the substrate ring.
R1_X = 46.25       # origin of the turned cell, the right end of the body
R1_Y = 2.0         # lower edge of the body

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

CORE_LEGEND = {"A": ("ncore", "ncore", "vss"), "B": ("ncore", "ncasc", "ndegen"),
               "D": NMOS_DUMMY}

# MN1 (A) and MN2 (B) over two rows facing one gate channel. Each row holds
# two MN1 units placed symmetrically, so the four MN1 units and the 32 MN2
# units share one centroid in both directions.
CORE_PATTERN = "D" + "BBBBABBBBBBBBABBBB" + "D"

# The small row reaches its source and drain tracks from below, with vss
# along its foot on the core's own vss track, so that the dummies tie to it.
SMALL_N = [
    # MN8 and MN9, next to the straps of ncore and ntop
    ("switch", "8", ("pdx", "ncore", "vss")), ("switch", "9", ("pdx", "ntop", "vss")),
    # MN1C (C) and MN2C (E), matched cascodes
    ("core", "D", NMOS_DUMMY), ("core", "C", ("ntop", "ntop", "ncore")),
    ("core", "E", ("ntop", "pcore", "ncasc")), ("core", "E", ("ntop", "pcore", "ncasc")),
    ("core", "C", ("ntop", "ntop", "ncore")), ("core", "D", NMOS_DUMMY),
    # start-up sense MN5, injector MN6 and series switch MN7
    ("core", "5", ("ncore", "sense", "vss")), ("core", "5", ("ncore", "sense", "vss")),
    ("inject", "I", ("sense", "inject", "vss")), ("switch", "7", ("pdx_b", "pcore", "inject")),
]

# MP1 (1) and MP2 (2) between dummies, the power-down switches MP8 and
# MP11 at the ends
PMOS = [
    ("pswitch", "8", ("pdx_b", "pcore", "vdd")), ("pu", "D", PMOS_DUMMY),
    ("pu", "1", ("pcore", "pcore", "vdd")), ("pu", "2", ("pcore", "ntop", "vdd")),
    ("pu", "D", PMOS_DUMMY), ("pswitch", "1", ("pdx_b", "sense", "vdd")),
]


def mixed(entries):
    """Row fields for a row of several unit kinds, one letter set each."""
    names = [name for name, _, _ in entries]
    pattern = "".join(letter if letter == "D" else chr(0x100 + index)
                      for index, (_, letter, _) in enumerate(entries))
    legend = dict(zip(pattern, (nets for _, _, nets in entries)))
    return names, pattern, legend


SMALL_UNITS, SMALL_PATTERN, SMALL_LEGEND = mixed(SMALL_N)
PMOS_UNITS, PMOS_PATTERN, PMOS_LEGEND = mixed(PMOS)

# Every track height belongs to one net, because a track runs from its
# first to its last via at that height. ncasc keeps vss or quiet nets
# beside it and stays clear of ncore and pcore: with those tracks side by
# side, 32 fF and 16 fF of coupling once stalled the transient operating
# point of the whole follower.
ROWS = [
    dict(name="core_low", unit="core", bottom=4.4, flip=False, offset=CORE_LEFT,
         pattern=CORE_PATTERN, legend=CORE_LEGEND,
         tracks={"ndegen": 5.0, "ncasc": 6.2, "vss": 7.4, "ncore": 8.6},
         gates={"ncore": 10.7}, riser=0.5),
    dict(name="core_high", unit="core", bottom=11.7, flip=True, offset=CORE_LEFT,
         pattern=CORE_PATTERN, legend=CORE_LEGEND,
         tracks={"ndegen": 16.1, "ncasc": 14.9, "vss": 13.7, "ncore": 12.5},
         gates={"ncore": 10.7}, riser=0.5),
    dict(name="small_n", units=SMALL_UNITS, bottom=7.25, flip=False, offset=SMALL_LEFT,
         pattern=SMALL_PATTERN, legend=SMALL_LEGEND,
         tracks={"vss": 7.4, "ncasc": 6.2, "ntop": 6.8, "sense": 5.6, "ncore": 4.4,
                 "pcore": 3.8, "inject": 3.2},
         gates={"ntop": 13.1, "ncore": 14.3, "sense": 15.5, "pdx_b": 16.7, "pdx": 17.3},
         riser=0.5),
    dict(name="pmos", units=PMOS_UNITS, bottom=21.4, flip=False, offset=PMOS_LEFT,
         pattern=PMOS_PATTERN, legend=PMOS_LEGEND,
         tracks={"vdd": 21.55, "pcore": 19.6, "ntop": 20.2, "sense": 20.8},
         gates={"pcore": 25.1, "pdx_b": 25.7}, riser=0.5),
    dict(name="pullup", unit="pullup", bottom=27.1, flip=False,
         pattern="P", legend={"P": ("vss", "sense", "vdd")},
         tracks={"vdd": 27.25, "sense": 26.3},
         gates={"vss": 28.6}, riser=0.5),
]

# Vertical metal3 straps join each net's tracks across rows.
STRAPS = {
    "ndegen": -46.53, "ncore": 1.5, "ncasc": 2.5, "ntop": 3.5,
    "pcore": 35.0, "sense": 36.0, "pdx_b": 37.0,
}

# Ties
NWELL_Y = (17.4, 31.3)
NTAP_Y  = (18.2, 29.5)            # bottoms of the n-well ring sides
PTAP_Y  = (0.0, 32.3)             # bottoms of the outer ring sides

SUPPLY_X = {"vdd": X_NTAP, "vss": X_PTAP}


def resistor(drawing):
    unit = drawing.units["r1"]
    drawing.place("r1", R1_X, R1_Y, rotation=math.pi / 2)

    # marker that Magic drops on its way back to GDS
    for box in unit["boxes"].get(LAYER["EXTBlock"], []):
        drawing.rect("EXTBlock", *turned(box, R1_X, R1_Y))

    # ndegen end up to the core's lower ndegen track, vss end down to the ring
    left, right = sorted(turned(box, R1_X, R1_Y) for box in unit["boxes"][LAYER["Metal1"]])
    ndegen = ROWS[0]["tracks"]["ndegen"]
    drawing.rect("Metal1", left[0], left[1], left[2], ndegen + PAD / 2)
    drawing.via1((left[0] + left[2]) / 2, ndegen)
    drawing.rect("Metal1", right[0], PTAP_Y[0] + 0.5, right[2], right[3])


def thin_sources(drawing, spec):
    """Widens the metal1 under the source via of units thinner than it."""
    for name, letter, x in drawing.places(spec)[0]:
        unit = drawing.units[name]
        if unit["height"] < 2 * PAD and letter != "D":
            left, right = unit["strips"][0]
            centre = x + (left + right) / 2
            track = heights(spec["tracks"][spec["legend"][letter][2]])[0]
            drawing.rect("Metal1", centre - PAD / 2, track - 0.2, centre + PAD / 2, track + 0.2)


def build(out_path):
    import gdstk

    drawing = Drawing(gdstk, UNITS, "jerra_bias", X_TRACK)

    # device rows and their tracks, metal3 straps
    resistor(drawing)
    extents = {}
    for spec in ROWS:
        extents[spec["name"]] = drawing.row(spec)
        thin_sources(drawing, spec)
    drawing.row_tracks(ROWS, SUPPLY_X, straps=STRAPS)
    drawing.straps(STRAPS)

    # substrate ring, n-well with its ring
    drawing.ties(X_PTAP, PTAP_Y, X_NTAP, NTAP_Y, NWELL_Y)
    pmos = [extents[name] for name in ("pmos", "pullup")]
    drawing.psd_over(pmos, 0.5, 0.5, 0.1)

    # thick gate oxide, ports
    drawing.oxide_and_supplies(X_PTAP, PTAP_Y, NTAP_Y)
    drawing.label_tracks(("pcore", "pdx", "pdx_b"), PAD / 2)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_bias.py OUT.gds")
    build(sys.argv[1])
