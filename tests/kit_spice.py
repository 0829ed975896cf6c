import os
from pathlib import Path

# A run without PDK_ROOT stops here, as run.sh does for the Magic tests.
PDK_ROOT = Path(os.environ["PDK_ROOT"])
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
VDD = 3.3  # V, corner tt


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
