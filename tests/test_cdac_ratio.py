import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cdac_ratio  # noqa: E402
from cdac_ratio import BenchError  # noqa: E402

UNIT = 2.2e-15  # F
PORTS = "TOP B256 B128 B64 B32 B16 B8 B4 B2 B1 B1X VSS"


def ideal_caps():
    return {name: n * UNIT for name, n in cdac_ratio.GROUPS.items()}


# ngspice's print lines, with some values given as text
def printed(caps, **texts):
    return "".join(f"c_{name.lower()} = {texts.get(name, f'{value:g}')}\n" for name, value in caps.items())


class CdacRatio(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        (ROOT / "build" / "test").mkdir(parents=True, exist_ok=True)
        cls.folder = tempfile.TemporaryDirectory(prefix="cdac_ratio.", dir=ROOT / "build" / "test")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def netlist(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    # DEVIATIONS
    def test_ideal_caps_deviate_nowhere(self):
        unit, devs = cdac_ratio.deviations(ideal_caps())
        self.assertAlmostEqual(unit, UNIT, delta=UNIT * 1e-12)
        for name, dev in devs.items():
            self.assertAlmostEqual(dev, 0.0, places=9, msg=name)

    def test_unit_is_mean_of_single_groups(self):
        caps = ideal_caps()
        caps["B1"] = 0.9 * UNIT
        caps["B1X"] = 1.1 * UNIT
        unit, devs = cdac_ratio.deviations(caps)
        self.assertAlmostEqual(unit / UNIT, 1.0, places=12)
        self.assertAlmostEqual(devs["B1"], -0.1, places=9)
        self.assertAlmostEqual(devs["B1X"], 0.1, places=9)
        self.assertAlmostEqual(devs["B256"], 0.0, places=9)

    def test_heavy_group_in_lsb(self):
        caps = ideal_caps()
        caps["B128"] = 130 * UNIT
        self.assertAlmostEqual(cdac_ratio.deviations(caps)[1]["B128"], 2.0, places=9)

    # WORST GROUP
    def test_worst_heavy_group(self):
        self.assertEqual(cdac_ratio.worst({"B256": 0.3, "B1": 0.1}), "B256")
        self.assertEqual(cdac_ratio.worst({"B1": 0.1, "B256": 0.3}), "B256")

    def test_worst_light_group(self):
        self.assertEqual(cdac_ratio.worst({"B256": 0.1, "B1": 0.3}), "B1")
        self.assertEqual(cdac_ratio.worst({"B1": 0.3, "B256": 0.1}), "B1")

    def test_worst_negative(self):
        self.assertEqual(cdac_ratio.worst({"B256": 0.2, "B64": -0.3, "B1": 0.1}), "B64")

    # LIMIT OF 0.25 LSB
    def limit_case(self, deviation):
        caps = ideal_caps()
        caps["B256"] = (256 + deviation) * UNIT
        devs = cdac_ratio.deviations(caps)[1]
        name = cdac_ratio.worst(devs)
        return name, abs(devs[name])

    def test_just_past_limit(self):
        name, error = self.limit_case(0.2501)
        self.assertEqual(name, "B256")
        self.assertGreater(error, 0.25)
        self.assertAlmostEqual(error, 0.2501, places=6)

    def test_just_under_limit(self):
        name, error = self.limit_case(0.2499)
        self.assertEqual(name, "B256")
        self.assertLess(error, 0.25)
        self.assertAlmostEqual(error, 0.2499, places=6)

    # NGSPICE OUTPUT
    def test_read_every_group(self):
        text = "Circuit: cdac_side\n\n" + printed(ideal_caps()) + "ngspice done\n"
        caps = cdac_ratio.read_capacitances(text)
        self.assertEqual(list(caps), list(cdac_ratio.GROUPS))
        self.assertAlmostEqual(caps["B256"] / (256 * UNIT), 1.0, places=6)

    def test_read_figure_as_printed(self):
        text = printed(ideal_caps(), B256="1.1373e-12")
        self.assertIn("c_b256 = 1.1373e-12\n", text)
        self.assertEqual(cdac_ratio.read_capacitances(text)["B256"], 1.1373e-12)

    def test_read_group_missing(self):
        caps = ideal_caps()
        del caps["B16"]
        with self.assertRaisesRegex(BenchError, "B16"):
            cdac_ratio.read_capacitances(printed(caps))

    def test_read_garbled(self):
        for value in ("nan", "0", "-2.2e-15"):
            with self.subTest(value=value):
                text = printed(ideal_caps(), B1=value)
                with self.assertRaisesRegex(BenchError, "B1\\b"):
                    cdac_ratio.read_capacitances(text)

    def test_read_number_garbled(self):
        with self.assertRaisesRegex(BenchError, "B1\\b"):
            cdac_ratio.read_capacitances(printed(ideal_caps(), B1="1.2.3"))

    # PORTS OF THE EXTRACTED NETLIST
    def test_ports_in_order(self):
        path = self.netlist("good.spice", f".subckt cdac_side {PORTS}\n.ends cdac_side\n")
        self.assertIsNone(cdac_ratio.check_ports(path))

    def test_ports_file_missing(self):
        with self.assertRaisesRegex(BenchError, "cannot read"):
            cdac_ratio.check_ports(Path(self.folder.name) / "none.spice")

    def test_ports_subcircuit_missing(self):
        path = self.netlist("other.spice", f".subckt cdac_other {PORTS}\n.ends\n")
        with self.assertRaisesRegex(BenchError, "no subcircuit cdac_side"):
            cdac_ratio.check_ports(path)

    def test_ports_out_of_order(self):
        swapped = PORTS.replace("B1 B1X", "B1X B1")
        path = self.netlist("swapped.spice", f".subckt cdac_side {swapped}\n.ends\n")
        with self.assertRaisesRegex(BenchError, "has the ports"):
            cdac_ratio.check_ports(path)

    # COMMAND
    def test_main_without_signoff_dir(self):
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}), \
                contextlib.redirect_stdout(output):
            os.environ.pop("SIGNOFF_DIR", None)
            code = cdac_ratio.main()
        self.assertNotEqual(code, 0)
        self.assertIn("SIGNOFF_DIR", output.getvalue())


if __name__ == "__main__":
    unittest.main()
