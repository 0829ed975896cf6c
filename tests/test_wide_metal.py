import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules" / "wide_metal.py"

TOP = "block"
RULE_COUNT = 11

# all in dbu of 1 nm
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, IND = \
    (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0), (27, 0)
NEIGHBOUR = 200  # width of the narrow line beside the wide one
START = 1000  # the narrow line starts this far up the wide one


class WideMetal(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        (ROOT / "build" / "test").mkdir(parents=True, exist_ok=True)
        cls.folder = tempfile.TemporaryDirectory(prefix="wide_metal.", dir=ROOT / "build" / "test")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self, part=""):
        self.work = Path(self.folder.name) / f"{self._testMethodName}{part}"
        self.work.mkdir(parents=True)
        self.gds = self.work / f"{TOP}.gds"
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    # DRAWING
    def draw(self, layer, shape, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(shape)

    # A wide line from y = 0 and a narrow one beside it over the given run,
    # START up the wide line; side -1 puts the narrow line on the left.
    def wide_line(self, width, space, run, side=1, neighbour=NEIGHBOUR):
        wide = db.Box(0, 0, width, run + 2 * START)
        if side > 0:
            narrow = db.Box(width + space, START, width + space + neighbour, START + run)
        else:
            narrow = db.Box(-space - neighbour, START, -space, START + run)
        return wide, narrow

    def draw_pair(self, layer, width, space, run, side=1, neighbour=NEIGHBOUR):
        for box in self.wide_line(width, space, run, side, neighbour):
            self.draw(layer, box)

    # RUNNING
    def check(self, *arguments):
        if not arguments:
            self.layout.write(str(self.gds))
            arguments = (self.gds,)
        result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                                capture_output=True, text=True, cwd=ROOT)
        return result.returncode, result.stdout + result.stderr

    def line(self, output, rule):
        lines = [line for line in output.splitlines() if line.startswith(f"wide_metal: {TOP}: {rule}: ")]
        self.assertEqual(len(lines), 1, output)
        return lines[0][len(f"wide_metal: {TOP}: {rule}: "):]

    def assertPasses(self, code, output, rule=None, text=None):
        self.assertEqual(code, 0, output)
        self.assertTrue(output.endswith(f"wide_metal: {TOP}: 0 of {RULE_COUNT} rules under their space: pass\n"),
                        output)
        if rule is not None:
            self.assertEqual(self.line(output, rule), text)

    def assertFails(self, code, output, rule, text, failed=1):
        self.assertEqual(code, 1, output)
        self.assertEqual(self.line(output, rule), text)
        self.assertTrue(output.endswith(f"wide_metal: {TOP}: {failed} of {RULE_COUNT} rules under their space: "
                                        "FAIL\n"), output)

    def assertCannotRun(self, code, output, *words):
        self.assertEqual(code, 2, output)
        self.assertEqual(len(output.strip().splitlines()), 1, output)
        self.assertTrue(output.startswith("wide_metal: "), output)
        for word in words:
            self.assertIn(word, output)

    # KLAYOUT ITSELF
    def test_klayout_min_projection_keeps_equal_run(self):
        metal = db.Region()
        metal.insert(db.Box(0, 0, 400, 4000))
        metal.insert(db.Box(615, START, 815, START + 1000))
        wide = metal.sized(-150).sized(150)

        def pairs(min_projection):
            return metal.separation_check(wide, 220, False, db.Region.Euclidian, None, min_projection, None).count()

        self.assertEqual(pairs(1000), 1)
        self.assertEqual(pairs(1001), 0)

    def test_klayout_shielding_hides_wide_neighbour(self):
        metal = db.Region()
        metal.insert(db.Box(0, 0, 400, 3000))
        metal.insert(db.Box(635, 0, 1035, 3000))
        wide = metal.sized(-195).sized(195)

        def pairs(shielded):
            return metal.separation_check(wide, 240, False, db.Region.Euclidian, None, 1001, None, shielded).count()

        self.assertEqual(pairs(True), 0)
        self.assertEqual(pairs(False), 2)

    # SPACE AT THE RULE AND ONE GRID UNDER
    def test_metal1_e_at_space_passes(self):
        self.draw_pair(METAL1, 400, 220, 2000)
        code, output = self.check()
        self.assertPasses(code, output, "M1.e", "smallest space 0.220 um at (0.510, 2.000) um, run 2.000 um, "
                          "rule 0.22 um: pass")

    def test_metal1_e_under_space_fails(self):
        self.draw_pair(METAL1, 400, 215, 2000)
        code, output = self.check()
        self.assertFails(code, output, "M1.e", "smallest space 0.215 um at (0.5075, 2.000) um, run 2.000 um, "
                         "rule 0.22 um: FAIL")

    def test_metal2_e_at_space_passes(self):
        self.draw_pair(METAL2, 400, 240, 2000)
        code, output = self.check()
        self.assertPasses(code, output, "M2.e", "smallest space 0.240 um at (0.520, 2.000) um, run 2.000 um, "
                          "rule 0.24 um: pass")

    def test_metal2_e_under_space_fails(self):
        self.draw_pair(METAL2, 400, 235, 2000)
        code, output = self.check()
        self.assertFails(code, output, "M2.e", "smallest space 0.235 um at (0.5175, 2.000) um, run 2.000 um, "
                         "rule 0.24 um: FAIL")

    def test_metal5_e_at_space_passes(self):
        self.draw_pair(METAL5, 400, 240, 2000)
        code, output = self.check()
        self.assertPasses(code, output, "M5.e", "smallest space 0.240 um at (0.520, 2.000) um, run 2.000 um, "
                          "rule 0.24 um: pass")

    def test_metal5_e_under_space_fails(self):
        self.draw_pair(METAL5, 400, 235, 2000)
        code, output = self.check()
        self.assertFails(code, output, "M5.e", "smallest space 0.235 um at (0.5175, 2.000) um, run 2.000 um, "
                         "rule 0.24 um: FAIL")

    def test_metal1_f_at_space_passes(self):
        self.draw_pair(METAL1, 10005, 600, 10005)
        code, output = self.check()
        self.assertPasses(code, output, "M1.f", "smallest space 0.600 um at (10.305, 6.0025) um, run 10.005 um, "
                          "rule 0.6 um: pass")

    def test_metal1_f_under_space_fails(self):
        self.draw_pair(METAL1, 10005, 595, 10005)
        code, output = self.check()
        self.assertFails(code, output, "M1.f", "smallest space 0.595 um at (10.3025, 6.0025) um, run 10.005 um, "
                         "rule 0.6 um: FAIL")
        self.assertEqual(self.line(output, "M1.e"), "no space under 0.440 um beside a line wider than 0.3 um "
                         "over a run above 1 um, rule 0.22 um: pass")

    def test_metal4_f_under_space_fails(self):
        self.draw_pair(METAL4, 10005, 595, 10005)
        code, output = self.check()
        self.assertFails(code, output, "M4.f", "smallest space 0.595 um at (10.3025, 6.0025) um, run 10.005 um, "
                         "rule 0.6 um: FAIL")

    def test_topmetal2_at_space_passes(self):
        self.draw_pair(TOPMETAL2, 5005, 5000, 50005, neighbour=2000)
        code, output = self.check()
        self.assertPasses(code, output, "TM2.bR", "smallest space 5.000 um at (7.505, 26.0025) um, "
                          "run 50.005 um, rule 5 um: pass")

    def test_topmetal2_under_space_fails(self):
        self.draw_pair(TOPMETAL2, 5005, 4995, 50005, neighbour=2000)
        code, output = self.check()
        self.assertFails(code, output, "TM2.bR", "smallest space 4.995 um at (7.5025, 26.0025) um, "
                         "run 50.005 um, rule 5 um: FAIL")

    # WIDTH AND RUN AT THEIR LIMITS
    def test_metal1_line_exactly_at_width_passes(self):
        self.draw_pair(METAL1, 300, 215, 2000)
        code, output = self.check()
        self.assertPasses(code, output, "M1.e", "no Metal1 line wider than 0.3 um, rule 0.22 um: pass")

    def test_metal1_line_one_grid_wider_fails(self):
        self.draw_pair(METAL1, 305, 215, 2000)
        code, output = self.check()
        self.assertFails(code, output, "M1.e", "smallest space 0.215 um at (0.4125, 2.000) um, run 2.000 um, "
                         "rule 0.22 um: FAIL")

    def test_metal3_line_exactly_at_width_passes(self):
        self.draw_pair(METAL3, 390, 235, 2000)
        code, output = self.check()
        self.assertPasses(code, output, "M3.e", "no Metal3 line wider than 0.39 um, rule 0.24 um: pass")

    def test_metal3_line_one_grid_wider_fails(self):
        self.draw_pair(METAL3, 395, 235, 2000)
        code, output = self.check()
        self.assertFails(code, output, "M3.e", "smallest space 0.235 um at (0.5125, 2.000) um, run 2.000 um, "
                         "rule 0.24 um: FAIL")

    def test_metal1_run_exactly_at_limit_passes(self):
        self.draw_pair(METAL1, 400, 215, 1000)
        code, output = self.check()
        self.assertPasses(code, output, "M1.e", "no space under 0.440 um beside a line wider than 0.3 um "
                          "over a run above 1 um, rule 0.22 um: pass")

    def test_metal1_run_one_grid_longer_fails(self):
        self.draw_pair(METAL1, 400, 215, 1005)
        code, output = self.check()
        self.assertFails(code, output, "M1.e", "smallest space 0.215 um at (0.5075, 1.5025) um, run 1.005 um, "
                         "rule 0.22 um: FAIL")

    def test_metal1_f_width_and_run_at_limit_pass(self):
        for width, run in ((10000, 10005), (10005, 10000)):
            with self.subTest(width=width, run=run):
                self.setUp(f".{width}.{run}")
                self.draw_pair(METAL1, width, 595, run)
                code, output = self.check()
                self.assertPasses(code, output)
                self.assertTrue(self.line(output, "M1.f").endswith("rule 0.6 um: pass"), output)

    def test_topmetal2_run_exactly_at_limit_passes(self):
        self.draw_pair(TOPMETAL2, 5005, 4995, 50000, neighbour=2000)
        code, output = self.check()
        self.assertPasses(code, output, "TM2.bR", "no space under 10.000 um beside a line wider than 5 um "
                          "over a run above 50 um, rule 5 um: pass")

    # SHAPES OF THE NEIGHBOUR
    def test_two_wide_lines_fail(self):
        self.draw(METAL2, db.Box(0, 0, 400, 3000))
        self.draw(METAL2, db.Box(635, 0, 1035, 3000))
        code, output = self.check()
        self.assertFails(code, output, "M2.e", "smallest space 0.235 um at (0.5175, 1.500) um, run 3.000 um, "
                         "rule 0.24 um: FAIL")

    def test_notch_in_one_polygon_fails(self):
        # a U: a 0.4 um left arm, a 0.2 um right arm and a 0.215 um notch
        points = [(0, 0), (815, 0), (815, 2400), (615, 2400), (615, 400), (400, 400), (400, 2400), (0, 2400)]
        self.draw(METAL1, db.Polygon([db.Point(x, y) for x, y in points]))
        code, output = self.check()
        self.assertFails(code, output, "M1.e", "smallest space 0.215 um at (0.5075, 1.400) um, run 2.000 um, "
                         "rule 0.22 um: FAIL")

    def test_gap_between_wide_arms_of_one_polygon_fails(self):
        # an H: two 0.4 um arms 0.215 um apart, joined by a 0.2 um bar
        for box in (db.Box(0, 0, 400, 3000), db.Box(615, 0, 1015, 3000), db.Box(400, 1400, 615, 1600)):
            self.draw(METAL1, box)
        code, output = self.check()
        self.assertFails(code, output, "M1.e", "smallest space 0.215 um at (0.5075, 0.700) um, run 1.400 um, "
                         "rule 0.22 um: FAIL")

    def test_worse_of_two_violations_reported(self):
        cases = {1: "smallest space 0.210 um at (0.505, 2.000) um", -1: "smallest space 0.210 um at (-0.105, 2.000) um"}
        for worse, expected in cases.items():
            for order in (1, -1):
                with self.subTest(worse=worse, order=order):
                    self.setUp(f".{worse}.{order}")
                    spaces = {worse: 210, -worse: 215}
                    shapes = [self.wide_line(400, spaces[side], 2000, side)[1] for side in (1, -1)]
                    shapes.append(db.Box(0, 0, 400, 2000 + 2 * START))
                    for box in shapes[::order]:
                        self.draw(METAL1, box)
                    code, output = self.check()
                    self.assertFails(code, output, "M1.e", f"{expected}, run 2.000 um, rule 0.22 um: FAIL")

    def test_violations_on_two_layers_each_reported(self):
        for worse, better in ((METAL2, METAL3), (METAL3, METAL2)):
            with self.subTest(worse=worse):
                self.setUp(f".{worse[0]}")
                self.draw_pair(worse, 400, 230, 2000)
                self.draw_pair(better, 400, 235, 2000)
                code, output = self.check()
                rules = {METAL2: "M2.e", METAL3: "M3.e"}
                self.assertFails(code, output, rules[worse], "smallest space 0.230 um at (0.515, 2.000) um, "
                                 "run 2.000 um, rule 0.24 um: FAIL", failed=2)
                self.assertEqual(self.line(output, rules[better]), "smallest space 0.235 um at (0.5175, 2.000) um, "
                                 "run 2.000 um, rule 0.24 um: FAIL")

    def test_pin_filler_and_label_datatypes_ignored(self):
        for datatype in (2, 22, 25):
            for wide_drawn in (True, False):
                with self.subTest(datatype=datatype, wide_drawn=wide_drawn):
                    self.setUp(f".{datatype}.{wide_drawn}")
                    wide, narrow = self.wide_line(400, 215, 2000)
                    self.draw(METAL1 if wide_drawn else (8, datatype), wide)
                    self.draw((8, datatype) if wide_drawn else METAL1, narrow)
                    code, output = self.check()
                    self.assertPasses(code, output)

    def test_inductor_area_not_wide_on_topmetal2(self):
        wide, narrow = self.wide_line(5005, 4995, 50005, neighbour=2000)
        self.draw(TOPMETAL2, wide)
        self.draw(TOPMETAL2, narrow)
        self.draw(IND, wide)
        code, output = self.check()
        self.assertPasses(code, output, "TM2.bR", "no TopMetal2 line wider than 5 um outside IND (27/0), "
                          "rule 5 um: pass")

    # CELLS AND LAYERS
    def test_absent_layers_named(self):
        self.draw_pair(METAL1, 400, 220, 2000)
        code, output = self.check()
        self.assertPasses(code, output)
        self.assertEqual(len(output.splitlines()), RULE_COUNT + 1, output)
        self.assertEqual(self.line(output, "M1.f"), "no Metal1 line wider than 10 um, rule 0.6 um: pass")
        self.assertEqual(self.line(output, "M2.e"), "no Metal2 (10/0) in the cell, rule 0.24 um: pass")
        self.assertEqual(self.line(output, "M5.f"), "no Metal5 (67/0) in the cell, rule 0.6 um: pass")
        self.assertEqual(self.line(output, "TM2.bR"), "no TopMetal2 (134/0) in the cell, rule 5 um: pass")

    def test_wide_line_in_rotated_subcell_fails(self):
        inner = self.layout.create_cell("inner")
        self.draw(METAL1, db.Box(0, 0, 400, 4000), inner)
        self.top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
        self.draw(METAL1, db.Box(-3000, 615, -1000, 815))
        code, output = self.check()
        self.assertFails(code, output, "M1.e", "smallest space 0.215 um at (-2.000, 0.5075) um, run 2.000 um, "
                         "rule 0.22 um: FAIL")

        code, output = self.check(self.gds, "inner")
        self.assertEqual(code, 0, output)
        self.assertIn("wide_metal: inner: M1.e: no space under 0.440 um", output)

    def test_named_cell_of_two_tops_checked(self):
        self.draw_pair(METAL1, 400, 215, 2000)
        self.draw(METAL1, db.Box(0, 0, 400, 400), self.layout.create_cell("spare"))
        code, output = self.check()
        self.assertCannotRun(code, output, "holds 2 top cells (block, spare): name one")

        code, output = self.check(self.gds, TOP)
        self.assertFails(code, output, "M1.e", "smallest space 0.215 um at (0.5075, 2.000) um, run 2.000 um, "
                         "rule 0.22 um: FAIL")
        code, output = self.check(self.gds, "spare")
        self.assertEqual(code, 0, output)
        self.assertTrue(output.endswith("wide_metal: spare: 0 of 11 rules under their space: pass\n"), output)

    # INPUTS THAT CANNOT BE JUDGED
    def test_missing_file_fails(self):
        code, output = self.check(self.gds)
        self.assertCannotRun(code, output, "no file", str(self.gds))

    def test_text_file_fails(self):
        self.gds.write_text("not a layout\n")
        code, output = self.check(self.gds)
        self.assertCannotRun(code, output, "is not a GDS file")

    def test_gds_without_top_cell_fails(self):
        db.Layout().write(str(self.gds))
        code, output = self.check(self.gds)
        self.assertCannotRun(code, output, "holds no top cell")

    def test_unknown_cell_fails(self):
        self.draw_pair(METAL1, 400, 220, 2000)
        self.layout.write(str(self.gds))
        code, output = self.check(self.gds, "nowhere")
        self.assertCannotRun(code, output, "no cell nowhere in", str(self.gds))

    def test_half_width_off_grid_fails(self):
        self.layout.dbu = 0.01
        self.draw(METAL1, db.Box(0, 0, 40, 400))
        code, output = self.check()
        self.assertCannotRun(code, output, f"{TOP}: M2.e half width 0.195 um is off the database grid of 0.01 um")

    def test_wrong_argument_count_fails(self):
        for arguments in ((), (self.gds, TOP, "extra")):
            with self.subTest(count=len(arguments)):
                result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                                        capture_output=True, text=True, cwd=ROOT)
                self.assertCannotRun(result.returncode, result.stdout + result.stderr, "usage")


if __name__ == "__main__":
    unittest.main()
