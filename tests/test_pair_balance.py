import os
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "pair_balance"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

from kit_spice import VDD, SpiceTest  # noqa: E402
import pair_balance  # noqa: E402
import spice  # noqa: E402
from pair_balance import BenchError  # noqa: E402

PORTS = "INP INN DP DN TAIL VSS"

# hand sums of the copied pair_n_in (fF)
N_IN = {"DP": 0.51409 + 0.00155 + 0.35626 + 1.27302 + 0.34014,
        "DN": 0.51409 + 0.27427 + 0.04934 + 0.5221 + 0.57439,
        "INP": 0.04934 + 0.35626 + 1.21793 + 0.44916 + 1.63389,
        "INN": 0.27427 + 0.00155 + 1.21793 + 0.36989 + 2.09096}


def small_netlist(*capacitors, ports=PORTS, cell="pair_n_in"):
    return f".subckt {cell} {ports}\n" + "".join(f"{line}\n" for line in capacitors) + f".ends {cell}\n"


BALANCED = ("C0 DP VSS 2f", "C1 DN VSS 2f", "C2 INP VSS 3f", "C3 INN VSS 3f")

# two edge pairs side by side, each balanced on its own
EDGE_PORTS = "D0 DA1 DB1 GA1 GB1 S1 DA2 DB2 GA2 GB2 S2 VSS"
EDGE_PAIRS = ("C0 DA1 VSS 2f", "C1 DB1 VSS 2f", "C2 GA1 VSS 3f", "C3 GB1 VSS 3f",
              "C4 DA2 VSS 2f", "C5 DB2 VSS 2f", "C6 GA2 VSS 3f", "C7 GB2 VSS 3f")

# hand sums of the copied edge_n, pair 1 (aF)
EDGE_N1 = {"GA1": 25.39 + 136.43 + 80.33 + 2.41 + 2000.28 + 966.74 + 1100.85,
           "GB1": 80.33 + 136.43 + 2.75 + 2000.28 + 4.29 + 2.03 + 966.74 + 31.44 + 1118.03}


