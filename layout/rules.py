#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py   LU.b, wide-metal spacing and supply continuity of a GDS cell
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tempfile
from collections import defaultdict, namedtuple

import gdstk
import numpy as np

# ---------------------------------------------------------------------------
# Kit layers and rules
# ---------------------------------------------------------------------------

# layer and datatype as the kit's KLayout DRC deck reads them
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
IND         = (27, 0)

METALS = {
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

LAYER_NAMES = {ACTIV: "Activ", PSD: "pSD", METALS["metal1"]: "Metal1"}

# Activ and pSD are the two sides of LU.b and Metal1 carries every contact, so
# a cell without one of them is a wrong cell or layer map, never a clean one.
REQUIRED = (ACTIV, PSD, METALS["metal1"])

Rule = namedtuple("Rule", "name layer width run space")

WIDE_RULES = [
    #    name      layer        width   run    space   (um)
    Rule("M1.e",   "metal1",    0.30,   1.0,   0.22),
    Rule("M1.f",   "metal1",   10.00,  10.0,   0.60),
    Rule("M2.e",   "metal2",    0.39,   1.0,   0.24),
    Rule("M2.f",   "metal2",   10.00,  10.0,   0.60),
    Rule("M3.e",   "metal3",    0.39,   1.0,   0.24),
    Rule("M3.f",   "metal3",   10.00,  10.0,   0.60),
    Rule("M4.e",   "metal4",    0.39,   1.0,   0.24),
    Rule("M4.f",   "metal4",   10.00,  10.0,   0.60),
    Rule("M5.e",   "metal5",    0.39,   1.0,   0.24),
    Rule("M5.f",   "metal5",   10.00,  10.0,   0.60),
    Rule("TM2.bR", "topmetal2", 5.00,  50.0,   5.00),
]

LUB_LIMIT_UM = 20.0
NO_TIE_UM    = 1e9       # farthest distance of an N+ area with no tie at all
NOTHING      = -1        # distance figure where nothing of its kind exists
GRID_UM      = 1e-4      # boolean precision and integer edge grid
TOLERANCE_UM = 1e-5      # LU.b search stops this close to the true maximum
SEARCH_LIMIT = 400       # LU.b search rounds before it gives up
RECT_LIMIT   = 200_000   # LU.b search rectangles before it gives up
CHUNK        = 2_000_000 # corner-segment distances held at once
REACH        = 4         # wide-line neighbours looked for within this many rule spacings


class RulesError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read_library(path):
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise RulesError(f"{path}: {error.strerror or error}") from None
    if header != b"\x00\x06\x00\x02":
        raise RulesError(f"{path}: not a GDS file (no HEADER record)")

    # gdstk prints its reason on file descriptor 2 before it raises, so that
    # stream is caught here to keep the failure on one line.
    with tempfile.TemporaryFile() as capture:
        sys.stderr.flush()
        saved = os.dup(2)
        os.dup2(capture.fileno(), 2)
        try:
            library, failure = gdstk.read_gds(path, unit=1e-6), None
        except (OSError, RuntimeError) as error:
            library, failure = None, error
        finally:
            os.dup2(saved, 2)
            os.close(saved)
        capture.seek(0)
        said = capture.read().decode(errors="replace").replace("[GDSTK]", "").split()
    if failure is not None:
        raise RulesError(f"{path}: {' '.join(said) or failure}")
    return library


def pick_cell(library, path, name):
    if name is None:
        # KLayout keeps PCell context in a top cell of its own
        tops = [cell for cell in library.top_level() if cell.name != "$$$CONTEXT_INFO$$$"]
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops)) or "none"
            raise RulesError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        return tops[0]
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise RulesError(f"{path}: no cell {name}")


