import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules" / "lu_b.py"

TOP = "block"
ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)
CONTACT = 160  # dbu of 1 nm


class LatchUpDistance(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        (ROOT / "build" / "test").mkdir(parents=True, exist_ok=True)
        cls.folder = tempfile.TemporaryDirectory(prefix="lu_b.", dir=ROOT / "build" / "test")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        self.gds = Path(self.folder.name) / f"{self._testMethodName}.gds"
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {layer: self.layout.layer(*layer) for layer in (ACTIV, CONT, METAL1, PSD, NWELL)}
        self.top = self.layout.create_cell(TOP)

    # DRAWING
    def draw(self, layer, box, cell=None):
        box = box if isinstance(box, db.Box) else db.Box(*box)
        (cell or self.top).shapes(self.layers[layer]).insert(box)

    def nplus(self, box, cell=None):
        self.draw(ACTIV, box, cell)

    def tie(self, box, contact=True, metal=True, cell=None):
        self.draw(ACTIV, box, cell)
        self.draw(PSD, box, cell)
        centre = db.Box(*box).center()
        if contact:
            self.draw(CONT, (centre.x - CONTACT // 2, centre.y - CONTACT // 2,
                             centre.x + CONTACT // 2, centre.y + CONTACT // 2), cell)
        if metal:
            self.draw(METAL1, box, cell)

    def ring(self, left, bottom, right, top, width=1000):
        self.tie((left - width, bottom - width, right + width, bottom))
        for box in ((left - width, top, right + width, top + width), (left - width, bottom, left, top),
                    (right, bottom, right + width, top)):
            self.draw(ACTIV, box)
            self.draw(PSD, box)

    def run_check(self, *extra, path=None):
        if path is None:
            self.layout.write(str(self.gds))
            path = self.gds
        result = subprocess.run([sys.executable, str(CHECK), str(path), *extra],
                                capture_output=True, text=True, timeout=300)
        return result.returncode, result.stdout + result.stderr

    def expect(self, code, *pieces, extra=()):
        status, output = self.run_check(*extra)
        self.assertEqual(status, code, output)
        for piece in pieces:
            self.assertIn(piece, output)
        return output

    # LIMIT, STRAIGHT AND DIAGONAL
    def test_straight_at_limit_passes(self):
        self.tie((-1000, 0, 0, 10000))
        self.nplus((10000, 2000, 20000, 8000))
        self.expect(0, "LU.b: largest distance from N+ Activ to a substrate tie 20.000 um at (20.000, ",
                    "nearest tie at (0.000, ", ": pass")

    def test_straight_step_past_limit_fails(self):
        self.tie((-1000, 0, 0, 10000))
        self.nplus((10000, 2000, 20005, 8000))
        self.expect(1, "substrate tie 20.005 um at (20.005, ", ": FAIL")

    # 12 um across and 16 um up from the tie's corner, 20 um by Pythagoras
    def test_diagonal_at_limit_passes(self):
        self.tie((-1000, 0, 0, 1000))
        self.nplus((3000, 5000, 12000, 17000))
        self.expect(0, "20.000 um at (12.000, 17.000) um, nearest tie at (0.000, 1.000) um", ": pass")

    def test_diagonal_step_past_limit_fails(self):
        self.tie((-1000, 0, 0, 1000))
        self.nplus((3000, 5000, 12000, 17005))
        self.expect(1, "20.004 um at (12.000, 17.005) um, nearest tie at (0.000, 1.000) um", ": FAIL")

    # INTERIOR MAXIMA
    # A bar tied at both ends is farthest from the ties halfway along, a
    # point that no corner of the bar reaches.
    def test_bar_between_ties_at_limit_passes(self):
        self.tie((-1000, 0, 0, 1000))
        self.tie((40000, 0, 41000, 1000))
        self.nplus((0, 0, 40000, 1000))
        self.expect(0, "20.000 um at (20.000, ", ": pass")

    def test_bar_between_ties_past_limit_fails(self):
        self.tie((-1000, 0, 0, 1000))
        self.tie((40010, 0, 41010, 1000))
        self.nplus((0, 0, 40010, 1000))
        self.expect(1, "20.005 um at (20.005, ", ": FAIL")

    def test_centre_of_ring_at_limit_passes(self):
        self.ring(0, 0, 40000, 40000)
        self.nplus((19000, 19000, 21000, 21000))
        self.expect(0, "20.000 um at (20.000, 20.000) um", ": pass")

    def test_centre_of_ring_past_limit_fails(self):
        self.ring(0, 0, 40010, 40010)
        self.nplus((19000, 19000, 21010, 21010))
        self.expect(1, "20.005 um at (20.005, 20.005) um", ": FAIL")

    # The kit's pad sg13g2_IOPadAnalog holds this: the first version halved
    # boxes the way that lowered the higher half's bound and gave up
    # undecided, because across the ridge only one half's bound drops.
    def test_ridge_between_parallel_ties(self):
        self.tie((0, 6000, 60000, 8190))
        self.tie((0, 13810, 60000, 16000))
        self.nplus((24750, 8750, 55250, 13150))
        self.expect(0, "2.810 um at (", ", 11.000) um, nearest tie at (", ": pass")

    def test_ridge_off_the_halving_points(self):
        self.tie((-1000, -1000, 51000, 0))
        self.tie((-1000, 30010, 51000, 31000))
        self.nplus((0, 1000, 50000, 29000))
        self.expect(0, "15.005 um at (", ", 15.005) um", ": pass")

    def test_many_pieces_in_ring(self):
        self.ring(0, 0, 30000, 50000)
        for index in range(10):
            self.nplus((2000 + 2500 * index, 3000, 3000 + 2500 * index, 47000))
        self.expect(0, "10 N+ Activ pieces", "1 substrate tie",
                    "15.000 um at (15.000, ", ": pass")

    # WORST OF TWO, BOTH ORDERS
    def test_worse_of_two_violations_first(self):
        self.tie((-1000, 0, 0, 1000))
        self.nplus((29000, 0, 30000, 1000))
        self.nplus((0, 5000, 25000, 6000))
        self.expect(1, "30.000 um at (30.000, ", ": FAIL")

    def test_worse_of_two_violations_second(self):
        self.tie((-1000, 0, 0, 1000))
        self.nplus((0, 5000, 25000, 6000))
        self.nplus((29000, 0, 30000, 1000))
        self.expect(1, "30.000 um at (30.000, ", ": FAIL")

    def test_nearer_of_two_ties_in_both_orders(self):
        for order in ((-1000, 0, 0, 1000), (34000, 0, 35000, 1000)), ((34000, 0, 35000, 1000), (-1000, 0, 0, 1000)):
            with self.subTest(order=order):
                self.setUp()
                for box in order:
                    self.tie(box)
                self.nplus((4000, 0, 5000, 1000))
                self.expect(0, "5.000 um at (5.000, ", "nearest tie at (0.000, ", ": pass")

    # WHAT COUNTS
    def test_nplus_in_nwell_is_not_measured(self):
        self.tie((-1000, 0, 0, 1000))
        self.nplus((0, 0, 5000, 1000))
        self.nplus((40000, 0, 45000, 1000))
        self.draw(NWELL, (39000, -1000, 46000, 2000))
        self.expect(0, "1 N+ Activ piece outside NWell", "5.000 um", ": pass")

    def test_tie_in_nwell_is_not_a_tie(self):
        self.tie((-1000, 0, 0, 1000))
        self.tie((30000, 0, 31000, 1000))
        self.draw(NWELL, (29000, -1000, 32000, 2000))
        self.nplus((0, 0, 25000, 1000))
        self.expect(1, "25.000 um at (25.000, ", ": FAIL")

    def test_tie_without_contact_is_not_a_tie(self):
        self.tie((-1000, 0, 0, 1000))
        self.tie((25000, 0, 26000, 1000), contact=False)
        self.nplus((0, 0, 25000, 1000))
        self.expect(1, "25.000 um", ": FAIL")

    def test_tie_without_metal_is_not_a_tie(self):
        self.tie((-1000, 0, 0, 1000))
        self.tie((25000, 0, 26000, 1000), metal=False)
        self.nplus((0, 0, 25000, 1000))
        self.expect(1, "25.000 um", ": FAIL")

    def test_nplus_without_tie_fails(self):
        self.nplus((0, 0, 1000, 1000))
        self.tie((5000, 0, 6000, 1000), contact=False)
        self.expect(1, "FAIL: 1 N+ Activ piece outside NWell and no substrate tie",
                    "1 p+ Activ piece outside NWell, none with a contact under Metal1")

    def test_nothing_to_measure_passes(self):
        self.tie((0, 0, 1000, 1000))
        self.expect(0, "no N+ Activ outside NWell, LU.b has nothing to measure: pass")

    def test_placed_subcell_is_measured(self):
        device = self.layout.create_cell("device")
        self.nplus((0, 0, 1000, 1000), cell=device)
        self.top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.R90, db.Vector(22000, 0))))
        self.tie((-1000, 0, 0, 1000))
        self.expect(1, "22.000 um at (22.000, ", ": FAIL")

    def test_named_cell_is_measured(self):
        other = self.layout.create_cell("other")
        self.tie((-1000, 0, 0, 1000), cell=other)
        self.nplus((0, 0, 3000, 1000), cell=other)
        self.tie((-1000, 0, 0, 1000))
        self.nplus((0, 0, 25000, 1000))
        self.expect(0, "lu_b: other: LU.b", "3.000 um", extra=("other",))

    def test_slanted_nplus_cannot_be_measured(self):
        self.tie((-1000, 0, 0, 1000))
        self.top.shapes(self.layers[ACTIV]).insert(db.Polygon([db.Point(0, 0), db.Point(2000, 0), db.Point(1000, 1000)]))
        self.expect(2, "off 0 and 90 degrees")

    # INPUTS
    def test_missing_file_fails(self):
        status, output = self.run_check(path=Path(self.folder.name) / "none.gds")
        self.assertEqual(status, 2, output)
        self.assertIn("no file", output)

    def test_file_that_is_not_gds_fails(self):
        path = Path(self.folder.name) / "text.gds"
        path.write_text("not a layout\n")
        status, output = self.run_check(path=path)
        self.assertEqual(status, 2, output)
        self.assertIn("is not a GDS file", output)

    def test_gds_without_top_cell_fails(self):
        path = Path(self.folder.name) / "empty.gds"
        empty = db.Layout()
        empty.dbu = 0.001
        empty.write(str(path))
        status, output = self.run_check(path=path)
        self.assertEqual(status, 2, output)
        self.assertIn("holds no top cell", output)

    def test_two_top_cells_without_name_fail(self):
        self.layout.create_cell("second")
        self.expect(2, "holds 2 top cells (block, second): name one")

    def test_unknown_cell_fails(self):
        self.tie((-1000, 0, 0, 1000))
        self.expect(2, "no cell nocell in", extra=("nocell",))

    def test_extra_argument_fails(self):
        self.expect(2, "usage: lu_b.py FILE.gds [CELL]", extra=(TOP, "more"))


if __name__ == "__main__":
    unittest.main()