class PairBalance(SpiceTest):
    prefix = "pair_balance."

    def sums(self, path, cell="pair_n_in"):
        return pair_balance.net_capacitances(pair_balance.capacitors(pair_balance.subcircuit(path, cell), cell), cell)

    # SUMS OF THE EXTRACTED CAPACITORS
    def test_sums_of_real_extraction(self):
        sums = self.sums(FIXTURES / "pair_n_in.spice")
        for net, value in N_IN.items():
            self.assertAlmostEqual(sums[net] * 1e15, value, places=9, msg=net)

    def test_capacitor_between_pair_counts_for_both(self):
        sums = self.sums(self.file("between.spice", small_netlist(*BALANCED, "C4 DP DN 1f", "C5 INN INP 0.5f")))
        self.assertAlmostEqual(sums["DP"], 3e-15, delta=1e-24)
        self.assertAlmostEqual(sums["DN"], 3e-15, delta=1e-24)
        self.assertAlmostEqual(sums["INP"], 3.5e-15, delta=1e-24)
        self.assertAlmostEqual(sums["INN"], 3.5e-15, delta=1e-24)

    def test_net_names_case_aside(self):
        sums = self.sums(self.file("case.spice", small_netlist(*BALANCED, "C4 dp vss 1f", "C5 Inn VSS 1f")))
        self.assertAlmostEqual(sums["DP"], 3e-15, delta=1e-24)
        self.assertAlmostEqual(sums["INN"], 4e-15, delta=1e-24)

    def test_other_lines_ignored(self):
        text = small_netlist("* comment", "X0 TAIL INP DP VSS sg13_hv_nmos ad=0.38p pd=2.38u w=2u l=1u",
                             "+ pre_layout=0", *BALANCED, "C9 TAIL VSS 7f")
        sums = self.sums(self.file("others.spice", text))
        self.assertAlmostEqual(sums["DP"], 2e-15, delta=1e-24)

    def test_suffix_values(self):
        for text, value in (("5.1409e-16", 5.1409e-16), ("2f", 2e-15), ("2fF", 2e-15), ("2ff", 2e-15), ("2F", 2e-15),
                            ("0.5p", 0.5e-12), ("0.5pF", 0.5e-12), ("300a", 3e-16), ("300aF", 3e-16),
                            ("1e-3n", 1e-12), ("2nF", 2e-9), ("1u", 1e-6), ("1.5e-1f", 1.5e-16), (".5f", 0.5e-15)):
            with self.subTest(text=text):
                self.assertAlmostEqual(spice.capacitance(text), value, delta=value * 1e-12)

    def test_suffix_in_netlist(self):
        sums = self.sums(self.file("suffix.spice", small_netlist("C0 DP VSS 1.5fF", "C1 DP INP 0.5f", "C2 DN VSS 2e-15",
                                                                 "C3 INN VSS 0.003p", "C4 INP VSS 2500aF")))
        self.assertAlmostEqual(sums["DP"], 2e-15, delta=1e-24)
        self.assertAlmostEqual(sums["INN"], 3e-15, delta=1e-24)
        self.assertAlmostEqual(sums["INP"], 3e-15, delta=1e-24)

    def test_value_garbled(self):
        for value in ("abc", "1.2.3", "2fFF", "2Ff2", "2m", "2meg", "2k", "-2f", "nan", "inf", "f", "2 f"):
            with self.subTest(value=value):
                path = self.file("garbled.spice", small_netlist(*BALANCED, f"C4 DP DN {value}"))
                with self.assertRaisesRegex(BenchError, "cannot read"):
                    self.sums(path)

    def test_line_garbled(self):
        for line in ("C4 DP DN", "C4 DP", "C4", "C4 DP DN 1f m=2", "C4 DP DN cmodel 1f"):
            with self.subTest(line=line):
                path = self.file("short.spice", small_netlist(*BALANCED, line))
                with self.assertRaisesRegex(BenchError, "cannot read the capacitor"):
                    self.sums(path)

    def test_net_without_capacitor(self):
        path = self.file("no_dn.spice", small_netlist("C0 DP VSS 2f", "C2 INP VSS 3f", "C3 INN VSS 3f"))
        with self.assertRaisesRegex(BenchError, "touches DN"):
            self.sums(path)

    def test_net_missing_from_ports(self):
        path = self.file("no_port.spice", small_netlist(*BALANCED, ports="INP INN DP TAIL VSS"))
        with self.assertRaisesRegex(BenchError, "has the ports"):
            self.sums(path)

    def test_netlist_missing(self):
        with self.assertRaisesRegex(BenchError, "cannot read the netlist"):
            self.sums(Path(self.folder.name) / "none.spice")

    def test_subcircuit_missing(self):
        path = self.file("other.spice", small_netlist(*BALANCED, cell="pair_other"))
        with self.assertRaisesRegex(BenchError, "no subcircuit pair_n_in"):
            self.sums(path)

    def test_subcircuit_unended(self):
        path = self.file("unended.spice", f".subckt pair_n_in {PORTS}\n" + "\n".join(BALANCED) + "\n")
        with self.assertRaisesRegex(BenchError, "no .ends"):
            self.sums(path)

    def test_unknown_cell(self):
        with self.assertRaisesRegex(BenchError, "no cell pair_x"):
            self.sums(FIXTURES / "pair_n_in.spice", "pair_x")

    # MISMATCH
    def test_mismatch_both_orders(self):
        self.assertAlmostEqual(pair_balance.mismatch(2.1e-15, 1.9e-15), 10.0, places=9)
        self.assertAlmostEqual(pair_balance.mismatch(1.9e-15, 2.1e-15), 10.0, places=9)

    def test_drain_pct_unequal_both_orders(self):
        first = self.sums(self.file("dp_more.spice", small_netlist("C0 DP VSS 2.2f", "C1 DN VSS 2f", *BALANCED[2:])))
        second = self.sums(self.file("dn_more.spice", small_netlist("C0 DP VSS 2f", "C1 DN VSS 2.2f", *BALANCED[2:])))
        drain = [pair_balance.mismatch(sums["DP"], sums["DN"]) for sums in (first, second)]
        self.assertAlmostEqual(drain[0], 0.2 / 2.1 * 100, places=9)
        self.assertAlmostEqual(drain[0], drain[1], places=12)

    def test_mismatch_of_real_extraction(self):
        self.assertAlmostEqual(pair_balance.mismatch(N_IN["DP"], N_IN["DN"]), 24.9305, places=3)

    def test_mismatch_without_capacitance(self):
        with self.assertRaisesRegex(BenchError, "no capacitance"):
            pair_balance.mismatch(0.0, 0.0)

    # NGSPICE OUTPUT
    def test_totals_read(self):
        text = "".join(f"c_{net.lower()}_total = {value:.10e}\n" for net, value in N_IN.items())
        totals = pair_balance.read_totals("Circuit: pair\n" + text + "ngspice-45 done\n")
        self.assertAlmostEqual(totals["INN"], N_IN["INN"], places=12)

    def test_totals_garbled(self):
        for value in ("abc", "nan", "0", "-1e-15"):
            with self.subTest(value=value):
                text = "".join(f"c_{net.lower()}_total = {value if net == 'DN' else '1e-15'}\n" for net in N_IN)
                with self.assertRaisesRegex(BenchError, "c_dn_total|DN"):
                    pair_balance.read_totals(text)

    def test_totals_missing(self):
        text = "".join(f"c_{net.lower()}_total = 1e-15\n" for net in ("DP", "DN", "INP"))
        with self.assertRaisesRegex(BenchError, "no c_inn_total"):
            pair_balance.read_totals(text)

    # DECK
    def test_deck_drives_one_net_per_copy(self):
        text = pair_balance.deck("h.spice", "n.spice", "pair_p_in", VDD)
        self.assertEqual(text.count(" ac 1"), 4)
        self.assertIn("\nXDP DP_INP DP_INN DP_DP DP_DN DP_TAIL VDD VSS pair_p_in\n", text)
        self.assertIn("\nVDP_DP DP_DP 0 dc 1.3 ac 1\n", text)
        self.assertIn("\nVDP_TAIL DP_TAIL 0 dc 2.8\n", text)
        self.assertIn("\nVINN_INN INN_INN 0 dc 1.7 ac 1\n", text)

    def test_levels_within_supply(self):
        for cell in pair_balance.CELLS:
            with self.subTest(cell=cell):
                self.assertIsNone(pair_balance.check_levels(cell, 3.1))
                with self.assertRaisesRegex(BenchError, "outside the supply"):
                    pair_balance.check_levels(cell, 1.8)

    # SIMULATION AT TT
    def simulate(self, name, netlist, cell):
        with mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": self.folder.name}):
            return pair_balance.run(self.work(name), self.header, netlist, cell, VDD)

    def test_real_extractions(self):
        for cell in pair_balance.CELLS:
            with self.subTest(cell=cell):
                result = self.simulate(cell, FIXTURES / f"{cell}.spice", cell)
                for net in pair_balance.NETS:
                    self.assertGreater(result["totals"][net], result["sums"][net], net)
                # The devices of both sides are alike, so the totals differ by the wiring alone.
                wiring = result["sums"]["DP"] - result["sums"]["DN"]
                self.assertAlmostEqual(result["totals"]["DP"] - result["totals"]["DN"], wiring, delta=abs(wiring) * 0.01)

    def test_ngspice_fails(self):
        path = self.file("unknown_device.spice", small_netlist(*BALANCED, "X0 DP INP TAIL VSS no_such_device w=2u l=1u"))
        with self.assertRaisesRegex(BenchError, "ngspice"):
            self.simulate("unknown_device", path, "pair_n_in")

    # COMMAND
    def command(self, arguments, environment):
        return self.run_main(pair_balance.main, arguments, environment)

    def test_main_without_cell(self):
        code, output = self.command([], self.signoff_environment("no_cell", FIXTURES / "pair_n_in.spice"))
        self.assertEqual(code, 1)
        self.assertIn("give one cell", output)

    def test_main_without_signoff_netlist(self):
        environment = self.signoff_environment("no_netlist", FIXTURES / "pair_n_in.spice")
        del environment["SIGNOFF_NETLIST"]
        code, output = self.command(["pair_n_in"], environment)
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_NETLIST", output)

    def test_main_netlist_missing(self):
        code, output = self.command(["pair_n_in"], self.signoff_environment("missing", Path(self.folder.name) / "none.spice"))
        self.assertEqual(code, 1)
        self.assertIn("cannot read the netlist", output)
        self.assertNotIn("=", output)

    def test_main_prints_figures(self):
        code, output = self.command(["pair_n_in"], self.signoff_environment("main", FIXTURES / "pair_n_in.spice"))
        self.assertEqual(code, 0, output)
        figures = {}
        for line in output.splitlines():
            name, value = (word.strip() for word in line.split("="))
            figures[name] = float(value)
        expected = ["c_dp_ff", "c_dn_ff", "c_inp_ff", "c_inn_ff", "drain_pct", "gate_pct",
                    "c_dp_total_ff", "c_dn_total_ff", "c_inp_total_ff", "c_inn_total_ff"]
        self.assertEqual(list(figures), expected)
        self.assertAlmostEqual(figures["c_dp_ff"], N_IN["DP"], places=4)
        self.assertAlmostEqual(figures["drain_pct"], 24.9305, places=3)
        self.assertAlmostEqual(figures["gate_pct"], abs(N_IN["INP"] - N_IN["INN"]) / ((N_IN["INP"] + N_IN["INN"]) / 2) * 100,
                               places=3)