def check_netlist(path, name):
    """The measured cell must be a subcircuit of the netlist being signed off."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise RulesError(f"{path}: {error.strerror or error}") from None
    names = {found.lower() for found in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    if name.lower() not in names:
        raise RulesError(f"{path}: no subcircuit {name}, so the layout is not that of the netlist")


def layer_shapes(cell):
    """Flattened polygons of the cell by (layer, datatype)."""
    shapes = defaultdict(list)
    for polygon in cell.get_polygons():
        shapes[(polygon.layer, polygon.datatype)].append(polygon)
    return shapes


# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------

def union(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID_UM) if polygons else []


def both(first, second):
    if not first or not second:
        return []
    return gdstk.boolean(first, second, "and", precision=GRID_UM)


def minus(first, second):
    if not first:
        return []
    if not second:
        return union(first)
    return gdstk.boolean(first, second, "not", precision=GRID_UM)


def opening(polygons, width):
    """Parts of the region wider than width (shrink and regrow by half)."""
    if not polygons:
        return []
    # The union before the shrink turns gdstk's hole cuts back into holes,
    # which a shrink would otherwise widen into gaps. The regrow skips it
    # because it is slow there, and the union after it does the same work.
    shrunk = gdstk.offset(polygons, -width / 2, join="miter", precision=GRID_UM, use_union=True)
    if not shrunk:
        return []
    return union(gdstk.offset(shrunk, width / 2, join="miter", precision=GRID_UM))


def first_point(polygon):
    x, y = polygon.points[0]
    return f"({x:.3f}, {y:.3f})"


# ---------------------------------------------------------------------------
# LU.b substrate-tie distance
# ---------------------------------------------------------------------------

def substrate_regions(shapes):
    """N+ active and substrate ties outside n-well, as the kit deck derives them."""
    activ = union(shapes[ACTIV])
    psd = union(shapes[PSD])

    # not p-well: NWell, PWell:block and the 1 nm border of DigiSub
    digisub = union(shapes[DIGISUB])
    border = minus(digisub, gdstk.offset(digisub, -0.001, join="miter", precision=GRID_UM,
                                         use_union=True))
    no_pwell = union(shapes[NWELL] + shapes[PWELL_BLOCK] + border)

    nplus = minus(minus(activ, psd + shapes[NSD_BLOCK]), no_pwell)
    ties = minus(both(activ, psd), no_pwell)
    return nplus, ties


def rectangles(polygon):
    """Manhattan polygon cut into rectangles (x0, y0, x1, y1)."""
    levels = list(np.unique(polygon.points[:, 1])[1:-1])
    slabs = gdstk.slice(polygon, levels, "y", precision=GRID_UM) if levels else [[polygon]]
    rows = []
    for slab in slabs:
        for piece in slab:
            (x0, y0), (x1, y1) = piece.bounding_box()
            if abs(piece.area() - (x1 - x0) * (y1 - y0)) > 1e-6 * max(1.0, piece.area()):
                raise RulesError(f"N+ area at {first_point(polygon)} is not Manhattan, LU.b is not measured")
            rows.append((x0, y0, x1, y1))
    return np.array(rows, dtype=float).reshape(-1, 4)


def tie_segments(ties):
    starts, ends = [], []
    for polygon in ties:
        points = polygon.points
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
    return np.concatenate(starts), np.concatenate(ends)


def segment_distance(points, starts, ends):
    """Distance of every point (..., 2) to every segment, shape (..., segments)."""
    delta = ends - starts
    length2 = np.einsum("ij,ij->i", delta, delta)
    relative = points[..., None, :] - starts
    share = np.einsum("...ij,ij->...i", relative, delta) / np.where(length2 > 0, length2, 1.0)
    share = np.clip(share, 0.0, 1.0)
    offset = relative - share[..., None] * delta
    return np.hypot(offset[..., 0], offset[..., 1])


def probes(rects):
    """Four corners and the centre of each rectangle."""
    x0, y0, x1, y1 = rects.T
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    return np.stack([np.stack([x0, y0], -1), np.stack([x1, y0], -1),
                     np.stack([x0, y1], -1), np.stack([x1, y1], -1),
                     np.stack([xm, ym], -1)], axis=1)


def bounds(rects, starts, ends):
    """Per rectangle, the best probed distance and an upper bound of its farthest point.

    Every segment distance is convex, so over a rectangle it peaks at a corner,
    and the distance to the nearest segment is at most the least such peak.
    """
    lower = np.empty(len(rects))
    upper = np.empty(len(rects))
    step = max(1, CHUNK // (5 * len(starts)))
    for first in range(0, len(rects), step):
        part = slice(first, first + step)
        distance = segment_distance(probes(rects[part]), starts, ends)
        lower[part] = distance.min(axis=2).max(axis=1)
        upper[part] = distance[:, :4].max(axis=1).min(axis=1)
    return lower, upper


def halves(rects, axis):
    low, high = rects[:, axis], rects[:, axis + 2]
    middle = (low + high) / 2
    first, second = rects.copy(), rects.copy()
    first[:, axis + 2] = middle
    second[:, axis] = middle
    return first, second


def farthest_distance(polygon, starts, ends):
    """Largest distance from any point of the polygon to the nearest segment."""
    rects = rectangles(polygon)
    best, upper = bounds(rects, starts, ends)
    best = best.max()

    # segments beyond the first bound can be nearest to no point of the area
    reach = upper.max()
    (x0, y0), (x1, y1) = polygon.bounding_box()
    low, high = np.minimum(starts, ends), np.maximum(starts, ends)
    gap_x = np.maximum.reduce([np.zeros(len(low)), low[:, 0] - x1, x0 - high[:, 0]])
    gap_y = np.maximum.reduce([np.zeros(len(low)), low[:, 1] - y1, y0 - high[:, 1]])
    near = np.hypot(gap_x, gap_y) <= reach + TOLERANCE_UM
    starts, ends = starts[near], ends[near]

    # branch and bound over rectangles, split where the bound falls most
    for _ in range(SEARCH_LIMIT):
        rects = rects[upper > best + TOLERANCE_UM]
        if not len(rects):
            return best
        if len(rects) > RECT_LIMIT:
            break
        children = []
        for axis in (0, 1):
            first, second = halves(rects, axis)
            lower_both, upper_both = bounds(np.concatenate([first, second]), starts, ends)
            children.append((first, second, lower_both, upper_both))
        count = len(rects)
        excess_x = np.maximum(children[0][3] - best, 0.0)
        excess_y = np.maximum(children[1][3] - best, 0.0)
        score_x = excess_x[:count] + excess_x[count:]
        score_y = excess_y[:count] + excess_y[count:]
        width = rects[:, 2] - rects[:, 0]
        height = rects[:, 3] - rects[:, 1]
        split_x = (score_x < score_y) | ((score_x == score_y) & (width >= height))
        split_x = np.where(np.minimum(width, height) < TOLERANCE_UM / 8, width >= height, split_x)
        pick = np.concatenate([split_x, split_x])
        rects = np.where(pick[:, None], np.concatenate(children[0][:2]), np.concatenate(children[1][:2]))
        lower = np.where(pick, children[0][2], children[1][2])
        upper = np.where(pick, children[0][3], children[1][3])
        best = max(best, lower.max())
    raise RulesError(f"LU.b search did not settle for the N+ area at {first_point(polygon)}")


def latchup(shapes):
    nplus, ties = substrate_regions(shapes)
    if not nplus:
        return {"lub_areas": 0, "lub_max_um": NOTHING, "lub_violations": 0}
    if ties:
        starts, ends = tie_segments(ties)
        distances = [farthest_distance(polygon, starts, ends) for polygon in nplus]
    else:
        distances = [NO_TIE_UM] * len(nplus)
    return {
        "lub_areas":      len(nplus),
        "lub_max_um":     max(distances),
        "lub_violations": sum(distance > LUB_LIMIT_UM for distance in distances),
    }


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

# An edge piece is (axis, line, side, low, high) in grid units: axis 0 is a
# vertical edge at x = line spanning y, side the sign of its outward normal.

def boundary(polygons, layer):
    """Outer edge pieces of merged Manhattan polygons, with hole cuts removed."""
    lines = defaultdict(list)
    for polygon in polygons:
        points = np.rint(polygon.points / GRID_UM).astype(np.int64)
        following = np.roll(points, -1, axis=0)
        x, y = points.T
        orientation = 1 if np.sum(x * following[:, 1] - following[:, 0] * y) > 0 else -1
        for (x0, y0), (x1, y1) in zip(points, following):
            if x0 == x1 and y0 != y1:
                lines[(0, x0)].append((min(y0, y1), max(y0, y1), orientation * (1 if y1 > y0 else -1)))
            elif y0 == y1 and x0 != x1:
                lines[(1, y0)].append((min(x0, x1), max(x0, x1), orientation * (1 if x1 < x0 else -1)))
            elif x0 != x1:
                raise RulesError(f"{layer} has a non-Manhattan edge near ({x0 * GRID_UM:.3f}, "
                                 f"{y0 * GRID_UM:.3f}), wide-metal spacing is not measured")

    # the cuts that gdstk draws to holes run both ways and cancel here
    pieces = []
    for (axis, line), spans in lines.items():
        events = defaultdict(int)
        for low, high, side in spans:
            events[low] += side
            events[high] -= side
        net, start, current = 0, None, 0
        for position in sorted(events):
            net += events[position]
            side = int(np.sign(net))
            if side != current:
                if current:
                    pieces.append((axis, line, current, start, position))
                start, current = position, side
    return pieces


def wide_edges(wide_pieces, metal_pieces, name):
    """Wide-region edges, each with the metal edge it lies on.

    A wide edge inside the metal (where the shrink cut off a narrow part) has
    no such metal edge and is named by its rule and number.
    """
    on_line = defaultdict(list)
    for index, (axis, line, side, low, high) in enumerate(metal_pieces):
        on_line[(axis, line, side)].append((low, high, index))
    edges = []
    for number, (axis, line, side, low, high) in enumerate(wide_pieces):
        parent, longest = (name, number), 0
        for metal_low, metal_high, index in on_line.get((axis, line, side), []):
            shared = min(high, metal_high) - max(low, metal_low)
            if shared > longest:
                parent, longest = index, shared
        edges.append((axis, line, side, low, high, parent))
    return edges


def facing_pairs(edges, metal_pieces, reach):
    """Spacing, parallel run and edge key from each wide edge to the metal it sees.

    Metal edges within reach are taken nearest first, and one counts while
    part of it is still in view; an edge fully behind nearer metal is shielded.
    """
    table = np.array(metal_pieces, dtype=np.int64).reshape(-1, 5)
    groups = {}
    for axis in (0, 1):
        for side in (-1, 1):
            members = np.nonzero((table[:, 0] == axis) & (table[:, 2] == side))[0]
            members = members[np.argsort(table[members, 1], kind="stable")]
            groups[(axis, side)] = (members, table[members, 1])

    pairs = []
    for axis, line, side, low, high, parent in edges:
        members, lines = groups[(axis, -side)]
        if side > 0:
            window = members[np.searchsorted(lines, line, "right"):
                             np.searchsorted(lines, line + reach, "right")]
        else:
            window = members[np.searchsorted(lines, line - reach, "left"):
                             np.searchsorted(lines, line, "left")]
        starts = np.maximum(table[window, 3], low)
        stops = np.minimum(table[window, 4], high)
        facing = stops > starts
        window, starts, stops = window[facing], starts[facing], stops[facing]
        distances = (table[window, 1] - line) * side
        order = np.argsort(distances, kind="stable")

        open_spans = [(low, high)]
        for index, start, stop, distance in zip(window[order], starts[order], stops[order],
                                                distances[order]):
            if any(min(stop, span_high) > max(start, span_low) for span_low, span_high in open_spans):
                pairs.append((int(distance), int(stop - start), frozenset((parent, int(index)))))
            remaining = []
            for span_low, span_high in open_spans:
                if start > span_low:
                    remaining.append((span_low, min(span_high, start)))
                if stop < span_high:
                    remaining.append((max(span_low, stop), span_high))
            open_spans = [(a, b) for a, b in remaining if b > a]
            if not open_spans:
                break
    return pairs


def wide_spacing(layer, polygons, exclude):
    """Figures of one metal layer against each of its wide-line rules."""
    rules = [rule for rule in WIDE_RULES if rule.layer == layer]
    metal_pieces = boundary(union(polygons), layer)
    checked = minus(polygons, exclude) if exclude else polygons

    lines, worst, violations = 0, None, set()
    for index, rule in enumerate(rules):
        wide = opening(checked, rule.width)
        if index == 0:
            lines = len(wide)
        if not wide:
            continue
        edges = wide_edges(boundary(wide, layer), metal_pieces, rule.name)
        space = round(rule.space / GRID_UM)
        run = round(rule.run / GRID_UM)
        reach = round(REACH * rule.space / GRID_UM)
        for distance, overlap, key in facing_pairs(edges, metal_pieces, reach):
            if overlap <= run:
                continue
            rank = (distance - space, distance)
            if worst is None or rank < worst[0]:
                worst = (rank, distance * GRID_UM, rule.space)
            if distance < space:
                violations.add(key)

    return {
        f"{layer}_wide_lines":      lines,
        f"{layer}_wide_space_um":   worst[1] if worst else NOTHING,
        f"{layer}_wide_rule_um":    worst[2] if worst else NOTHING,
        f"{layer}_wide_violations": len(violations),
    }


# ---------------------------------------------------------------------------
# Supply continuity
# ---------------------------------------------------------------------------

# A macro's pins carry their names on the pin layer (datatype 2), every
# other port on the text layer (datatype 25).
STACK = [
    # metal        drawing     text and pin
    ("Metal1",     (8, 0),     ((8, 25), (8, 2))),
    ("Metal2",     (10, 0),    ((10, 25), (10, 2))),
    ("Metal3",     (30, 0),    ((30, 25), (30, 2))),
    ("Metal4",     (50, 0),    ((50, 25), (50, 2))),
    ("Metal5",     (67, 0),    ((67, 25), (67, 2))),
    ("TopMetal1",  (126, 0),   ((126, 25), (126, 2))),
    ("TopMetal2",  (134, 0),   ((134, 25), (134, 2))),
]

VIAS = [
    # via          drawing     below        above
    ("Via1",       (19, 0),    "Metal1",    "Metal2"),
    ("Via2",       (29, 0),    "Metal2",    "Metal3"),
    ("Via3",       (49, 0),    "Metal3",    "Metal4"),
    ("Via4",       (66, 0),    "Metal4",    "Metal5"),
    ("TopVia1",    (125, 0),   "Metal5",    "TopMetal1"),
    ("TopVia2",    (133, 0),   "TopMetal1", "TopMetal2"),
]

BIN_UM = 1.0             # spatial bin of the overlap search


def boxes(polygons, name):
    """Polygons of one layer as rectangles (x0, y0, x1, y1) in grid units."""
    rows = []
    for polygon in polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        area = (x1 - x0) * (y1 - y0)
        if len(polygon.points) == 4 and abs(polygon.area() - area) <= 1e-9 * max(1.0, area):
            rows.append((x0, y0, x1, y1))
            continue
        levels = list(np.unique(polygon.points[:, 1])[1:-1])
        slabs = gdstk.slice(polygon, levels, "y", precision=GRID_UM) if levels else [[polygon]]
        for slab in slabs:
            for piece in slab:
                (x0, y0), (x1, y1) = piece.bounding_box()
                area = (x1 - x0) * (y1 - y0)
                if abs(piece.area() - area) > 1e-6 * max(1.0, area):
                    raise RulesError(f"{name} shape at {first_point(polygon)} is not Manhattan, "
                                     f"supply continuity is not measured")
                rows.append((x0, y0, x1, y1))
    table = np.rint(np.array(rows, dtype=float).reshape(-1, 4) / GRID_UM).astype(np.int64)
    return table[(table[:, 2] > table[:, 0]) & (table[:, 3] > table[:, 1])]


def bins(table, size):
    """Every (bin, rectangle) membership, sorted by bin."""
    low = table[:, :2] // size
    count = table[:, 2:] // size - low + 1
    total = count[:, 0] * count[:, 1]
    owner = np.repeat(np.arange(len(table)), total)
    local = np.arange(total.sum()) - np.repeat(np.cumsum(total) - total, total)
    column = low[owner, 0] + local % count[owner, 0]
    row = low[owner, 1] + local // count[owner, 0]
    key = (column << 32) + row
    order = np.argsort(key, kind="stable")
    return key[order], owner[order]


def box_pairs(first, second=None):
    """Rectangle pairs whose closed boxes meet, with the size of the overlap.

    Each pair is kept in exactly one bin, the one that holds the lower left
    corner of the overlap, so pairs that share several bins come once.
    """
    same = second is None
    if same:
        second = first
    empty = np.zeros(0, dtype=np.int64)
    if not len(first) or not len(second):
        return empty, empty, empty, empty
    size = round(BIN_UM / GRID_UM)
    first_keys, first_owner = bins(first, size)
    second_keys, second_owner = bins(second, size)
    start = np.searchsorted(second_keys, first_keys, "left")
    count = np.searchsorted(second_keys, first_keys, "right") - start
    local = np.arange(count.sum()) - np.repeat(np.cumsum(count) - count, count)
    i = np.repeat(first_owner, count)
    j = second_owner[np.repeat(start, count) + local]
    key = np.repeat(first_keys, count)

    x0 = np.maximum(first[i, 0], second[j, 0])
    y0 = np.maximum(first[i, 1], second[j, 1])
    width = np.minimum(first[i, 2], second[j, 2]) - x0
    height = np.minimum(first[i, 3], second[j, 3]) - y0
    keep = (width >= 0) & (height >= 0) & ((((x0 // size) << 32) + y0 // size) == key)
    if same:
        keep &= i < j
    return i[keep], j[keep], width[keep], height[keep]


def components(count, first, second):
    """Root of every node once the pairs are joined (hook and compress)."""
    parent = np.arange(count)
    while True:
        a, b = parent[first], parent[second]
        moved = a != b
        if not moved.any():
            return parent
        first, second = first[moved], second[moved]
        np.minimum.at(parent, np.maximum(a, b)[moved], np.minimum(a, b)[moved])
        while True:
            above = parent[parent]
            if np.array_equal(above, parent):
                break
            parent = above


def conductors(shapes):
    """Metal and via rectangles, their layer offsets and the root of each."""
    tables, offsets, total = {}, {}, 0
    for name, layer, _ in STACK:
        tables[name] = boxes(shapes.get(layer, []), name)
    for name, layer, _, _ in VIAS:
        tables[name] = boxes(shapes.get(layer, []), name)
    for name, table in tables.items():
        offsets[name] = total
        total += len(table)

    # one layer's rectangles join where they share an edge or overlap
    firsts, seconds = [], []
    for name, _, _ in STACK:
        i, j, width, height = box_pairs(tables[name])
        joined = (width > 0) | (height > 0)
        firsts.append(i[joined] + offsets[name])
        seconds.append(j[joined] + offsets[name])

    # a via cut joins the metals it overlaps with some area
    for name, _, below, above in VIAS:
        for metal in (below, above):
            i, j, width, height = box_pairs(tables[name], tables[metal])
            joined = (width > 0) & (height > 0)
            firsts.append(i[joined] + offsets[name])
            seconds.append(j[joined] + offsets[metal])

    first = np.concatenate(firsts) if firsts else np.zeros(0, dtype=np.int64)
    second = np.concatenate(seconds) if seconds else np.zeros(0, dtype=np.int64)
    return tables, offsets, components(total, first, second)


def parse_supplies(text):
    supplies = [name.strip() for name in text.split(",")]
    for name in supplies:
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise RulesError(f"--supplies {text}: '{name}' is no net name")
    if len({name.lower() for name in supplies}) != len(supplies):
        raise RulesError(f"--supplies {text}: a net is named twice")
    return supplies


def supply_labels(cell, supplies):
    """(supply, metal, x, y, in top cell) of every supply label on a metal's text."""
    names = {name.lower(): name for name in supplies}
    metals = {text: name for name, _, texts in STACK for text in texts}
    placed = [(label, True) for label in cell.get_labels(depth=0)]
    for reference in cell.references:
        placed += [(label, False) for label in reference.get_labels()]
    found = []
    for label, top in placed:
        metal = metals.get((label.layer, label.texttype))
        supply = names.get(label.text.strip().lower())
        if metal and supply:
            x, y = label.origin
            found.append((supply, metal, x, y, top))
    return found


