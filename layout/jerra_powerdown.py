#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_powerdown.py   layout of the power-down input buffer
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import (NMOS_DUMMY, PAD, PMOS_DUMMY, TAP, TRACK, Drawing,  # noqa: E402
                   heights, mos, pcells)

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


class ShortDrawing(Drawing):
    """A drawing that keeps its via1 places, so tracks end at their last via."""

    def __init__(self, *args):
        super().__init__(*args)
        self.via_x = {}

    def via1(self, x, y):
        super().via1(x, y)
        self.via_x.setdefault(round(y, 3), []).append(x)

    def short_track(self, net, y):
        ends = self.via_x.get(round(y, 3), []) + ([STRAPS[net]] if net in STRAPS else [])
        self.track(net, y, min(ends) - PAD / 2, max(ends) + PAD / 2)


def build(out_path):
    import gdstk

    drawing = ShortDrawing(gdstk, pcells(gdstk, UNITS), "jerra_powerdown", X_TRACK)

    # device rows and their tracks
    extents = {}
    lines = []
    for spec in ROWS:
        extents[spec["name"]] = drawing.row(spec)
        for net, entry in list(spec["tracks"].items()) + list(spec["gates"].items()):
            lines += [(net, y) for y in heights(entry)]
    for net, y in lines:
        if any(abs(y - existing[0]) < 1e-6 for existing in drawing.tracks.get(net, [])):
            continue
        if net in SUPPLY_X:
            drawing.track(net, y, -SUPPLY_X[net], SUPPLY_X[net])
            drawing.via1(-SUPPLY_X[net], y)
            drawing.via1(SUPPLY_X[net], y)
        else:
            drawing.short_track(net, y)

    # metal3 straps
    for net, x in STRAPS.items():
        levels = sorted(y for y, _, _ in drawing.tracks[net])
        drawing.rect("Metal3", x - TRACK / 2, levels[0] - PAD / 2, x + TRACK / 2, levels[-1] + PAD / 2)
        for y in levels:
            drawing.via2(x, y)

    # substrate ring, n-well with its ring
    drawing.ring(X_PTAP, PTAP_Y[0], PTAP_Y[1], substrate=True)
    drawing.ring(X_NTAP, NTAP_Y[0], NTAP_Y[1], substrate=False)
    well = X_NTAP + TAP / 2 + 0.8
    drawing.rect("NWell", -well, NWELL_Y[0], well, NWELL_Y[1])
    x0, y0, x1, y1 = extents["pmos"]
    drawing.rect("pSD", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.1)

    # thick gate oxide over the whole cell
    edge = X_PTAP + TAP / 2 + 0.5
    drawing.rect("TGO", -edge, PTAP_Y[0] - 0.5, edge, PTAP_Y[1] + TAP + 0.5)

    # ports
    drawing.label("vss", "Metal1", 0.0, PTAP_Y[0] + TAP / 2)
    drawing.label("vdd", "Metal1", 0.0, NTAP_Y[0] + TAP / 2)
    for net in ("pd", "pdx", "pdx_b"):
        y, x0, _ = drawing.tracks[net][0]
        drawing.label(net, "Metal2", x0 + PAD / 2, y)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_powerdown.py OUT.gds")
    build(sys.argv[1])
