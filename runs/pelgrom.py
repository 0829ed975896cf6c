import math
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mirror  # noqa: E402
import pair_offset  # noqa: E402
from spice import BenchError, read_figures, simulate  # noqa: E402

CELLS = ("pair_n_in", "pair_p_in", "mirror_n_bias", "mirror_p_bias")
SYMBOLS = {"pair": "agora_pair", "mirror": "agora_mirror"}
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
TT_VDD = 3.3  # V
TT_TEMP = 27  # C

# KIT MISMATCH PARAMETERS
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
KINDS = ("delvto", "factuo", "dw", "dl")

# Every instance of the kit's device draws these four deviations of its own.
# The hand figure assumes these forms, so the script stops on a kit that
# writes them otherwise.
FORMS = ("w='agauss(w,{prefix}_dw_mm,(mm_ok!=1?0:1))'",
         "l='agauss(l,{prefix}_dl_mm,(mm_ok!=1?0:1))'",
         "delvto='agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'",
         "factuo='agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'")

INSTANCE = r"^C \{{(?:[^}}]*/)?{symbol}\.sym\}}[^{{\n]*\{{([^}}]*)\}}"
ATTRIBUTE = re.compile(r'(\w+)=(?:"([^"]*)"|(\S*))')


class HandError(Exception):
    pass


def models_folder():
    if not os.environ.get("PDK_ROOT"):
        raise HandError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise HandError(f"cannot read the {what} {path}: {error.strerror}")


# one-sigma deviations by device type: delvto (V um), factuo (um), dw and dl (m)
def kit_parameters(path):
    text = read_text(path, "kit mismatch file")
    values = {}
    for name, value in PARAMETER.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise HandError(f"cannot read .param {name} = {value} in {path}")
        if not (math.isfinite(number) and number >= 0):
            raise HandError(f".param {name} = {value} in {path} is no deviation")
        values[name.lower()] = number
    found = {}
    for kind, device in DEVICES.items():
        prefix = device.replace("sg13_", "sg13g2_")
        found[kind] = {}
        for part in KINDS:
            name = f"{prefix}_{part}_mm"
            if name not in values:
                raise HandError(f"{path} has no .param {name}")
            found[kind][part] = values[name]
    return found


# the subcircuit of each device type, blanks removed
def check_forms(path):
    text = read_text(path, "kit model file")
    for kind, device in DEVICES.items():
        match = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise HandError(f"{path} has no subcircuit {device}")
        body = re.sub(r"\s+", "", match.group(1))
        prefix = device.replace("sg13_", "sg13g2_")
        for form in FORMS:
            expected = form.format(prefix=prefix)
            if expected not in body:
                raise HandError(f"the subcircuit {device} in {path} lacks {expected}")


# SCHEMATIC
def instance(schematic, symbol):
    text = read_text(schematic, "schematic")
    found = re.findall(INSTANCE.format(symbol=symbol), text, re.MULTILINE)
    if len(found) != 1:
        raise HandError(f"{schematic} has {len(found)} {symbol} instances, not one")
    return {name: quoted or plain for name, quoted, plain in ATTRIBUTE.findall(found[0])}


def length(attributes, name, schematic):
    text = attributes.get(name, "")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise HandError(f"cannot read {name}={text} in {schematic}")
    return value


def whole(text, name, schematic):
    if not re.fullmatch(r"[1-9]\d*", text):
        raise HandError(f"cannot read {name}={text} in {schematic}")
    return int(text)


def device_type(attributes, schematic):
    kind = attributes.get("type", "")
    if kind not in DEVICES:
        raise HandError(f"cannot read type={kind} in {schematic}")
    return kind


# Pair sides are nf fingers of w/nf; a mirror unit is two fingers of w/2.
def geometry(cell, schematic):
    style = "pair" if cell.startswith("pair") else "mirror"
    attributes = instance(schematic, SYMBOLS[style])
    kind = device_type(attributes, schematic)
    width, gate = length(attributes, "w", schematic), length(attributes, "l", schematic)
    if style == "pair":
        fingers = whole(attributes.get("nf", ""), "nf", schematic)
        return {"style": style, "kind": kind, "w": width, "l": gate, "finger": width / fingers,
                "fingers": fingers}
    ratio = [whole(entry.strip(), "ratio", schematic) for entry in attributes.get("ratio", "").split(",")]
    if len(ratio) != 1 + len(mirror.OUTPUTS):
        raise HandError(f"cannot read ratio={attributes.get('ratio', '')} in {schematic}")
    return {"style": style, "kind": kind, "w": width, "l": gate, "finger": width / 2, "ratio": ratio}


# HAND FIGURES
# threshold (V) and beta (relative) sigma of one finger of w x l um
def finger_sigmas(parameters, width, gate):
    area = width * gate
    vt = parameters["delvto"] / math.sqrt(area)
    beta = math.sqrt((parameters["factuo"] / math.sqrt(area)) ** 2 + (parameters["dw"] / (width * 1e-6)) ** 2
                     + (parameters["dl"] / (gate * 1e-6)) ** 2)
    return vt, beta


# input offset sigma (V) of two sides of n fingers each
def pair_sigma(parameters, shape, gm_id):
    vt, beta = finger_sigmas(parameters, shape["finger"], shape["l"])
    scale = math.sqrt(2 / shape["fingers"])
    return {"vt": vt * scale, "beta": beta * scale, "offset": math.hypot(vt * scale, beta * scale / gm_id)}