def continuity(shapes, cell, path, supplies):
    labels = supply_labels(cell, supplies)
    for supply in supplies:
        if not any(found[0] == supply for found in labels):
            raise RulesError(f"{path}: cell {cell.name} has no {supply} label on any metal")
        if not any(found[0] == supply and found[4] for found in labels):
            raise RulesError(f"{path}: cell {cell.name} has {supply} labels in sub-cells only, "
                             f"no pin label in the cell itself")

    tables, offsets, roots = conductors(shapes)

    # every labelled piece and the pieces that hold a pin
    nets, pins = defaultdict(set), defaultdict(set)
    for supply, metal, x, y, top in labels:
        px, py = round(x / GRID_UM), round(y / GRID_UM)
        table = tables[metal]
        under = np.nonzero((table[:, 0] <= px) & (px <= table[:, 2]) &
                           (table[:, 1] <= py) & (py <= table[:, 3]))[0]
        if not len(under):
            raise RulesError(f"{path}: {supply} label at ({x:.3f}, {y:.3f}) lies on no {metal}")
        for root in set(roots[under + offsets[metal]].tolist()):
            nets[root].add(supply)
            if top:
                pins[supply].add(root)

    figures = {}
    apart = 0
    for supply in supplies:
        pieces = {root for root, held in nets.items() if supply in held}
        figures[f"{supply}_pieces"] = len(pieces)
        figures[f"{supply}_apart"] = len(pieces - pins[supply])
        apart += figures[f"{supply}_apart"]
    figures["supply_apart"] = apart
    figures["supply_shorts"] = sum(len(held) > 1 for held in nets.values())
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def measure(path, cell_name=None, netlist=None, supplies=None):
    library = read_library(path)
    cell = pick_cell(library, path, cell_name)
    if netlist is not None:
        check_netlist(netlist, cell.name)
    shapes = layer_shapes(cell)
    for key in REQUIRED:
        if not shapes.get(key):
            raise RulesError(f"{path}: cell {cell.name} has no {LAYER_NAMES[key]} "
                             f"({key[0]}/{key[1]}) shapes")
    joined = continuity(shapes, cell, path, supplies) if supplies else {}

    figures = latchup(shapes)
    total = 0
    for layer, key in METALS.items():
        exclude = shapes[IND] if layer == "topmetal2" else []
        part = wide_spacing(layer, shapes[key], exclude)
        total += part[f"{layer}_wide_violations"]
        figures.update(part)
    figures["wide_violations"] = total
    figures.update(joined)
    return figures


