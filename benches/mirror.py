import re
import sys
from pathlib import Path

from spice import BenchError, bench_main, cell_entry, check_ports as check_subcircuit, read_figures, simulate

ROOT = Path(__file__).resolve().parent.parent

# cell: device type, ports
CELLS = {
    "mirror_n_bias": ("nmos", "IREF OUT1 OUT2 VCASC VSS".split()),
    "mirror_p_bias": ("pmos", "IREF OUT1 OUT2 VCASC VDD VSS".split()),
}
OUTPUTS = ("OUT1", "OUT2")
REFERENCE = 5e-6  # A
DRAIN_MOVE = 0.1  # V

# VCASC sits this far from the mirror gate, above it for NMOS and below it
# for PMOS. On the mirrors of tests/cases/mirror every device keeps 0.14 V
# or more over its saturation voltage with 0.5 V at every corner; the window
# where all of them stay saturated runs from 0.30 V to 0.65 V.
CASCODE_STEP = 0.5  # V

# For 0.1 V on its drain a cascoded output moves by 0.009 % at most, one
# without a working cascode by 0.04 % (PMOS) to 0.4 % (NMOS).
SATURATION_LIMIT = 0.02  # %

RATIO = re.compile(r'(?:^|\s)ratio=(?:"([^"]*)"|(\S*))')
MIRROR = re.compile(r"^C \{(?:[^}]*/)?agora_mirror\.sym\}[^{\n]*\{([^}]*)\}", re.MULTILINE)


def cell_table(cell):
    return cell_entry(CELLS, cell)


# SCHEMATIC AND NETLIST
def check_ports(netlist, cell):
    check_subcircuit(netlist, cell, cell_table(cell)[1])


# units from the agora_mirror instance
def read_ratio(schematic):
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the schematic {schematic}: {error.strerror}")
    instances = MIRROR.findall(text)
    if not instances:
        raise BenchError(f"{schematic} has no agora_mirror instance")
    if len(instances) > 1:
        raise BenchError(f"{schematic} has {len(instances)} agora_mirror instances, not one")
    found = RATIO.findall(instances[0])
    if len(found) != 1:
        raise BenchError(f"the agora_mirror instance of {schematic} has no single ratio")
    text = found[0][0] or found[0][1]
    entries = [entry.strip() for entry in text.split(",")]
    if len(entries) != 1 + len(OUTPUTS) or not all(re.fullmatch(r"[1-9]\d*", entry) for entry in entries):
        raise BenchError(f"cannot read ratio={text} in {schematic}: it takes {1 + len(OUTPUTS)} "
                         f"whole unit counts, the reference and then {', '.join(OUTPUTS)}")
    return tuple(int(entry) for entry in entries)


# DECKS
def deck(header, netlist, cell, vdd, vcasc, control):
    kind, ports = cell_table(cell)
    reference = "IIREF VDD IREF" if kind == "nmos" else "IIREF IREF 0"
    outputs = "\n".join(f"V{name} {name} 0 dc {vdd / 2:g}" for name in OUTPUTS)
    return f"""* {cell}: cascoded mirror with {REFERENCE * 1e6:g} uA into its reference
.include "{header}"
.include "{netlist}"
X1 {' '.join(ports)} {cell}
VVDD VDD 0 dc {vdd:g}
VVSS VSS 0 dc 0
{reference} dc {REFERENCE:g}
{outputs}
VVCASC VCASC 0 dc {vcasc:.6f}
.control
set numdgt=10
{control}
quit
.endc
.end
"""


# mirror gate, cascodes fully on
def gate_deck(header, netlist, cell, vdd):
    kind = cell_table(cell)[0]
    return deck(header, netlist, cell, vdd, vdd if kind == "nmos" else 0.0, "op\nlet vgate = v(IREF)\nprint vgate")


# currents, each drain moved both ways
def measure_deck(header, netlist, cell, vdd, vcasc):
    kind = cell_table(cell)[0]
    sign = "-" if kind == "nmos" else ""
    nominal = vdd / 2
    lines = ["op", "let vgate = v(IREF)"]
    lines += [f"let i_{name.lower()} = {sign}i(v{name.lower()})" for name in OUTPUTS]
    lines.append("print vgate " + " ".join(f"i_{name.lower()}" for name in OUTPUTS))
    for name in OUTPUTS:
        source = f"v{name.lower()}"
        for side, level in (("high", nominal + DRAIN_MOVE), ("low", nominal - DRAIN_MOVE)):
            vector = f"i_{name.lower()}_{side}"
            lines += [f"alter {source} dc = {level:g}", "op", f"let {vector} = {sign}i({source})", f"print {vector}"]
        lines.append(f"alter {source} dc = {nominal:g}")
    return deck(header, netlist, cell, vdd, vcasc, "\n".join(lines))


