import contextlib
import io
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "route"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

from kit_spice import SpiceTest  # noqa: E402
import route  # noqa: E402
from route import BenchError  # noqa: E402


def netlist(*capacitors, ports="SIG AGG VSS", cell="sense_route"):
    return f".subckt {cell} {ports}\n" + "".join(f"{line}\n" for line in capacitors) + f".ends {cell}\n"


class Route(SpiceTest):
    prefix = "route."

    def run_main(self, arguments, path):
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(path)}), contextlib.redirect_stdout(output):
            code = route.main(arguments)
        return code, output.getvalue()

    # EXTRACTED CELLS
    # Magic's extractions of the two cells as first drawn, read by hand.
    def test_sense_route_extraction(self):
        result = route.run(FIXTURES / "sense_route.spice", "sense_route")
        self.assertEqual(result["agg"], 0.0)
        self.assertAlmostEqual(result["shield"], 8.70028e-14, delta=1e-24)

    def test_open_route_extraction(self):
        result = route.run(FIXTURES / "open_route.spice", "open_route")
        self.assertAlmostEqual(result["agg"], 1.17755e-14, delta=1e-24)
        self.assertAlmostEqual(result["shield"], 8.84646e-15, delta=1e-24)

    # SUMS
    def test_sums_both_orders(self):
        path = self.file("orders.spice", netlist("C0 SIG AGG 1f", "C1 AGG SIG 0.5f", "C2 VSS SIG 2f",
                                                 "C3 SIG VSS 3f", "C4 AGG VSS 7f"))
        result = route.run(path, "sense_route")
        self.assertAlmostEqual(result["agg"], 1.5e-15, delta=1e-24)
        self.assertAlmostEqual(result["shield"], 5e-15, delta=1e-24)

    def test_names_case_aside(self):
        result = route.run(self.file("case.spice", netlist("C0 sig agg 1f", "C1 Sig vss 2f")), "sense_route")
        self.assertAlmostEqual(result["agg"], 1e-15, delta=1e-24)
        self.assertAlmostEqual(result["shield"], 2e-15, delta=1e-24)

    def test_other_nets_left_out(self):
        path = self.file("others.spice", netlist("C0 SIG VSS 2f", "C1 SIG x1_n 4f", "C2 AGG x1_n 4f"))
        result = route.run(path, "sense_route")
        self.assertEqual(result["agg"], 0.0)
        self.assertAlmostEqual(result["shield"], 2e-15, delta=1e-24)

    # REFUSALS
    def test_no_capacitor_on_signal(self):
        with self.assertRaisesRegex(BenchError, "no capacitor of sense_route touches SIG"):
            route.run(self.file("bare.spice", netlist("C0 AGG VSS 1f")), "sense_route")

    def test_no_capacitance_to_shield(self):
        with self.assertRaisesRegex(BenchError, "no capacitance between SIG and VSS"):
            route.run(self.file("unshielded.spice", netlist("C0 SIG AGG 1f")), "sense_route")

    def test_garbled_value(self):
        with self.assertRaisesRegex(BenchError, "cannot read the value 1x5f"):
            route.run(self.file("garbled.spice", netlist("C0 SIG VSS 1x5f")), "sense_route")

    def test_wrong_ports(self):
        with self.assertRaisesRegex(BenchError, "has the ports AGG SIG VSS"):
            route.run(self.file("ports.spice", netlist("C0 SIG VSS 1f", ports="AGG SIG VSS")), "sense_route")

    def test_other_cell_in_netlist(self):
        with self.assertRaisesRegex(BenchError, "has no subcircuit open_route"):
            route.run(FIXTURES / "sense_route.spice", "open_route")

    def test_unknown_cell(self):
        with self.assertRaisesRegex(BenchError, "no cell pair_n_in"):
            route.run(FIXTURES / "sense_route.spice", "pair_n_in")

    def test_missing_netlist(self):
        with self.assertRaisesRegex(BenchError, "cannot read the netlist"):
            route.run(Path(self.folder.name) / "none.spice", "sense_route")

    # COMMAND
    def test_main_prints_figures(self):
        code, output = self.run_main(["open_route"], FIXTURES / "open_route.spice")
        self.assertEqual(code, 0, output)
        self.assertEqual(output, "c_agg_ff = 11.7755\nc_shield_ff = 8.8465\n")

    def test_main_fails_on_bad_netlist(self):
        code, output = self.run_main(["sense_route"], Path(self.folder.name) / "none.spice")
        self.assertEqual(code, 1)
        self.assertIn("route: cannot read the netlist", output)

    def test_main_without_cell(self):
        code, output = self.run_main([], FIXTURES / "open_route.spice")
        self.assertEqual(code, 2)

    def test_main_without_signoff_netlist(self):
        output = io.StringIO()
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stdout(output):
            code = route.main(["sense_route"])
        self.assertEqual(code, 2)
        self.assertIn("SIGNOFF_NETLIST not set", output.getvalue())


if __name__ == "__main__":
    unittest.main()