FIGURES = """\
figures, one "name = number" a line:
  lub_areas               N+ active areas outside n-well, merged
  lub_max_um              largest distance from any point of an N+ area to
                          its nearest substrate tie (-1 without N+ areas,
                          1e9 where there is no tie at all)
  lub_violations          N+ areas with a point beyond 20 um of a tie (LU.b)
  LAYER_wide_lines        lines of LAYER wider than its first rule's width
  LAYER_wide_space_um     spacing of the wide-line pair with the least margin
                          to its rule, over a run beyond the rule's
  LAYER_wide_rule_um      spacing that the pair's rule asks for (both -1
                          where no wide line faces metal over such a run
                          within four rule spacings)
  LAYER_wide_violations   facing edge pairs closer than their rule
  wide_violations         sum over the layers
LAYER is metal1 (M1.e, M1.f), metal2 to metal5 (Mn.e, Mn.f) or topmetal2
(TM2.bR).

with --supplies, for each supply S and then in total:
  S_pieces                pieces of metal, joined through vias alone, that
                          carry an S label anywhere in the hierarchy
  S_apart                 those not joined to a piece with an S label in the
                          measured cell itself (its pin)
  supply_apart            sum of S_apart
  supply_shorts           pieces with labels of two supplies

A file, cell or layer that can't be read exits 2 with one line on stderr, and
so do a netlist without the cell, a non-Manhattan N+ area or metal layer, a
supply with no pin label and a supply label on no metal."""


def build_parser():
    parser = argparse.ArgumentParser(
        prog="rules.py",
        description="LU.b substrate-tie distance, wide-metal spacing and supply continuity "
                    "of a GDS cell.",
        epilog=FIGURES,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to measure, flattened (default: the top cell)")
    parser.add_argument("--netlist", help="SPICE netlist that must hold the cell as a subcircuit")
    parser.add_argument("--supplies", metavar="NET,NET",
                        help="supply nets whose metal must reach their pins (for example vdd,vss)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        supplies = parse_supplies(args.supplies) if args.supplies is not None else None
        figures = measure(args.gds, args.cell, args.netlist, supplies)
    except RulesError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