class EdgePairs(SpiceTest):
    prefix = "pair_balance_edge."

    def edge(self, name, *capacitors, ports=EDGE_PORTS, number=1):
        path = self.file(name, small_netlist(*capacitors, ports=ports, cell="edge_n"))
        return pair_balance.edge_run(path, "edge_n", number)

    def command(self, name, arguments, netlist):
        return self.run_main(pair_balance.main, arguments, self.signoff_environment(name, netlist))

    # SUMS ON THE PAIR'S OWN NETS
    def test_two_pairs_side_by_side(self):
        capacitors = EDGE_PAIRS + ("C8 GB1 GA2 0.2f", "C9 DA1 GA1 0.5f", "C10 DA1 S1 0.3f", "C11 GA1 VDD 0.1f")
        first = self.edge("two.spice", *capacitors)
        self.assertAlmostEqual(first["sums"]["DA1"], 2.8e-15, delta=1e-24)
        self.assertAlmostEqual(first["sums"]["DB1"], 2e-15, delta=1e-24)
        self.assertAlmostEqual(first["sums"]["GA1"], 3.6e-15, delta=1e-24)
        self.assertAlmostEqual(first["sums"]["GB1"], 3.2e-15, delta=1e-24)
        self.assertAlmostEqual(first["drain"], 0.8 / 2.4 * 100, places=9)
        self.assertAlmostEqual(first["gate"], 0.4 / 3.4 * 100, places=9)
        # The pair's own nets and the supplies are not outside.
        for net in ("DA1", "DB1", "GA1"):
            self.assertEqual(first["outside"][net], {"sum": 0.0, "net": None, "value": 0.0}, net)
        self.assertAlmostEqual(first["outside"]["GB1"]["sum"], 2e-16, delta=1e-24)
        self.assertEqual(first["outside"]["GB1"]["net"], "GA2")

        second = self.edge("two.spice", *capacitors, number=2)
        self.assertAlmostEqual(second["sums"]["GA2"], 3.2e-15, delta=1e-24)
        self.assertAlmostEqual(second["sums"]["GB2"], 3e-15, delta=1e-24)
        self.assertAlmostEqual(second["outside"]["GA2"]["sum"], 2e-16, delta=1e-24)
        self.assertEqual(second["outside"]["GA2"]["net"], "GB1")
        self.assertIsNone(second["outside"]["GB2"]["net"])

    def test_neighbours_both_orders(self):
        for larger, smaller in (("D0", "S2"), ("S2", "D0")):
            with self.subTest(larger=larger):
                result = self.edge(f"{larger}.spice", *EDGE_PAIRS, f"C8 GA1 {smaller} 0.1f", f"C9 {larger} GA1 0.3f")
                faced = result["outside"]["GA1"]
                self.assertAlmostEqual(faced["sum"], 4e-16, delta=1e-24)
                self.assertEqual(faced["net"], larger)
                self.assertAlmostEqual(faced["value"], 3e-16, delta=1e-24)

    def test_neighbour_summed_over_capacitors(self):
        result = self.edge("split.spice", *EDGE_PAIRS, "C8 GA1 D0 0.15f", "C9 GA1 S2 0.1f", "C10 s2 GA1 0.1f")
        faced = result["outside"]["GA1"]
        self.assertAlmostEqual(faced["sum"], 3.5e-16, delta=1e-24)
        self.assertEqual(faced["net"], "S2")
        self.assertAlmostEqual(faced["value"], 2e-16, delta=1e-24)

    def test_neighbour_tie_takes_first_name(self):
        for order in (("S2", "D0"), ("D0", "S2")):
            with self.subTest(order=order):
                result = self.edge("tie.spice", *EDGE_PAIRS, *(f"C{8 + i} GA1 {net} 0.1f" for i, net in enumerate(order)))
                self.assertEqual(result["outside"]["GA1"]["net"], "D0")

    def test_real_extraction(self):
        result = pair_balance.edge_run(FIXTURES / "edge_n.spice", "edge_n", 1)
        for net, value in EDGE_N1.items():
            self.assertAlmostEqual(result["sums"][net] * 1e18, value, places=6, msg=net)
        self.assertAlmostEqual(result["gate"], 0.691, places=3)
        self.assertAlmostEqual(result["outside"]["GA1"]["sum"] * 1e18, 25.39 + 2.41, places=6)
        self.assertEqual(result["outside"]["GA1"]["net"], "D0")
        self.assertAlmostEqual(result["outside"]["GB1"]["sum"] * 1e18, 2.75 + 4.29 + 2.03 + 31.44, places=6)
        self.assertEqual(result["outside"]["GB1"]["net"], "S2")

    # REFUSALS
    def test_port_missing(self):
        for port in ("DA1", "GB1", "S1"):
            with self.subTest(port=port):
                ports = " ".join(name for name in EDGE_PORTS.split() if name != port)
                with self.assertRaisesRegex(BenchError, f"edge_n has no port {port} of pair 1"):
                    self.edge("no_port.spice", *EDGE_PAIRS[4:], ports=ports)

    def test_pair_not_in_netlist(self):
        with self.assertRaisesRegex(BenchError, "edge_n has no port DA3, DB3, GA3, GB3, S3 of pair 3"):
            self.edge("no_pair.spice", *EDGE_PAIRS, number=3)

    def test_net_without_capacitor(self):
        with self.assertRaisesRegex(BenchError, "no capacitor of edge_n touches GB2"):
            self.edge("no_gb2.spice", *EDGE_PAIRS[:7], number=2)

    def test_pair_number_lacking(self):
        for number in ("0", "4", "12"):
            with self.subTest(number=number):
                with self.assertRaisesRegex(BenchError, f"edge_n has no pair {int(number)}; it has 1, 2, 3"):
                    pair_balance.edge_pair(["edge_n", number])

    def test_pair_number_garbled(self):
        for number in ("x", "1.5", "-1", "1a", " 1", "", "one"):
            with self.subTest(number=number):
                with self.assertRaisesRegex(BenchError, "is not a whole number"):
                    pair_balance.edge_pair(["edge_p", number])

    def test_pair_number_missing_or_doubled(self):
        for arguments in (["edge_n"], ["edge_n", "1", "2"]):
            with self.subTest(arguments=arguments):
                with self.assertRaisesRegex(BenchError, "give edge_n and the number of one of its pairs, 1, 2, 3"):
                    pair_balance.edge_pair(arguments)

    # COMMAND
    def test_main_prints_figures(self):
        code, output = self.command("main", ["edge_n", "1"], FIXTURES / "edge_n.spice")
        self.assertEqual(code, 0, output)
        figures, neighbours = {}, {}
        for line in output.splitlines():
            if "=" in line:
                name, value = (word.strip() for word in line.split("="))
                figures[name] = float(value)
            else:
                net, faced = line.removeprefix("neighbour of ").split(": ")
                neighbours[net] = faced.split(",")[0]
        expected = ["c_da_ff", "c_db_ff", "c_ga_ff", "c_gb_ff", "drain_pct", "gate_pct",
                    "c_da_outside_ff", "c_db_outside_ff", "c_ga_outside_ff", "c_gb_outside_ff"]
        self.assertEqual(list(figures), expected)
        self.assertAlmostEqual(figures["c_gb_ff"], EDGE_N1["GB1"] / 1000, places=4)
        self.assertAlmostEqual(figures["gate_pct"], 0.6907, places=4)
        self.assertAlmostEqual(figures["c_ga_outside_ff"], 0.0278, places=4)
        self.assertEqual(neighbours, {"DA1": "S0", "DB1": "S2", "GA1": "D0", "GB1": "S2"})

    def test_main_neighbour_none(self):
        path = self.file("alone.spice", small_netlist(*EDGE_PAIRS, ports=EDGE_PORTS, cell="edge_n"))
        code, output = self.command("alone", ["edge_n", "1"], path)
        self.assertEqual(code, 0, output)
        self.assertIn("\nc_ga_outside_ff = 0.0000\nneighbour of GA1: none\n", output)

    def test_main_refusals(self):
        path = self.file("pairs.spice", small_netlist(*EDGE_PAIRS, ports=EDGE_PORTS, cell="edge_n"))
        for index, (arguments, message) in enumerate( ((["edge_n"], "give edge_n and the number"), (["edge_n", "4"], "has no pair 4"),
                                   (["edge_p", "x"], "not a whole number"), (["edge_n", "3"], "has no port DA3"))):
            with self.subTest(arguments=arguments):
                code, output = self.command(f"refused{index}", arguments, path)
                self.assertEqual(code, 1)
                self.assertIn(message, output)
                self.assertNotIn("=", output)

    def test_main_without_signoff_netlist(self):
        code, output = self.run_main(pair_balance.main, ["edge_n", "1"], {})
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_NETLIST not set", output)

    def test_main_input_pair_takes_no_number(self):
        code, output = self.command("numbered", ["pair_n_in", "1"], FIXTURES / "pair_n_in.spice")
        self.assertEqual(code, 1)
        self.assertIn("give one cell", output)


if __name__ == "__main__":
    unittest.main()