# current error sigma (relative) of each output against the reference
def mirror_sigma(parameters, shape, gm_id):
    vt, beta = finger_sigmas(parameters, shape["finger"], shape["l"])
    reference = 2 * shape["ratio"][0]
    found = {}
    for name, units in zip(mirror.OUTPUTS, shape["ratio"][1:]):
        scale = math.sqrt(1 / reference + 1 / (2 * units))
        found[name] = {"vt": vt * scale, "beta": beta * scale, "error": math.hypot(gm_id * vt * scale, beta * scale)}
    return found


# OPERATING POINT
def kit_start():
    osdi = sorted((models_folder().parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise HandError(f"no OSDI models in {models_folder().parent / 'osdi'}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n"


# One device at the bench's bias, nominal tt: a pair side carries half the
# tail with its gate at the common mode and its drain where the load puts it,
# and a mirror unit is diode-connected at the reference current of one unit.
def bias_deck(cell, shape):
    kind = shape["kind"]
    rail = 0.0 if kind == "nmos" else TT_VDD
    if shape["style"] == "pair":
        _, _, common_mode, load = pair_offset.CELLS[cell]
        current = pair_offset.TAIL_CURRENT / 2
        drain = TT_VDD - current * load if kind == "nmos" else current * load
        feed = "IS S 0" if kind == "nmos" else "IS 0 S"
        lines = [f"X1 D G S B {DEVICES[kind]} w={shape['w']:g}u l={shape['l']:g}u ng={shape['fingers']}",
                 f"VD D 0 dc {drain:g}", f"VG G 0 dc {common_mode:g}", f"{feed} dc {current:g}"]
    else:
        units = shape["ratio"][0]
        feed = "ID 0 D" if kind == "nmos" else "ID D 0"
        lines = [f"X1 D G S B {DEVICES[kind]} w={units * shape['w']:g}u l={shape['l']:g}u ng={2 * units}",
                 "VGD G D dc 0", f"VS S 0 dc {rail:g}", f"{feed} dc {mirror.REFERENCE:g}"]
    probe = f"@n.x1.n{DEVICES[kind]}"
    return "\n".join([f"* {cell}: one device at its bench bias", f".lib {models_folder()}/cornerMOShv.lib mos_tt",
                      f".temp {TT_TEMP}", *lines, f"VB B 0 dc {rail:g}", ".control", "set numdgt=10", "op",
                      f"let gm = {probe}[gm]", f"let id = abs({probe}[ids])", "print gm id", "quit", ".endc",
                      ".end"]) + "\n"


def transconductance_ratio(figures):
    if not (figures["gm"] > 0 and figures["id"] > 0):
        raise HandError(f"the kit device gives gm = {figures['gm']:g} S at {figures['id']:g} A")
    return figures["gm"] / figures["id"]


def gm_over_id(cell, shape, folder):
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    (Path(folder) / ".spiceinit").write_text(kit_start())
    try:
        figures = read_figures(simulate(folder, f"bias_{cell}", bias_deck(cell, shape)), ["gm", "id"])
    except BenchError as error:
        raise HandError(str(error))
    return transconductance_ratio(figures)


# COMMAND
def figures(parameters, shape, gm_id):
    lines = {"gm_id": gm_id}
    if shape["style"] == "pair":
        sigma = pair_sigma(parameters, shape, gm_id)
        lines |= {"sigma_vt_mv": sigma["vt"] * 1e3, "sigma_beta_pct": sigma["beta"] * 100,
                  "sigma_offset_mv": sigma["offset"] * 1e3}
    else:
        for name, sigma in mirror_sigma(parameters, shape, gm_id).items():
            key = name.lower()
            lines |= {f"sigma_vt_{key}_mv": sigma["vt"] * 1e3, f"sigma_beta_{key}_pct": sigma["beta"] * 100,
                      f"sigma_err_{key}_pct": sigma["error"] * 100}
    return lines


def run(cells, folder):
    parameters = kit_parameters(models_folder() / "sg13g2_moshv_mismatch.lib")
    check_forms(models_folder() / "sg13g2_moshv_mod_mismatch.lib")
    results = {}
    for cell in cells:
        shape = geometry(cell, ROOT / "cells" / cell / f"{cell}.sch")
        gm_id = gm_over_id(cell, shape, folder)
        results[cell] = (shape, parameters[shape["kind"]], figures(parameters[shape["kind"]], shape, gm_id))
    return results


def report(results):
    for cell, (shape, parameters, lines) in results.items():
        print(f"{cell}: {DEVICES[shape['kind']]} fingers of {shape['finger']:g} um x {shape['l']:g} um, "
              f"A_VT {parameters['delvto'] * 1e3:g} mV um, A_beta {parameters['factuo'] * 100:g} % um, "
              f"dW and dL {parameters['dw'] * 1e9:g} nm and {parameters['dl'] * 1e9:g} nm")
        for name, value in lines.items():
            print(f"{cell}.{name} = {value:.4f}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    unknown = [cell for cell in arguments if cell not in CELLS]
    if unknown:
        print(f"pelgrom: no cell {', '.join(unknown)}; the script knows {', '.join(CELLS)}")
        return 1
    (ROOT / "build").mkdir(exist_ok=True)
    try:
        with tempfile.TemporaryDirectory(prefix="pelgrom.", dir=ROOT / "build") as folder:
            results = run(arguments or CELLS, folder)
    except HandError as error:
        print(f"pelgrom: {error}")
        return 1
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
