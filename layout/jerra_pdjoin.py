#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_pdjoin.py   layout of the power-down join
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import PAD, Drawing, mos  # noqa: E402

# ---------------------------------------------------------------------------
# Unit transistors, drawn by the kit
# ---------------------------------------------------------------------------

UNITS = {
    "n":      mos("nmosHV", "1u",   "0.5u", "1"),     # MN1 to MN5
    "p":      mos("pmosHV", "2u",   "0.5u", "1"),     # MP1, MP2, MP4, MP5
    "cap":    mos("pmosHV", "5u",   "4u",   "1"),     # MC
    "starve": mos("pmosHV", "0.3u", "7u",   "1"),     # MP3
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

X_TRACK = 5.9      # signal tracks run at most from -X_TRACK to X_TRACK
X_NTAP  = 7.4      # centre of the n-well ring sides
X_PTAP  = 10.4     # centre of the outer substrate ring sides

STARVE_LEFT = -4.6

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Logic, so no dummies. MP3 sits alone over the PMOS gate tracks, where
# its drain lands on the slow track and its source on a vdd track of its
# own.
ROWS = [
    dict(name="nmos", unit="n", bottom=4.8, flip=False,
         pattern="12345",
         legend={"1": ("pdxa", "run", "stack"), "2": ("pdxb", "stack", "vss"),
                 "3": ("run", "slow", "vss"), "4": ("slow", "pdx_b", "vss"),
                 "5": ("pdx_b", "pdx", "vss")},
         tracks={"vss": 4.95, "pdx": 1.9, "pdx_b": 2.5, "slow": 3.1, "stack": 3.7, "run": 4.3},
         gates={"pdxa": 6.6, "pdxb": 7.2, "run": 7.8, "slow": 8.4, "pdx_b": 9.0}, riser=0.5),
    dict(name="pmos", units=["p", "p", "p", "p", "cap"], bottom=14.2, flip=False,
         pattern="1245C",
         legend={"1": ("pdxa", "run", "vdd"), "2": ("pdxb", "run", "vdd"),
                 "4": ("slow", "pdx_b", "vdd"), "5": ("pdx_b", "pdx", "vdd"),
                 "C": ("slow", "vdd", "vdd")},
         tracks={"vdd": 14.35, "run": 12.5, "pdx_b": 13.1, "pdx": 13.7},
         gates={"pdxa": 20.0, "pdxb": 20.6, "pdx_b": 21.2, "slow": 21.8}, riser=0.5),
    dict(name="starve", unit="starve", bottom=22.9, flip=False, offset=STARVE_LEFT,
         pattern="3",
         legend={"3": ("run", "slow", "vdd")},
         tracks={"vdd": 22.4, "slow": 21.8},
         gates={"run": 24.0}, riser=0.5),
]

# Vertical metal3 straps join each net's tracks across rows.
STRAPS = {"pdxa": -4.5, "pdxb": -2.5, "run": -1.5, "slow": 0.0, "pdx_b": 1.0, "pdx": 2.0}

# Ties
NWELL_Y = (10.0, 26.6)
NTAP_Y  = (10.8, 24.8)            # bottoms of the n-well ring sides
PTAP_Y  = (0.0, 27.6)             # bottoms of the outer ring sides

SUPPLY_X = {"vdd": X_NTAP, "vss": X_PTAP}


def build(out_path):
    import gdstk

    drawing = Drawing(gdstk, UNITS, "jerra_pdjoin", X_TRACK)

    # device rows and their tracks, metal3 straps
    extents = {spec["name"]: drawing.row(spec) for spec in ROWS}
    drawing.row_tracks(ROWS, SUPPLY_X, straps=STRAPS)
    drawing.straps(STRAPS)

    # substrate ring, n-well with its ring
    drawing.ties(X_PTAP, PTAP_Y, X_NTAP, NTAP_Y, NWELL_Y)
    drawing.psd_over([extents["pmos"], extents["starve"]], 0.5, 0.5, 0.1)

    # thick gate oxide, ports
    drawing.oxide_and_supplies(X_PTAP, PTAP_Y, NTAP_Y)
    drawing.label_tracks(("pdxa", "pdxb", "pdx", "pdx_b"), PAD / 2)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_pdjoin.py OUT.gds")
    build(sys.argv[1])
