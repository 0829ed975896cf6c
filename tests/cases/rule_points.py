import os
import re
import subprocess
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
TOP = "point"
ACTIV, CONT, METAL1, METAL2, PSD, TOPMETAL2 = (1, 0), (6, 0), (8, 0), (10, 0), (14, 0), (134, 0)
UM = 1000  # dbu of 1 nm


def box(left, bottom, right, top):
    return db.Box(*(round(value * UM) for value in (left, bottom, right, top)))


# LAYOUTS, in um
def tie(cell, layers, left, bottom, right, top):
    shape = box(left, bottom, right, top)
    for layer in (ACTIV, PSD, METAL1):
        cell.shapes(layers[layer]).insert(shape)
    centre = shape.center()
    cell.shapes(layers[CONT]).insert(db.Box(centre.x - 80, centre.y - 80, centre.x + 80, centre.y + 80))


def nplus(cell, layers, *corners):
    cell.shapes(layers[ACTIV]).insert(box(*corners))


def metal(layer):
    def draw(cell, layers, *corners):
        cell.shapes(layers[layer]).insert(box(*corners))
    return draw


metal2 = metal(METAL2)
topmetal2 = metal(TOPMETAL2)

# name, rule, hand figure (um), shapes
POINTS = [
    ("lu_b_straight_at", "LU.b", "20.000", [(tie, -1, 0, 0, 10), (nplus, 19.5, 2, 20, 8)]),
    ("lu_b_straight_step", "LU.b", "20.005", [(tie, -1, 0, 0, 10), (nplus, 19.505, 2, 20.005, 8)]),
    ("lu_b_straight_beyond", "LU.b", "20.505", [(tie, -1, 0, 0, 10), (nplus, 20.005, 2, 20.505, 8)]),
    ("lu_b_diagonal_at", "LU.b", "20.000", [(tie, -1, 0, 0, 1), (nplus, 11.5, 16.5, 12, 17)]),
    ("lu_b_diagonal_step", "LU.b", "20.004", [(tie, -1, 0, 0, 1), (nplus, 11.5, 16.505, 12, 17.005)]),
    ("lu_b_bar_at", "LU.b", "20.000", [(tie, -1, 0, 0, 1), (tie, 40, 0, 41, 1), (nplus, 0, 0, 40, 1)]),
    ("lu_b_bar_step", "LU.b", "20.005", [(tie, -1, 0, 0, 1), (tie, 40.01, 0, 41.01, 1), (nplus, 0, 0, 40.01, 1)]),
    ("m2e_narrow_at", "M2.e", "0.240", [(metal2, 0, 0, 0.4, 5), (metal2, 0.64, 0, 0.84, 5)]),
    ("m2e_narrow_step", "M2.e", "0.235", [(metal2, 0, 0, 0.4, 5), (metal2, 0.635, 0, 0.835, 5)]),
    ("m2e_two_wide_at", "M2.e", "0.240", [(metal2, 0, 0, 0.4, 5), (metal2, 0.64, 0, 1.04, 5)]),
    ("m2e_two_wide_step", "M2.e", "0.235", [(metal2, 0, 0, 0.4, 5), (metal2, 0.635, 0, 1.035, 5)]),
    ("tm2br_narrow_at", "TM2.bR", "5.000", [(topmetal2, 0, 0, 6, 60), (topmetal2, 11, 0, 13, 60)]),
    ("tm2br_narrow_step", "TM2.bR", "4.995", [(topmetal2, 0, 0, 6, 60), (topmetal2, 10.995, 0, 12.995, 60)]),
]


def draw(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    layers = {layer: layout.layer(*layer) for layer in (ACTIV, CONT, METAL1, METAL2, PSD, TOPMETAL2)}
    cell = layout.create_cell(TOP)
    for painter, *corners in shapes:
        painter(cell, layers, *corners)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# OUR SCRIPTS
def ours(rule, path):
    script = "lu_b.py" if rule == "LU.b" else "wide_metal.py"
    result = subprocess.run([os.environ["PYTHON_EXE"], str(ROOT / "rules" / script), str(path)],
                            capture_output=True, text=True)
    line = next((line for line in result.stdout.splitlines() if f": {rule}: " in line), "")
    figure = re.search(r"(?:tie|space) ([0-9.]+) um", line)
    verdict = {0: "pass", 1: "fail"}.get(result.returncode, f"exit {result.returncode}")
    return (figure.group(1) if figure else "none"), verdict


# KIT DECK
# The deck as signoff runs it, flat, recommended rules on, FEOL alone for
# LU.b and BEOL alone for the metal rules.
def deck(rule, path):
    report = path.with_suffix(".lyrdb")
    half = ["-rd", "no_beol=true"] if rule == "LU.b" else ["-rd", "no_feol=true"]
    command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={path}", "-rd", f"report={report}",
               "-rd", f"topcell={TOP}", "-rd", "run_mode=flat", "-rd", "threads=1", "-rd", "no_recommended=false",
               "-rd", f"log={path.with_suffix('.log')}", *half]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not report.is_file():
        return f"deck exit {result.returncode}"
    items = tree.parse(report).getroot().find("items")
    hits = 0 if items is None else sum(1 for item in items if item.findtext("category").strip("'") == rule)
    return "fail" if hits else "pass"


folder = ROOT / "build" / "rule_points"
folder.mkdir(parents=True, exist_ok=True)
print("| layout | rule | by hand (um) | ours (um) | ours | kit deck |")
print("|---|---|---|---|---|---|")
for name, rule, hand, shapes in POINTS:
    path = draw(name, shapes, folder)
    figure, verdict = ours(rule, path)
    print(f"| {name} | {rule} | {hand} | {figure} | {verdict} | {deck(rule, path)} |", flush=True)
sys.exit(0)
