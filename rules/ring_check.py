import math
import os
import sys
import tkinter

import klayout.db as db

from gds_file import exits_of, layer_region, microns, point, read_gds

NAME_PROPERTY = 61  # Magic writes each instance name as GDS property 61

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)

# ring kind that each model needs, and the diffusion it is drawn in
RING_OF_MODEL = {"sg13_hv_nmos": "substrate", "sg13_hv_pmos": "n-well"}
DIFFUSION = {"substrate": "p+", "n-well": "n+"}
WITH_ARTICLE = {"substrate": "a substrate ring", "n-well": "an n-well ring"}
WHERE = {"substrate": "p+ outside NWell", "n-well": "n+ in NWell"}
DEVICE_KEYS = ("name", "model", "pins", "w", "l", "tags")

tcl = tkinter.Tcl()


stop = exits_of("ring_check")


def tcl_list(text, what):
    try:
        return tcl.splitlist(text)
    except tkinter.TclError as error:
        stop(f"{what} is garbled: {error}")


def tcl_dict(text, what):
    items = tcl_list(text, what)
    if len(items) % 2:
        stop(f"{what} is garbled: {len(items)} elements do not make a dict")
    return dict(zip(items[0::2], items[1::2]))


def read_text(path, what):
    if not os.path.isfile(path):
        stop(f"no {what} {path}")
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read()
    except (OSError, UnicodeDecodeError) as error:
        stop(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")


def extent_box(text, what, dbu):
    values = tcl_list(text, what)
    if len(values) != 4:
        stop(f"{what} is garbled: {len(values)} values, not x1 y1 x2 y2")
    corners = []
    for value in values:
        try:
            number = float(value)
        except ValueError:
            stop(f"{what} is garbled: '{value}' is not a number")
        grid = round(number / dbu) if math.isfinite(number) else None
        if grid is None or abs(grid * dbu - number) > dbu / 1000:
            stop(f"{what} is garbled: {value} is not on the database grid of {dbu} um")
        corners.append(grid)
    x1, y1, x2, y2 = corners
    if x1 >= x2 or y1 >= y2:
        stop(f"{what} is garbled: {{{text}}} is an empty box")
    return db.Box(x1, y1, x2, y2)


def read_manifest(variant, dbu):
    path = os.path.join(tiles, f"{variant}.manifest")
    manifest = tcl_dict(read_text(path, f"manifest for {variant} at"), f"manifest {path}")
    for key in ("cell", "devices"):
        if key not in manifest:
            stop(f"manifest {path} has no key {key}")
    if manifest["cell"] != variant:
        stop(f"manifest {path} describes cell {manifest['cell']}, not {variant}")

    sensitive = []
    for index, entry in enumerate(tcl_list(manifest["devices"], f"devices of {path}"), 1):
        what = f"device {index} of {path}"
        device = tcl_dict(entry, what)
        for key in DEVICE_KEYS:
            if key not in device:
                stop(f"{what} has no key {key}")
        if "sensitive" not in tcl_list(device["tags"], f"tags of {what}"):
            continue
        if "extent" not in device:
            stop(f"sensitive device {device['name']} of {path} has no extent, so its ring cannot be judged")
        box = extent_box(device["extent"], f"extent of device {device['name']} in {path}", dbu)
        sensitive.append((device["name"], device["model"], box))
    return sensitive


def placements(variant):
    cell = layout.cell(variant)
    if cell is None:
        return []
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.targets = [cell.cell_index()]
    found = []
    while not iterator.at_end():
        if iterator.inst_cell().cell_index() == cell.cell_index():
            trans = iterator.trans() * iterator.inst_trans()
            name = iterator.current_inst_element().inst().property(NAME_PROPERTY)
            found.append((trans, None if name is None else str(name)))
        iterator.next()
    found.sort(key=lambda item: (item[0].disp.y, item[0].disp.x, str(item[0])))
    return found


class Ring:
    def __init__(self, polygon, hole):
        self.polygon = polygon
        self.hole = db.Region(hole)
        self.area = hole.area()

    def holds(self, box):
        return box.inside(self.hole.bbox()) and (db.Region(box) - self.hole).is_empty()

    def reach(self, box):
        # Grow the hole until it covers the box. Any point of the box is
        # within its larger side of the part already inside.
        target = db.Region(box)
        low, high = 0, max(box.width(), box.height())
        while low < high:
            middle = (low + high) // 2
            if (target - self.hole.sized(middle)).is_empty():
                high = middle
            else:
                low = middle + 1
        return low

    def contacts(self):
        return contacts & db.Region(self.polygon)

    def nets(self):
        metal = metal1.overlapping(self.contacts())
        return sorted({text.string for text in labels.interacting(metal).each()})


# A ring whose sides meet only at a corner is not closed, so pieces that
# touch at a corner are kept apart unless asked otherwise.
def pieces(region, apart=True):
    region = region.dup()
    region.min_coherence = apart
    return list(region.each_merged())


def closed_rings(region, apart=True):
    rings = []
    for polygon in pieces(region, apart):
        for index in range(polygon.holes()):
            rings.append(Ring(polygon, db.Polygon(list(polygon.each_point_hole(index)))))
    return rings


def find_gap(region, box):
    # Close the diffusion with squares narrower than the device, so a closing
    # can bridge a gap but never fill the hole the device sits in.
    limit = (min(box.width(), box.height()) - 1) // 2

    def closed_around(size):
        for ring in closed_rings(region.sized(size).sized(-size)):
            if ring.holds(box):
                return ring
        return None

    if limit < 1 or closed_around(limit) is None:
        return None
    low, high = 1, limit
    while low < high:
        middle = (low + high) // 2
        if closed_around(middle) is None:
            low = middle + 1
        else:
            high = middle
    fills = list((db.Region(closed_around(low).polygon) - region).each_merged())
    if not fills:
        return None
    return max(fills, key=lambda fill: min(fill.bbox().width(), fill.bbox().height())).bbox()


# JUDGE ONE DEVICE
def judge(box, kind):
    diffusion = DIFFUSION[kind]
    around = sorted((ring for ring in rings[kind] if ring.holds(box)), key=lambda ring: ring.area)
    for ring in around:
        nets = ring.nets()
        if nets:
            return True, f"lies in {WITH_ARTICLE[kind]} on {' and '.join(nets)}"
    if around:
        if around[0].contacts().is_empty():
            return False, f"lacks a tied {kind} ring: the closed {diffusion} ring around it has no contacts"
        return False, (f"lacks a tied {kind} ring: the Metal1 on the contacts of "
                       f"the {diffusion} ring around it carries no label")

    lacks = f"lacks a closed {kind} ring"
    overlapped = [ring for ring in rings[kind] if not (ring.hole & db.Region(box)).is_empty()]
    if overlapped:
        distance = min(ring.reach(box) for ring in overlapped)
        return False, (f"{lacks}: it reaches {microns(distance, dbu)} um out of the hole of "
                       f"the {diffusion} ring around it")

    if any(ring.holds(box) for ring in closed_rings(regions[kind], apart=False)):
        return False, f"{lacks}: the sides of the {diffusion} ring around it meet only at corners"
    gap = find_gap(regions[kind], box)
    if gap is not None:
        width = min(gap.width(), gap.height())
        where = point((gap.left + gap.right) / 2, (gap.bottom + gap.top) / 2, dbu)
        return False, (f"{lacks}: the {diffusion} ring around it is open, "
                       f"with a gap of {microns(width, dbu)} um at {where}")
    if any(box.inside(polygon.bbox()) for polygon in pieces(regions[kind])):
        return False, f"{lacks}: the {diffusion} around it is open and has no hole to hold it"

    for other in rings:
        if other != kind and any(ring.holds(box) for ring in rings[other]):
            return False, f"{lacks}: only {WITH_ARTICLE[other]} ({WHERE[other]}) encloses it"
    return False, f"{lacks}: no {diffusion} ring encloses it"


# ARGUMENTS
if len(sys.argv) != 4:
    stop("usage: ring_check.py NAME.gds NAME.variants TILES (the folder of the variant manifests)")
path, variants_path, tiles = sys.argv[1:]
cell_name = os.path.splitext(os.path.basename(path))[0]

# READ LAYOUT
layout, problem = read_gds(path)
if problem:
    stop(problem)
dbu = layout.dbu

top = layout.cell(cell_name)
if top is None:
    stop(f"no cell {cell_name} in {path}")

# READ VARIANTS
instances = {}
for number, line in enumerate(read_text(variants_path, "variants file").splitlines(), 1):
    if not line.strip():
        continue
    fields = tcl_list(line, f"line {number} of {variants_path}")
    if len(fields) != 2:
        stop(f"line {number} of {variants_path} is garbled: expected INSTANCE VARIANT, got '{line.strip()}'")
    instances.setdefault(fields[1], []).append(fields[0])
if not instances:
    stop(f"{variants_path} lists no variant")
if not os.path.isdir(tiles):
    stop(f"no folder {tiles}")

# PLACE SENSITIVE DEVICES
checks = []
for variant, names in instances.items():
    devices = read_manifest(variant, dbu)
    found = placements(variant)
    named = {name for _, name in found if name is not None}
    for name in names:
        if not found or (named and name not in named):
            stop(f"{cell_name}: variant {variant} of instance {name} is not placed under {cell_name} in {path}")
    for device, model, box in devices:
        for count, (trans, name) in enumerate(found, 1):
            label = f"{name or '/'.join(names)}.{device} ({model}"
            if len(found) > 1:
                label += f", placement {count} of {len(found)} at {point(trans.disp.x, trans.disp.y, dbu)}"
            checks.append((f"{label})", model, trans * box))

if not checks:
    print(f"ring_check: {cell_name}: 0 sensitive devices, none needs a ring")
    sys.exit(0)

# COLLECT RINGS
activ = layer_region(layout, top, ACTIV)
psd = layer_region(layout, top, PSD)
nwell = layer_region(layout, top, NWELL)
contacts = layer_region(layout, top, CONT)
metal1 = layer_region(layout, top, METAL1).merged()
index = layout.find_layer(*METAL1_LABEL)
labels = db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))
regions = {
    "substrate": (activ & psd) - nwell,
    "n-well": (activ & nwell) - psd,
}
rings = {kind: closed_rings(region) for kind, region in regions.items()}

# CHECK EACH PLACEMENT
failures = 0
for label, model, box in checks:
    kind = RING_OF_MODEL.get(model)
    if kind is None:
        passed, verdict = False, f"has no ring kind for model {model}"
    else:
        passed, verdict = judge(box, kind)
    failures += not passed
    print(f"ring_check: {cell_name}: {label} {verdict}")

if failures:
    print(f"ring_check: {cell_name}: FAIL: {failures} of {len(checks)} sensitive devices lack their ring")
    sys.exit(1)
if len(checks) == 1:
    print(f"ring_check: {cell_name}: 1 sensitive device, in its ring")
else:
    print(f"ring_check: {cell_name}: {len(checks)} sensitive devices, all in their rings")
