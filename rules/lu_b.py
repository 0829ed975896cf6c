import os
import sys

# OpenBLAS starts a thread per core when numpy is imported. The check needs
# none of them, and parallel make runs would crowd the cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db
import numpy as np

from gds_file import command_line_cell, exits_of, layer_region, microns, point

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

LIMIT = 20.0  # um, LU.b
TOLERANCE = 0.01  # dbu, how far the search may leave the largest distance below the truth
MOST_BOXES = 4_000_000  # boxes the search may judge in one cell before it gives up


stop = exits_of("lu_b")


# Rectangles that tile a region, as rows of left, bottom, right, top in dbu.
def rectangles(region, what):
    boxes = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                corner = next(iter(part.each_point()))
                stop(f"{cell_name}: {what} has an edge off 0 and 90 degrees near "
                     f"{point(corner.x, corner.y, dbu)}, which this check does not measure")
            box = part.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return np.array(boxes, dtype=float).reshape(-1, 4)


# Distance from each point (..., 2) to each tie box (m, 4): shape (..., m).
def distances(points, ties):
    x = points[..., 0, None]
    y = points[..., 1, None]
    dx = np.maximum(np.maximum(ties[:, 0] - x, x - ties[:, 2]), 0.0)
    dy = np.maximum(np.maximum(ties[:, 1] - y, y - ties[:, 3]), 0.0)
    return np.hypot(dx, dy)


def corners_and_centre(boxes):
    left, bottom, right, top = boxes.T
    middle_x = (left + right) / 2
    middle_y = (bottom + top) / 2
    xs = np.stack([left, right, right, left, middle_x], axis=1)
    ys = np.stack([bottom, bottom, top, top, middle_y], axis=1)
    return np.stack([xs, ys], axis=2)


# Every tie distance is convex, so over a box it peaks at a corner, and the
# least of those peaks bounds the distance to the nearest tie from above.
# The corners and the centre give points that reach a known distance.
def judge_boxes(boxes, ties):
    points = corners_and_centre(boxes)
    reach = distances(points, ties)
    upper = reach[:, :4, :].max(axis=1).min(axis=1)
    nearest = reach.min(axis=2)
    best = nearest.argmax(axis=1)
    rows = np.arange(len(boxes))
    return upper, nearest[rows, best], points[rows, best]


def split(boxes):
    left, bottom, right, top = boxes.T
    middle_x = (left + right) / 2
    middle_y = (bottom + top) / 2
    halves_x = (np.stack([left, bottom, middle_x, top], axis=1), np.stack([middle_x, bottom, right, top], axis=1))
    halves_y = (np.stack([left, bottom, right, middle_y], axis=1), np.stack([left, middle_y, right, top], axis=1))
    return halves_x, halves_y


def box_gaps(box, ties):
    dx = np.maximum(np.maximum(ties[:, 0] - box[2], box[0] - ties[:, 2]), 0.0)
    dy = np.maximum(np.maximum(ties[:, 1] - box[3], box[1] - ties[:, 3]), 0.0)
    return np.hypot(dx, dy)


