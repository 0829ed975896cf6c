import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent

# A run without PDK_ROOT stops here, as run.sh does for the Magic tests.
PDK_ROOT = Path(os.environ["PDK_ROOT"])
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
VDD = 3.3  # V, corner tt
SIGNOFF_NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


# header as the sign-off tool writes it at tt
def tt_header():
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1", ".temp 27", f".param vdd={VDD}"]
    return "* tt\n" + "\n".join(lines) + "\n"


# the .spiceinit that loads the kit's compiled models
def spice_start():
    osdi = sorted(OSDI.glob("*.osdi"))
    if not osdi:
        raise RuntimeError(f"no OSDI models in {OSDI}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


# Bench tests in a folder of their own under build/test, with the tt header
# and the .spiceinit that ngspice reads from SPICE_USERINIT_DIR.
class SpiceTest(unittest.TestCase):
    prefix = "spice."
    cases = ROOT  # folder of the netlists that signoff_environment names

    @classmethod
    def setUpClass(cls):
        (ROOT / "build" / "test").mkdir(parents=True, exist_ok=True)
        cls.folder = tempfile.TemporaryDirectory(prefix=cls.prefix, dir=ROOT / "build" / "test")
        folder = Path(cls.folder.name)
        (folder / ".spiceinit").write_text(spice_start())
        cls.header = folder / "header_tt.spice"
        cls.header.write_text(tt_header())

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def file(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def work(self, name):
        path = Path(self.folder.name) / name
        path.mkdir()
        return path

    # what signoff hands a command bench at tt
    def signoff_environment(self, name, netlist):
        return {"SIGNOFF_DIR": str(self.work(name)), "SIGNOFF_HEADER": str(self.header),
                "SIGNOFF_NETLIST": str(self.cases / netlist), "SIGNOFF_VDD": str(VDD),
                "SPICE_USERINIT_DIR": self.folder.name}

    # a bench's main with only the given signoff variables set, and its output
    def run_main(self, main, arguments, environment):
        output = io.StringIO()
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output):
            for name in SIGNOFF_NAMES:
                if name not in environment:
                    os.environ.pop(name, None)
            code = main(arguments)
        return code, output.getvalue()
