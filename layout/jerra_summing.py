#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_summing.py   common-centroid layout of the jerra_summing stage
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import (NMOS_DUMMY, PAD, PMOS_DUMMY, TRACK, Drawing,  # noqa: E402
                   heights, mos)

# ---------------------------------------------------------------------------
# Unit transistors, drawn by the kit
# ---------------------------------------------------------------------------

UNITS = {
    "source_p":  mos("pmosHV", "12u",  "2u",   "2"),   # MP3 MP4 6 units each
    "cascode_p": mos("pmosHV", "12u",  "1u",   "2"),   # MP5 MP6 6 each, MPF MPC 3 each, MPD2
    "mpab":      mos("pmosHV", "9.5u", "2u",   "2"),
    "mpabs":     mos("pmosHV", "4u",   "0.5u", "1"),
    "mppd":      mos("pmosHV", "2u",   "0.5u", "1"),
    "mirror_n":  mos("nmosHV", "2u",   "2u",   "1"),   # MN5 MN6, 17 units each
    "cascode_n": mos("nmosHV", "4u",   "1u",   "1"),   # MN7 MN8 6 each, MNF MNC 3 each, MND2
    "mnab":      mos("nmosHV", "3.2u", "2u",   "2"),
    "mnabs":     mos("nmosHV", "2u",   "0.5u", "1"),
    "mnpd":      mos("nmosHV", "1u",   "0.5u", "1"),
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

X_TRACK = 31.0     # widest reach of a signal track
X_NTAP  = 30.0     # centre of the n-well ring sides
X_PTAP  = 33.0     # centre of the outer substrate ring sides

# Room for the dual's local power-down switches of MP3 and MP4, one unit
# wide at each end of the source rows, inside the well. Nothing is drawn
# here yet; the vdd tracks of the source rows already run through it.
# (x0, y0, x1, y1)
SWITCH_ROOM = {"mp3": (-28.0, 47.5, -22.9, 61.8), "mp4": (22.9, 47.5, 28.0, 61.8)}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

MIRROR_LEGEND = {"A": ("nb", "fn1", "vss"), "B": ("nb", "fn2", "vss"), "D": NMOS_DUMMY}
SOURCE_LEGEND = {"A": ("vbp", "fp1", "vdd"), "B": ("vbp", "fp2", "vdd"), "D": PMOS_DUMMY}
NMOS_GATES = {"vbnc": 16.2, "vbnab": 16.8, "vbn": 17.4, "pdx_b": 18.0, "pdx": 18.6}
PMOS_GATES = {"vbpab": 37.3, "vbp": 37.9, "pdx": 38.5, "pdx_b": 39.1, "vbpc": 39.7}
FLOAT_N_TRACKS = {"vss": 19.95, "nd1": 20.5, "na": 21.05, "nb": 21.6, "gn": 22.15,
                  "gp": 22.7, "vbnab": 23.25, "vbpab": 23.8, "snab": 24.35}
FLOAT_P_TRACKS = {"vdd": 30.35, "vbpab": 30.95, "sab": 31.55, "pd1": 32.15, "na": 32.75,
                  "nb": 33.35, "gn": 33.95, "gp": 34.55, "vbnab": 35.15}

ROWS = [
    # MN5 (A) and MN6 (B), 17 units each over two rows facing one gate
    # channel. The upper row is the lower one with A and B exchanged, so
    # every column holds one unit of each and the centroids meet in x; the
    # odd count leaves them 1/17 of the row pitch apart in y.
    dict(name="mirror_low", unit="mirror_n", bottom=2.0, flip=False,
         pattern="D" + "ABBAABBA" + "A" + "ABBAABBA" + "D",
         legend=MIRROR_LEGEND,
         tracks={"vss": 2.35, "fn1": 3.0, "fn2": 3.65},
         gates={"nb": 5.3}, riser=0.5),
    dict(name="mirror_high", unit="mirror_n", bottom=6.3, flip=True,
         pattern="D" + "BAABBAAB" + "B" + "BAABBAAB" + "D",
         legend=MIRROR_LEGEND,
         tracks={"fn1": 6.65, "fn2": 7.3, "vss": 7.95},
         gates={"nb": 5.3}, riser=0.5),

    # MN7 (A) and MN8 (B) as one ABBA row. Here and in the mirror rows fn1
    # and fn2 take turns beside nb and vss, so both couple alike to the gate.
    dict(name="cascode_n", unit="cascode_n", bottom=10.9, flip=False,
         pattern="D" + "ABBAABBAABBA" + "D",
         legend={"A": ("vbnc", "nb", "fn1"), "B": ("vbnc", "gn", "fn2"), "D": NMOS_DUMMY},
         tracks={"nb": 11.25, "fn1": 11.95, "vss": 12.65, "fn2": 13.35, "gn": 14.05},
         gates={"vbnc": NMOS_GATES["vbnc"]}, riser=0.5),

    # MNF (F) and MNC (C) about their replica MND2 (M), whose two
    # neighbours are one of each, with the class-AB bias devices beside
    dict(name="float_n", unit="cascode_n", bottom=19.6, flip=True,
         pattern="D" + "FCFMCFC" + "D",
         legend={"F": ("vbnab", "na", "nb"), "C": ("vbnab", "gp", "gn"),
                 "M": ("vbnab", "vbnab", "nd1"), "D": NMOS_DUMMY},
         tracks=FLOAT_N_TRACKS,
         gates={"vbnab": NMOS_GATES["vbnab"]}, riser=0.5),
    dict(name="bias_n", units=["mnab", "mnabs", "mnpd"], bottom=19.6, flip=True,
         offset=11.2, pattern="ASP",
         legend={"A": ("vbn", "vbpab", "snab"), "S": ("pdx_b", "snab", "vss"),
                 "P": ("pdx", "vbnab", "vss")},
         tracks=FLOAT_N_TRACKS,
         gates={net: NMOS_GATES[net] for net in ("vbn", "pdx_b", "pdx")}, riser=0.5),

    # MPF (F) and MPC (C) about MPD2 (M), as on the nmos side. The bias
    # row starts 1.25 um higher, so that MPAB's drain meets the vbnab track
    # inside its activ, below the gate bar.
    dict(name="float_p", unit="cascode_p", bottom=30.0, flip=False,
         pattern="D" + "FCFMCFC" + "D",
         legend={"F": ("vbpab", "nb", "na"), "C": ("vbpab", "gn", "gp"),
                 "M": ("vbpab", "vbpab", "pd1"), "D": PMOS_DUMMY},
         tracks=FLOAT_P_TRACKS,
         gates={"vbpab": PMOS_GATES["vbpab"]}, riser=0.5),
    dict(name="bias_p", units=["mpab", "mpabs", "mppd"], bottom=31.25, flip=False,
         offset=17.4, pattern="ASP",
         legend={"A": ("vbp", "vbnab", "sab"), "S": ("pdx", "sab", "vdd"),
                 "P": ("pdx_b", "vbpab", "vdd")},
         tracks=FLOAT_P_TRACKS,
         gates={net: PMOS_GATES[net] for net in ("vbp", "pdx", "pdx_b")}, riser=0.5),

    # MP5 (A) and MP6 (B) as one ABBA row
    dict(name="cascode_p", unit="cascode_p", bottom=40.7, flip=True,
         pattern="D" + "ABBAABBAABBA" + "D",
         legend={"A": ("vbpc", "na", "fp1"), "B": ("vbpc", "gp", "fp2"), "D": PMOS_DUMMY},
         tracks={"na": 41.1, "gp": 42.2, "fp1": 43.3, "fp2": 44.4, "vdd": 45.5},
         gates={"vbpc": PMOS_GATES["vbpc"]}, riser=0.5),

    # MP3 (A) and MP4 (B) over two rows facing one gate channel, the upper
    # row the lower one exchanged, three of each in every row
    dict(name="source_low", unit="source_p", bottom=47.5, flip=False,
         pattern="D" + "ABBAAB" + "D",
         legend=SOURCE_LEGEND,
         tracks={"vdd": 48.0, "fp1": 49.5, "fp2": 51.0},
         gates={"vbp": 54.8}, riser=0.5),
    dict(name="source_high", unit="source_p", bottom=55.8, flip=True,
         pattern="D" + "BAABBA" + "D",
         legend=SOURCE_LEGEND,
         tracks={"fp2": 58.3, "fp1": 59.8, "vdd": 61.3},
         gates={"vbp": 54.8}, riser=0.5),
]

# Vertical metal3 straps join each net's tracks across rows. The two sides
# of the stage sit mirrored about the centre line.
STRAPS = {
    "fp1":   -2.0, "fp2":    2.0,
    "fn1":   -4.0, "fn2":    4.0,
    "na":    -6.0, "gp":     6.0,
    "nb":    -8.0, "gn":     8.0,
    "vbnab": -10.0, "vbpab": 10.0,
    "vbp":   -12.0, "pdx":   12.0, "pdx_b": 14.0,
}

# Ties
PTAP_STRIPS = [9.1, 25.0]             # bottoms of the substrate strips
NWELL_Y     = (27.2, 64.6)
NTAP_Y      = (28.0, 62.8)            # bottoms of the n-well ring sides
PTAP_Y      = (0.0, 65.8)             # bottoms of the outer ring sides

SUPPLY_X = {"vdd": X_NTAP, "vss": X_PTAP}

PORTS_ON_TRACKS = ("vbpc", "vbn", "vbnc", "pd1", "nd1")
PORTS_ON_STRAPS = ("fp1", "fp2", "fn1", "fn2", "gp", "gn", "vbp", "pdx", "pdx_b")


def track_spans(extents):
    """Each net's metal2 lines, as height and x range, from the rows they serve."""
    spans = {}
    for spec in ROWS:
        x0, _, x1, _ = extents[spec["name"]]
        for net, entry in list(spec["tracks"].items()) + list(spec["gates"].items()):
            if not any(net in nets for nets in spec["legend"].values()):
                continue
            for y in heights(entry):
                low, high = spans.get((net, y), (x0, x1))
                spans[(net, y)] = (min(low, x0), max(high, x1))
    for (net, y), (low, high) in spans.items():
        if net in SUPPLY_X:
            spans[(net, y)] = (-SUPPLY_X[net], SUPPLY_X[net])
        elif net in STRAPS:
            spans[(net, y)] = (min(low, STRAPS[net] - PAD / 2), max(high, STRAPS[net] + PAD / 2))

    # Two nets on one height must leave metal2 space between them.
    for (net, y), (low, high) in spans.items():
        for (other, level), (start, end) in spans.items():
            if other != net and abs(level - y) < TRACK + 0.21 and start < high + 0.21 and low < end + 0.21:
                sys.exit(f"jerra_summing.py: tracks of {net} and {other} touch near y = {y}")
        if max(abs(low), abs(high)) > max(X_TRACK, SUPPLY_X.get(net, 0)):
            sys.exit(f"jerra_summing.py: track of {net} at y = {y} runs past the rings")
    return spans


def build(out_path):
    import gdstk

    drawing = Drawing(gdstk, UNITS, "jerra_summing", X_TRACK)

    # device rows, clear of the switch room
    extents = {spec["name"]: drawing.row(spec) for spec in ROWS}
    drawing.keep_clear(extents, SWITCH_ROOM.values())

    # tracks
    for (net, y), (x0, x1) in sorted(track_spans(extents).items(), key=lambda item: item[0][1]):
        if net in SUPPLY_X:
            drawing.supply_track(net, y, SUPPLY_X[net])
        else:
            drawing.track(net, y, x0, x1)

    # metal3 straps
    drawing.straps(STRAPS)

    # substrate ring and strips, n-well with its ring
    drawing.ties(X_PTAP, PTAP_Y, X_NTAP, NTAP_Y, NWELL_Y, PTAP_STRIPS)
    # The kit's pSD reaches 0.4 um past each unit's activ, so the rectangle
    # goes past it to leave no notch between units.
    pmos = [extents[name] for name in ("float_p", "bias_p", "cascode_p", "source_low", "source_high")]
    drawing.psd_over(pmos, 0.3, 0.45, 0.45)

    # thick gate oxide, ports
    drawing.oxide_and_supplies(X_PTAP, PTAP_Y, NTAP_Y)
    drawing.label_straps(PORTS_ON_STRAPS, STRAPS)
    drawing.label_tracks(PORTS_ON_TRACKS, 0.5)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra_summing.py OUT.gds")
    build(sys.argv[1])