# Largest distance from any point of the N+ boxes to the nearest tie box, by
# branch and bound, with the point that reaches it.
def farthest(diffusion, ties, limit):
    found = -1.0
    where = None
    judged = 0

    def bar():
        if found > limit:
            return found + TOLERANCE
        return min(found + TOLERANCE, limit)

    roots = []
    for box in diffusion:
        upper, reach, spot = judge_boxes(box[None, :], ties)
        judged += 1
        if reach[0] > found:
            found, where = reach[0], spot[0]
        near = ties[box_gaps(box, ties) <= upper[0]]
        roots.append((upper[0], box, near))
    roots.sort(key=lambda root: -root[0])

    for upper, box, near in roots:
        if upper <= bar():
            continue
        boxes = box[None, :]
        while len(boxes):
            halves_x, halves_y = split(boxes)
            children = []
            peaks = []
            for pair in (halves_x, halves_y):
                results = [judge_boxes(half, near) for half in pair]
                judged += 2 * len(boxes)
                for _, reach, spot in results:
                    best = reach.argmax()
                    if reach[best] > found:
                        found, where = reach[best], spot[best]
                children.append(pair)
                peaks.append((results[0][0], results[1][0]))
            if judged > MOST_BOXES:
                return None, None, judged

            # Split each box the way that leaves less of its halves' bounds
            # above the bar, the longer way on a draw. Halving the longer
            # side alone fails along a ridge between two parallel ties, where
            # only halving across the ridge lowers the bound.
            level = bar()
            excess = [np.maximum(first - level, 0) + np.maximum(second - level, 0) for first, second in peaks]
            wider = boxes[:, 2] - boxes[:, 0] >= boxes[:, 3] - boxes[:, 1]
            halve_x = (excess[0] < excess[1]) | ((excess[0] == excess[1]) & wider)
            kept = []
            for way, pair, bounds in ((halve_x, children[0], peaks[0]), (~halve_x, children[1], peaks[1])):
                for half, half_upper in zip(pair, bounds):
                    kept.append(half[way & (half_upper > bar())])
            boxes = np.concatenate(kept)
    return found, where, judged


def nearest_point(spot, ties):
    index = distances(spot[None, :], ties)[0].argmin()
    left, bottom, right, top = ties[index]
    return np.array([min(max(spot[0], left), right), min(max(spot[1], bottom), top)])


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def spot_text(spot):
    return f"({spot[0] * dbu:.3f}, {spot[1] * dbu:.3f}) um"


def figure(value, failed):
    text = f"{value * dbu:.3f}"
    if (float(text) > LIMIT) != failed:
        text = f"{value * dbu:.6f}"
    return text


# READ LAYOUT
layout, cell = command_line_cell("lu_b.py", stop)
dbu = layout.dbu
cell_name = cell.name

# DERIVE N+ AND TIES
# Metal1 is read only when there is N+ to measure: merging it takes
# seconds in a pad cell.
activ = layer_region(layout, cell, ACTIV).merged()
psd = layer_region(layout, cell, PSD).merged()
nwell = layer_region(layout, cell, NWELL).merged()
nplus = activ - psd - nwell
if nplus.is_empty():
    print(f"lu_b: {cell_name}: no N+ Activ outside NWell, LU.b has nothing to measure: pass")
    sys.exit(0)

pplus = (activ & psd) - nwell
contacts = layer_region(layout, cell, CONT).merged()
metal1 = layer_region(layout, cell, METAL1).merged()
landed = contacts.inside(pplus).inside(metal1)
ties = pplus.interacting(landed)
if ties.is_empty():
    untied = pplus.count()
    why = f"{count(untied, 'p+ Activ piece')} outside NWell, none with a contact under Metal1" if untied \
        else "no p+ Activ outside NWell"
    print(f"lu_b: {cell_name}: FAIL: {count(nplus.count(), 'N+ Activ piece')} outside NWell "
          f"and no substrate tie ({why})")
    sys.exit(1)

# MEASURE
diffusion = rectangles(nplus, "N+ Activ")
tie_boxes = rectangles(ties, "a substrate tie")
limit = round(LIMIT / dbu)
distance, spot, judged = farthest(diffusion, tie_boxes, limit)
if distance is None:
    stop(f"{cell_name}: the search judged {judged} boxes without closing within {TOLERANCE} dbu: undecided")

failed = distance > limit
tie_spot = nearest_point(spot, tie_boxes)
verdict = "FAIL" if failed else "pass"
print(f"lu_b: {cell_name}: {count(nplus.count(), 'N+ Activ piece')} outside NWell, "
      f"{count(ties.count(), 'substrate tie')}")
print(f"lu_b: {cell_name}: LU.b: largest distance from N+ Activ to a substrate tie {figure(distance, failed)} um "
      f"at {spot_text(spot)}, nearest tie at {spot_text(tie_spot)}, "
      f"limit {microns(round(limit), dbu)} um: {verdict}")
sys.exit(1 if failed else 0)