def measured_names():
    names = ["vgate"]
    for name in OUTPUTS:
        key = name.lower()
        names += [f"i_{key}", f"i_{key}_high", f"i_{key}_low"]
    return names


# FIGURES
def cascode_voltage(cell, gate, vdd):
    kind = cell_table(cell)[0]
    if not 0 < gate < vdd:
        raise BenchError(f"the mirror gate of {cell} sits at {gate:.4f} V, outside the supply of {vdd:g} V")
    vcasc = gate + CASCODE_STEP if kind == "nmos" else gate - CASCODE_STEP
    if not 0 < vcasc < vdd:
        raise BenchError(f"VCASC would be {vcasc:.4f} V, outside the supply of {vdd:g} V")
    return vcasc


# error against the drawn ratio (%)
def ratio_errors(ratio, currents):
    return {name: (currents[name] / (ratio[index + 1] / ratio[0] * REFERENCE) - 1) * 100
            for index, name in enumerate(OUTPUTS)}


# current change per drain move (%)
def saturation(figures):
    changes = {}
    for name in OUTPUTS:
        key = name.lower()
        nominal = figures[f"i_{key}"]
        if nominal <= 0:
            raise BenchError(f"{name} carries {nominal * 1e6:.4f} uA, not a current out of the mirror")
        changes[name] = max(abs(figures[f"i_{key}_{side}"] - nominal) for side in ("high", "low")) / nominal * 100
    return changes


def out_of_saturation(changes):
    return [f"{name} moves by {change:.4f} % for {DRAIN_MOVE:g} V on its drain, over the {SATURATION_LIMIT:g} % "
            f"of a saturated output" for name, change in changes.items() if not change <= SATURATION_LIMIT]


# worst output, the first on a tie
def worst(errors):
    return max(OUTPUTS, key=lambda name: (abs(errors[name]), -OUTPUTS.index(name)))


# COMMAND
def run(folder, header, netlist, cell, vdd, schematic):
    cell_table(cell)
    ratio = read_ratio(schematic)
    check_ports(netlist, cell)
    # Make the paths whole, since ngspice runs in the work folder.
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    gate = read_figures(simulate(folder, "mirror_gate", gate_deck(header, netlist, cell, vdd)), ["vgate"])["vgate"]
    vcasc = cascode_voltage(cell, gate, vdd)
    figures = read_figures(simulate(folder, "mirror", measure_deck(header, netlist, cell, vdd, vcasc)), measured_names())
    currents = {name: figures[f"i_{name.lower()}"] for name in OUTPUTS}
    return {"ratio": ratio, "vcasc": vcasc, "vgate": figures["vgate"], "currents": currents,
            "errors": ratio_errors(ratio, currents), "changes": saturation(figures)}


def report(result):
    for name in OUTPUTS:
        print(f"i_{name.lower()}_ua = {result['currents'][name] * 1e6:.4f}")
        print(f"err_{name.lower()}_pct = {result['errors'][name]:.4f}")
    print(f"vgate_v = {result['vgate']:.4f}")
    print(f"vcasc_v = {result['vcasc']:.4f}")
    for name in OUTPUTS:
        print(f"sat_{name.lower()}_pct = {result['changes'][name]:.4f}")
    name = worst(result["errors"])
    print(f"ratio: {','.join(map(str, result['ratio']))}, worst output: {name}")
    print(f"err_signed_pct = {result['errors'][name]:.4f}")
    print(f"err_pct = {abs(result['errors'][name]):.4f}")


# schematic read from ROOT at the call, which the tests move
def measure(folder, header, netlist, cell, vdd):
    return run(folder, header, netlist, cell, vdd, ROOT / "cells" / cell / f"{cell}.sch")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    return bench_main("mirror", arguments, CELLS, measure, report, lambda result: out_of_saturation(result["changes"]))


if __name__ == "__main__":
    sys.exit(main())
