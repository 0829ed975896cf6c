import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules" / "ring_check.py"

TOP = "block"
NMOS = "agora_pair_nmos_w2_l0p45_nf1_sensitive"
PMOS = "agora_pair_pmos_w2_l0p4_nf1_sensitive"

# all in dbu of 1 nm
DEVICE = db.Box(0, 0, 2000, 1000)
HOLE = DEVICE.enlarged(1000, 1000)
WIDTH = 500
CONTACT = 160
ACTIV, POLY, CONT, METAL1, METAL1_LABEL, METAL1_PIN, PSD, NWELL = \
    (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (8, 2), (14, 0), (31, 0)


def tcl_word(value):
    text = str(value)
    if text and not any(character in text for character in ' {}"\\;$[]\n'):
        return text
    return "{" + text + "}"


def microns(box):
    return " ".join(f"{value / 1000:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def device(name, model="sg13_hv_nmos", box=DEVICE, tags="sensitive", drop=()):
    fields = {"name": name, "model": model, "pins": "D G S B", "w": "2.000", "l": "0.450", "ng": 1,
              "extent": microns(box), "tags": tags}
    return " ".join(f"{key} {tcl_word(value)}" for key, value in fields.items() if key not in drop)


class RingCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        (ROOT / "build" / "test").mkdir(parents=True, exist_ok=True)
        cls.folder = tempfile.TemporaryDirectory(prefix="ring_check.", dir=ROOT / "build" / "test")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self, part=""):
        self.work = Path(self.folder.name) / f"{self._testMethodName}{part}"
        self.tiles = self.work / "tiles"
        self.tiles.mkdir(parents=True)
        self.gds = self.work / f"{TOP}.gds"
        self.variants = self.work / f"{TOP}.variants"
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {layer: self.layout.layer(*layer) for layer in
                       (ACTIV, POLY, CONT, METAL1, METAL1_LABEL, METAL1_PIN, PSD, NWELL)}
        self.top = self.layout.create_cell(TOP)

    # DRAWING
    def draw(self, cell, layer, box):
        cell.shapes(self.layers[layer]).insert(box)

    def variant(self, name=NMOS, boxes=(DEVICE,), pmos=False):
        cell = self.layout.create_cell(name)
        for box in boxes:
            self.draw(cell, ACTIV, box)
            middle = box.center().x
            self.draw(cell, POLY, db.Box(middle - 100, box.bottom - 180, middle + 100, box.top + 180))
            gate = db.Box(middle - 200, box.top + 200, middle + 200, box.top + 460)
            self.draw(cell, METAL1, gate)
            cell.shapes(self.layers[METAL1_LABEL]).insert(db.Text("G", gate.center().x, gate.center().y))
            if pmos:
                self.draw(cell, PSD, box.enlarged(180, 180))
                self.draw(cell, NWELL, box.enlarged(620, 620))
        return cell

    def ring(self, cell=None, kind="substrate", hole=HOLE, gap=0, contacts=True, label="VSS"):
        cell = cell or self.top
        left, bottom, right, top = hole.left, hole.bottom, hole.right, hole.top
        middle = (bottom + top) // 2
        bars = [
            db.Box(left - WIDTH, bottom - WIDTH, right + WIDTH, bottom),
            db.Box(left - WIDTH, top, right + WIDTH, top + WIDTH),
            db.Box(left - WIDTH, bottom, left, top),
        ]
        if gap:
            bars += [db.Box(right, bottom, right + WIDTH, middle), db.Box(right, middle + gap, right + WIDTH, top)]
        else:
            bars.append(db.Box(right, bottom, right + WIDTH, top))
        for bar in bars:
            self.draw(cell, ACTIV, bar)

        # pSD stops at the hole, so a device drawn up to the hole stays n+
        outer = hole.enlarged(WIDTH, WIDTH)
        if kind == "substrate":
            for polygon in (db.Region(outer.enlarged(30, 30)) - db.Region(hole)).each():
                cell.shapes(self.layers[PSD]).insert(polygon)
        if kind == "nwell":
            self.draw(cell, NWELL, hole.enlarged(WIDTH + 620, WIDTH + 620))

        # contact and strap on the bottom bar
        strap = bars[0]
        centre = strap.center()
        if contacts:
            self.draw(cell, CONT, db.Box(centre.x - CONTACT // 2, centre.y - CONTACT // 2,
                                         centre.x + CONTACT // 2, centre.y + CONTACT // 2))
        self.draw(cell, METAL1, strap)
        self.draw(cell, METAL1_PIN, strap)
        if label:
            cell.shapes(self.layers[METAL1_LABEL]).insert(db.Text(label, centre.x, centre.y))
        return cell

    def place(self, cell, trans=db.Trans(), parent=None, name=None):
        parent = parent or self.top
        instance = parent.insert(db.CellInstArray(cell.cell_index(), trans))
        if name is not None:
            instance.set_property(61, name)
        return instance

    # INPUT FILES
    def manifest(self, variant, *devices, text=None):
        if text is None:
            text = f"cell {variant}\ngenerator pair\ndevices {tcl_word(' '.join(map(tcl_word, devices)))}\n"
        (self.tiles / f"{variant}.manifest").write_text(text)

    def write(self, *lines):
        self.layout.write(str(self.gds))
        self.variants.write_text("".join(f"{line}\n" for line in lines or ("x1 " + NMOS,)))

    def check(self, *arguments):
        arguments = arguments or (self.gds, self.variants, self.tiles)
        result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                                capture_output=True, text=True, cwd=ROOT)
        return result.returncode, result.stdout + result.stderr

    def nmos_in_ring(self, **ring):
        self.place(self.variant())
        self.ring(**ring)
        self.manifest(NMOS, device("A"))
        self.write()
        return self.check()

    def assertCannotRun(self, code, output, *words):
        self.assertEqual(code, 2, output)
        self.assertEqual(len(output.strip().splitlines()), 1, output)
        for word in words:
            self.assertIn(word, output)

    def assertFailsWith(self, code, output, line, failed=1, total=1):
        self.assertEqual(code, 1, output)
        self.assertIn(f"ring_check: {TOP}: {line}\n", output)
        self.assertTrue(output.endswith(f"ring_check: {TOP}: FAIL: {failed} of {total} "
                                        "sensitive devices lack their ring\n"), output)

    # DEVICES IN THEIR RINGS
    def test_nmos_in_substrate_ring_passes(self):
        ring = self.ring(self.layout.create_cell("agora_ring_substrate"), hole=HOLE.moved(-3000, -2000))
        self.place(ring, db.Trans(3000, 2000))
        self.place(self.variant())
        self.manifest(NMOS, device("A"))
        self.write()
        code, output = self.check()
        self.assertEqual(code, 0, output)
        self.assertEqual(output, f"ring_check: {TOP}: x1.A (sg13_hv_nmos) lies in a substrate ring on VSS\n"
                                 f"ring_check: {TOP}: 1 sensitive device, in its ring\n")

    def test_pmos_in_nwell_ring_passes(self):
        self.place(self.variant(PMOS, pmos=True))
        self.ring(kind="nwell", label="VDD")
        self.manifest(PMOS, device("A", "sg13_hv_pmos"))
        self.write("x1 " + PMOS)
        code, output = self.check()
        self.assertEqual(code, 0, output)
        self.assertIn("x1.A (sg13_hv_pmos) lies in an n-well ring on VDD\n", output)
        self.assertIn("1 sensitive device, in its ring", output)

    def test_device_on_hole_edge_passes(self):
        code, output = self.nmos_in_ring(hole=DEVICE)
        self.assertEqual(code, 0, output)
        self.assertIn("lies in a substrate ring on VSS", output)

    def test_untagged_device_without_ring_passes(self):
        self.place(self.variant())
        self.manifest(NMOS, device("A", tags=""), device("DUM", tags="dummy"))
        self.write()
        code, output = self.check()
        self.assertEqual(code, 0, output)
        self.assertEqual(output, f"ring_check: {TOP}: 0 sensitive devices, none needs a ring\n")

    def test_rotated_and_mirrored_placement_passes(self):
        for count, rotation in enumerate((db.Trans.R90, db.Trans.M0, db.Trans.M135)):
            with self.subTest(rotation=str(rotation)):
                self.setUp(f".{count}")
                block = self.layout.create_cell("block_inner")
                inner = db.Trans(db.Vector(500, 300)) * rotation
                outer = db.Trans(db.Vector(9000, 7000)) * db.Trans.R180
                self.place(self.variant(), inner, parent=block)
                self.place(block, outer)
                full = outer * inner
                hole = (full * DEVICE).enlarged(200, 200)
                # The device box moved without turning must fall outside the hole.
                self.assertFalse(DEVICE.moved(full.disp).inside(hole))
                self.ring(hole=hole)
                self.manifest(NMOS, device("A"))
                self.write()
                code, output = self.check()
                self.assertEqual(code, 0, output)
                self.assertIn("x1.A (sg13_hv_nmos) lies in a substrate ring on VSS", output)

    def test_instance_names_from_layout(self):
        self.variant()
        self.place(self.layout.cell(NMOS), name="x1")
        self.place(self.layout.cell(NMOS), db.Trans(20000, 0), name="x2")
        self.ring()
        self.manifest(NMOS, device("A"))
        self.write("x1 " + NMOS, "x2 " + NMOS)
        code, output = self.check()
        self.assertIn("x1.A (sg13_hv_nmos, placement 1 of 2 at (0.000, 0.000) um) lies in a substrate ring", output)
        self.assertFailsWith(code, output, "x2.A (sg13_hv_nmos, placement 2 of 2 at (20.000, 0.000) um) "
                             "lacks a closed substrate ring: no p+ ring encloses it", 1, 2)

    # RINGS THAT DO NOT HOLD THE DEVICE
    def test_no_ring_fails(self):
        self.place(self.variant())
        self.manifest(NMOS, device("A"))
        self.write()
        code, output = self.check()
        self.assertFailsWith(code, output, "x1.A (sg13_hv_nmos) lacks a closed substrate ring: no p+ ring encloses it")

    def test_open_ring_fails(self):
        code, output = self.nmos_in_ring(gap=5)
        self.assertFailsWith(code, output, "x1.A (sg13_hv_nmos) lacks a closed substrate ring: the p+ ring "
                             "around it is open, with a gap of 0.005 um at (3.250, 0.5025) um")

    def test_ring_missing_a_side_fails(self):
        self.place(self.variant())
        left, bottom, right, top = HOLE.left, HOLE.bottom, HOLE.right, HOLE.top
        for bar in (db.Box(left - WIDTH, bottom - WIDTH, right + WIDTH, bottom),
                    db.Box(left - WIDTH, bottom, left, top), db.Box(right, bottom, right + WIDTH, top)):
            self.draw(self.top, ACTIV, bar)
            self.draw(self.top, PSD, bar.enlarged(30, 30))
        self.manifest(NMOS, device("A"))
        self.write()
        code, output = self.check()
        self.assertFailsWith(code, output, "x1.A (sg13_hv_nmos) lacks a closed substrate ring: "
                             "the p+ around it is open and has no hole to hold it")

    def test_ring_closed_only_at_corners_fails(self):
        self.place(self.variant())
        left, bottom, right, top = HOLE.left, HOLE.bottom, HOLE.right, HOLE.top
        for bar in (db.Box(left, bottom - WIDTH, right, bottom), db.Box(left, top, right, top + WIDTH),
                    db.Box(left - WIDTH, bottom, left, top), db.Box(right, bottom, right + WIDTH, top)):
            self.draw(self.top, ACTIV, bar)
            self.draw(self.top, PSD, bar)
        self.manifest(NMOS, device("A"))
        self.write()
        code, output = self.check()
        self.assertFailsWith(code, output, "x1.A (sg13_hv_nmos) lacks a closed substrate ring: "
                             "the sides of the p+ ring around it meet only at corners")

    def test_device_one_grid_outside_hole_fails(self):
        self.place(self.variant(), db.Trans(1005, 0))
        self.ring()
        self.manifest(NMOS, device("A"))
        self.write()
        code, output = self.check()
        self.assertFailsWith(code, output, "x1.A (sg13_hv_nmos) lacks a closed substrate ring: "
                             "it reaches 0.005 um out of the hole of the p+ ring around it")

    def test_nmos_in_nwell_ring_fails(self):
        code, output = self.nmos_in_ring(kind="nwell", label="VDD")
        self.assertFailsWith(code, output, "x1.A (sg13_hv_nmos) lacks a closed substrate ring: "
                             "only an n-well ring (n+ in NWell) encloses it")

    def test_pmos_in_substrate_ring_fails(self):
        self.place(self.variant(PMOS, pmos=True))
        self.ring()
        self.manifest(PMOS, device("A", "sg13_hv_pmos"))
        self.write("x1 " + PMOS)
        code, output = self.check()
        self.assertFailsWith(code, output, "x1.A (sg13_hv_pmos) lacks a closed n-well ring: "
                             "only a substrate ring (p+ outside NWell) encloses it")

    def test_only_one_of_two_devices_in_ring_fails(self):
        other = DEVICE.moved(0, 6000)
        for ringed, bare in (("A", "B"), ("B", "A")):
            with self.subTest(ringed=ringed):
                self.setUp(f".{ringed}")
                self.place(self.variant(boxes=(DEVICE, other)))
                self.ring(hole=HOLE if ringed == "A" else HOLE.moved(0, 6000))
                self.manifest(NMOS, device("A"), device("B", box=other))
                self.write()
                code, output = self.check()
                self.assertIn(f"x1.{ringed} (sg13_hv_nmos) lies in a substrate ring on VSS", output)
                self.assertFailsWith(code, output, f"x1.{bare} (sg13_hv_nmos) lacks a closed substrate ring: "
                                     "no p+ ring encloses it", 1, 2)

    def test_ring_without_contacts_fails(self):
        code, output = self.nmos_in_ring(contacts=False)
        self.assertFailsWith(code, output, "x1.A (sg13_hv_nmos) lacks a tied substrate ring: "
                             "the closed p+ ring around it has no contacts")

    def test_ring_without_label_fails(self):
        code, output = self.nmos_in_ring(label=None)
        self.assertFailsWith(code, output, "x1.A (sg13_hv_nmos) lacks a tied substrate ring: "
                             "the Metal1 on the contacts of the p+ ring around it carries no label")

    def test_inner_ring_without_contacts_outer_ring_tied_passes(self):
        self.place(self.variant())
        self.ring(contacts=False, label=None)
        self.ring(hole=HOLE.enlarged(2000, 2000), label="GND")
        self.manifest(NMOS, device("A"))
        self.write()
        code, output = self.check()
        self.assertEqual(code, 0, output)
        self.assertIn("lies in a substrate ring on GND", output)

    def test_variant_placed_inside_and_outside_ring_fails(self):
        cell = self.variant()
        self.place(cell)
        self.place(cell, db.Trans(10000, 0))
        self.ring()
        self.manifest(NMOS, device("A"))
        self.write()
        code, output = self.check()
        self.assertIn("x1.A (sg13_hv_nmos, placement 1 of 2 at (0.000, 0.000) um) lies in a substrate ring", output)
        self.assertFailsWith(code, output, "x1.A (sg13_hv_nmos, placement 2 of 2 at (10.000, 0.000) um) "
                             "lacks a closed substrate ring: no p+ ring encloses it", 1, 2)

    def test_model_without_ring_kind_fails(self):
        self.place(self.variant())
        self.ring()
        self.manifest(NMOS, device("A", "sg13_lv_nmos"))
        self.write()
        code, output = self.check()
        self.assertFailsWith(code, output, "x1.A (sg13_lv_nmos) has no ring kind for model sg13_lv_nmos")

    # INPUTS THAT CANNOT BE JUDGED
    def test_variant_not_placed_fails(self):
        for drawn in (True, False):
            with self.subTest(drawn=drawn):
                self.setUp(f".{drawn}")
                self.place(self.variant())
                self.ring()
                if drawn:
                    self.variant("agora_pair_nmos_spare")
                self.manifest(NMOS, device("A"))
                self.manifest("agora_pair_nmos_spare", device("A"))
                self.write("x1 " + NMOS, "x2 agora_pair_nmos_spare")
                code, output = self.check()
                self.assertCannotRun(code, output, "variant agora_pair_nmos_spare of instance x2 is not placed")

    def test_missing_gds_fails(self):
        self.manifest(NMOS, device("A"))
        self.variants.write_text(f"x1 {NMOS}\n")
        code, output = self.check()
        self.assertCannotRun(code, output, "no file", str(self.gds))

    def test_text_file_fails(self):
        self.gds.write_text("not a layout\n")
        self.variants.write_text(f"x1 {NMOS}\n")
        code, output = self.check()
        self.assertCannotRun(code, output, "is not a GDS file")

    def test_missing_top_cell_fails(self):
        self.place(self.variant())
        self.top.name = "other"
        self.manifest(NMOS, device("A"))
        self.write()
        code, output = self.check()
        self.assertCannotRun(code, output, f"no cell {TOP} in")

    def test_missing_variants_fails(self):
        self.place(self.variant())
        self.write()
        self.variants.unlink()
        code, output = self.check()
        self.assertCannotRun(code, output, "no variants file")

    def test_garbled_variants_fails(self):
        self.place(self.variant())
        self.manifest(NMOS, device("A"))
        for text, words in ((f"x1 {NMOS} extra\n", "line 1"), (f"x1 {NMOS}\nx2 {{{NMOS}\n", "line 2"),
                            ("\n", "lists no variant")):
            with self.subTest(text=text):
                self.write()
                self.variants.write_text(text)
                code, output = self.check()
                self.assertCannotRun(code, output, words)

    def test_missing_manifest_fails(self):
        self.place(self.variant())
        self.write()
        code, output = self.check()
        self.assertCannotRun(code, output, f"no manifest for {NMOS}")

    def test_missing_tiles_folder_fails(self):
        self.place(self.variant())
        self.write()
        code, output = self.check(self.gds, self.variants, self.work / "absent")
        self.assertCannotRun(code, output, "no folder")

    def test_garbled_manifest_fails(self):
        self.place(self.variant())
        self.ring()
        self.write()
        cases = (
            (f"cell {NMOS}\ndevices {{{{{device('A')}}}\n", "unmatched open brace"),
            (f"cell {NMOS}\ndevices\n", "3 elements do not make a dict"),
            (f"cell {NMOS}\ndevices {{{{{device('A')} ng}}}}\n", "device 1 of"),
            (f"cell {NMOS}\n", "has no key devices"),
            (f"devices {{{{{device('A')}}}}}\n", "has no key cell"),
            (f"cell other\ndevices {{{{{device('A')}}}}}\n", "describes cell other"),
            (f"cell {NMOS}\ndevices {{{{{device('A', drop=('model',))}}}}}\n", "has no key model"),
            (f"cell {NMOS}\ndevices {{{{{device('A', drop=('tags',))}}}}}\n", "has no key tags"),
            (f"cell {NMOS}\ndevices {{{{{device('A', box=db.Box(0, 0, 2000, 0))}}}}}\n", "empty box"),
        )
        for text, words in cases:
            with self.subTest(words=words):
                self.manifest(NMOS, text=text)
                code, output = self.check()
                self.assertCannotRun(code, output, words)

    def test_extent_garbled_fails(self):
        self.place(self.variant())
        self.ring()
        self.write()
        for extent, words in (("0 0 2", "3 values"), ("0 0 2 one", "'one' is not a number"),
                              ("0 0 2.0005 1", "not on the database grid")):
            with self.subTest(extent=extent):
                text = device("A").replace("{0.000 0.000 2.000 1.000}", f"{{{extent}}}")
                self.manifest(NMOS, text=f"cell {NMOS}\ndevices {{{{{text}}}}}\n")
                code, output = self.check()
                self.assertCannotRun(code, output, words)

    def test_sensitive_device_without_extent_fails(self):
        self.place(self.variant())
        self.ring()
        self.manifest(NMOS, device("A", drop=("extent",)))
        self.write()
        code, output = self.check()
        self.assertCannotRun(code, output, "sensitive device A", "has no extent")

    def test_untagged_device_without_extent_passes(self):
        self.place(self.variant())
        self.manifest(NMOS, device("A", tags="", drop=("extent",)))
        self.write()
        code, output = self.check()
        self.assertEqual(code, 0, output)

    def test_wrong_argument_count_fails(self):
        code, output = self.check(self.gds, self.variants)
        self.assertCannotRun(code, output, "usage")


if __name__ == "__main__":
    unittest.main()
