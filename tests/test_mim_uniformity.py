import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules" / "mim_uniformity.py"

UNIT = 1600  # dbu, 1.6 um
PITCH = 3400  # dbu, 3.4 um


def unit_box(column, row, wider=0, taller=0):
    x = column * PITCH
    y = row * PITCH
    return db.Box(x, y, x + UNIT + wider, y + UNIT + taller)


class MimUniformity(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        (ROOT / "build" / "test").mkdir(parents=True, exist_ok=True)
        cls.folder = tempfile.TemporaryDirectory(prefix="mim_uniformity.", dir=ROOT / "build" / "test")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.mim = self.layout.layer(36, 0)
        self.top = self.layout.create_cell("TOP")

    def draw_array(self, changes=None):
        changes = changes or {}
        for row in range(3):
            for column in range(3):
                wider, taller = changes.get((column, row), (0, 0))
                self.top.shapes(self.mim).insert(unit_box(column, row, wider, taller))

    def write(self, name):
        path = Path(self.folder.name) / f"{name}.gds"
        self.layout.write(str(path))
        return path

    def check(self, *arguments):
        result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                                capture_output=True, text=True, cwd=ROOT)
        return result.returncode, result.stdout + result.stderr

    def assertFails(self, code, output, *words):
        self.assertNotEqual(code, 0, output)
        self.assertEqual(len(output.strip().splitlines()), 1, output)
        for word in words:
            self.assertIn(word, output)

    # UNIFORM ARRAYS
    def test_exact_array_passes(self):
        self.draw_array()
        code, output = self.check(self.write("exact"), "TOP", 1.6, 1.6)
        self.assertEqual(code, 0, output)
        self.assertEqual(output, "mim_uniformity: TOP: 9 MIM shapes, all 1.600 x 1.600 um\n")

    def test_unit_in_touching_halves_passes(self):
        self.top.shapes(self.mim).insert(db.Box(0, 0, 800, 1600))
        self.top.shapes(self.mim).insert(db.Box(800, 0, 1600, 1600))
        code, output = self.check(self.write("halves"), "TOP", 1.6, 1.6)
        self.assertEqual(code, 0, output)
        self.assertIn("1 MIM shapes, all 1.600 x 1.600 um", output)

    def test_array_of_subcells_passes(self):
        unit = self.layout.create_cell("UNIT")
        unit.shapes(self.mim).insert(db.Box(0, 0, UNIT, UNIT))
        step = db.Vector(PITCH, 0), db.Vector(0, PITCH)
        self.top.insert(db.CellInstArray(unit.cell_index(), db.Trans(), *step, 3, 3))
        code, output = self.check(self.write("subcells"), "TOP", 1.6, 1.6)
        self.assertEqual(code, 0, output)
        self.assertIn("9 MIM shapes, all 1.600 x 1.600 um", output)

    # SIZE DEVIATIONS
    def test_one_grid_step_wider_fails(self):
        self.draw_array({(1, 1): (5, 0)})
        code, output = self.check(self.write("wider"), "TOP", 1.6, 1.6)
        self.assertEqual(code, 1, output)
        self.assertIn("differs from the unit", output)
        self.assertIn("at (4.2025, 4.200) um is 1.605 x 1.600 um", output)
        self.assertIn("by 0.005 um (1 of 9 shapes off)", output)

    def test_larger_deviation_reported_first(self):
        self.draw_array({(0, 0): (0, 40), (2, 2): (10, 0)})
        code, output = self.check(self.write("larger_first"), "TOP", 1.6, 1.6)
        self.assertEqual(code, 1, output)
        self.assertIn("at (0.800, 0.820) um is 1.600 x 1.640 um", output)
        self.assertIn("by 0.040 um (2 of 9 shapes off)", output)

    def test_larger_deviation_reported_last(self):
        self.draw_array({(0, 0): (10, 0), (2, 2): (0, 40)})
        code, output = self.check(self.write("larger_last"), "TOP", 1.6, 1.6)
        self.assertEqual(code, 1, output)
        self.assertIn("at (7.600, 7.620) um is 1.600 x 1.640 um", output)
        self.assertIn("by 0.040 um (2 of 9 shapes off)", output)

    def test_tie_goes_to_lowest_y(self):
        self.draw_array({(0, 1): (10, 0), (2, 0): (10, 0)})
        code, output = self.check(self.write("tie"), "TOP", 1.6, 1.6)
        self.assertEqual(code, 1, output)
        self.assertIn("at (7.605, 0.800) um", output)

    def test_subcell_unit_is_checked(self):
        self.draw_array()
        unit = self.layout.create_cell("UNIT")
        unit.shapes(self.mim).insert(db.Box(0, 0, UNIT + 20, UNIT))
        self.top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(3 * PITCH, 0))))
        code, output = self.check(self.write("subcell"), "TOP", 1.6, 1.6)
        self.assertEqual(code, 1, output)
        self.assertIn("at (11.010, 0.800) um is 1.620 x 1.600 um", output)
        self.assertIn("by 0.020 um (1 of 10 shapes off)", output)

    def test_non_rectangle_fails(self):
        self.draw_array()
        self.top.shapes(self.mim).insert(db.Box(0, 4 * PITCH, UNIT, 4 * PITCH + UNIT))
        self.top.shapes(self.mim).insert(db.Box(UNIT, 4 * PITCH, 2 * UNIT, 4 * PITCH + 800))
        code, output = self.check(self.write("l_shape"), "TOP", 1.6, 1.6)
        self.assertEqual(code, 1, output)
        self.assertIn("at (1.600, 14.400) um is not a rectangle (bounding box 3.200 x 1.600 um)", output)
        self.assertIn("differs from the unit", output)
        self.assertIn("(1 of 10 shapes off)", output)

    # INPUTS THAT CANNOT BE JUDGED
    def test_missing_file_fails(self):
        code, output = self.check(Path(self.folder.name) / "absent.gds", "TOP", 1.6, 1.6)
        self.assertFails(code, output, "no file")

    def test_text_file_fails(self):
        path = Path(self.folder.name) / "text.gds"
        path.write_text("not a layout\n")
        code, output = self.check(path, "TOP", 1.6, 1.6)
        self.assertFails(code, output, "not a GDS file")

    def test_missing_cell_fails(self):
        self.draw_array()
        code, output = self.check(self.write("cell"), "OTHER", 1.6, 1.6)
        self.assertFails(code, output, "no cell OTHER")

    def test_cell_without_mim_fails(self):
        self.draw_array()
        empty = self.layout.create_cell("EMPTY")
        empty.shapes(self.layout.layer(8, 0)).insert(db.Box(0, 0, UNIT, UNIT))
        code, output = self.check(self.write("empty"), "EMPTY", 1.6, 1.6)
        self.assertFails(code, output, "no MIM shape")

    def test_layout_without_mim_layer_fails(self):
        self.top.shapes(self.layout.layer(8, 0)).insert(db.Box(0, 0, UNIT, UNIT))
        code, output = self.check(self.write("no_layer"), "TOP", 1.6, 1.6)
        self.assertFails(code, output, "no MIM shape")

    def test_bad_sizes_fail(self):
        self.draw_array()
        path = self.write("sizes")
        cases = (
            ("wide", 1.6, "W must be a number"),
            (1.6, "1.6um", "L must be a number"),
            (0, 1.6, "W must be a positive number"),
            (1.6, -1.6, "L must be a positive number"),
            ("nan", 1.6, "W must be a positive number"),
            (1.6003, 1.6, "not on the database grid"),
        )
        for width, length, message in cases:
            with self.subTest(width=width, length=length):
                code, output = self.check(path, "TOP", width, length)
                self.assertFails(code, output, message)

    def test_wrong_argument_count_fails(self):
        self.draw_array()
        code, output = self.check(self.write("count"), "TOP", 1.6)
        self.assertFails(code, output, "usage")


if __name__ == "__main__":
    unittest.main()
