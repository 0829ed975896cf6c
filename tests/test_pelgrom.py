import contextlib
import io
import math
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))
sys.path.insert(0, str(ROOT / "tests"))

from kit_spice import MODELS, SpiceTest  # noqa: E402
import pelgrom  # noqa: E402
from pelgrom import HandError  # noqa: E402

MISMATCH = MODELS / "sg13g2_moshv_mismatch.lib"
MODEL = MODELS / "sg13g2_moshv_mod_mismatch.lib"
SCHEMATIC_TOP = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def parameter_text(**values):
    lines = []
    for device in ("sg13g2_hv_nmos", "sg13g2_hv_pmos"):
        for part, value in (("delvto", "0.007"), ("factuo", "0.005"), ("dw", "3e-9"), ("dl", "3e-9")):
            name = f"{device}_{part}_mm"
            if values.get(name) is not None:
                value = values[name]
            if value != "":
                lines.append(f".param {name} = {value}")
    return "\n".join(lines) + "\n"


class Pelgrom(SpiceTest):
    prefix = "pelgrom."

    def schematic(self, name, *instances):
        text = SCHEMATIC_TOP + "".join(f"C {{{symbol}}} 0 0 0 0 {{{attributes}}}\n" for symbol, attributes in instances)
        return self.file(name, text)

    # KIT PARAMETERS
    def test_parameters_of_kit(self):
        found = pelgrom.kit_parameters(MISMATCH)
        self.assertEqual(found["nmos"], {"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9})
        self.assertEqual(found["pmos"], {"delvto": 0.0045, "factuo": 0.004, "dw": 3e-9, "dl": 3e-9})

    def test_parameters_spacing_and_case(self):
        text = parameter_text().replace(".param sg13g2_hv_pmos_dl_mm = 3e-9", "  .PARAM sg13g2_hv_pmos_dl_mm=2e-9")
        self.assertEqual(pelgrom.kit_parameters(self.file("spaced.lib", text))["pmos"]["dl"], 2e-9)

    def test_parameter_missing(self):
        path = self.file("short.lib", parameter_text(sg13g2_hv_pmos_dl_mm=""))
        with self.assertRaisesRegex(HandError, "no .param sg13g2_hv_pmos_dl_mm"):
            pelgrom.kit_parameters(path)

    def test_parameter_garbled(self):
        for value in ("abc", "0.007.1", "nan", "inf", "-0.007"):
            with self.subTest(value=value):
                path = self.file("garbled.lib", parameter_text(sg13g2_hv_nmos_delvto_mm=value))
                with self.assertRaisesRegex(HandError, "sg13g2_hv_nmos_delvto_mm"):
                    pelgrom.kit_parameters(path)

    def test_parameter_file_missing(self):
        with self.assertRaisesRegex(HandError, "cannot read the kit mismatch file"):
            pelgrom.kit_parameters(Path(self.folder.name) / "none.lib")

    def test_forms_of_kit(self):
        self.assertIsNone(pelgrom.check_forms(MODEL))

    def test_form_changed(self):
        text = MODEL.read_text()
        for old, new, device in (("sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_pmos_delvto_mm/sqrt(m*w*1e6)",
                                  "sg13_hv_pmos"),
                                 ("agauss(l, sg13g2_hv_nmos_dl_mm", "agauss(l, 0", "sg13_hv_nmos")):
            with self.subTest(device=device):
                path = self.file("changed.lib", text.replace(old, new))
                with self.assertRaisesRegex(HandError, f"subcircuit {device} in .* lacks"):
                    pelgrom.check_forms(path)

    def test_form_subcircuit_missing(self):
        path = self.file("nmos_only.lib", MODEL.read_text().replace(".subckt sg13_hv_pmos", ".subckt other_pmos"))
        with self.assertRaisesRegex(HandError, "no subcircuit sg13_hv_pmos"):
            pelgrom.check_forms(path)

    # GEOMETRY FROM THE SCHEMATICS
    def test_geometry_of_cells(self):
        cells = ROOT / "cells"
        pair = pelgrom.geometry("pair_n_in", cells / "pair_n_in" / "pair_n_in.sch")
        self.assertEqual((pair["kind"], pair["w"], pair["l"], pair["finger"], pair["fingers"]), ("nmos", 8, 1, 2, 4))
        self.assertEqual(pelgrom.geometry("pair_p_in", cells / "pair_p_in" / "pair_p_in.sch")["kind"], "pmos")
        unit = pelgrom.geometry("mirror_p_bias", cells / "mirror_p_bias" / "mirror_p_bias.sch")
        self.assertEqual((unit["kind"], unit["w"], unit["l"], unit["finger"], unit["ratio"]), ("pmos", 8, 2, 4, [1, 4, 4]))

    def test_geometry_quoted_and_with_path(self):
        path = self.schematic("quoted.sch", ("iopin.sym", "name=p1 lab=VSS"),
                              ("tiles/xschem/agora_mirror.sym", 'name=x1 type=nmos w=6 l=3 ratio="2, 4, 8"'))
        unit = pelgrom.geometry("mirror_n_bias", path)
        self.assertEqual((unit["w"], unit["finger"], unit["ratio"]), (6, 3, [2, 4, 8]))

    def test_geometry_garbled(self):
        cases = (("pair_n_in", "agora_pair.sym", "name=x1 type=nmos w=8 l=1", "nf="),
                 ("pair_n_in", "agora_pair.sym", "name=x1 type=nmos w=8 l=1 nf=0", "nf=0"),
                 ("pair_n_in", "agora_pair.sym", "name=x1 type=nmos w=abc l=1 nf=4", "w=abc"),
                 ("pair_n_in", "agora_pair.sym", "name=x1 type=nmos w=8 l=-1 nf=4", "l=-1"),
                 ("pair_n_in", "agora_pair.sym", "name=x1 type=nfet w=8 l=1 nf=4", "type=nfet"),
                 ("mirror_n_bias", "agora_mirror.sym", "name=x1 type=nmos w=4 l=2 ratio=1,4", "ratio=1,4"),
                 ("mirror_n_bias", "agora_mirror.sym", "name=x1 type=nmos w=4 l=2 ratio=1,x,4", "ratio=x"),
                 ("mirror_n_bias", "agora_mirror.sym", "name=x1 type=nmos w=4 l=2", "ratio="))
        for cell, symbol, attributes, message in cases:
            with self.subTest(attributes=attributes):
                path = self.schematic("garbled.sch", (symbol, attributes))
                with self.assertRaisesRegex(HandError, f"cannot read {message}"):
                    pelgrom.geometry(cell, path)

    def test_geometry_instances_counted(self):
        pair = ("agora_pair.sym", "name=x1 type=nmos w=8 l=1 nf=4")
        for instances, count in (((pair, pair), 2), ((("agora_mirror.sym", "name=x1 ratio=1,4,4"),), 0)):
            with self.subTest(count=count):
                with self.assertRaisesRegex(HandError, f"has {count} agora_pair instances"):
                    pelgrom.geometry("pair_n_in", self.schematic("count.sch", *instances))

    def test_geometry_schematic_missing(self):
        with self.assertRaisesRegex(HandError, "cannot read the schematic"):
            pelgrom.geometry("pair_n_in", Path(self.folder.name) / "none.sch")

    # HAND FIGURES
    def test_finger_sigmas_by_hand(self):
        parameters = {"delvto": 0.01, "factuo": 0.02, "dw": 2e-9, "dl": 0.0}
        vt, beta = pelgrom.finger_sigmas(parameters, 2.0, 2.0)
        self.assertAlmostEqual(vt, 0.005, places=12)
        self.assertAlmostEqual(beta, math.hypot(0.01, 0.001), places=12)
        vt, beta = pelgrom.finger_sigmas(parameters | {"dw": 0.0, "dl": 4e-9}, 8.0, 2.0)
        self.assertAlmostEqual(vt, 0.0025, places=12)
        self.assertAlmostEqual(beta, math.hypot(0.005, 0.002), places=12)

    def test_pair_sigma_by_hand(self):
        parameters = {"delvto": 0.007, "factuo": 0.0, "dw": 0.0, "dl": 0.0}
        shape = {"finger": 2.0, "l": 1.0, "fingers": 4}
        self.assertAlmostEqual(pelgrom.pair_sigma(parameters, shape, 10.0)["offset"], 0.0035, places=12)
        wider = pelgrom.pair_sigma(parameters, shape | {"fingers": 16}, 10.0)["offset"]
        self.assertAlmostEqual(wider, 0.00175, places=12)
        sigma = pelgrom.pair_sigma(parameters | {"factuo": 0.02}, {"finger": 4.0, "l": 1.0, "fingers": 1}, 10.0)
        self.assertAlmostEqual(sigma["beta"], 0.01 * math.sqrt(2), places=12)
        self.assertAlmostEqual(sigma["offset"], math.hypot(0.0035 * math.sqrt(2), 0.001 * math.sqrt(2)), places=12)

    def test_mirror_sigma_by_hand(self):
        parameters = {"delvto": 0.007, "factuo": 0.0, "dw": 0.0, "dl": 0.0}
        shape = {"finger": 2.0, "l": 2.0, "ratio": [1, 4, 2]}
        sigma = pelgrom.mirror_sigma(parameters, shape, 10.0)
        self.assertAlmostEqual(sigma["OUT1"]["error"], 10.0 * 0.0035 * math.sqrt(1 / 2 + 1 / 8), places=12)
        self.assertAlmostEqual(sigma["OUT2"]["error"], 10.0 * 0.0035 * math.sqrt(1 / 2 + 1 / 4), places=12)
        swapped = pelgrom.mirror_sigma(parameters, shape | {"ratio": [1, 2, 4]}, 10.0)
        self.assertAlmostEqual(swapped["OUT1"]["error"], sigma["OUT2"]["error"], places=15)
        self.assertAlmostEqual(swapped["OUT2"]["error"], sigma["OUT1"]["error"], places=15)
        doubled = pelgrom.mirror_sigma(parameters, shape | {"ratio": [2, 8, 4]}, 10.0)
        self.assertAlmostEqual(doubled["OUT1"]["error"] * math.sqrt(2), sigma["OUT1"]["error"], places=12)

    def test_mirror_sigma_beta_term(self):
        parameters = {"delvto": 0.0, "factuo": 0.01, "dw": 0.0, "dl": 0.0}
        sigma = pelgrom.mirror_sigma(parameters, {"finger": 1.0, "l": 1.0, "ratio": [1, 1, 1]}, 10.0)
        self.assertAlmostEqual(sigma["OUT1"]["error"], 0.01, places=12)

    # OPERATING POINT
    def test_bias_decks(self):
        cells = ROOT / "cells"
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/kit"}):
            n = pelgrom.bias_deck("pair_n_in", pelgrom.geometry("pair_n_in", cells / "pair_n_in" / "pair_n_in.sch"))
            p = pelgrom.bias_deck("pair_p_in", pelgrom.geometry("pair_p_in", cells / "pair_p_in" / "pair_p_in.sch"))
            unit = pelgrom.bias_deck("mirror_n_bias", {"style": "mirror", "kind": "nmos", "w": 4.0, "l": 2.0,
                                                       "finger": 2.0, "ratio": [2, 4, 4]})
        for line in ("X1 D G S B sg13_hv_nmos w=8u l=1u ng=4", "VD D 0 dc 2.3", "VG G 0 dc 1.35", "IS S 0 dc 1e-05",
                     "VB B 0 dc 0", ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"):
            self.assertIn(f"\n{line}\n", n)
        for line in ("X1 D G S B sg13_hv_pmos w=8u l=1u ng=4", "VD D 0 dc 0.3", "VG G 0 dc 0.45", "IS 0 S dc 1e-05",
                     "VB B 0 dc 3.3", "let gm = @n.x1.nsg13_hv_pmos[gm]"):
            self.assertIn(f"\n{line}\n", p)
        for line in ("X1 D G S B sg13_hv_nmos w=8u l=2u ng=4", "VGD G D dc 0", "VS S 0 dc 0", "ID 0 D dc 5e-06"):
            self.assertIn(f"\n{line}\n", unit)

    def test_ratio_refused(self):
        for gm, current in ((0.0, 1e-5), (1e-4, 0.0), (-1e-4, 1e-5), (float("nan"), 1e-5)):
            with self.subTest(gm=gm, current=current):
                with self.assertRaisesRegex(HandError, "the kit device gives"):
                    pelgrom.transconductance_ratio({"gm": gm, "id": current})

    def test_gm_over_id_on_kit(self):
        cells = ROOT / "cells"
        with mock.patch.dict(os.environ):
            for index, cell in enumerate(pelgrom.CELLS):
                with self.subTest(cell=cell):
                    folder = Path(self.folder.name) / f"bias_{index}"
                    folder.mkdir()
                    shape = pelgrom.geometry(cell, cells / cell / f"{cell}.sch")
                    gm_id = pelgrom.gm_over_id(cell, shape, folder)
                    self.assertGreater(gm_id, 3.0)
                    self.assertLess(gm_id, 30.0)

    def test_gm_over_id_ngspice_fails(self):
        folder = Path(self.folder.name) / "bias_unknown"
        folder.mkdir()
        shape = {"style": "pair", "kind": "nmos", "w": 8.0, "l": 1.0, "finger": 2.0, "fingers": 4}
        deck = pelgrom.bias_deck("pair_n_in", shape).replace("sg13_hv_nmos w=", "no_such_device w=")
        with mock.patch.dict(os.environ), mock.patch.object(pelgrom, "bias_deck", return_value=deck):
            with self.assertRaisesRegex(HandError, "ngspice"):
                pelgrom.gm_over_id("pair_n_in", shape, folder)

    # COMMAND
    def command(self, arguments, environment=None):
        output = io.StringIO()
        with mock.patch.dict(os.environ, environment or {}), contextlib.redirect_stdout(output):
            code = pelgrom.main(arguments)
        return code, output.getvalue()

    def test_main_unknown_cell(self):
        code, output = self.command(["pair_x"])
        self.assertEqual(code, 1)
        self.assertIn("no cell pair_x", output)

    def test_main_without_kit(self):
        code, output = self.command(["pair_n_in"], {"PDK_ROOT": ""})
        self.assertEqual(code, 1)
        self.assertIn("PDK_ROOT is not set", output)

    def test_main_pair_figures(self):
        code, output = self.command(["pair_n_in"])
        self.assertEqual(code, 0, output)
        figures = dict(line.split(" = ") for line in output.splitlines()[1:])
        self.assertEqual(list(figures), ["pair_n_in.gm_id", "pair_n_in.sigma_vt_mv", "pair_n_in.sigma_beta_pct",
                                         "pair_n_in.sigma_offset_mv"])
        self.assertEqual(figures["pair_n_in.sigma_vt_mv"], "3.5000")
        self.assertGreater(float(figures["pair_n_in.sigma_offset_mv"]), 3.5)
        self.assertLess(float(figures["pair_n_in.sigma_offset_mv"]), 3.6)


if __name__ == "__main__":
    unittest.main()
