#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_powerdown.py   layout of the power-down input buffer
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import NMOS_DUMMY, PAD, PMOS_DUMMY, Drawing, mos  # noqa: E402

# ---------------------------------------------------------------------------
# Unit transistors, drawn by the kit
# ---------------------------------------------------------------------------

UNITS = {
    "n": mos("nmosHV", "1u", "0.5u", "1"),     # MN1 1, MN2 2
    "p": mos("pmosHV", "2u", "0.5u", "1"),     # MP1 1, MP2 2
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

X_TRACK = 5.5      # signal tracks run at most from -X_TRACK to X_TRACK
X_NTAP  = 7.0      # centre of the n-well ring sides
X_PTAP  = 10.0     # centre of the outer substrate ring sides

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# The first inverter (1) sits between the two units of the second (2).
# Both rows reach their outputs from below, with the supply along the foot
# of every unit so that the dummies tie to it.
ROWS = [
    dict(name="nmos", unit="n", bottom=4.0, flip=False,
         pattern="D212D",
         legend={"1": ("pd", "pdx_b", "vss"), "2": ("pdx_b", "pdx", "vss"), "D": NMOS_DUMMY},
         tracks={"vss": 4.15, "pdx": 2.2, "pdx_b": 2.8},
         gates={"pd": 6.3, "pdx_b": 6.9}, riser=0.5),
    dict(name="pmos", unit="p", bottom=12.1, flip=False,
         pattern="D212D",
         legend={"1": ("pd", "pdx_b", "vdd"), "2": ("pdx_b", "pdx", "vdd"), "D": PMOS_DUMMY},
         tracks={"vdd": 12.25, "pdx": 11.0, "pdx_b": 11.6},
         gates={"pd": 14.9, "pdx_b": 15.5}, riser=0.5),
]

# Vertical metal3 straps join each net's tracks across rows.
STRAPS = {"pd": -1.5, "pdx_b": 0.0, "pdx": 1.5}

# Ties
NWELL_Y = (8.5, 18.1)
NTAP_Y  = (9.3, 16.3)             # bottoms of the n-well ring sides
PTAP_Y  = (0.0, 19.1)             # bottoms of the outer ring sides

SUPPLY_X = {"vdd": X_NTAP, "vss": X_PTAP}


def build(out_path):
    import gdstk

    drawing = Drawing(gdstk, UNITS, "jerra_powerdown", X_TRACK)

    # device rows and their tracks, metal3 straps
    extents = {spec["name"]: drawing.row(spec) for spec in ROWS}
    drawing.row_tracks(ROWS, SUPPLY_X, straps=STRAPS)
    drawing.straps(STRAPS)

    # substrate ring, n-well with its ring
    drawing.ties(X_PTAP, PTAP_Y, X_NTAP, NTAP_Y, NWELL_Y)
    drawing.psd_over([extents["pmos"]], 0.5, 0.5, 0.1)

    # thick gate oxide, ports
    drawing.oxide_and_supplies(X_PTAP, PTAP_Y, NTAP_Y)
    drawing.label_tracks(("pd", "pdx", "pdx_b"), PAD / 2)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_powerdown.py OUT.gds")
    build(sys.argv[1])
