#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_bias.py   layout of the beta-multiplier bias and start-up
# ---------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import LAYER, NMOS_DUMMY, PAD, PMOS_DUMMY, Drawing, heights, mos  # noqa: E402

# ---------------------------------------------------------------------------
# Devices, drawn by the kit
# ---------------------------------------------------------------------------

UNITS = {
    "core":   mos("nmosHV", "5u",   "1u",   "1"),     # MN1 4, MN2 32, MN1C 2, MN2C 2
    "nu":     mos("nmosHV", "2u",   "2u",   "1"),     # MN3 1, MN4 3, MN5 2
    "ncu":    mos("nmosHV", "2u",   "1u",   "1"),     # MN4C 3
    "switch": mos("nmosHV", "1u",   "0.5u", "1"),     # MN7 to MN11
    "inject": mos("nmosHV", "0.3u", "5u",   "1"),     # MN6
    "pu":     mos("pmosHV", "3u",   "2u",   "1"),     # MP1 1, MP2 1, MP3 2, MP4 6
    "pswitch": mos("pmosHV", "1u",  "0.5u", "1"),     # MP8 to MP11
    "pullup": mos("pmosHV", "0.3u", "100u", "1"),     # MP5
    "r1":     ("rppd",  {"w": "1u",   "l": "92.5u", "b": "0"}),
    "r3":     ("rhigh", {"w": "0.5u", "l": "21.5u", "b": "0"}),
    "r4":     ("rhigh", {"w": "0.5u", "l": "9.9u",  "b": "0"}),
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

X_TRACK = 51.0     # signal tracks run at most from -X_TRACK to X_TRACK
X_NTAP  = 52.5     # centre of the n-well ring sides
X_PTAP  = 55.5     # centre of the outer substrate ring sides

# Resistors lie on their side, each given by the x of its origin, the y of
# its body's lower edge and the nets at its left and right ends.
RESISTORS = [
    ("r1", 46.25, 2.0, "vss",  "ndegen"),
    ("r3", -5.0,  5.0, "vbnc", "vbn"),
    ("r4", 15.0,  5.0, "vbp",  "vbpc"),
]
RESISTOR_TRACKS = {"vss": 7.0, "ndegen": 7.6, "vbn": 8.2, "vbnc": 8.8, "vbpc": 9.4, "vbp": 10.0}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

CORE_LEGEND = {"A": ("ncore", "ncore", "vss"), "B": ("ncore", "ncasc", "ndegen"),
               "D": NMOS_DUMMY}

# MN1 (A) and MN2 (B) over two rows facing one gate channel. Each row holds
# two MN1 units placed symmetrically, so the four MN1 units and the 32 MN2
# units share one centroid in both directions.
CORE_PATTERN = "D" + "BBBBABBBBBBBBABBBB" + "D"

# The small nmos row reaches its source and drain tracks from below, with
# vss along the foot of every unit so that the dummies tie to it.
SMALL_N = [
    # MN1C (C) and MN2C (E), matched cascodes
    ("core", "D", NMOS_DUMMY), ("core", "C", ("ntop", "ntop", "ncore")),
    ("core", "E", ("ntop", "pcore", "ncasc")), ("core", "E", ("ntop", "pcore", "ncasc")),
    ("core", "C", ("ntop", "ntop", "ncore")), ("core", "D", NMOS_DUMMY),
    # MN4 (4), MN5 (5) and MN3 (3), one vbn mirror
    ("nu", "D", NMOS_DUMMY), ("nu", "4", ("vbn", "nsink", "vss")),
    ("nu", "5", ("vbn", "sense", "vss")), ("nu", "3", ("vbn", "vbn", "vss")),
    ("nu", "4", ("vbn", "nsink", "vss")), ("nu", "5", ("vbn", "sense", "vss")),
    ("nu", "4", ("vbn", "nsink", "vss")), ("nu", "D", NMOS_DUMMY),
    # MN4C
    ("ncu", "D", NMOS_DUMMY), ("ncu", "K", ("vbnc", "vbpc", "nsink")),
    ("ncu", "K", ("vbnc", "vbpc", "nsink")), ("ncu", "K", ("vbnc", "vbpc", "nsink")),
    ("ncu", "D", NMOS_DUMMY),
    # start-up injector MN6 and series switch MN7, then MN8 to MN11
    ("inject", "I", ("sense", "inject", "vss")), ("switch", "7", ("pdx_b", "pcore", "inject")),
    ("switch", "8", ("pdx", "ncore", "vss")), ("switch", "9", ("pdx", "ntop", "vss")),
    ("switch", "0", ("pdx", "vbn", "vss")), ("switch", "1", ("pdx", "vbnc", "vss")),
]

# MP1 (1) and MP2 (2) at the centre, MP3 (3) and MP4 (4) around them, then
# the power-down switches MP8 to MP11
PMOS = [
    ("pu", "D", PMOS_DUMMY), ("pu", "4", ("vbp", "vbp", "vdd")),
    ("pu", "4", ("vbp", "vbp", "vdd")), ("pu", "4", ("vbp", "vbp", "vdd")),
    ("pu", "3", ("pcore", "vbnc", "vdd")), ("pu", "1", ("pcore", "pcore", "vdd")),
    ("pu", "2", ("pcore", "ntop", "vdd")), ("pu", "3", ("pcore", "vbnc", "vdd")),
    ("pu", "4", ("vbp", "vbp", "vdd")), ("pu", "4", ("vbp", "vbp", "vdd")),
    ("pu", "4", ("vbp", "vbp", "vdd")), ("pu", "D", PMOS_DUMMY),
    ("pswitch", "8", ("pdx_b", "pcore", "vdd")), ("pswitch", "9", ("pdx_b", "vbp", "vdd")),
    ("pswitch", "0", ("pdx_b", "vbpc", "vdd")), ("pswitch", "1", ("pdx_b", "sense", "vdd")),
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

# ncasc keeps vss between itself and ncore and stays clear of pcore. With
# those tracks side by side, 32 fF and 16 fF of coupling stalled the
# transient operating point of the whole follower.
ROWS = [
    dict(name="core_low", unit="core", bottom=12.0, flip=False,
         pattern=CORE_PATTERN, legend=CORE_LEGEND,
         tracks={"ndegen": 12.6, "ncasc": 13.8, "vss": 15.0, "ncore": 16.2},
         gates={"ncore": 18.3}, riser=0.5),
    dict(name="core_high", unit="core", bottom=19.3, flip=True,
         pattern=CORE_PATTERN, legend=CORE_LEGEND,
         tracks={"ndegen": 23.7, "ncasc": 22.5, "vss": 21.3, "ncore": 20.1},
         gates={"ncore": 18.3}, riser=0.5),
    dict(name="small_n", units=SMALL_UNITS, bottom=33.0, flip=False,
         pattern=SMALL_PATTERN, legend=SMALL_LEGEND,
         tracks={"vss": 33.15, "ncasc": 27.0, "vbn": 27.6, "ncore": 28.2, "nsink": 28.8,
                 "pcore": 29.4, "ntop": 30.0, "sense": 30.6, "vbpc": 31.2, "inject": 31.8,
                 "vbnc": 32.4},
         gates={"ntop": 39.2, "vbn": 39.8, "vbnc": 40.4, "pdx_b": 41.0, "pdx": 41.6,
                "sense": 42.2}, riser=0.5),
    dict(name="pmos", units=PMOS_UNITS, bottom=49.6, flip=False,
         pattern=PMOS_PATTERN, legend=PMOS_LEGEND,
         tracks={"vdd": 49.75, "pcore": 46.0, "ntop": 46.6, "vbnc": 47.2, "vbp": 47.8,
                 "vbpc": 48.4, "sense": 49.0},
         gates={"pcore": 53.3, "vbp": 53.9, "pdx_b": 54.5}, riser=0.5),
    dict(name="pullup", unit="pullup", bottom=56.4, flip=False,
         pattern="P", legend={"P": ("vss", "sense", "vdd")},
         tracks={"vdd": 56.55, "sense": 55.6},
         gates={"vss": 57.9}, riser=0.5),
]

# Vertical metal3 straps join each net's tracks across rows.
STRAPS = {
    "ncore": -6.5, "ncasc": -5.5, "ndegen": -4.5, "ntop": -3.5, "pcore": -2.5,
    "sense": -1.5, "pdx_b": 1.5, "vbnc": 3.5, "vbn": 4.5, "vbpc": 5.5, "vbp": 6.5,
}

# Ties
PTAP_STRIPS = [25.3]                  # bottoms of the substrate strips
NWELL_Y     = (43.5, 60.6)
NTAP_Y      = (44.3, 58.8)            # bottoms of the n-well ring sides
PTAP_Y      = (0.0, 61.6)             # bottoms of the outer ring sides

SUPPLY_X = {"vdd": X_NTAP, "vss": X_PTAP}


def rotated(box, x, y):
    """A box of a cell placed at (x, y) after a quarter turn to the left."""
    x0, y0, x1, y1 = box
    return (x - y1, y + x0, x - y0, y + x1)


def resistors(drawing):
    for name, x, y, left_net, right_net in RESISTORS:
        unit = drawing.units[name]
        drawing.place(name, x, y, rotation=math.pi / 2)

        # markers that Magic drops on its way back to GDS
        markers = ["EXTBlock"] + (["nSD"] if name != "r1" else [])
        for layer in markers:
            for box in unit["boxes"].get(LAYER[layer], []):
                drawing.rect(layer, *rotated(box, x, y))

        # each end up to its track in metal1
        pads = sorted(rotated(box, x, y) for box in unit["boxes"][LAYER["Metal1"]])
        for (x0, y0, x1, _), net in zip(pads, (left_net, right_net)):
            track = RESISTOR_TRACKS[net]
            drawing.rect("Metal1", x0, y0, x1, track + PAD / 2)
            drawing.via1((x0 + x1) / 2, track)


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
    resistors(drawing)
    extents = {}
    for spec in ROWS:
        extents[spec["name"]] = drawing.row(spec)
        thin_sources(drawing, spec)
    drawing.row_tracks(ROWS, SUPPLY_X, first=RESISTOR_TRACKS.items(), straps=STRAPS)
    drawing.straps(STRAPS)

    # substrate ring and strips, n-well with its ring
    drawing.ties(X_PTAP, PTAP_Y, X_NTAP, NTAP_Y, NWELL_Y, PTAP_STRIPS)
    pmos = [extents[name] for name in ("pmos", "pullup")]
    drawing.psd_over(pmos, 0.5, 0.5, 0.1)

    # thick gate oxide, ports
    drawing.oxide_and_supplies(X_PTAP, PTAP_Y, NTAP_Y)
    drawing.label_tracks(("vbp", "vbpc", "vbn", "vbnc", "pdx", "pdx_b"), PAD / 2)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_bias.py OUT.gds")
    build(sys.argv[1])
