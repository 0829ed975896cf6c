import math
import sys
from decimal import Decimal
from fractions import Fraction

import klayout.db as db

from gds_file import command_line_cell, exits_of, layer_region, microns, point

IND = (27, 0)

# rule, layer name, layer, space, width, run (all in um, as the kit states them)
RULES = (
    ("M1.e", "Metal1", (8, 0), "0.22", "0.3", "1"),
    ("M1.f", "Metal1", (8, 0), "0.6", "10", "10"),
    ("M2.e", "Metal2", (10, 0), "0.24", "0.39", "1"),
    ("M2.f", "Metal2", (10, 0), "0.6", "10", "10"),
    ("M3.e", "Metal3", (30, 0), "0.24", "0.39", "1"),
    ("M3.f", "Metal3", (30, 0), "0.6", "10", "10"),
    ("M4.e", "Metal4", (50, 0), "0.24", "0.39", "1"),
    ("M4.f", "Metal4", (50, 0), "0.6", "10", "10"),
    ("M5.e", "Metal5", (67, 0), "0.24", "0.39", "1"),
    ("M5.f", "Metal5", (67, 0), "0.6", "10", "10"),
    ("TM2.bR", "TopMetal2", (134, 0), "5", "5", "50"),
)


stop = exits_of("wide_metal")


def on_grid(text, what):
    value = Decimal(text) / Decimal(repr(dbu))
    if value != value.to_integral_value():
        stop(f"{cell.name}: {what} {text} um is off the database grid of {dbu} um")
    return int(value)


# A figure in dbu, exact where it is whole, else to a tenth of a dbu.
def tidy(value):
    value = Fraction(value).limit_denominator(1000)
    if value.denominator in (1, 2, 4):
        return float(value)
    return round(float(value), 1)


# GEOMETRY OF ONE EDGE PAIR
# The part of an edge that the other edge projects onto, as two points.
def section(edge, other):
    dx, dy = edge.dx(), edge.dy()
    square = dx * dx + dy * dy
    ends = [Fraction((end.x - edge.p1.x) * dx + (end.y - edge.p1.y) * dy, square) for end in (other.p1, other.p2)]
    low = max(Fraction(0), min(ends))
    high = max(low, min(Fraction(1), max(ends)))
    points = [(edge.p1.x + t * dx, edge.p1.y + t * dy) for t in (low, high)]
    return points, float(high - low) * math.sqrt(square)


# Space, centre of the facing parts and their run, in dbu.
def facing(pair):
    first, run_first = section(pair.first, pair.second)
    second, run_second = section(pair.second, pair.first)
    corners = first + second
    x = sum(corner[0] for corner in corners) / 4
    y = sum(corner[1] for corner in corners) / 4
    space = pair.to_dtype(1.0).distance()
    return tidy(space), tidy(x), tidy(y), tidy(max(run_first, run_second))


# The closest pair, the lowest and then leftmost among equals.
def smallest(pairs):
    pairs = list(pairs.each())
    spaces = [pair.to_dtype(1.0).distance() for pair in pairs]
    least = min(spaces)
    found = [facing(pair) for pair, space in zip(pairs, spaces) if space - least < 1e-6]
    return min(found, key=lambda item: (item[0], item[2], item[1]))


# JUDGE ONE RULE
# The wide part is what survives an undersize by half the width, grown
# back: a line exactly W wide shrinks to nothing. KLayout's min_projection
# keeps a run equal to it, so ask for one dbu more to make "above R" strict.
def judge(name, metal, wide_source, space, half, run, width_text, run_text, rule_text, outside=""):
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return False, f"no {name} line wider than {width_text} um{outside}, {rule_text}: pass"

    # Shielding stays off. With it, a metal edge lying on a wide edge hides
    # that wide edge, so the kit deck misses two wide lines facing each other
    # and a notch beside the wide part of a polygon.
    def check(distance):
        return metal.separation_check(wide, distance, False, db.Region.Euclidian, None, run + 1, None, False)

    near = check(2 * space)
    if near.is_empty():
        return False, (f"no space under {microns(2 * space, dbu)} um beside a line wider than {width_text} um "
                       f"over a run above {run_text} um, {rule_text}: pass")

    # Judge with KLayout's own integer check at the rule rather than by the
    # distances of the wider search: KLayout rounds the ends of the edges it
    # cuts to the grid, which can move a slanted edge by under a dbu.
    under = check(space)
    failed = not under.is_empty()
    distance, x, y, length = smallest(under if failed else near)
    return failed, (f"smallest space {microns(distance, dbu)} um at {point(x, y, dbu)}, "
                    f"run {microns(length, dbu)} um, {rule_text}: {'FAIL' if failed else 'pass'}")


# READ LAYOUT
layout, cell = command_line_cell("wide_metal.py", stop)
dbu = layout.dbu

# RULES IN DBU
rules = []
for rule, name, layer, space_text, width_text, run_text in RULES:
    space = on_grid(space_text, f"{rule} space")
    half = on_grid(str(Decimal(width_text) / 2), f"{rule} half width")
    run = on_grid(run_text, f"{rule} run")
    rules.append((rule, name, layer, space, half, run, width_text, run_text, f"rule {space_text} um"))

# CHECK EACH RULE
regions = {}
failures = 0
for rule, name, layer, space, half, run, width_text, run_text, rule_text in rules:
    if layer not in regions:
        regions[layer] = layer_region(layout, cell, layer).merged()
    metal = regions[layer]
    if metal.is_empty():
        failed, text = False, f"no {name} ({layer[0]}/{layer[1]}) in the cell, {rule_text}: pass"
    else:
        wide_source, outside = metal, ""
        if rule == "TM2.bR":
            # The kit deck leaves the inductor area out of the wide TopMetal2.
            wide_source, outside = metal - layer_region(layout, cell, IND), f" outside IND ({IND[0]}/{IND[1]})"
        failed, text = judge(name, metal, wide_source, space, half, run, width_text, run_text, rule_text, outside)
    failures += failed
    print(f"wide_metal: {cell.name}: {rule}: {text}")

verdict = "FAIL" if failures else "pass"
print(f"wide_metal: {cell.name}: {failures} of {len(rules)} rules under their space: {verdict}")
sys.exit(1 if failures else 0)
