import contextlib
import io
import os
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mirror"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

from kit_spice import VDD, SpiceTest  # noqa: E402
import mirror  # noqa: E402
from mirror import BenchError  # noqa: E402

PORTS = {"mirror_n_bias": "IREF OUT1 OUT2 VCASC VSS", "mirror_p_bias": "IREF OUT1 OUT2 VCASC VDD VSS"}
SCHEMATIC_TOP = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def figures_text(values, **texts):
    return "".join(f"{name} = {texts.get(name, f'{value:.10e}')}\n" for name, value in values.items())


def good_figures():
    values = {"vgate": 0.82}
    for name in mirror.OUTPUTS:
        key = name.lower()
        values |= {f"i_{key}": 20e-6, f"i_{key}_high": 20.001e-6, f"i_{key}_low": 19.999e-6}
    return values


class Mirror(SpiceTest):
    prefix = "mirror."
    cases = CASES

    def schematic(self, name, attributes, symbol="agora_mirror.sym"):
        return self.file(name, SCHEMATIC_TOP + f"C {{{symbol}}} 0 0 0 0 {{{attributes}}}\n")

    def simulate(self, name, netlist, cell, schematic):
        with mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": self.folder.name}):
            return mirror.run(self.work(name), self.header, CASES / netlist, cell, VDD, CASES / schematic)

    # RATIO FROM THE SCHEMATIC
    def test_ratio_of_case(self):
        self.assertEqual(mirror.read_ratio(CASES / "mirror_n_bias.sch"), (1, 4, 4))
        self.assertEqual(mirror.read_ratio(CASES / "mirror_n_swapped.sch"), (1, 2, 4))

    def test_ratio_quoted_with_path(self):
        path = self.schematic("quoted.sch", 'name=x1 type=pmos ratio="1, 2, 8" dummies=1', "tiles/xschem/agora_mirror.sym")
        self.assertEqual(mirror.read_ratio(path), (1, 2, 8))

    def test_ratio_beside_other_instances(self):
        text = SCHEMATIC_TOP + "C {iopin.sym} 0 120 0 0 {name=p5 lab=VSS}\n" \
            + "C {agora_pair.sym} 0 0 0 0 {name=x2 type=nmos w=8 l=1 nf=4}\n" \
            + "C {agora_mirror.sym} 0 0 0 0 {name=x1 type=nmos ratio=2,4,6}\n"
        self.assertEqual(mirror.read_ratio(self.file("others.sch", text)), (2, 4, 6))

    def test_ratio_schematic_missing(self):
        with self.assertRaisesRegex(BenchError, "cannot read the schematic"):
            mirror.read_ratio(Path(self.folder.name) / "none.sch")

    def test_ratio_no_mirror_instance(self):
        path = self.schematic("pair.sch", "name=x1 type=nmos w=8 l=1 nf=4", "agora_pair.sym")
        with self.assertRaisesRegex(BenchError, "no agora_mirror instance"):
            mirror.read_ratio(path)

    def test_ratio_two_mirror_instances(self):
        text = SCHEMATIC_TOP + "C {agora_mirror.sym} 0 0 0 0 {name=x1 ratio=1,4,4}\n" * 2
        with self.assertRaisesRegex(BenchError, "2 agora_mirror instances"):
            mirror.read_ratio(self.file("two.sch", text))

    def test_ratio_attribute_missing(self):
        path = self.schematic("bare.sch", "name=x1 type=nmos w=4 l=2")
        with self.assertRaisesRegex(BenchError, "no single ratio"):
            mirror.read_ratio(path)

    def test_ratio_garbled(self):
        for ratio in ("1,4", "1,4,4,4", "1,x,4", "1,0,4", "1,-4,4", "1.5,4,4", "1,,4", "", "1;4;4"):
            with self.subTest(ratio=ratio):
                path = self.schematic("garbled.sch", f"name=x1 type=nmos ratio={ratio} dummies=1")
                with self.assertRaisesRegex(BenchError, "cannot read ratio="):
                    mirror.read_ratio(path)

    # PORTS OF THE EXTRACTED NETLIST
    def test_ports_of_cases(self):
        for name, cell in (("mirror_n_bias.spice", "mirror_n_bias"), ("mirror_p_bias.spice", "mirror_p_bias")):
            with self.subTest(cell=cell):
                self.assertIsNone(mirror.check_ports(CASES / name, cell))

    def test_ports_file_missing(self):
        with self.assertRaisesRegex(BenchError, "cannot read the netlist"):
            mirror.check_ports(Path(self.folder.name) / "none.spice", "mirror_n_bias")

    def test_ports_subcircuit_missing(self):
        path = self.file("other.spice", f".subckt mirror_other {PORTS['mirror_n_bias']}\n.ends\n")
        with self.assertRaisesRegex(BenchError, "no subcircuit mirror_n_bias"):
            mirror.check_ports(path, "mirror_n_bias")

    def test_ports_wrong(self):
        for ports in ("IREF OUT2 OUT1 VCASC VSS", "IREF OUT1 OUT2 VCASC", PORTS["mirror_p_bias"]):
            with self.subTest(ports=ports):
                path = self.file("wrong.spice", f".subckt mirror_n_bias {ports}\n.ends\n")
                with self.assertRaisesRegex(BenchError, "has the ports"):
                    mirror.check_ports(path, "mirror_n_bias")

    def test_unknown_cell(self):
        with self.assertRaisesRegex(BenchError, "no cell mirror_x"):
            mirror.check_ports(CASES / "mirror_n_bias.spice", "mirror_x")

    # NGSPICE OUTPUT
    def test_read_every_figure(self):
        text = "Circuit: mirror\n\n" + figures_text(good_figures()) + "ngspice-45 done\n"
        figures = mirror.read_figures(text, mirror.measured_names())
        self.assertEqual(set(figures), set(mirror.measured_names()))
        self.assertAlmostEqual(figures["i_out2_high"], 20.001e-6, delta=1e-15)

    def test_read_figure_missing(self):
        values = good_figures()
        del values["i_out2_low"]
        with self.assertRaisesRegex(BenchError, "no i_out2_low"):
            mirror.read_figures(figures_text(values), mirror.measured_names())

    def test_read_garbled(self):
        for value in ("1.2.3", "abc", "nan", "inf"):
            with self.subTest(value=value):
                text = figures_text(good_figures(), i_out1=value)
                with self.assertRaisesRegex(BenchError, "i_out1"):
                    mirror.read_figures(text, mirror.measured_names())

    # ERRORS AGAINST THE DRAWN RATIO
    def test_errors_by_hand(self):
        errors = mirror.ratio_errors((1, 4, 4), {"OUT1": 20e-6, "OUT2": 15e-6})
        self.assertAlmostEqual(errors["OUT1"], 0.0, places=9)
        self.assertAlmostEqual(errors["OUT2"], -25.0, places=9)

    def test_errors_uneven_reference(self):
        errors = mirror.ratio_errors((2, 4, 6), {"OUT1": 10.1e-6, "OUT2": 15e-6})
        self.assertAlmostEqual(errors["OUT1"], 1.0, places=9)
        self.assertAlmostEqual(errors["OUT2"], 0.0, places=9)

    def test_worst_both_orders(self):
        self.assertEqual(mirror.worst({"OUT1": 0.3, "OUT2": -0.4}), "OUT2")
        self.assertEqual(mirror.worst({"OUT1": -0.4, "OUT2": 0.3}), "OUT1")
        self.assertEqual(mirror.worst({"OUT2": -0.4, "OUT1": 0.3}), "OUT2")

    def printed(self, errors):
        result = {"ratio": (1, 4, 4), "vcasc": 1.3, "vgate": 0.8, "errors": errors,
                  "currents": {name: 20e-6 for name in mirror.OUTPUTS},
                  "changes": {name: 0.01 for name in mirror.OUTPUTS}}
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            mirror.report(result)
        return output.getvalue()

    def test_err_pct_printed_both_orders(self):
        for errors in ({"OUT1": 0.3, "OUT2": -0.4}, {"OUT1": -0.4, "OUT2": 0.3}):
            with self.subTest(errors=errors):
                output = self.printed(errors)
                self.assertTrue(output.endswith("err_pct = 0.4000\n"), output)

    # SIGNED ERROR OF THE WORST OUTPUT
    def test_err_signed_both_orders(self):
        cases = (({"OUT1": 0.3, "OUT2": -0.4}, "-0.4000"), ({"OUT1": -0.4, "OUT2": 0.3}, "-0.4000"),
                 ({"OUT1": -0.3, "OUT2": 0.4}, "0.4000"), ({"OUT1": 0.4, "OUT2": -0.3}, "0.4000"))
        for errors, expected in cases:
            with self.subTest(errors=errors):
                output = self.printed(errors)
                self.assertIn(f"\nerr_signed_pct = {expected}\nerr_pct = 0.4000\n", output)

    def test_err_signed_tie_takes_first_output(self):
        for errors, expected in (({"OUT1": 0.4, "OUT2": -0.4}, "0.4000"), ({"OUT1": -0.4, "OUT2": 0.4}, "-0.4000"),
                                 ({"OUT1": 0.25, "OUT2": 0.25}, "0.2500")):
            with self.subTest(errors=errors):
                self.assertIn(f"\nerr_signed_pct = {expected}\n", self.printed(errors))

    def test_err_signed_beyond_limit_both_signs(self):
        for errors, expected in (({"OUT1": 0.1, "OUT2": 3.0001}, "3.0001"), ({"OUT1": -3.0001, "OUT2": 2.9}, "-3.0001")):
            with self.subTest(errors=errors):
                self.assertIn(f"\nerr_signed_pct = {expected}\n", self.printed(errors))

    # SATURATION CHECK
    def test_saturation_changes(self):
        figures = good_figures() | {"i_out2_high": 20.01e-6, "i_out2_low": 19.996e-6}
        changes = mirror.saturation(figures)
        self.assertAlmostEqual(changes["OUT1"], 0.005, places=9)
        self.assertAlmostEqual(changes["OUT2"], 0.05, places=9)
        failures = mirror.out_of_saturation(changes)
        self.assertEqual(len(failures), 1)
        self.assertIn("OUT2 moves by 0.0500 %", failures[0])

    def test_saturation_limit(self):
        self.assertEqual(mirror.out_of_saturation({"OUT1": mirror.SATURATION_LIMIT, "OUT2": 0.0}), [])
        self.assertEqual(len(mirror.out_of_saturation({"OUT1": mirror.SATURATION_LIMIT * 1.01, "OUT2": 0.0})), 1)
        self.assertEqual(len(mirror.out_of_saturation({"OUT1": float("nan"), "OUT2": 0.0})), 1)

    def test_saturation_without_current(self):
        for value in (0.0, -20e-6):
            with self.subTest(value=value):
                with self.assertRaisesRegex(BenchError, "OUT1 carries"):
                    mirror.saturation(good_figures() | {"i_out1": value})

    # CASCODE GATE
    def test_cascode_beyond_gate(self):
        self.assertAlmostEqual(mirror.cascode_voltage("mirror_n_bias", 0.8, VDD), 0.8 + mirror.CASCODE_STEP)
        self.assertAlmostEqual(mirror.cascode_voltage("mirror_p_bias", 2.4, VDD), 2.4 - mirror.CASCODE_STEP)

    def test_cascode_outside_supply(self):
        for cell, gate in (("mirror_n_bias", 3.0), ("mirror_p_bias", 0.3), ("mirror_n_bias", 3.4), ("mirror_n_bias", -0.1)):
            with self.subTest(cell=cell, gate=gate):
                with self.assertRaisesRegex(BenchError, "outside the supply"):
                    mirror.cascode_voltage(cell, gate, VDD)

    # DECKS
    def test_reference_direction(self):
        n = mirror.measure_deck("h.spice", "n.spice", "mirror_n_bias", VDD, 1.3)
        p = mirror.measure_deck("h.spice", "p.spice", "mirror_p_bias", VDD, 2.0)
        self.assertIn("\nIIREF VDD IREF dc 5e-06\n", n)
        self.assertIn("\nIIREF IREF 0 dc 5e-06\n", p)
        self.assertIn("\nX1 IREF OUT1 OUT2 VCASC VDD VSS mirror_p_bias\n", p)
        self.assertIn("let i_out1 = -i(vout1)", n)
        self.assertIn("let i_out1 = i(vout1)", p)

    def test_drains_moved_one_at_a_time(self):
        text = mirror.measure_deck("h.spice", "n.spice", "mirror_n_bias", VDD, 1.3)
        self.assertIn("\nVOUT1 OUT1 0 dc 1.65\n", text)
        self.assertEqual(re.findall(r"alter vout1 dc = (\S+)", text), ["1.75", "1.55", "1.65"])
        self.assertEqual(re.findall(r"alter vout2 dc = (\S+)", text), ["1.75", "1.55", "1.65"])

    def test_gate_deck_cascodes_on(self):
        self.assertIn("\nVVCASC VCASC 0 dc 3.300000\n", mirror.gate_deck("h", "n", "mirror_n_bias", VDD))
        self.assertIn("\nVVCASC VCASC 0 dc 0.000000\n", mirror.gate_deck("h", "p", "mirror_p_bias", VDD))

    # SIMULATION AT TT
    def test_correct_nmos(self):
        result = self.simulate("correct_n", "mirror_n_bias.spice", "mirror_n_bias", "mirror_n_bias.sch")
        for name in mirror.OUTPUTS:
            self.assertAlmostEqual(result["currents"][name] * 1e6, 20.0, delta=0.1, msg=name)
            self.assertLess(abs(result["errors"][name]), 0.5, name)
        self.assertEqual(mirror.out_of_saturation(result["changes"]), [])
        self.assertAlmostEqual(result["vcasc"] - result["vgate"], mirror.CASCODE_STEP, delta=0.02)

    def test_correct_pmos(self):
        result = self.simulate("correct_p", "mirror_p_bias.spice", "mirror_p_bias", "mirror_p_bias.sch")
        for name in mirror.OUTPUTS:
            self.assertAlmostEqual(result["currents"][name] * 1e6, 20.0, delta=0.1, msg=name)
            self.assertLess(abs(result["errors"][name]), 0.5, name)
        self.assertEqual(mirror.out_of_saturation(result["changes"]), [])
        self.assertAlmostEqual(result["vgate"] - result["vcasc"], mirror.CASCODE_STEP, delta=0.02)

    def test_unit_left_out(self):
        for cell, netlist in (("mirror_n_bias", "mirror_n_short.spice"), ("mirror_p_bias", "mirror_p_short.spice")):
            with self.subTest(cell=cell):
                result = self.simulate(f"short_{cell}", netlist, cell, f"{cell}.sch")
                self.assertLessEqual(result["errors"]["OUT2"], -24.5)
                self.assertGreater(result["errors"]["OUT2"], -26.0)
                self.assertLess(abs(result["errors"]["OUT1"]), 0.5)
                self.assertEqual(mirror.worst(result["errors"]), "OUT2")

    def test_outputs_swapped(self):
        result = self.simulate("swapped", "mirror_n_swapped.spice", "mirror_n_bias", "mirror_n_swapped.sch")
        self.assertAlmostEqual(result["errors"]["OUT1"], 100.0, delta=1.0)
        self.assertAlmostEqual(result["errors"]["OUT2"], -50.0, delta=1.0)
        self.assertEqual(mirror.worst(result["errors"]), "OUT1")

    def test_ngspice_fails(self):
        path = self.file("unknown_device.spice", f".subckt mirror_n_bias {PORTS['mirror_n_bias']}\n"
                         "XM0 IREF IREF VSS VSS no_such_device w=4u l=2u\n.ends\n")
        with mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": self.folder.name}):
            with self.assertRaisesRegex(BenchError, "ngspice"):
                mirror.run(self.work("unknown_device"), self.header, path, "mirror_n_bias", VDD,
                           CASES / "mirror_n_bias.sch")

    # COMMAND
    def command(self, arguments, environment, cell_schematic=None):
        root = Path(tempfile.mkdtemp(prefix="root.", dir=self.folder.name))
        if cell_schematic:
            cell, schematic = cell_schematic
            (root / "cells" / cell).mkdir(parents=True)
            shutil.copy(CASES / schematic, root / "cells" / cell / f"{cell}.sch")
        with mock.patch.object(mirror, "ROOT", root):
            return self.run_main(mirror.main, arguments, environment)

    def test_main_without_cell(self):
        code, output = self.command([], self.signoff_environment("no_cell", "mirror_n_bias.spice"))
        self.assertEqual(code, 1)
        self.assertIn("give one cell", output)

    def test_main_unknown_cell(self):
        code, output = self.command(["mirror_x"], self.signoff_environment("unknown", "mirror_n_bias.spice"))
        self.assertEqual(code, 1)
        self.assertIn("no cell mirror_x", output)

    def test_main_without_signoff_dir(self):
        environment = self.signoff_environment("no_dir", "mirror_n_bias.spice")
        del environment["SIGNOFF_DIR"]
        code, output = self.command(["mirror_n_bias"], environment)
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_DIR", output)

    def test_main_vdd_garbled(self):
        for index, vdd in enumerate(("abc", "nan", "-3.3", "0")):
            with self.subTest(vdd=vdd):
                environment = self.signoff_environment(f"vdd_{index}", "mirror_n_bias.spice")
                code, output = self.command(["mirror_n_bias"], environment | {"SIGNOFF_VDD": vdd})
                self.assertEqual(code, 1)
                self.assertIn("SIGNOFF_VDD", output)

    def test_main_schematic_missing(self):
        code, output = self.command(["mirror_n_bias"], self.signoff_environment("no_sch", "mirror_n_bias.spice"))
        self.assertEqual(code, 1)
        self.assertIn("cannot read the schematic", output)

    def test_main_prints_figures(self):
        code, output = self.command(["mirror_n_bias"], self.signoff_environment("main", "mirror_n_bias.spice"),
                                    ("mirror_n_bias", "mirror_n_bias.sch"))
        self.assertEqual(code, 0, output)
        figures = {}
        for line in output.splitlines():
            if "=" in line:
                name, value = (word.strip() for word in line.split("="))
                figures[name] = float(value)
        expected = ["i_out1_ua", "err_out1_pct", "i_out2_ua", "err_out2_pct", "vgate_v", "vcasc_v",
                    "sat_out1_pct", "sat_out2_pct", "err_signed_pct", "err_pct"]
        self.assertEqual(list(figures), expected)
        self.assertTrue(output.endswith(f"err_pct = {figures['err_pct']:.4f}\n"))
        self.assertLess(figures["err_pct"], 0.5)
        self.assertEqual(figures["err_signed_pct"], figures["err_out1_pct"])

    def test_main_signed_error_of_short_output(self):
        code, output = self.command(["mirror_n_bias"], self.signoff_environment("short", "mirror_n_short.spice"),
                                    ("mirror_n_bias", "mirror_n_bias.sch"))
        self.assertEqual(code, 0, output)
        signed = float(re.search(r"^err_signed_pct = (\S+)$", output, re.MULTILINE).group(1))
        self.assertAlmostEqual(signed, -24.94, delta=0.1)
        self.assertTrue(output.endswith(f"err_pct = {-signed:.4f}\n"), output)

    def test_main_fails_out_of_saturation(self):
        code, output = self.command(["mirror_n_bias"], self.signoff_environment("bare", "mirror_n_bare.spice"),
                                    ("mirror_n_bias", "mirror_n_bias.sch"))
        self.assertEqual(code, 1, output)
        self.assertIn("mirror: OUT2 moves by", output)
        self.assertNotIn("mirror: OUT1", output)


if __name__ == "__main__":
    unittest.main()
