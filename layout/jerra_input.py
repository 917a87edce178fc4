#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_input.py   common-centroid layout of the jerra_input core
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import NMOS_DUMMY, PMOS_DUMMY, Drawing, mos  # noqa: E402

# ---------------------------------------------------------------------------
# Unit transistors, drawn by the kit
# ---------------------------------------------------------------------------

UNITS = {
    "pair_p":   mos("pmosHV", "20u",  "0.5u", "2"),   # MP1 MP2 MPS, 12 units each
    "tail_p":   mos("pmosHV", "12u",  "2u",   "2"),   # MPT, 5 units
    "ret_p":    mos("pmosHV", "5u",   "1u",   "1"),   # MPD 1, MPR1 and MPR2 4 each
    "vsteer_p": mos("pmosHV", "3.5u", "4u",   "1"),   # MPV
    "pair_n":   mos("nmosHV", "20u",  "1u",   "2"),   # MN1 MN2, 6 units each
    "mirror_n": mos("nmosHV", "5u",   "2u",   "1"),   # MN3 16, MN4 16, MN4c 2
    "mnv":      mos("nmosHV", "2u",   "2u",   "1"),
    "mnvs":     mos("nmosHV", "2u",   "0.5u", "1"),
    "mnsd":     mos("nmosHV", "1u",   "0.5u", "1"),
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

X_TRACK   = 31.0     # signal tracks run from -X_TRACK to X_TRACK
X_NTAP    = 32.5     # centre of the n-well ring sides
X_PTAP    = 35.5     # centre of the outer substrate ring sides

# Room left empty beside MPT, inside the n-well, for the channel switch of
# the dual (x0, y0, x1, y1)
SWITCH_ROOM = (-30.5, 40.9, -21.0, 48.0)


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
MIRROR_LEGEND = {"A": ("steer", "steer", "vss"), "B": ("steer", "tailn", "vss"),
                 "C": ("steer", "ret", "vss"), "D": NMOS_DUMMY}
PAIR_P_LEGEND = {"A": ("inn", "fn1", "tailp"), "B": ("inp", "fn2", "tailp"),
                 "S": ("vsteer", "steer", "tailp"), "D": PMOS_DUMMY}

ROWS = [
    # MN3 (A), MN4 (B) and MN4c (C) over two rows facing one gate channel.
    # Each row is a palindrome with one MN4c unit at its centre, and the
    # upper row is the lower one with A and B exchanged, so all three
    # centroids fall on the array's centre and every column but the middle
    # one holds one unit of MN3 and one of MN4.
    dict(name="mirror_low", unit="mirror_n", bottom=3.0, flip=False,
         pattern="D" + "ABBAABBA" + "C" + "ABBAABBA" + "D",
         legend=MIRROR_LEGEND,
         tracks={"vss": 3.6, "steer": 4.8, "tailn": 6.0, "ret": 7.2},
         gates={"steer": 9.3}, riser=0.5),
    dict(name="mirror_high", unit="mirror_n", bottom=10.3, flip=True,
         pattern="D" + "BAABBAAB" + "C" + "BAABBAAB" + "D",
         legend=MIRROR_LEGEND,
         tracks={"vss": 14.7, "steer": 13.5, "tailn": 12.3, "ret": 11.1},
         gates={"steer": 9.3}, riser=0.5),

    # MN1 (A) and MN2 (B): ABBA repeated puts both centroids at the row's
    # centre, and every unit sees the same neighbours on average.
    dict(name="pair_n", unit="pair_n", bottom=17.9, flip=False,
         pattern="D" + "ABBAABBAABBA" + "D",
         legend={"A": ("inn", "fp1", "tailn"), "B": ("inp", "fp2", "tailn"),
                 "D": NMOS_DUMMY},
         tracks={"vss": 18.6, "fp1": 20.6, "tailn": 22.6, "fp2": 24.6},
         gates={"inn": 29.6, "inp": 30.2}, riser=0.5),

    # vsteer branch and the power-down discharge, reached from below
    dict(name="small_n", units=["mnv", "mnvs", "mnsd"], bottom=33.5, flip=False,
         offset=12.0, pattern="VSK",
         legend={"V": ("vbn", "vsteer", "sv"), "S": ("pdx_b", "sv", "vss"),
                 "K": ("pdx", "steer", "vss")},
         tracks={"vss": 30.8, "steer": 31.9, "sv": 32.5, "vsteer": 33.1},
         gates={"vbn": 36.7, "pdx_b": 37.3, "pdx": 37.9}, riser=0.5),

    # MPT beside the pair, in the same well, as one array with a dummy at
    # each end, and the vsteer diode MPV
    dict(name="tail_p", unit="tail_p", bottom=42.0, flip=True,
         pattern="D" + "TTTTT" + "D",
         legend={"T": ("vbp", "tailp", "vdd"), "D": PMOS_DUMMY},
         tracks={"vdd": 47.0, "tailp": 45.0, "vsteer": 43.0},
         gates={"vbp": 40.7}, riser=0.5),
    dict(name="vsteer_p", units=["vsteer_p"], bottom=42.0, flip=True,
         offset=22.0, pattern="V",
         legend={"V": ("vsteer", "vsteer", "vdd")},
         tracks={"vdd": 47.0, "vsteer": 43.0},
         gates={"vsteer": 40.1}, riser=0.5),

    # MP1 (A), MP2 (B) and MPS (S) over two rows facing one gate channel.
    # Each row is a palindrome with six units of each device, so all three
    # centroids fall on the array's centre in both directions, and MP1 and
    # MP2 alternate as neighbours through the array.
    dict(name="pair_p_low", unit="pair_p", bottom=49.0, flip=False,
         pattern="D" + "ABSSBA" + "BSAASB" + "ABSSBA" + "D",
         legend=PAIR_P_LEGEND,
         tracks={"tailp": 50.0, "fn1": 52.0, "steer": 54.0, "fn2": 56.0, "vdd": 58.0},
         gates={"inn": 60.2, "vsteer": 60.8, "inp": 61.4}, riser=0.25),
    dict(name="pair_p_high", unit="pair_p", bottom=62.6, flip=True,
         pattern="D" + "SABBAS" + "ABSSBA" + "SABBAS" + "D",
         legend=PAIR_P_LEGEND,
         tracks={"tailp": 71.6, "fn2": 69.6, "steer": 67.6, "fn1": 65.6, "vdd": 63.6},
         gates={"inn": 60.2, "vsteer": 60.8, "inp": 61.4}, riser=0.75),

    # MPD (M) at the centre between MPR1 (1) and MPR2 (2); the second half
    # mirrors the first with 1 and 2 exchanged, so the two copies see one
    # gradient from opposite sides and all three centroids coincide.
    dict(name="ret_p", unit="ret_p", bottom=73.6, flip=False,
         pattern="D" + "1212" + "M" + "2121" + "D",
         legend={"M": ("ret", "ret", "vdd"), "1": ("ret", "fp1", "vdd"),
                 "2": ("ret", "fp2", "vdd"), "D": PMOS_DUMMY},
         tracks={"vdd": [74.05, 78.25], "fp1": 75.1, "ret": 76.15, "fp2": 77.2},
         gates={"ret": 79.8}, riser=0.5),
]

# The vss lines at 29.0 and 30.8 shield inn and inp alike from the rest.
SHIELDS = {"vss": [29.0]}

# Vertical metal3 straps join each net's tracks across rows. Pairs that
# must match sit mirrored about the centre line.
STRAPS = {
    "tailp":   0.0,
    "inn":    -1.0, "inp":     1.0,
    "fn1":    -3.0, "fn2":     3.0,
    "fp1":    -5.0, "fp2":     5.0,
    "steer":  -8.0, "tailn":   8.0,
    "ret":   -10.0, "vsteer": 10.0,
}

# Ties
PTAP_STRIPS = [16.1, 30.55]           # bottoms of the substrate strips
NWELL_Y     = (37.8, 83.1)
NTAP_Y      = (38.6, 81.3)            # bottoms of the n-well ring sides
PTAP_Y      = (0.0, 84.3)             # bottoms of the outer ring sides

SUPPLY_X = {"vdd": X_NTAP, "vss": X_PTAP}


def build(out_path):
    import gdstk

    drawing = Drawing(gdstk, UNITS, "jerra_input", X_TRACK)

    # device rows and their tracks, metal3 straps
    extents = {spec["name"]: drawing.row(spec) for spec in ROWS}
    drawing.keep_clear(extents, [SWITCH_ROOM])
    drawing.row_tracks(ROWS, SUPPLY_X, first=[(net, y) for net, levels in SHIELDS.items() for y in levels])
    drawing.straps(STRAPS)

    # substrate ring and strips, n-well with its ring
    drawing.ties(X_PTAP, PTAP_Y, X_NTAP, NTAP_Y, NWELL_Y, PTAP_STRIPS)
    pmos = [extents[name] for name in ("tail_p", "vsteer_p", "pair_p_low", "pair_p_high", "ret_p")]
    drawing.psd_over(pmos, 0.3, 0.1, 0.1)

    # thick gate oxide, ports
    drawing.oxide_and_supplies(X_PTAP, PTAP_Y, NTAP_Y)
    drawing.label_straps(("inp", "inn", "fp1", "fp2", "fn1", "fn2"), STRAPS)
    drawing.label_tracks(("vbp", "vbn", "pdx", "pdx_b"), 0.5)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_input.py OUT.gds")
    build(sys.argv[1])
