import os
import re
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pair_offset"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

from kit_spice import VDD, SpiceTest, tt_header  # noqa: E402
import pair_offset  # noqa: E402
from pair_offset import BenchError  # noqa: E402

PORTS = {"pair_n_in": "INP INN DP DN TAIL VSS", "pair_p_in": "INP INN DP DN TAIL VDD VSS"}


def figures_text(values, **texts):
    return "".join(f"{name} = {texts.get(name, f'{value:.10e}')}\n" for name, value in values.items())


# a balanced NMOS pair at tt, as the deck prints it
def good_figures():
    return {"vin": 0.0, "vout": 0.0, "vtail": 0.4864, "vdp": 2.3, "vdn": 2.3, "vinp": 1.35, "vinn": 1.35,
            "vout_high": -0.0105, "vout_low": 0.0105}


def result_with(residual=0.0, vdg=(0.95, 0.95)):
    return {"offset": 0.0, "gain": 10.0, "residual": residual, "tail": 0.49,
            "point": {"vdg": dict(zip(pair_offset.DRAINS, vdg))}}


class PairOffset(SpiceTest):
    prefix = "pair_offset."
    cases = CASES

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.mismatch_header = Path(cls.folder.name) / "header_tt_mismatch.spice"
        text = tt_header().replace("cornerMOShv.lib mos_tt", "cornerMOShv.lib mos_tt_mismatch")
        cls.mismatch_header.write_text(text)

    def simulate(self, name, netlist, cell, header=None, vdd=VDD):
        with mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": self.folder.name}):
            return pair_offset.run(self.work(name), header or self.header, CASES / netlist, cell, vdd)

    # DECK
    def test_deck_nmos_bias(self):
        text = pair_offset.deck("h.spice", "n.spice", "pair_n_in", VDD)
        self.assertTrue(text.startswith("* pair_n_in: input offset at 1.35 V common mode, 20 uA tail\n"), text)
        for line in ('.include "h.spice"', '.include "n.spice"', "X1 INP INN DP DN TAIL VSS pair_n_in",
                     "VVDD VDD 0 dc 3.3", "ITAIL TAIL VSS dc 2e-05", "RDP VDD DP 100000", "RDN VDD DN 100000",
                     "VCM CM 0 dc 1.35"):
            self.assertIn(f"\n{line}\n", text)

    def test_deck_pmos_bias(self):
        text = pair_offset.deck("h.spice", "p.spice", "pair_p_in", 3.1)
        for line in ("X1 INP INN DP DN TAIL VDD VSS pair_p_in", "VVDD VDD 0 dc 3.1", "ITAIL VDD TAIL dc 2e-05",
                     "RDP DP VSS 30000", "RDN DN VSS 30000", "VCM CM 0 dc 0.45"):
            self.assertIn(f"\n{line}\n", text)

    def test_deck_loop_around_common_mode(self):
        text = pair_offset.deck("h.spice", "n.spice", "pair_n_in", VDD)
        difference = "(0.1 * tanh(v(LOOP) * (v(DP) - v(DN)) / 0.1) + v(NULL) + v(STEP))"
        self.assertIn(f"\nBINP INP CM V = {difference} / 2\n", text)
        self.assertIn(f"\nBINN INN CM V = -{difference} / 2\n", text)
        self.assertIn("\nVLOOP LOOP 0 dc 100000\n", text)

    def test_deck_opens_loop_at_offset(self):
        text = pair_offset.deck("h.spice", "n.spice", "pair_n_in", VDD)
        self.assertEqual(re.findall(r"^alter (\w+) dc = (\S+)$", text, re.MULTILINE),
                         [("vloop", "0"), ("vnull", "vin"), ("vstep", "0.001"), ("vstep", "-0.001")])
        self.assertEqual(text.count("\nop\n"), 3)
        for name in pair_offset.NAMES:
            self.assertRegex(text, rf"\nprint [\w ]*\b{name}\b")

    # NGSPICE OUTPUT
    def test_read_every_figure(self):
        text = "Circuit: pair\n\n" + figures_text(good_figures()) + "ngspice-45 done\n"
        figures = pair_offset.read_figures(text, pair_offset.NAMES)
        self.assertEqual(set(figures), set(pair_offset.NAMES))
        self.assertAlmostEqual(figures["vout_low"], 0.0105, delta=1e-15)

    def test_read_figure_missing(self):
        for name in ("vin", "vout_low"):
            with self.subTest(name=name):
                values = good_figures()
                del values[name]
                with self.assertRaisesRegex(BenchError, f"no {name}"):
                    pair_offset.read_figures(figures_text(values), pair_offset.NAMES)

    def test_read_garbled(self):
        for value in ("1.2.3", "abc", "nan", "inf", "-inf"):
            with self.subTest(value=value):
                text = figures_text(good_figures(), vin=value)
                with self.assertRaisesRegex(BenchError, "vin"):
                    pair_offset.read_figures(text, pair_offset.NAMES)

    # FIGURES BY HAND
    def test_gain_by_hand(self):
        self.assertAlmostEqual(pair_offset.open_loop_gain(good_figures()), 10.5, places=9)

    def test_gain_without_amplification(self):
        for high, low in ((0.0105, -0.0105), (0.001, 0.001)):
            with self.subTest(high=high, low=low):
                with self.assertRaisesRegex(BenchError, "INP does not drive DP"):
                    pair_offset.open_loop_gain(good_figures() | {"vout_high": high, "vout_low": low})

    def test_residual_at_input(self):
        self.assertAlmostEqual(pair_offset.residual(good_figures() | {"vout": 2e-6}, 10.0), 2e-7, delta=1e-18)
        self.assertAlmostEqual(pair_offset.residual(good_figures() | {"vout": -4e-7}, 2.0), -2e-7, delta=1e-18)

    def test_residual_limit(self):
        limit = pair_offset.RESIDUAL_LIMIT
        for residual in (limit, -limit, 0.0):
            with self.subTest(residual=residual):
                self.assertEqual(pair_offset.failures(result_with(residual)), [])
        for residual in (limit * 1.01, -limit * 1.01, float("nan")):
            with self.subTest(residual=residual):
                found = pair_offset.failures(result_with(residual))
                self.assertEqual(len(found), 1)
                self.assertIn("output difference left at the offset", found[0])

    def test_drain_margin_limit(self):
        self.assertEqual(pair_offset.failures(result_with(vdg=(0.0, 0.0))), [])
        for vdg, name in (((-0.001, 0.2), "DP"), ((0.2, -0.001), "DN")):
            with self.subTest(vdg=vdg):
                found = pair_offset.failures(result_with(vdg=vdg))
                self.assertEqual(len(found), 1)
                self.assertTrue(found[0].startswith(f"{name} stands -0.0010 V beyond its gate"), found[0])

    def test_nmos_operating_point_by_hand(self):
        figures = good_figures() | {"vdp": 2.2, "vdn": 2.4, "vinp": 1.352, "vinn": 1.348}
        point = pair_offset.operating_point("pair_n_in", figures, VDD)
        self.assertAlmostEqual(point["vgs"]["DP"], 1.352 - 0.4864, places=12)
        self.assertAlmostEqual(point["vds"]["DN"], 2.4 - 0.4864, places=12)
        self.assertAlmostEqual(point["vdg"]["DP"], 2.2 - 1.352, places=12)
        self.assertAlmostEqual(point["currents"]["DP"], 1.1 / 100e3, places=15)
        self.assertAlmostEqual(point["currents"]["DN"], 0.9 / 100e3, places=15)

    def test_pmos_operating_point_by_hand(self):
        figures = good_figures() | {"vtail": 1.91, "vdp": 0.3, "vdn": 0.33, "vinp": 0.452, "vinn": 0.448}
        point = pair_offset.operating_point("pair_p_in", figures, VDD)
        self.assertAlmostEqual(point["vgs"]["DP"], 1.91 - 0.452, places=12)
        self.assertAlmostEqual(point["vds"]["DN"], 1.91 - 0.33, places=12)
        self.assertAlmostEqual(point["vdg"]["DP"], 0.452 - 0.3, places=12)
        self.assertAlmostEqual(point["vdg"]["DN"], 0.448 - 0.33, places=12)
        self.assertAlmostEqual(point["currents"]["DN"], 0.33 / 30e3, places=15)

    def test_tail_outside_supply(self):
        for tail in (-0.2, 0.0, VDD, 4.0):
            with self.subTest(tail=tail):
                with self.assertRaisesRegex(BenchError, "TAIL sits at"):
                    pair_offset.operating_point("pair_n_in", good_figures() | {"vtail": tail}, VDD)

    # PORTS
    def test_ports_of_cases(self):
        for name, cell in (("pair_n_in.spice", "pair_n_in"), ("pair_p_in.spice", "pair_p_in")):
            with self.subTest(cell=cell):
                self.assertIsNone(pair_offset.check_ports(CASES / name, cell))

    def test_ports_wrong(self):
        for ports in ("INN INP DP DN TAIL VSS", "INP INN DP DN TAIL", PORTS["pair_p_in"]):
            with self.subTest(ports=ports):
                path = self.file("wrong.spice", f".subckt pair_n_in {ports}\n.ends\n")
                with self.assertRaisesRegex(BenchError, "has the ports"):
                    pair_offset.check_ports(path, "pair_n_in")

    def test_ports_subcircuit_missing(self):
        path = self.file("other.spice", f".subckt pair_other {PORTS['pair_n_in']}\n.ends\n")
        with self.assertRaisesRegex(BenchError, "no subcircuit pair_n_in"):
            pair_offset.check_ports(path, "pair_n_in")

    def test_unknown_cell(self):
        with self.assertRaisesRegex(BenchError, "no cell pair_x"):
            pair_offset.deck("h", "n", "pair_x", VDD)

    # SIMULATION AT TT
    def test_balanced_pairs(self):
        for netlist, cell in (("pair_n_in.spice", "pair_n_in"), ("pair_p_in.spice", "pair_p_in")):
            with self.subTest(cell=cell):
                result = self.simulate(f"balanced_{cell}", netlist, cell)
                self.assertLess(abs(result["offset"]), 1e-6)
                self.assertGreater(result["gain"], 1.5)
                self.assertEqual(pair_offset.failures(result), [])
                for name in pair_offset.DRAINS:
                    self.assertAlmostEqual(result["point"]["currents"][name] * 1e6, 10.0, delta=0.01, msg=name)

    # 5 mV in series with the gate of A needs INP 5 mV above INN in both types.
    def test_source_in_series_with_gate(self):
        for netlist, cell in (("pair_n_gate_source.spice", "pair_n_in"), ("pair_p_gate_source.spice", "pair_p_in")):
            with self.subTest(cell=cell):
                result = self.simulate(f"gate_source_{cell}", netlist, cell)
                self.assertAlmostEqual(result["offset"] * 1e3, 5.0, delta=1e-3)
                self.assertEqual(pair_offset.failures(result), [])

    # 150 mV is past the bound of the loop, so DP - DN stays apart.
    def test_offset_past_loop_range(self):
        result = self.simulate("far", "pair_n_gate_far.spice", "pair_n_in")
        self.assertAlmostEqual(result["offset"], pair_offset.LOOP_RANGE, delta=1e-6)
        found = pair_offset.failures(result)
        self.assertEqual(len(found), 1)
        self.assertIn("output difference left at the offset", found[0])
        self.assertGreater(result["residual"], 0.04)

    # A wider A conducts more, so an NMOS pair nulls with INP below INN and a PMOS pair with INP above it.
    def test_wider_device_on_inp(self):
        n = self.simulate("wide_n", "pair_n_wide_a.spice", "pair_n_in")
        p = self.simulate("wide_p", "pair_p_wide_a.spice", "pair_p_in")
        self.assertLess(n["offset"] * 1e3, -2.0)
        self.assertGreater(n["offset"] * 1e3, -10.0)
        self.assertGreater(p["offset"] * 1e3, 2.0)
        self.assertLess(p["offset"] * 1e3, 20.0)

    def test_drains_crossed(self):
        with self.assertRaisesRegex(BenchError, "INP does not drive DP"):
            self.simulate("crossed", "pair_n_crossed.spice", "pair_n_in")

    def test_kit_mismatch_sample(self):
        result = self.simulate("mismatch", "pair_n_in.spice", "pair_n_in", header=self.mismatch_header)
        self.assertGreater(abs(result["offset"]), 1e-5)
        self.assertLess(abs(result["offset"]), 20e-3)
        self.assertEqual(pair_offset.failures(result), [])

    def test_ngspice_fails(self):
        path = self.file("unknown_device.spice", f".subckt pair_n_in {PORTS['pair_n_in']}\n"
                         "XA DP INP TAIL VSS no_such_device w=8u l=1u\n.ends\n")
        with mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": self.folder.name}):
            with self.assertRaisesRegex(BenchError, "ngspice"):
                pair_offset.run(self.work("unknown_device"), self.header, path, "pair_n_in", VDD)

    # COMMAND
    def command(self, arguments, environment):
        return self.run_main(pair_offset.main, arguments, environment)

    def test_main_without_cell(self):
        code, output = self.command([], self.signoff_environment("no_cell", "pair_n_in.spice"))
        self.assertEqual(code, 1)
        self.assertIn("give one cell", output)

    def test_main_unknown_cell(self):
        code, output = self.command(["pair_x"], self.signoff_environment("unknown", "pair_n_in.spice"))
        self.assertEqual(code, 1)
        self.assertIn("no cell pair_x", output)

    def test_main_without_header(self):
        environment = self.signoff_environment("no_header", "pair_n_in.spice")
        del environment["SIGNOFF_HEADER"]
        code, output = self.command(["pair_n_in"], environment)
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_HEADER", output)

    def test_main_netlist_missing(self):
        code, output = self.command(["pair_n_in"], self.signoff_environment("no_netlist", "none.spice"))
        self.assertEqual(code, 1)
        self.assertIn("cannot read the netlist", output)

    def test_main_vdd_garbled(self):
        for index, vdd in enumerate(("abc", "nan", "-3.3", "0")):
            with self.subTest(vdd=vdd):
                environment = self.signoff_environment(f"vdd_{index}", "pair_n_in.spice")
                code, output = self.command(["pair_n_in"], environment | {"SIGNOFF_VDD": vdd})
                self.assertEqual(code, 1)
                self.assertIn("SIGNOFF_VDD", output)

    def test_main_prints_figures(self):
        code, output = self.command(["pair_p_in"], self.signoff_environment("main", "pair_p_gate_source.spice"))
        self.assertEqual(code, 0, output)
        figures = {}
        for line in output.splitlines():
            name, value = (word.strip() for word in line.split("="))
            figures[name] = float(value)
        expected = ["id_dp_ua", "vgs_dp_v", "vds_dp_v", "vdg_dp_v", "id_dn_ua", "vgs_dn_v", "vds_dn_v", "vdg_dn_v",
                    "vtail_v", "gain_vv", "residual_uv", "offset_mv"]
        self.assertEqual(list(figures), expected)
        self.assertAlmostEqual(figures["offset_mv"], 5.0, delta=1e-3)
        self.assertAlmostEqual(figures["vgs_dp_v"] - figures["vgs_dn_v"], -0.005, delta=2e-4)

    # At 2.2 V the NMOS loads put the drains 0.15 V under the gates.
    def test_main_fails_under_drain_margin(self):
        environment = self.signoff_environment("low_supply", "pair_n_in.spice") | {"SIGNOFF_VDD": "2.2"}
        code, output = self.command(["pair_n_in"], environment)
        self.assertEqual(code, 1, output)
        self.assertIn("offset_mv = ", output)
        self.assertIn("pair_offset: DP stands -0.15", output)
        self.assertIn("pair_offset: DN stands -0.15", output)

    def test_main_fails_when_crossed(self):
        code, output = self.command(["pair_n_in"], self.signoff_environment("crossed_main", "pair_n_crossed.spice"))
        self.assertEqual(code, 1)
        self.assertIn("INP does not drive DP", output)
        self.assertNotIn("offset_mv", output)


if __name__ == "__main__":
    unittest.main()
