import math
import sys

import klayout.db as db

from gds_file import microns, read_gds

MIM_LAYER = (36, 0)


def stop(message):
    print(f"mim_uniformity: {message}")
    sys.exit(2)


def size_argument(name, text):
    try:
        value = float(text)
    except ValueError:
        stop(f"{name} must be a number in um, not '{text}'")
    if not math.isfinite(value) or value <= 0:
        stop(f"{name} must be a positive number in um, not '{text}'")
    return value


# ARGUMENTS
if len(sys.argv) != 5:
    stop("usage: mim_uniformity.py FILE.gds CELL W L (W along x, L along y, in um)")
path, cell_name = sys.argv[1], sys.argv[2]
unit_width = size_argument("W", sys.argv[3])
unit_length = size_argument("L", sys.argv[4])

# READ LAYOUT
layout, problem = read_gds(path)
if problem:
    stop(problem)
dbu = layout.dbu

cell = layout.cell(cell_name)
if cell is None:
    stop(f"no cell {cell_name} in {path}")

# A unit size off the database grid could never match a drawn shape.
width = round(unit_width / dbu)
length = round(unit_length / dbu)
if abs(width * dbu - unit_width) > dbu / 1000 or abs(length * dbu - unit_length) > dbu / 1000:
    stop(f"unit {unit_width} x {unit_length} um is not on the database grid of {dbu} um")
unit = f"{microns(width, dbu)} x {microns(length, dbu)} um"

# COLLECT MIM SHAPES
layer = layout.find_layer(*MIM_LAYER)
shapes = []
if layer is not None:
    shapes = list(db.Region(cell.begin_shapes_rec(layer)).merged().each())
if not shapes:
    stop(f"{cell_name}: no MIM shape ({MIM_LAYER[0]}/{MIM_LAYER[1]}) in the flattened cell")

# COMPARE WITH THE UNIT
# Sort key: non-rectangles first, then the largest deviation, then the
# lowest y and the lowest x of the centre (kept as twice the centre).
results = []
for shape in shapes:
    box = shape.bbox()
    deviation = max(abs(box.width() - width), abs(box.height() - length))
    rectangle = shape.is_box()
    off = not rectangle or deviation > 0
    key = (rectangle, -deviation, box.bottom + box.top, box.left + box.right)
    results.append((key, off, box))

off_count = sum(1 for _, off, _ in results if off)
if off_count == 0:
    print(f"mim_uniformity: {cell_name}: {len(shapes)} MIM shapes, all {unit}")
    sys.exit(0)

# REPORT WORST SHAPE
(rectangle, deviation, y2, x2), _, box = min(results)
position = f"({microns(x2 / 2, dbu)}, {microns(y2 / 2, dbu)}) um"
size = f"{microns(box.width(), dbu)} x {microns(box.height(), dbu)} um"
if rectangle:
    found = f"is {size} and differs from the unit {unit} by {microns(-deviation, dbu)} um"
else:
    found = f"is not a rectangle (bounding box {size}) and differs from the unit {unit}"
print(f"mim_uniformity: {cell_name}: FAIL: MIM shape at {position} {found} "
      f"({off_count} of {len(shapes)} shapes off)")
sys.exit(1)
